# Noise estimate at tt and ff voided the model bench

The model bench ran its noise estimate at every corner at 1326eae, so that the datasheet's noise budget and the jitter stretch row would have figures at tt and ff. In the CI run of 1326eae both new estimates failed. At tt the sensitivity deck (noise_gain) stopped on a collapsed time step. At ff the filter's .noise deck found no operating point, with trouble at node ctrim0. The bench caught each failure and printed it, with ngspice's own messages, as "random jitter: no figure". signoff voids a run whose output carries an ngspice failure. So the whole model bench at tt and at ff gave no value, and every model row failed there ("2 of 3 runs gave no value"), although the figures the bench printed before the noise section were those of the landed run to the last digit (range 1.762 and 5.908 GHz at tt, bandwidth 4.777 to 5.533 MHz, settling 0.844 µs, spur −25.2 dBc). CI ended SIGNOFF FAIL in 4121 s.

The cause was the assumption that a caught section failure leaves the other figures standing. That holds only for failures that print no ngspice message. The same voiding also hit the wire-load run at ff, where the filter noise deck failed in the same way.

## Fix

The noise runs are made at ss alone again (e6a991f), as in the landed run. A `signoff sim ... model --corner tt,ff` on e6a991f checks that the bench gives its figures there again. The noise budget at tt and ff needs its two decks repaired first. The filter deck's open trim plates need a `.nodeset` at vdd, as the loop decks give them an `.ic`. The sensitivity deck's time step at tt has not been looked into.
