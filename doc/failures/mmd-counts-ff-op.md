# Divider count bench found no operating point at ff

benches/mmd_counts.sp, run by signoff at ff (0.735 V, -40 °C), stopped before time zero: gmin stepping, source stepping and the transient operating point all failed. The same deck had run at tt and ss. The TSPC cells are dynamic, so their DC state is poorly defined, and convergence at one corner says little about the next. The deck now ramps the supply from zero over 1 ns, whose operating point is trivial; the first word, 10, lasts 7.5 ns, and the check skips the divisions before the second modout edge, so the start-up counts are not judged.
