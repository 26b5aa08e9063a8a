# V-to-I pole taken at one step of vtune

The model took the V-to-I's pole from one run of benches/vco_vtoi.sp, a 0.30 to 0.35 V step of vtune, which at ss read 170.8 MHz (model bench in the CI run of 0b48fea). The same deck passed its own 1% settled check only at that step. At ss the 0.15 to 0.20 V and 0.40 to 0.45 V steps failed it before the step (1.88% and 1.90% of the step in the last reference cycle), and with the check loosened their poles read 235 and 134 MHz, so the loop was designed on a pole faster than the one at the top of the control range.

Two things were wrong with the run's length:

- Before the step the ring current still drifts, by 2.7% of the bottom step a reference cycle at ff when the step comes at 64 ns. At 96 ns every step passes at tt, ss and ff.
- After the step the current keeps a slow tail that the mean delay counts. With the step at 64 ns the top step's pole at ss read 138.9, 123.6, 118.6 and 115.5 MHz for a hold of 28, 40, 60 and 90 ns. Moving the step to 128 ns left the 60 ns figure at 119.3 MHz, so the tail is the V-to-I's own and not the drift before the step.

The deck now steps at 96 ns and holds for 60 ns, and the model bench runs it at the bottom, middle and top of the control range and hands the slowest pole to LoopGain and Loop. Runs outside signoff at 34e561e, schematic (the model bench at tt and ss, the three decks alone at ff):

| Corner | 0.15 to 0.20 V | 0.30 to 0.35 V | 0.40 to 0.45 V |
|---|---|---|---|
| tt | 439.5 MHz | 291.6 MHz | 273.6 MHz |
| ss | 227.3 MHz | 160.7 MHz | 121.3 MHz |
| ff | 809.8 MHz | 1223.6 MHz | 654.8 MHz |

At ff the mean delay is under 0.25 ns, a few ring cycles, so the three figures scatter without mattering to the loop. The loop bench's model, which the agreement row compares with the settling form's pump, PFD and filter, keeps the middle step alone.
