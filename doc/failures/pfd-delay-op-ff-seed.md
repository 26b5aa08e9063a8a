# PFD deck found no operating point at ff with seed 2

In the mismatch runs at ff (0.735 V, −40 °C, `make mismatch` at commit 8d7b852), benches/pfd_delay.sp with seed 2 found no operating point. Gmin stepping, source stepping and the transient operating point all failed, so the transient and every measure after it failed. The other seven seeds and the nominal deck converged.

The log gives NaN at every node of the last iteration, the input inverters' outputs included, and names no node, so the node without a usable DC path is not known. The tool notes record the same kind of failure with the ASAP7 models at −40 °C, on nodes that only off devices hold, and the PFD's latches have several such nodes between stacked off devices. A run of the same seed with the new stop time alone still had no operating point, so this is a separate failure from the sweep's last step.

The deck now carries `.options rshunt=1e10` (10 GΩ from every node to ground, 67 to 74 pA at the corners' supplies), with a comment saying why. We took rshunt rather than a .nodeset because the log names no node to seed, and because rshunt moves the printed figures by less than the 0.01 ps we allow. Against the deck on main without mismatch, every figure it prints moved by at most 0.004 ps (up_delay_ps at ss, 62.455 to 62.451 ps), and reset_ps and updn_mismatch_ps by at most 0.001 ps at tt, ss and ff. Seed 2 at ff now converges and gives −0.824 ps UP against DN and a 45.764 ps reset pulse.

In `make mismatch` at commit f0926f8 seed 2 at ff gave −0.82 ps and 45.8 ps like the scratch run, and the seeds that had run before gave their earlier figures to the last printed digit.
