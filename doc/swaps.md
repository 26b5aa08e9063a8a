# Block swaps at tt

Written by `make swaps` (pumice/swaps.py). Each stage runs the loop bench deck at tt for 600 ns with the named blocks on transistors and the rest behavioural (benches/behavioural/blocks.sp), and judges lock from the phase error and vtune of the last two 32-cycle windows. Schematic netlists, no layout.

| Stage | On transistors | N | Locked | Verdict | Phase error (ps) | vtune (V) | CPU (s) |
|---|---|---|---|---|---|---|---|
| 5 | loop_filter, cp, bias, ldo, pfd |  | no | stage5: ngspice failed (simulation(s) aborted, Timestep too small, doAnalyses: , Error:) in /work/main/build/swaps/runs/stage5 |  |  |  |
