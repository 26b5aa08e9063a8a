# Divider count deck collapses at ff with a 4 or 5 ps step

To cut CPU time we ran the divider count deck (benches/mmd_counts.sp) at 5 ps, 50 steps of its 4 GHz clock, in place of 2 ps. At tt and ss it ran through and counted the same 33 divisions right as at 2 ps, every division starting within 1 ps of its 2 ps time, in 167 and 161 CPU s against 318 s at 2 ps. At ff (0.735 V, −40 °C) it stopped with "Timestep too small" at 3.82 ns.

Runs of the first 20 ns at ff stopped as follows (schematic, trap unless noted):

| Step | Options | Stopped at |
|---|---|---|
| 5 ps | as in the deck | 3.82 ns |
| 5 ps | chgtol=1e-15 | 2.85 ns |
| 5 ps | rshunt=1e10 | 3.82 ns, trouble with node ckb |
| 5 ps | reltol=1e-4 | 2.85 ns, trouble with node ckb |
| 5 ps | xmu=0.3 | 2.84 ns |
| 5 ps | method=gear | 3.82 ns |
| 4 ps | as in the deck | 4.30 ns |
| 4 ps | rshunt=1e10 | 4.30 ns |
| 4 ps | reltol=1e-4 | 6.30 ns |
| 3 ps | as in the deck | ran through |

Every stop fell 45 to 96 ps after a rising edge of the ideal clock source, and ckb is the first inverter of the deck's own input buffer, the node that also failed the operating point at −40 °C.

The deck now runs at 3 ps. The whole run at ff counted the same 35 divisions right as at 2 ps, each starting within 1 ps of its 2 ps time, in 228 CPU s against 315 s (53,797 time points against 76,207). Under `signoff sim` tt and ss again checked 33 divisions and ff 35, with no error and no required change missing, in 256, 257 and 272 CPU s on a machine shared with other runs. Started side by side at tt on that machine, the 2 ps and 3 ps decks took 446 and 352 CPU s and printed the same table.
