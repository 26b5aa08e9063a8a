# Check run saw UP pulses only

The ten-cycle transistor run at tt showed only UP pulses, so DN was never exercised on transistors in the loop. In a 16 ns rerun of the same deck (schematic, tt) the divider's first full division lasted 9.2 ns (about 30 ring cycles): the modulator's bridges show a word of 0 at the operating point, the divider loads it for its first division, and the reference edges at 4.6 and 8.6 ns held UP on for 6.4 ns. vtune rose from 0.27 to 0.36 V and the divider ran about a cycle behind the reference for the rest of the run.

Two changes start the check run nearer lock:
- the word on p is held at n_int for the operating point (.ic in the modulator's file, mash_files in pumice/loop_runs.py), which brings the first division down to about 15 counts (4.76 ns at tt) and the second, with the modulator's reset word 16, to about 5.2 ns;
- a 24 ns lead-in run finds where the divider's edges fall from its third division on, and the check run moves the reference's delay onto them (aligned_run).

The check now counts UP and DN pulses wider than 25 ps (the static phase error limit, below which the pump's own offset may set the sign) and fails when either sign has fewer than two pulses, or fewer than three quarters of one sign's pulses moved the charge on C2 their way (correction_by_sign and sign_failures, tests/test_closed_loop.py).

Result (loop bench at tt, schematic, `signoff sim signoff/pumice-tile.toml loop --corner tt` at commit 31f6d37, with the 2 ps repeat of both transistor runs): reference delay 3.80 ns, all ten divisions counted their words, and the PFD pulses were -1942, -1012, then 1248, 1810, 1852, 2325, 1555, 1639, 1399, 1143 ps (UP 9 of 9 and DN 2 of 2 moved the charge their way). Both signs are now exercised, but not yet from lock. The first two divisions still run 4.6 ring cycles longer than two of 13.2, so with the reference on the later edges the first two edges come early, their DN pulses slow the ring, and the divider then runs 1.1 to 2.3 ns late. Holding a smaller word at the operating point, so that the first division and the reset word's division together last about 26.4 ring cycles, should remove that offset; it is not tried yet.

## tt at commit bc80648

The loop bench at tt (`signoff sim signoff/pumice-tile.toml loop --corner tt`, commit bc80648, schematic; the check deck and the cells are those of 885a2a2) gave a check run that counted all ten divisions right but showed 9 UP pulses and one DN pulse wider than 25 ps: 7746 3763 3875 3172 2472 2331 -792 -11 362 364 817 9 ps. It needs two of each, so loop.locked is 0 at tt. A lead-in made again with the loop deck of the earlier commit gave the same divider edges to 0.1 ps. The first pulses are the start-up kick found in the power run (note "Power run at 4.0 GHz still pulling in"): the ring starts at 8.5 ns and the reference holds UP on until the divider's first edge, so the loop is still pulling in when the reference is held back, and the hold-back gives one clear DN pulse. Not fixed yet. The power run's forced start, with the reference advanced and then held back after the release, would give both signs from lock.
