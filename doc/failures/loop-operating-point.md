# Loop operating point does not converge

The 4.0 GHz integer run at tt with mismatch seed 1 and the ten-cycle check run at ff stopped before time zero: gmin stepping, source stepping and ngspice's transient operating point all failed (benches/loop.sp, integer and loop benches). The same deck converged at tt for the fractional channel, so convergence hangs on small differences in the preset voltages. Such a run now starts from vdd ramped up over 1 ns from zero, whose operating point is trivial, runs 8 ns longer, and is judged from 8 ns on (pumice/bench.py, run_loop).
The ramp hid the cause and cost the check run its first cycles; the note "Operating point refused the oscillator reference preset" gives the cause and the fix that followed, and the ramp remains only as a fallback.
