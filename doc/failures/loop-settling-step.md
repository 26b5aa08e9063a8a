# Settling run collapses at a longer step limit

To cut the settling run's CPU time we tried a step limit of 20 ps and of 80 ps (a fiftieth of the reference period) in place of 5 ps, with the oscillator and divider behavioural (loop bench deck at tt, 120 ns). Both runs stopped with "Timestep too small" at 0.662 ns, where the first reference edge reaches the transistor PFD, after 141 and 130 time points. The d_osc model integrates its phase over the analog steps and schedules its edges from them, so it needs about 50 steps a ring cycle, as a transistor ring does. The settling and phase-step runs now take their step limit from the ring frequency of the channel (ring_step in pumice/bench.py: 6.06 ps at 3.3 GHz, 5 ps at 4.0 GHz), which is the old 5 ps within 20% at every channel the loop bench runs.
