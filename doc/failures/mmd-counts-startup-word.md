# Divider count deck judged a division loaded during its supply ramp

In `make mismatch` at commit f0926f8, the first run with the word registered on div_clk, seed 2 at ss counted 14 in the division from 1.562 ns where benches/mmd_counts.py expected 10. The word stood at the rails (0.665 V on p1 and p3, 0 on the rest), so it was not half-switched. The other 23 divider runs counted every checked division right.

The divider of this seed came out of the supply ramp with its first edges early (modout at 0.543 and 0.829 ns, div_clk at 0.634 ns), while the supply reached its full 0.665 V only at 1 ns. The new flops took the lead-in word 10 at div_clk's first edge and drove it at the full supply at once, so the modout edge at 0.829 ns loaded 10 at a supply of 0.55 V, and the check judged the next division, which the divider had not yet set up right. With the old pass gates the word rose only with the ramping supply, and the check read such early words as less than 4 and skipped them. The division after it counted 10.

The deck now holds the word flops reset until 1.02 ns, just after the ramp, as the modulator would be held, so every word loaded during the ramp is 0 and the check leaves it out. A run of seed 2 at ss on that deck (commit 17a6452) checked 19 divisions with no error in 181 CPU s. The mismatch tables in the datasheet are from the run before this change.
