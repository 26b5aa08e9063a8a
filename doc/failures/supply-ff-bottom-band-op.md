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
