# Settling at ff with the RC trim aimed at 1.02

With RC_TARGET = 6681 the trim aimed the filter's R C at 1.02 of nominal, the product that code 2 gives at tt. At ff the replica timer counts 42 cycles, so the logic took code 6 (R C 1.04) over code 5 (0.94). The model on the ff tables of the model bench run at commit 21b385c then settled the 2.2 to 2.0 GHz step to 20 ppm in 1.008 µs, against 1.0 µs. The slow part of every step is the closed-loop pole beside C2's zero near 1.1 MHz, whose time constant (about 110 ns) scales with R2 C2, so a few percent of R C is a few percent of settling time.

The trim now aims at 0.96 of nominal (RC_TARGET = 6288, model/calibration.py). ff takes code 5, and the same step settles in 0.924 µs with a phase margin of 54.5° or more. tt keeps code 2 (1.02) and 0.992 µs, and ss keeps code 0 (1.04), since no lower code exists there. Every corner stays within the ±10% of nominal R C that the filter's phase margin was planned for. The control logic must carry the same constant.

The aim later moved to the timer's measured count at tt (RC_TARGET = 6717), since the replica runs 69.97 cycles there and not 65.5 (failure note "loop: filter code from the corner's spreads, not from the RC timer").
