# Integer run near vtune 0.44 V not settled in 600 ns

The integer bench at tt (`signoff sim signoff/pumice-tile.toml integer --corner tt`, commit 4f01d08, schematic) ran its three static-phase-error runs side by side in the settling form, each from the ratio and band whose settled vtune in the corner's table lies nearest its target:

| Target vtune | Ratio | Band | Table vtune | Mismatch seed | Settled vtune | Phase error | Verdict |
|---|---|---|---|---|---|---|---|
| 0.16 V | 13 | 6 | 0.152 V | 1 | 0.152 V | -11.04 ps | locked |
| 0.30 V | 15 | 6 | 0.282 V | 2 | 0.282 V | -13.06 ps | locked |
| 0.44 V | 15 | 5 | 0.431 V | 3 | 0.431 V | -17.45 ps | phase still moving 31.3 ps a window |

The run near 0.44 V had not settled by 600 ns, so the bench printed no integer.spe_ps and failed. Near the top of the control range the ring's gain is lowest (band 5 at tt rises 0.114 GHz from 0.40 to 0.45 V against 0.214 GHz from 0.10 to 0.15 V), so the loop is slowest there, and the run starts with the settling form's divider two divisions of 16 away from lock.

The same run made 1000 ns long (outside signoff, same deck and seed) collapsed at 5 ps at 208.7 ns, and its 2 ps repeat could not finish in the time we had, so it was stopped. Whether 1000 ns settles near 0.44 V is not known yet. The bench now prints no figure for an unsettled run and exits 0, so static_phase_error fails as unmeasured with the reason printed, while the power row, which was locked, keeps its figure (in the run above the bench exited 1 and signoff took neither row).

At ff the run near 0.30 V missed in the same way. Made outside signoff from the ff oscillator table of bands 5 and 6 (ratio 15, band 5, table vtune 0.299 V, seed 2, settling form at 2 ps because the 5 ps runs at ff collapse, 1160 CPU seconds), it ended with vtune 0.299 V steady within 0.17 mV but a phase error of -19.4 ps still moving 32.7 ps a window. The phase settles through the filter's integrating path, whose time constant is over 100 ns, from a start two divisions of 16 away from lock, so 600 ns leaves some tens of picoseconds. Either a longer run or a settling-form start whose reference is placed on the behavioural divider's third edge (which can be computed from its fixed first moduli, with no lead-in) should fix it; neither is tried yet.

## Runs started in lock

The unsettled runs came from the start, not from the loop. The settling form's divider began with two divisions of 16 whatever the ratio, and its reference sat at a fixed 0.6 ns, so every run began up to a reference cycle from lock and spent its 600 ns pulling in through the filter's slow integrating path. The behavioural divider now starts on the integer word, and each settling run is preceded by a 24 ns lead-in in which the PFD's reference input is fed from div_clk, so both inputs see the same edge and vtune holds its preset. The lead-in gives the ring's frequency (a least-squares fit to the divider's input clock) and the phase of the divider's edges, and the run proper takes a PWL reference on those edges from the divider's first one. Where the ring runs more than 300 ppm off target, vtune is corrected through the table and a second lead-in is made.

With the same judgement (two 32-cycle windows), the integer bench at tt (`signoff sim signoff/pumice-tile.toml integer --corner tt`, schematic, commit bc80648) ran 300 ns a run:

| Target vtune | Ratio | Band | Seed | Phase error | Moving a window | vtune drift | CPU, run and lead-in |
|---|---|---|---|---|---|---|---|
| 0.16 V | 8 | 1 | 1 | -2.98 ps | 0.16 ps | 0.005 mV | 350 s and 25 s |
| 0.30 V | 16 | 5 | 2 | 1.83 ps | 0.39 ps | 0.003 mV | 409 s and 27 s |
| 0.44 V | 10 | 0 | 3 | -4.79 ps | 0.19 ps | 0.010 mV | 341 s and 21 s |

The phase error reaches its final value within about 60 ns, so 300 ns is set by the judgement's 68 paired cycles rather than by settling. The runs now stop at 284 ns, which leaves 70.

At ss the same steps ran outside signoff (the bench's own bench_integer on the ss corner of the limits file, two simulations at a time, commit d2d419f, schematic, 1791 CPU seconds in all). Near 0.30 V (ratio 14, band 5) the run locked at 3.32 ps, moving 0.17 ps a window, and near 0.44 V (ratio 8, band 0) at -8.22 ps, moving 0.61 ps. Near 0.16 V the plan had taken ratio 12 in band 5 at a table vtune of 0.1476 V. That run settled at -6.86 ps, moving 0.74 ps a window, but the lock judgement holds vtune to 0.15 to 0.45 V and failed it, so the row took no figure. The plan now takes only channels whose table vtune lies inside the control range. At ss that moves the low run to ratio 13 in band 5 at 0.229 V, the lowest integer channel that bands 0, 1, 2 and 5 hold inside the range there. This has not been run yet.
