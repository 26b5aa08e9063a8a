# Check run saw UP pulses only

The ten-cycle transistor run at tt showed only UP pulses, so DN was never exercised on transistors in the loop. In a 16 ns rerun of the same deck (schematic, tt) the divider's first full division lasted 9.2 ns (about 30 ring cycles): the modulator's bridges show a word of 0 at the operating point, the divider loads it for its first division, and the reference edges at 4.6 and 8.6 ns held UP on for 6.4 ns. vtune rose from 0.27 to 0.36 V and the divider ran about a cycle behind the reference for the rest of the run.

Two changes together start the check run in lock:
- the word on p is held at n_int for the operating point (.ic in the modulator's file, pumice/bench.py mash_files), which brings the first division down to 15 counts (4.55 ns at tt) and the second, with the modulator's reset word 16, to 4.72 ns;
- a 24 ns lead-in run finds where the divider's edges fall from its third division on, and the check run moves the reference's delay onto them (aligned_run), so the modulator's quantisation then gives phase errors of both signs.

The check now counts UP and DN pulses wider than 25 ps (the static phase error limit, below which the pump's own offset may set the sign) and fails when either sign has fewer than two pulses or fewer than three quarters of that sign's pulses moved the charge on C2 their way (correction_by_sign and sign_failures, tests/test_closed_loop.py).
