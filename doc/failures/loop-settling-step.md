# Loop runs collapse at a longer step limit

To cut CPU time we tried longer step limits on the loop bench's decks (schematic). Each run below stopped with "Timestep too small" and no cause recorded:
- settling form (oscillator and divider behavioural) at tt, 120 ns, at 20 ps and at 80 ps (a fiftieth of the reference period): at 0.662 ns, where the first reference edge reaches the transistor PFD, after 141 and 130 time points. d_osc schedules its edges from the analog steps, so it needs a step near that of a transistor ring;
- settling form at tt at 6.06 ps (50 steps a cycle at 3.3 GHz), 600 ns: at 5.0 ns;
- settling form at ff at 5 ps, 600 ns, both the settling and the phase-step run: at 4.90 ns. The same deck ran through at 5 ps at tt. Both of these are near the behavioural divider's first edge (16 ring cycles from the start);
- whole transistor deck at tt with the word held at the operating point, at 6.06 ps and at 5 ps: the lead-in runs at 11.20 and 11.44 ns, just after a falling edge of div_clk, and the check runs at 28.2 ns. A 16 ns run at 6 ps without the held word had gone through.

The settling and phase-step runs now take 50 steps a ring cycle and no more than 5 ps (ring_step in pumice/loop_runs.py), three steps of a bridge's 15 ps edge, and the runs with the transistor ring take 2 ps. A run that still collapses is repeated once at 2 ps under its own name with the suffix _2ps, so the failed run's log is kept. At ff that repeat makes the settling and phase-step runs about twice as long.

## Cause and fix

We reproduced the collapse in 10 ns runs of the settling form at tt (integer, ratio 8, band 1, with the reference fed from the divider so both PFD inputs switch together). At 10 and 20 ps it stopped at 4.333 ns, 49 ps after the divider's first edge and inside the PFD's reset, with the step at 1.25e-23 and 2.5e-23 s. No event of the behavioural blocks falls there, and every Newton attempt failed down to the smallest step, so the step that had grown over the quiet first 4 ns was too long going into the reset. The trials, all at 20 ps:

| Options | Result |
|---|---|
| method=trap (as the deck was) | collapsed at 4.333 ns |
| method=gear | collapsed at 4.368 ns |
| trtol=7, itl4=100, abstol=1e-10 or 1e-11 | collapsed at 4.333 ns |
| method=gear maxord=1 | ran through |
| chgtol=1e-15 (a tenth of the default) | ran through |

benches/behavioural/settling.sp now sets chgtol=1e-15 for every settling-form run. Over a 24 ns lead-in at 5 ps it cost 28.6 CPU seconds against 30.6 s without it. A longer step limit does not pay, since the ring's events set most of the time points: 24 ns took 28.7 s at 10 ps and 25.3 s at 20 ps, while d_osc's edges, which it places on the analog steps, scattered by 1.8 ps rms at 10 ps against 0.04 ps at 5 ps. So the settling runs keep ring_step's 5 ps ceiling. The power run's forced lead-in on transistors takes 5 ps with the same tolerance, while its run proper, which collapsed at 5 ps, takes 4 ps, as do the check run and its lead-in where their operating point converges (notes "Power run at 4.0 GHz still pulling in" and "Loop and integer benches too slow for CI"). The repeat at 2 ps in run_settling stays as a fallback and prints when it is used.
