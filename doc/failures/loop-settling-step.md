# Loop runs collapse at a longer step limit

To cut CPU time we tried longer step limits on the loop bench's decks (schematic). Each run below stopped with "Timestep too small" and no cause recorded:
- settling form (oscillator and divider behavioural) at tt, 120 ns, at 20 ps and at 80 ps (a fiftieth of the reference period): at 0.662 ns, where the first reference edge reaches the transistor PFD, after 141 and 130 time points. d_osc schedules its edges from the analog steps, so it needs a step near that of a transistor ring;
- settling form at tt at 6.06 ps (50 steps a cycle at 3.3 GHz), 600 ns: at 5.0 ns;
- settling form at ff at 5 ps, 600 ns, both the settling and the phase-step run: at 4.90 ns. The same deck ran through at 5 ps at tt. Both of these are near the behavioural divider's first edge (16 ring cycles from the start);
- whole transistor deck at tt with the word held at the operating point, at 6.06 ps and at 5 ps: the lead-in runs at 11.20 and 11.44 ns, just after a falling edge of div_clk, and the check runs at 28.2 ns. A 16 ns run at 6 ps without the held word had gone through.

The settling and phase-step runs now take 50 steps a ring cycle and no more than 5 ps (ring_step in pumice/bench.py), three steps of a bridge's 15 ps edge, and the runs with the transistor ring take 2 ps. A run that still collapses is repeated once at 2 ps under its own name with the suffix _2ps, so the failed run's log is kept. At ff that repeat makes the settling and phase-step runs about twice as long.
