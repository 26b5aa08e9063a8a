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

The V-to-I's input follower runs out of room under vdd. The PMOS input device NPT1 (gate at vtune) holds its source xt one source-gate voltage above vtune, and the supply device NPT2 feeds xt from vdd. This only works while vtune + Vsg(NPT1) stays about 60 mV under vdd, which NPT2 needs as its drain-source voltage. Cold on the slow models Vsg is about 0.22 V, so at 0.665 V that room is gone above vtune 0.40 V. We read the operating point of the band 5 table deck from the same run with vtune held (with the shunt that the crossing needs, failure note "vco and outbuf: no operating point at ss and -40 °C"):

| vtune (V) | 0.30 | 0.40 | 0.42 | 0.44 | 0.45 | 0.46 |
|---|---|---|---|---|---|---|
| xt (V) | 0.519 | 0.616 | 0.635 | 0.650 | 0.651 | 0.652 |
| NPT2's gate yt (V) | 0.345 | 0.309 | 0.264 | 0.111 | 0.079 | 0.065 |

Above 0.42 V, xt no longer follows vtune and NPT2's gate is driven to the bottom, so the tuning current through RT stops rising and the band flattens.

## Fix

The followers and their folds (NPT1, NT3, NT8, NPT7, NPT2 and the same five on vc_mid) gave way to two
instances of a new cell, vtoi_buffer. It is a folded cascode with an NMOS and a PMOS input pair, copied from
the input stage of vco_current, driving a PMOS pass device (nfin 8) that feeds xt. The amplifier holds the
node s at the input, and a 40 kΩ resistor from xt to s carries 2.5 µA to a sink, so xt sits 0.1 V above
vtune and xm 0.1 V above vc_mid. The shift is common to both paths, so the tuning current (vtune − vc_mid)/RT
keeps its value, and at vtune 0.46 V xt is at 0.56 V, 0.1 V under vdd at 0.665 V and -40 °C. With 25 fF
from the amplifier's output to vdd the buffer rang at ff, -40 °C, 0.735 V (a 10 mV step overshot by 108%,
with a sustained tone at the top of the range), because the resistor and the input pair's gates made a
pole near 660 MHz. 20 fF across the resistor and 100 fF at the output bring the overshoot under 6% at tt,
ss cold, ff hot and ff cold, and the 10 mV step settles within 2.6 ns.

The same bench on the cells of a8fbc09 (signoff sim, outside CI) reads:

| Row | Figure | Limit |
|---|---|---|
| bandwidth_low_slow_cold (MHz) | 4.612 | ≥ 3.5 |
| bandwidth_high_slow_cold (MHz) | 5.665 | ≤ 6.5 |
| phase_margin_slow_cold (°) | 56.87 | ≥ 50 |

Band 5 now reads 3.8268, 3.9043, 3.9742, 4.0120 and 4.0465 GHz at 0.40, 0.42, 0.44, 0.45 and 0.46 V, and the
least slope of the step ending at 0.45 V is 0.948 of its band's average (band 7). The least bandwidth is now
a start-up case at the bottom of band 3, and the least margin a retune to the top of band 4 (vtune 0.442 V).
The bench took 1834 CPU s.

Two costs remain. The sink's current rises by 11% as s goes from 0.15 to 0.45 V, a drain conductance that a
longer channel (336 nm) did not reduce, so the buffer's gain is 1.06 at the bottom of the range and 1.02 at
the top, and the ring's gain spread about each band's average grew from 9.8, 8.2 and 12.2% to 12.9, 14.2 and
15.8% at tt, ss and ff (tables of `make tables` on a8fbc09); the row vco_gain was already unmet. And with
the buffers the oscillator's decks at ff, as at the slow and cold crossing, find no operating point and are
run again with the shunt.
