# vco: V-to-I out of room at the top of vtune, slow and cold

At the slow and cold crossing at low supply (ss models, 0.665 V, -40 °C, rspread = cspread = 1.2) every band of the ring bends over above vtune 0.40 V. Start-up at the typical count phase still locks every channel with 4.66 to 5.07 MHz of bandwidth and 58.7 to 59.2° of phase margin, but a retune in place to the top of a band leaves the loop with far less gain. The worst case is a retune from start-up at N = 13 to N = 15.61 in band 5, which locks at vtune 0.450 V with 0.800 MHz of bandwidth and 33.1° of phase margin, against the specification's 3.5 to 6.5 MHz and 50°. Sign-off's slow corner is hot and its cold corner is fast, so no sign-off corner reaches this crossing.

The figures come from the bench model_slow_cold, run once with `signoff sim signoff/pumice-tile.toml model_slow_cold --corner tt` on the schematic cells of d651636. The bench takes the oscillator table on transistors at the crossing, with vtune steps of 20 and 10 mV above 0.40 V, and then the block tables and the phase-domain model's start-up and retunes to both ends of every band. It took 1636 CPU s and 496 s of wall time.

| Row | Figure | Limit |
|---|---|---|
| bandwidth_low_slow_cold (MHz) | 0.800 | ≥ 3.5 |
| bandwidth_high_slow_cold (MHz) | 5.071 | ≤ 6.5 |
| phase_margin_slow_cold (°) | 33.1 | ≥ 50 |

Band 5 on transistors in that run:

| vtune (V) | 0.40 | 0.42 | 0.44 | 0.45 | 0.46 |
|---|---|---|---|---|---|
| frequency (GHz) | 3.7693 | 3.8406 | 3.8911 | 3.9024 | 3.9043 |
| slope of the step ending here, over the band's 0.15 to 0.45 V average | 1.10 | 1.10 | 0.78 | 0.35 | 0.06 |

The step from 0.44 to 0.45 V has between 0.27 (band 6) and 0.35 (band 5) of the band's average slope. The model's gain at 0.45 V also takes in the nearly flat step above it, so the loop at the top of a band sees even less than that.

## Cause

The V-to-I's input follower runs out of room under vdd. The PMOS input device NPT1 (gate at vtune) holds its source xt one source-gate voltage above vtune, and the supply device NPT2 feeds xt from vdd. This only works while vtune + Vsg(NPT1) stays about 60 mV under vdd, which NPT2 needs as its drain-source voltage. Cold on the slow models Vsg is about 0.22 V, so at 0.665 V that room is gone above vtune 0.40 V. We read the operating point of the band 5 table deck from the same run with vtune held (with the shunt that the crossing needs, doc/failures/vco-op-ss-cold.md):

| vtune (V) | 0.30 | 0.40 | 0.42 | 0.44 | 0.45 | 0.46 |
|---|---|---|---|---|---|---|
| xt (V) | 0.519 | 0.616 | 0.635 | 0.650 | 0.651 | 0.652 |
| NPT2's gate yt (V) | 0.345 | 0.309 | 0.264 | 0.111 | 0.079 | 0.065 |

Above 0.42 V, xt no longer follows vtune and NPT2's gate is driven to the bottom, so the tuning current through RT stops rising and the band flattens.

## Fix

The fix is still to come. We plan to drive the V-to-I's node from a buffer that holds it at vtune + 0.1 V, in place of one PMOS source-gate voltage, so that the follower keeps its room at 0.665 V and -40 °C up to the top of the control range. Until then, bandwidth_low_slow_cold and phase_margin_slow_cold stay on signoff/pending. bandwidth_high_slow_cold is met on the landed cells.
