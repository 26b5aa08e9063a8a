# Divider mismatch runs too short for the change from 31 to 4

`make mismatch` ran the divider's mismatch seeds for 219 clock periods, so the word changes 4 to 31 and 31 to 4 were never counted. Lengthened to 360 periods at cdbc565, the runs at tt counted 4 to 31 but still not 31 to 4 (tt seed 7: its first division at 4 closes at 367 periods).

Cause: the arithmetic in pumice/mismatch_tables.py counted the division in which the word is loaded as the one it sets. The divider's check reads the word loaded at the modout edge before last, so a change is counted one whole division later: registered at a div_clk edge up to one division of 31 after the change at 284 periods, loaded at the next modout edge, and counted in the division after the one that edge starts, closing by 381 periods.

Fix (d81d032): the runs stop at 400 periods, and every required change is a checked crossing. The tables at d81d032 count every required change at every seed and corner, with no count error.
