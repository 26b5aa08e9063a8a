# PFD deck found no operating point at ff with seed 2

In the mismatch runs at ff (0.735 V, −40 °C, `make mismatch` at commit 8d7b852), benches/pfd_delay.sp with seed 2 found no operating point. Gmin stepping, source stepping and the transient operating point all failed, so the transient and every measure after it failed. The other seven seeds and the nominal deck converged. The log names no node, so which node lacked a DC path is not known.

A scratch run of the same seed with `.options rshunt=1e10` (10 GΩ from every node to ground, as in the filter's AC deck) converged and gave −0.82 ps UP against DN and a 45.76 ps reset pulse. The deck does not carry rshunt yet. When it does, its comment must say why.
