# PFD sweep point stopped on its last time step

In the mismatch runs (`make mismatch` at commit 8d7b852), benches/pfd_delay.sp aborted at tt with seed 6 and at ss with seed 5. In both the transient of the 5 ps offset point of the deck's sweep stopped at its own stop time, 5.6 ns, with a time step of 2.5e-24 s (trouble on vdiv#branch at tt and on the reset node r1 at ss). The zero-offset point, which gives the reset pulse and the UP against DN delay, had already finished (−1.02 and 58.98 ps at tt, 2.19 and 77.42 ps at ss), but ngspice's abort fails the whole run, so the tables count both seeds as failed.

A scratch run of each seed with the stop at 5.58 ns aborted at 5.58 ns in the same way, so the step does not collapse on an edge of the sources. The cause is not found yet. Every other seed and the nominal runs finish.
