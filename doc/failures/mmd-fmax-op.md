# mmd: divider sweep deck had no operating point at tt

benches/mmd_fmax.sp stopped before time zero at tt (0.70 V, 25 °C, cells of 9cded8a): gmin stepping, source stepping and the transient operating point all failed, with ngspice naming the input clock buffer's node ckb. Its count loop then read `half` from a vector that did not exist and every measure failed, so the deck printed fmax_ghz = 0 from its initial value. The deck also measured the div_clk edges up to the 34th, past the end of a 30 ns sweep, so a good run ended in failed measures as well, which the runner rightly refuses.

The deck now ramps its supply from zero over 1 ns, as the divider count deck does (note "Divider count bench found no operating point at ff"), and writes div_clk, the input phase and the input frequency. pumice/crossings.py checks every division after the first two against 16 input cycles and takes the input frequency at the end of the last good division. A divider that stops toggling counts as failed at its last edge. At tt the sweep ran to its end at 9.68 GHz with every one of 9 divisions right, for 114 CPU s.
