# Divider count deck held a half-switched word

In the mismatch runs at tt (`make mismatch` at commit 8d7b852, the divider deck stopped after 219 clock periods), seeds 4, 5, 6 and 8 each counted 15 in one division where benches/mmd_counts.py expected 7. It was the first division after the word fell from 8 to 7 (seeds 4 to 6) or from 10 to 7 (seed 8). ss and ff counted every division right.

The divider comes out of its supply ramp in a state that differs by seed, so its divisions fall at a different phase of the word's time grid. In these four seeds the grid changed the word 48 ps before div_clk fell, while the retiming pass gates were still open. The gates closed during the 20 ps source ramp and left p0 to p2 at 0.41 to 0.42 V and p3 at 0.31 to 0.32 V on their 10 fF holds for a whole division. At the next modout edge the divider's word flops took all four bits as high and loaded 15, while the check reads the word at half of clk_in's swing and took 7. A run of seed 4 that also wrote the divider's inner nodes showed w3 still high and byp2 low after that edge, so cell 2 stayed in for the division, and w3 fell only at the following modout edge. Seed 1, whose word changed 1.05 ns before div_clk fell, loaded 7 and counted 7.

The divider counted the word it was given, so the errors belong to the bench's stimulus. The cells are unchanged. The grid must not change the word in the last clock period of div_clk's high phase, for example by retiming the word on div_clk's falling edge or by moving the grid away from the edge at every start phase, and the check should refuse a word that stands between the rails at its loading edge. The mismatch tables print the word's levels at the loading edge of every miscounted division.
