# CI's time report stopped on a bench folder without a CPU line

The CI run of 639fbbb (fresh clone, shared folder beside it) ended SIGNOFF OPEN, and `.ci/run` then
stopped with exit status 1 right after the heading of its CPU and wall time report. The first folder
the report reads is bias_off/ff. The bias-off deck takes an operating point only, so ngspice printed
no "Total analysis time" line, and grep found nothing. The script runs under `set -euo pipefail`, so
grep's status ended the whole script at that assignment.

Both are fixed in 6e7bc5e. The report's two greps now tolerate an empty match, and the bias-off deck
calls `rusage time` after its operating point. The report section of the new script was run again on
the folder of that CI run and listed every bench, with "none printed" for the three bias-off runs of
the old deck.

The CI run of 86d1231 on a fresh clone, with the shared folder beside it, then ended with exit status 0 in 4381 s and printed the bias-off runs' CPU time.
