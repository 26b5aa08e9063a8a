# vco: collapsed time step in the oscillator benches

benches/vco_tune.sp stopped with "timestep too small" (about 1.5e-23 s) between 1 and 3.5 ns at band 0 at tt whenever the maximum step was 11.8 ps, which is 50 steps of a 1.7 GHz cycle, with trap or gear and with a raised reltol or gmin. Band 0 ran through at 5 ps and 8 ps, so the decks take 50 steps of the band's expected cycle but never more than 8 ps, rounded down to a whole picosecond. At ff the same deck still stopped at 41.9 ns in band 7 with a 5 ps step, and ran through with tstep set to 4 ps, so a corner run that aborts should be repeated with the tstep line at 4p.

With the start-up hold and the reference servo in the cell, the table deck stopped the same way ("trouble with node ibias") at tt in bands 0, 1 and 2, at 10.5 ns and 38.5 ns, with steps of 8, 7 and 6 ps, while bands 3 to 7 ran through at 5 ps and below. The oscillator table and start-up decks now cap the step at 5 ps.
