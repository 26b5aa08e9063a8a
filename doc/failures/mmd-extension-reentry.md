# Extension re-entry miscounts

When the extension bits were loaded from the word on the same modout edge as the p bits, a cycle-level model of the four-cell chain (scratch, not a circuit deck) miscounted at every crossing of 7/8 and 15/16, for example 7 to 8 gave 11 and 15 to 16 gave 23. The p bits only act in the next cycle, because every cell takes its swallow decision just before the modout edge, while the extension changed the current cycle at once. A re-entering cell also came back in an arbitrary state.
The fix loads the extension one modout edge after the word, so both act in the same division cycle, and holds a bypassed cell on its own clock at Q1 = 0, Q2 = p, mod = 0, which is the state a running cell has at the modout edge. Cell 3 is clocked from cell 2's input clock while cell 2 is bypassed, so its preset still loads. The model then counted right in all of about 360 division cycles, in which 300 random words from 4 to 31 changed on every cycle.
