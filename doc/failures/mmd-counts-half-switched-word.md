# Divider count deck held a half-switched word

In the mismatch runs at tt (`make mismatch` at commit 8d7b852, the divider deck stopped after 219 clock periods), seeds 4, 5, 6 and 8 each counted 15 in one division where benches/mmd_counts.py expected 7. It was the first division after the word fell from 8 to 7 (seeds 4 to 6) or from 10 to 7 (seed 8). ss and ff counted every division right.

The divider comes out of its supply ramp in a state that differs by seed, so its divisions fall at a different phase of the word's time grid. In these four seeds the grid changed the word 48 ps before div_clk fell, while the retiming pass gates were still open. The gates closed during the 20 ps source ramp and left p0 to p2 at 0.41 to 0.42 V and p3 at 0.31 to 0.32 V on their 10 fF holds for a whole division. At the next modout edge the divider's word flops took all four bits as high and loaded 15, while the check reads the word at half of clk_in's swing and took 7. A run of seed 4 that also wrote the divider's inner nodes showed w3 still high and byp2 low after that edge, so cell 2 stayed in for the division, and w3 fell only at the following modout edge. Seed 1, whose word changed 1.05 ns before div_clk fell, loaded 7 and counted 7.

The divider counted the word it was given, so the errors belonged to the bench's stimulus, and the cells are unchanged. The deck now registers the word as the MASH does, on div_clk's rising edge. Each grid word and div_clk go through an adc_bridge at half the supply to a d_dff per bit, and a dac_bridge drives p0 to p4 back through the 1 kΩ and the wire loads, with 20 ps edges at vdd. The word therefore changes about 35 ps after div_clk rises, one clk_in period after the modout edge that loaded the previous word and at least three periods before the next one, at every start phase. A grid change that meets div_clk's edge is taken whole, at that edge or at the next. The grid, the words and the stop are as before.

benches/mmd_counts.py also refuses a division whose word has a bit between 20% and 80% of the rails at its loading modout edge. It counts such a division as an error and prints the five levels, whether the word reads as a modulus or as less than 4.

The sign-off bench at tt (`signoff sim signoff/pumice-tile.toml mmd_counts --corner tt`, commit 994ad8f) checked 33 divisions with count_errors = 0 and changes_missing = 0 in 615 CPU s, and the new check on its table found no word between the rails. The same bench on the deck with the start-up reset (commit 17a6452) again checked 33 divisions with count_errors = 0 and changes_missing = 0, in 442 CPU s, and its check found no word between the rails.

In `make mismatch` at commit f0926f8 seeds 4, 5, 6 and 8 at tt counted every checked division right, as did every other seed at tt and ff. Seed 2 at ss showed a start-up error of another kind (failure note "Divider count deck judged a division loaded during its supply ramp").
