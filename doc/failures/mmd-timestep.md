# Collapsed time step in the divider benches

benches/mmd_counts.sp stopped with "timestep too small" (6.25e-24 s) at 0.55 to 7.3 ns whenever the maximum step was 5 ps, with trap or gear and with XSPICE bridges, ideal switches or pass gates retiming the word. The same divider ran 30 ns at a fixed word with 5 ps steps. A 2 ps maximum step ran through, so both divider decks use it, which doubles their CPU time.

The count deck has since been registered on div_clk and started from a supply ramp, and runs at 3 ps (note "Divider count deck collapses at ff with a 4 or 5 ps step").
