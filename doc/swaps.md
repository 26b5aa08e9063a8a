# Block swaps at tt

Written by `make swaps` (pumice/swaps.py). Each stage runs the loop bench deck at tt with the named blocks on transistors and the rest behavioural (benches/behavioural/blocks.sp). Until the ring is on transistors a stage settles for 600 ns and lock is judged from the phase error and vtune of the last two 32-cycle windows. With the ring on transistors a full settling run costs more than an hour, so those stages run ten reference cycles from the preset band and vtune and are judged on the division counts and the direction of each correction, as in the loop bench. Schematic netlists, no layout.

| Stage | On transistors | N | Run | Passed | Verdict | Phase error (ps) | vtune (V) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| 0 | none |  |  | no | t is not strictly increasing at index 163756 (np.float64(5.846e-07) then np.float64(5.846e-07)) |  |  |  |
| 1 | loop_filter |  |  | no | t is not strictly increasing at index 116668 (np.float64(4.16619994e-07) then np.float64(4.16619994e-07)) |  |  |  |
| 2 | loop_filter, cp |  |  | no | t is not strictly increasing at index 38306 (np.float64(1.36806e-07) then np.float64(1.36806e-07)) |  |  |  |
| 3 | loop_filter, cp, bias | 13.0000 | 600 ns settling | yes | locked | -4.6 | 0.282 | 489 |
| 4 | loop_filter, cp, bias, ldo | 13.0000 | 600 ns settling | yes | locked | -5.2 | 0.282 | 844 |
| 5 | loop_filter, cp, bias, ldo, pfd | 13.0000 | 600 ns settling | yes | locked | -7.7 | 0.282 | 871 |
| 6 | loop_filter, cp, bias, ldo, pfd, vco, outbuf |  |  | no | vco_band5: ngspice failed (Error:, unknown subckt) in /work/main/build/swaps/runs/vco_band5 |  |  |  |
| 7 | loop_filter, cp, bias, ldo, pfd, vco, outbuf, mmd |  |  | no | vco_band5: ngspice failed (Error:, unknown subckt) in /work/main/build/swaps/runs/vco_band5 |  |  |  |
