# Noise estimate at tt and ff voided the model bench

The model bench ran its noise estimate at every corner at 1326eae, so that the datasheet's noise budget and the jitter stretch row would have figures at tt and ff. In the CI run of 1326eae both new estimates failed. At tt the sensitivity deck (noise_gain) stopped on a collapsed time step. At ff the filter's .noise deck found no operating point, with trouble at node ctrim0. The bench caught each failure and printed it, with ngspice's own messages, as "random jitter: no figure". signoff voids a run whose output carries an ngspice failure. So the whole model bench at tt and at ff gave no value, and every model row failed there ("2 of 3 runs gave no value"), although the figures the bench printed before the noise section were those of the landed run to the last digit (range 1.762 and 5.908 GHz at tt, bandwidth 4.777 to 5.533 MHz, settling 0.844 µs, spur −25.2 dBc). CI ended SIGNOFF FAIL in 4121 s.

The cause was the assumption that a caught section failure leaves the other figures standing. That holds only for failures that print no ngspice message. The same voiding also hit the wire-load run at ff, where the filter noise deck failed in the same way.

## Fix

The noise runs are made at ss alone again (e6a991f), as in the landed run. A `signoff sim ... model --corner tt,ff` on e6a991f checks that the bench gives its figures there again.

## Repair of the decks

Each deck was run alone, from its folder of the CI run of 1326eae.

- **Filter .noise deck at ff.** An open trim slice's plates are held only by its off switches' leakage. At ff and −40 °C the operating point then fails with any slice open (codes 0, 1, 2 and 5 failed; code 7, every slice on, solved). A `.nodeset` of the plates gave NaN at every node, and `rshunt` would add its own noise at vtune. A noiseless 1 TΩ from each plate to vdd gives the solver a path. With every slice open at ss it moves the spectrum by 0.05% at 10 kHz, and with every slice on it moves nothing.
- **Sensitivity deck at tt.** The run stopped at 58.5 ns on a collapsed step at node ibias, on a reference clock edge, with its 6 ps largest step. At 5 ps and at 4 ps it ran through, and the two agree within 0.03% in frequency and 0.3% in gain; gear integration read 0.3% lower. The step is now 5 ps. At ss it moves the ring's frequency by 0.045% and the vtune gain from 2.999 to 3.009 GHz/V.
- **Tail .noise deck at ff**, found once the two above ran through. One step of the deck's search for the switched-capacitor resistance lost its operating point, a singular matrix at the bias block's mirror NMRC, with NaN through the bias block. gmin, source stepping, gear and rshunt did not help. A `.nodeset` of the bias block's self-biased core at its working point (within 30 mV of it at every corner) removed it. At tt and ss the spectrum is the same with it to 1e-7.

The noise estimate stays at ss alone in CI. The model bench at ff was the CI run's last bench to finish (4083 s of wall time in the CI run of 1326eae), and the noise runs take about 760 s of wall time at a corner, which would take CI past 80 minutes. `make noise-budget` runs the same noise section (`python3 -m pumice.noise_bench CORNER model`) at every corner side by side, outside CI, for the datasheet.
