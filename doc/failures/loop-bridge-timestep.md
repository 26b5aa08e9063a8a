# Time step collapse where a bridge drives a transistor block

The swap stage with the transistor PFD behind the behavioural divider (make swaps, stage 5) stopped at 593 ns of 600 with "Timestep too small" (6.25e-24 s). The divider's dac_bridge drove the PFD's gates directly, so an ideal voltage edge met the transistor inputs at each breakpoint. Every behavioural block now drives its outputs through 300 ohm (benches/behavioural/blocks.sp and settling.sp), which is also the source impedance the benches are meant to have, and a settling run that still collapses at a 5 ps step is repeated once at 2 ps (pumice/bench.py, run_settling).
