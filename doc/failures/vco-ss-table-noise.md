# Oscillator table at ss is noise

In the first sign-off rehearsal the model bench's oscillator table at ss read frequencies from 0.45 to 15 GHz in no order within a band (benches/vco_table.sp, all eight bands), and the same band rerun at a 4 ps step was no better. The ring does not oscillate cleanly at 0.665 V and 110 C within the table's run, so the crossings of ph0 and phb0 are those of noise. The cause is not found yet. The bench now refuses a band whose frequency does not rise at every vtune step, so the ss corner reports no table rather than a false one, and the range, loop and integer rows stay open at ss.
