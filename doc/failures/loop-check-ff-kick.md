# Check run's start-up kick at ff

Once the check run at ff started from the settling form's operating point, it counted every division
right but gave one DN pulse where two are needed (loop bench's check deck at ff, schematic, outside
signoff at commit db8c387, reference delay 3.443 ns):

| Division (ns) | Count | Mean ring (GHz) | vtune at its end (V) |
|---|---|---|---|
| 10.44 to 17.23 | 31 | 4.56 | 0.337 |
| 17.23 to 21.21 | 16 | 4.02 | 0.320 |
| 21.21 to 24.61 | 13 | 3.82 | 0.307 |
| 24.61 to 28.12 | 13 | 3.71 | 0.292 |
| 28.12 to 32.35 | 15 | 3.54 | 0.273 |
| 32.35 to 37.62 | 11 | 2.09 | 0.243 |
| 37.62 to 42.54 | 14 | 2.85 | 0.251 |
| 42.54 to 46.52 | 13 | 3.26 | 0.264 |
| 46.52 to 50.35 | 13 | 3.40 | 0.269 |

The PFD pulses were 6983 5777 1755 1161 662 −1104 169 1085 1071 892 ps (UP positive), and every count
matched its word. The division across the reference's hold-back ran at 2.09 GHz on average while vtune
stood near 0.25 V, where the ff table gives about 3.5 GHz; we have not looked into it yet.

## Cause

The oscillator holds the ring until the second or third reference edge, and the PFD holds UP on from
the first reference edge until the divider's first edge 7 ns later. At ff the pump's current is
higher and the filter's capacitors are smaller than at tt (rspread and cspread of 0.8), so vtune rises
from its preset 0.228 V to 0.303 V by the time the ring starts (9.8 ns) and to 0.337 V at 17.5 ns,
and the ring's first divisions run at 4.0 to 4.6 GHz against 3.3 GHz. The divider then makes up the lost cycle with UP pulses that shrink while C1 and C3 hand their
charge on to C2, and vtune falls below its preset. The reference is held back at 27.45 ns, in the
middle of that pull-in, so one DN pulse follows and the loop is pulling up again after it.

The start is not the cause: the same kick gave 9 UP and one DN pulse at tt before the pump trim change
(note "Check run saw UP pulses only").

## Proposed fix

Not tried. Keeping the pump off (or vctrl forced at its preset) while the oscillator holds the ring
would remove the kick at every corner. The power run's forced start, released on a divider edge with
the reference then held back, would also give both signs from lock, but it changes the check run's
lead-in.
