# Supply bench's bottom band has no operating point at ff

In the CI run of 885a2a2 the supply bench's band 0 ripple run at ff stopped at its operating point
("trouble with node iref"), so the bench gave no figure at ff. The band 7 runs and the bias ripple run
converged.

## Cause

The node in the message is only the first that ngspice lists, and every node of the failed solution was
NaN. We cut the deck down at ff, band 0 and vtune 0.30 V, with the operating point alone (schematic):

| Deck | Operating point |
|---|---|
| supply deck as it was | fails |
| regulator replaced by an ideal 0.5 V source | fails |
| oscillator's bias and vc_mid from ideal sources instead of the bias block | fails |
| oscillator alone in the oscillator table deck, vtune 0.1 or 0.3 V | converges, but only by source stepping |
| the same at tt and ss | converges by gmin stepping |
| oscillator alone with the supply deck's sin source on its vdd | fails |
| the same with `dc {vdd}` added to that source | converges by source stepping |

So the oscillator needs source stepping at ff, and source stepping failed whenever a supply was a sin
source without a dc value. With a 100 MΩ shunt on every internal node of the oscillator, gmin stepping
still failed at ff. It converged once the switched-capacitor reference, or the ring's tail mirror, was
cut out, so the hard part of the solution is the held ring with its tail and the reference servo, not
a floating node.

## First attempt, not a fix

Every supply of benches/supply.sp now states `dc {vdd}` beside its sin ripple, which changes nothing in
the transient. That takes one cause away, but the whole supply deck at ff, band 0 and vtune 0.30 V still
has no operating point: gmin stepping, true gmin stepping and source stepping all fail (schematic, with
the bias block's disabled-state switches and the oscillator as before the cascode attempt). With the
dc values in place it still failed with the regulator replaced by an ideal source, with the output
buffer taken out, with the oscillator's bias from ideal sources, and with any two of those three at once.
Only the oscillator alone converged, and then by source stepping. The oscillator's own operating point
at ff needs a state that gmin stepping finds, which is still open, and supply_ff_op stays pending.

## Second attempt, a supply ramp

Each sin supply on a ramp from −vdd to 0 over 1 ns, with the reference current, the enables, the band
code and vtune ramped beside it, gives a trivial operating point that converges. The bias block then
stayed off for the whole run (vref_ldo below 0.1 mV and vreg at 173 mV at 139 ns), because its 200 kΩ
gate and output filters hold it down for 0.1 to 1 µs after a ramp, and the run failed its settling
check (xs moved 26.7 mV between the two windows before the ripple). Note "Supply-ramp start of the
whole deck at ff" has the details.

## Third attempt, the operating point of the behavioural oscillator

The same deck with the oscillator and output buffer of the settling form (benches/behavioural/settling.sp)
in place of the transistor ones converges at ff. Where the transistor deck has no operating point,
run_supply in pumice/supply_bench.py now takes that solution for every node outside the oscillator and the
buffer (57 nodes at band 0), and runs the transistor deck from it with uic, the oscillator and buffer
starting with every node at 0 under a full supply. The oscillator starts from its hold as after a
power-up of the oscillator alone, whose reference settles within 35 to 40 ns, ahead of the bench's
windows at 40 to 60 ns. tt, ss and band 7 at ff converge from the operating point and do not take
this path.

Result at ff, band 0, vtune 0.30 V (schematic, the run ripple_b0 alone outside signoff at commit
db8c387, 1052 CPU s): the reference passed its settling check and the ring ran at 2.1003 GHz with a
fitted peak deviation of 2.5215% (2.4817% at 50 MHz, vreg tone 0.240 mV) against the 0.5% limit. So
the bottom band at ff now has a figure, and it misses like tt and ss through the oscillator's own
supply path (note "supply: 0.79% of frequency deviation at tt after the bias repair, 0.70% at ss and 1.61% at ff").

The supply bench at ff (`signoff sim signoff/pumice-tile.toml supply --corner ff`, schematic, commit
3e8b727, 3397 CPU s) took the same path for all three runs, since band 7 at vtune 0.222 V has no
operating point at ff either in this version. Every run passed its settling check. Band 0 read 2.5215%
(2.1003 GHz), band 7 2.9363% (3.7767 GHz), and the bias ripple run gave vref_ldo 0.0021 mV and
vc_mid_vco 0.0092 mV. The control run without ripple read 0.0526%, just above its 0.05% bound, so the
bench stopped without a supply figure.

The control run's ring drifted from 3.7751 to 3.7724 GHz between 40 and 160 ns while vc_mid_vco fell
from 299.20 to 298.87 mV and vreg from 499.37 to 498.80 mV. Both follow their 200 kΩ filters with a time
constant near 1 µs. vc_mid_vco drives only the gates of NPBB and NPM1 in the oscillator, whose leakage
the behavioural oscillator does not draw, so the start leaves these nodes a fraction of a millivolt off
their loaded values. A start that also takes the oscillator's own operating point at the behavioural
form's bias (the oscillator alone converges at ff by source stepping) should remove the drift; it is
not tried yet, and supply_ff_op stays open on the control run.
