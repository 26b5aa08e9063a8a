# Loop runs collapse at a longer step limit

To cut CPU time we tried longer step limits on the loop bench's decks at tt (schematic):
- settling form (oscillator and divider behavioural), 120 ns: at 20 ps and at 80 ps (a fiftieth of the reference period) the run stopped with "Timestep too small" at 0.662 ns, where the first reference edge reaches the transistor PFD, after 141 and 130 time points. d_osc schedules its edges from the analog steps, so it needs a step near that of a transistor ring;
- settling form at 6.06 ps (50 steps a cycle at 3.3 GHz), 600 ns: collapsed at 5.0 ns;
- whole transistor deck at 6.06 ps: the lead-in run (24 ns) and the check run (52 ns) both collapsed, and a 28 ns run collapsed at 11.44 ns, just after a falling edge of div_clk. A 16 ns run at 6 ps had gone through.

Every loop run now takes 50 steps a ring cycle but no more than 5 ps (ring_step in pumice/bench.py), three steps of a bridge's 15 ps edge, which is the step the settling runs had always run at. A run that still collapses is repeated once at 2 ps under its own name with the suffix _2ps, so the failed run's log is kept.
