# Block swaps at tt

Written by `make swaps` (pumice/swaps.py). Each stage runs the loop bench deck at tt with the named blocks on transistors and the rest behavioural (benches/behavioural/blocks.sp). Until the ring is on transistors a stage settles for 600 ns and lock is judged from the phase error and vtune of the last two 32-cycle windows. With the ring on transistors a full settling run costs more than an hour, so those stages run ten reference cycles from the preset band and vtune and are judged on the division counts and the direction of each correction, as in the loop bench. Schematic netlists, no layout.

Stages 6, 7 were rerun on their own (`python3 -m pumice.swaps 6 7`); the other rows are kept from the report before.

| Stage | On transistors | N | Run | Passed | Verdict | Phase error (ps) | vtune (V) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| 0 | none | 13.0000 | 600 ns settling | yes | locked | -3.3 | 0.282 | 5 |
| 1 | loop_filter | 13.0000 | 600 ns settling | yes | locked | -4.5 | 0.282 | 30 |
| 2 | loop_filter, cp | 13.0000 | 600 ns settling | yes | locked | -5.0 | 0.282 | 366 |
| 3 | loop_filter, cp, bias | 13.0000 | 600 ns settling | yes | locked | -4.6 | 0.282 | 445 |
| 4 | loop_filter, cp, bias, ldo | 13.0000 | 600 ns settling | yes | locked | -5.2 | 0.282 | 690 |
| 5 | loop_filter, cp, bias, ldo, pfd | 13.0000 | 600 ns settling | yes | locked | -7.7 | 0.282 | 756 |
| 6 | loop_filter, cp, bias, ldo, pfd, vco, outbuf | 13.0000 | 48 ns from lock | yes | 10 divisions, 0 miscounted; 100% of cycles corrected the right way | 21.6 | 0.255 | 244 |
| 7 | loop_filter, cp, bias, ldo, pfd, vco, outbuf, mmd | 13.2000 | 48 ns from lock | yes | 9 divisions, 0 miscounted; 100% of cycles corrected the right way | 955.4 | 0.271 | 584 |
