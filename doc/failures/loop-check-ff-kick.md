# Check run's start-up kick at ff

Once the check run at ff started from the settling form's operating point, it counted every division
right but gave one DN pulse where two are needed. The loop bench at ff (`signoff sim
signoff/pumice-tile.toml loop --corner ff`, schematic, commit fdd18d6, preset band 4 at vtune 0.276 V,
reference delay 3.876 ns) gave:

| Division (ns) | Count | Mean ring (GHz) | vtune at its end (V) |
|---|---|---|---|
| 10.90 to 18.00 | 31 | 4.37 | 0.386 |
| 18.00 to 22.07 | 16 | 3.93 | 0.374 |
| 22.07 to 25.50 | 13 | 3.79 | 0.364 |
| 25.50 to 29.00 | 13 | 3.71 | 0.352 |
| 29.00 to 33.23 | 15 | 3.55 | 0.331 |
| 33.23 to 38.03 | 11 | 2.30 | 0.301 |
| 38.03 to 42.76 | 14 | 2.96 | 0.302 |
| 42.76 to 46.74 | 13 | 3.27 | 0.310 |
| 46.74 to 50.59 | 13 | 3.38 | 0.314 |

The PFD pulses were 7013 6111 2180 1611 1115 −654 139 876 850 702 ps (UP positive), every count
matched its word, and UP 8 of 8 and the one DN pulse moved the filter's charge their way. A design run
at band 5 and vtune 0.228 V (outside signoff at commit db8c387) showed the same pattern with
6983 5777 1755 1161 662 −1104 169 1085 1071 892 ps.

## Cause

The oscillator holds the ring until the second or third reference edge, and the PFD holds UP on from
the first reference edge until the divider's first edge about 7 ns later. At ff the pump's current is
higher and the filter's capacitors are smaller than at tt (rspread and cspread of 0.8), so vtune rises
from its preset 0.276 V to 0.350 V by the time the ring starts (10.2 ns) and to 0.386 V at 18.3 ns, and
the first divisions run at 3.7 to 4.4 GHz against 3.3 GHz. The divider makes up the lost cycle with
UP pulses that shrink while C1 and C3 hand their charge on to C2, and the reference is held back at
27.9 ns in the middle of that pull-in. One DN pulse follows and the loop pulls up again after it.

The division across the hold-back ran at 2.30 GHz on average, although vtune stood near 0.30 V, where
the ff table of band 4 gives well over 3 GHz. The oscillator's switched-capacitor reference runs on
ref_clk, and the one 6 ns reference cycle disturbs it.

We ran the oscillator alone on the oscillator table's deck (schematic cells of 9f5a203, band 4, vtune
held, 100 ns at the table's step) with one reference cycle stretched from 4 to 6 ns at 60.5 ns, as the
check run's hold-back does:

| Corner, vtune | Ring before | Lowest 2 ns average | Tail current, before and lowest | g, before and highest |
|---|---|---|---|---|
| ff, 0.276 V | 3.296 GHz | 1.859 GHz at 64 to 66 ns | 270 and 138 uA | 361 and 438 mV |
| tt, 0.300 V | 3.548 GHz | 2.779 GHz at 64 to 66 ns | 346 and 250 uA | 303 and 368 mV |

While the packets stop, NPR's current charges xs (up 7 mV), the servo raises g by 58 to 76 mV, and the
130 MHz filter passes that to NPF's gate, so the fixed part of the tail current falls for a few ns and
the ring recovers over about 20 ns. So the check run's hold-back steps the ring's own reference as well
as the PFD's input, and at ff the ring loses up to 1.4 cycles a nanosecond for several nanoseconds. The
divider then falls behind again and the UP pulses return after the single DN pulse. The same path
carries the reference clock's own jitter into the ring's frequency, which the noise budget does not
include yet.

The start is not the cause: the same kick gave 9 UP and one DN pulse at tt before the pump trim change
(note "Check run saw UP pulses only").

## Proposed fix

Not tried. Keeping the pump off (or vctrl at its preset) while the oscillator holds the ring would
remove the kick at every corner. The power run's forced start, released on a divider edge with the
reference then held back, would also give both signs from lock, but it changes the check run's lead-in.
