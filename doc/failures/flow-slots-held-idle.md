# The flow bench held run slots idle while it gathered its four

The CI run of 1d2de8c (fresh clone, shared folder beside it) passed, but took 3743 s of wall time. That is
301 s more than the run before, though the benches' CPU time had grown by only 594 s. The flow bench started
with the other benches. Its first stage began 714 s later, and the flow itself then took 570 s. While it
waited it had taken its four ngspice slots one at a time, racing every waiting ngspice run for each slot
that came free, and it held the slots it already had while it waited for the rest. The ngspice runs of that
period show elapsed time equal to CPU time, so the cores were not saturated and the slots were the limit.

Fix (9b4ba88): a run that needs several slots holds a claim file while it gathers them
(pumice/spice.py, run_slots), and no single run takes a slot while the claim is held
(tests/test_run_slots.py covers it). In the CI run of 9b4ba88 the flow began 4 s after its bench started
and took 622 s. The benches took 2092 s, CI 3201 s, and every figure was the same as in the run of
1d2de8c.
