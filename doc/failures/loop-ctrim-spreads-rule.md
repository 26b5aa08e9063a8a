# loop: filter code from the corner's spreads, not from the RC timer

The loop, integer and noise benches set the filter's ctrim from rspread × cspread, to the code that brings R C nearest nominal. The logic and the model take it from the replica RC timer's count through rc_trim (model/calibration.py), which aims at 0.96 of nominal R C. The two rules gave different codes at two corners. The timer deck alone (benches/bias_rctimer.sp, schematic, commit 25f5776, outside signoff) gave:

| Corner | Timer (reference cycles) | Count | ctrim from the count | ctrim from the spreads | Timer CPU (s) |
|---|---|---|---|---|---|
| tt | 69.969 | 69 | 1 | 2 | 7.7 |
| ss | 100.891 | 100 | 0 | 0 | 8.9 |
| ff | 44.891 | 44 | 5 | 6 | 9.2 |

## Fix

The benches now run the timer deck beside their first oscillator runs and take the code from its whole-cycle count through rc_trim, as the logic does. The check, settling, phase-step, integer and power decks, the filter charge of the check run and the model's side of the phase step all take that code, and the model comparison stops if the model's own timer run gives another. The noise bench takes the jitter channel's own trim and filter codes from its calibration, and the PFD reset pulse measured in the same model run.

## Result

We ran the settling and phase-step pair and the integer run near 0.30 V at tt and ff as the benches make them, outside signoff, at commit 25f5776. The same runs at the old code reproduce the sign-off run's figures.

| Corner | Figure | Old code | New code |
|---|---|---|---|
| tt | settling run phase error (ps) | −17.1 (ctrim 2) | −16.96 (ctrim 1) |
| tt | agree_pct | 4.26 | 4.285 |
| tt | static phase error at 0.30 V, ratio 16, seed 2 (ps) | 1.48 | 1.47 |
| ff | settling run phase error (ps) | −10.1 (ctrim 6) | −10.27 (ctrim 5) |
| ff | agree_pct | 15.74 | 14.75 |
| ff | static phase error at 0.30 V, ratio 10, seed 2 (ps) | 1.05 | 1.00 |

Every row still meets its limit. The integer runs' mismatch offsets are drawn in the netlist's line order, so a run outside signoff gives the sign-off figure only when its cells file lists the blocks in the configuration's order. With the blocks in alphabetical order the same runs read −3.30 and −3.10 ps at tt and −2.82 and −2.54 ps at ff.

## The aim of the code

The timer reads 69.97 cycles at tt (279.9 ns), while RC_TARGET was set from 65.5 cycles at nominal R C. Divided by each corner's R C the count is 69.97 to 70.14 cycles, so the replica runs about 7% long at every corner. At tt the logic then takes code 1, which puts the filter's R C at 0.87 of nominal, outside the ±10% that the filter's phase margin was planned for. ff's code 5 (0.94) and ss's code 0 (1.04) are as planned. Either RC_TARGET must be set from the timer's present count or the replica brought back to 65.5 cycles, in the logic and the model together. The logic bench's plant still times the replica at 261.9, 373.6 and 168.8 ns.

RC_TARGET is now 6717, 96 times the timer's 69.97 cycles at tt, in rtl/calibration_pkg.sv and model/calibration.py together, and the logic bench's plant times the replica at 279.9, 403.6 and 179.6 ns. tt takes code 2 and its R C after trim is 1.020 of nominal, ss keeps code 0 (1.037) and ff code 5 (0.941). The spread crossings count 67 and 66 cycles and take code 2 (0.979). The model bench prints the count, the code and the R C after trim at every corner, and a row of the project's configuration (filter_rc_after_trim) holds it within 0.9 to 1.1. At tt the model's settling rises from 0.844 to 0.984 µs against 1.0 µs, the least bandwidth moves from 4.777 to 4.722 MHz and the least phase margin from 60.21 to 60.04° (model bench at tt at 34e561e, outside signoff, with the V-to-I's slowest pole as well).
