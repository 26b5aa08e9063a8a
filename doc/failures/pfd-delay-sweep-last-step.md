# PFD sweep point stopped on its last time step

In the mismatch runs (`make mismatch` at commit 8d7b852), benches/pfd_delay.sp aborted at tt with seed 6 and at ss with seed 5. In both the transient of the 5 ps offset point of the deck's sweep stopped at its own stop time, 5.6 ns, with a time step of 2.5e-24 s (trouble on vdiv#branch at tt and on the reset node r1 at ss). The zero-offset point, which gives the reset pulse and the UP against DN delay, had already finished (−1.02 and 58.98 ps at tt, 2.19 and 77.42 ps at ss), but ngspice's abort fails the whole run, so the tables counted both seeds as failed. A stop at 5.58 ns aborted at 5.58 ns in the same way.

The cause is the stop time, not the circuit. After the reset pulse ends, near 5.2 ns at the latest, the circuit is quiet and every step runs at the 2 ps limit. In the failed point the steps started from a whole-picosecond breakpoint and fell on the even picoseconds (5.590, 5.592 ... 5.598 ns in seed 6 at tt), so the last one should have landed on 5.6 ns exactly. The summed time fell short of it by rounding, and the step that was left, 2.5e-24 s, is below ngspice's smallest step (1e-11 of the step limit, 2e-23 s), so ngspice aborted instead of finishing. 5.58 ns lies on the same grid. The other sweep points of the same run happened to end off the grid (5.599 and 5.5984 ns, then a 1 ps and a 1.6 ps last step) and finished, and other seeds left the grid at another phase.

The deck now stops at 5.6005 ns. Every source breakpoint lies on a whole picosecond, so a 2 ps grid from one of them cannot come within rounding of a stop half a picosecond off it. Nothing is measured after 5.3 ns, so no figure depends on the stop. With the new stop alone, seed 6 at tt finished with −1.017 and 58.983 ps and seed 5 at ss with 2.193 and 77.416 ps, the figures of their aborted runs.

In `make mismatch` at commit f0926f8 every PFD run finished at tt, ss and ff. Seed 6 at tt gave −1.02 and 59.0 ps and seed 5 at ss 2.19 and 77.4 ps.
