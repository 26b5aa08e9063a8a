# Bandwidth above 6.5 MHz at ff after a retune down a band

The model bench at ff (signoff sim, commit 21b385c) gave bw_max_mhz = 7.454 against 6.5. Start-up alone keeps every ratio from 8.0 to 16.0 within 4.67 to 5.64 MHz. The high figure comes from retunes in place to the bottom of a band, the worst being band 2 calibrated at N = 10.5 and retuned to N = 8.16, where the loop settles at vtune 0.157 V with trim code 0.

The ff ring's gain is about 1.6 times that at tt (band spans 1.62 to 1.65, against 1.25 to 1.45 planned and 1.31 to 1.33 at tt), so gain trim asks for code -1 to 0 at start-up and for lower codes after a retune to a lower ratio, but the code stops at 0. The local gain at the bottom of band 2 is also 15% above the average that the tap counts measure (4.9 against 4.3 GHz/V). Neither GAIN_K nor the RC trim can lower the pump current below code 0's, so this is not mended in the model. The pump's trim range must reach about 0.7 of code 0's current, or the ring's span at ff must come back within 1.45. This is the first recorded attempt.

## Second record, CI run of 885a2a2

After the ring's repair the ff span grew to 1.85 to 1.91, and the model bench gave bw_max_mhz = 9.549 and pm_min_deg = 49.28, with every start-up channel already at code 0 (5.76 to 6.93 MHz). Both figures come from one channel. Band 4 is calibrated at N = 13.25 with tap counts 706, 887 and 1055, an average gain of 6.82 GHz/V, and then retuned in place to N = 9.669 (2.42 GHz, vtune 0.155 V). There the local gain is 7.84 GHz/V, 15% above the counts' average, and Kvco/f is 3.24 /V, against 2.06 /V at the calibrated channel and 1.23 /V at tt. The old arithmetic asked for code -4, the code stopped at 0 (14.3 µA), and the crossover moved to 9.55 MHz, near the filter's upper poles, which leaves 49.3°. Working the same arithmetic on every ratio of the three corners' tables of that run, ff needs 0.50 to 1.21 of the old code 0's current for 5 MHz and ss up to 2.8 times it, a range of 5.6 to 1 against the trim's 2.5 to 1. The counts' average also misses the gain where the loop sits by a factor of 0.87 to 1.32 after retunes to the ends of a band, which alone moved ss down to 3.74 MHz.

## Fix

- The pump's bias now sums 10 + 3 code fins against an 18-fin diode on iref (cells/cp.sch), a range of 5.5 to 1 by fin count. The design runs at tt read 5.75 µA at code 0, 19.1 µA at code 8 (5% under its old current) and 25.6 µA at code 12, at vctrl 0.30 V. The bias amplifier's and the servo tail's mirrors take two fins to keep their 1.1 µA.
- Gain trim takes the ring's slope at the target from the parabola through the lo, mid and hi counts, with the target held within the control range, and rounds the level GAIN_K N / slope to the nearest code. GAIN_K is 430 (model/calibration.py and rtl/calibration_pkg.sv, checked bit for bit by tests/test_gain_trim_rtl.py). A retune in place reruns it with the new N, as before, so the trim follows the gain where the loop will settle.
- On the oscillator tables of the CI run of 885a2a2 with pump tables of the new cell (schematic design runs at four codes a corner, interpolated between), the worst channel above takes code 0 and 5.16 MHz with 58.5°, and the arithmetic gives 4.76 to 5.49 MHz at tt, 4.03 to 5.21 at ss and 4.73 to 5.74 at ff, with at least 57.8°.

## Result

The model bench at ff (`signoff sim signoff/pumice-tile.toml model --corner ff`, commit c492a3a, model fed by schematic block runs) gives bw_min_mhz = 4.747, bw_max_mhz = 5.74 and pm_min_deg = 57.76, with no calibration failure. Start-up with typical counts takes codes 2 and 3 (4.85 to 5.73 MHz), and retunes take codes 0 to 5. The greatest bandwidth is now a start-up channel at N = 12.75 with slope_low counts, which rounds up to code 3, where a step is 19% of the current, and the least is N = 14.292 retuned from 10.5 to the top of band 2. settle_us is 0.924 and spur_dbc -93.4 at the same run.

The same bench at tt (commit 7a76812, whose cells and model are those of c492a3a) gives 4.762 to 5.514 MHz and 58.03°, with codes 5 to 7 at start-up and 4 to 10 after retunes, and settle_us = 0.84. At ss (commit 0ff7aaa, the same cells and model) it gives 4.029 to 5.22 MHz and 58.43°, with codes 7 to 13, and settle_us = 0.988 against 0.98 in the CI run of 885a2a2.
