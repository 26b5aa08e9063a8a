# Oscillator table at ss is noise

In the first sign-off rehearsal the model bench's oscillator table at ss read frequencies from 0.45 to 15 GHz in no order within a band (benches/vco_table.sp, all eight bands), and the same band rerun at a 4 ps step was no better. The ring does not oscillate cleanly at 0.665 V and 110 C within the table's run, so the crossings of ph0 and phb0 are those of noise. The bench refuses a band whose frequency does not rise at every vtune step, so the ss corner reports no table rather than a false one, and the range, loop and integer rows stay open at ss.

The cause was the common-mode latch of the ring (see the note on the ring latching with ph[k] = phb[k]): the deck's operating point left the tail off, and the ring settled with ph[k] = phb[k] as the tail came up, so the table timed rounding noise. The ring now starts from a held differential state, and the table run also refuses a band whose ph0 - phb0 swing is under 300 mV before the first level.
