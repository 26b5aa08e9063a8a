# Loop filter: open trim switches leaked at 110 °C

Each trim slice of the loop filter had its bottom plate taken to vss by a single lvt NMOS (nfin 3 to 32) with the ctrim bit on its gate. At ss (110 °C) the RC timer picks ctrim 0, so every slice is open, and an open switch at vds = 0 read 1.1 to 12 Mohm at the AC bench's operating point. Each open slice was then a series R C from its node to vss. The C2 slices had their corner near 10 kHz and the C1 and C3 slices near 0.2 to 0.4 MHz, all doublets far below the loop's 4 to 5 MHz bandwidth. With these switches in the model, the worst 200 MHz step at ss settled in 1.068 µs against the 1.0 µs limit, and in 0.988 µs on the ideal filter that the model had used before. tt (code 1) and ff (code 5, -40 °C) kept their settling figures.

## Fix

Every slice now reaches vss through a T-switch:

- two lvt NMOS in series (NCxSyT at the plate, NCxSyB to vss), each with twice the fins of the old switch, so a closed chain keeps the old on-resistance
- a 2-fin lvt PMOS (NCxSyP) that holds the middle node at vdd while the bit is low

An open plate rises until the top device's gate is well below its source, and its leak then falls to a few pA. The cell gained a vdd port and a 0.15 fF wire load on every middle node. The lower devices' leak costs 0.29 µA from vdd at ss with every slice open, and 0.03 µA at tt (operating point of the AC bench).

The AC bench now carries `.options rshunt=1e10`, because at -40 °C the operating point fails on the open plates and middle nodes, which only off devices hold. The netlist reader takes each chain's resistance from its devices' gds at the operating point, with gm and gmbs added for the top device, whose source moves with the signal.

## Figures

The figures come from the model on the committed tables, with the V-to-I, bias tap, PFD, pump pulse and RC timer runs made at each corner on the netlist before the fix (none of those cells changed) and fresh AC runs of the filter. The figures before the fix are in brackets.

| Corner, code | filter_match_pct | Closed chains | Open chains | bw_min, bw_max (MHz) | pm_min | settle_us |
|---|---|---|---|---|---|---|
| tt, 1 | 0.327 (0.230) | 166 to 1771 Ω (same) | 0.87 to 1.37 GΩ (11.6 to 124 MΩ) | 4.777, 5.533 (4.772, 5.528) | 60.21° (60.24°) | 0.844 (0.844) |
| ss, 0 | 0.446 (0.330) | 230 to 2450 Ω (same) | 0.59 to 0.91 GΩ (1.12 to 11.9 MΩ) | 4.031, 5.224 (3.970, 5.144) | 59.66° (59.99°) | 0.988 (1.068) |
| ff, 5 | 0.103 (0.077) | 125 to 1337 Ω (same) | 1.5 to 3.0 GΩ (0.22 to 2.4 GΩ) | 4.770, 5.770 (4.770, 5.770) | 60.65° (60.65°) | 0.928 (0.928) |

Closed chains are those of the codes in use and of their complements. The open figures at tt and ss are set by rshunt, and without it the ss run read 2.4 to 26 GΩ. The AC difference grew by about 0.1%, which we put down to the doubled fins' capacitance on an open plate, left out of the model (not checked on its own). It stays well under the 2% limit.

Settling at ss is now that of the ideal filter, 12 ns inside the limit.

## Charging of an open plate

An open plate charges through the top device in weak inversion, so its conductance after a time t is about C / t and its doublet has a time constant of t. The model at ss with every open slice at R = t / C settled in 1.008 µs for t = 10 µs, 0.984 µs for 30 µs and 100 µs, and 0.988 µs for 300 µs. ctrim changes only in RC_TRIM, and the band search alone then takes 7650 reference cycles (30.6 µs) before the loop closes.

## Kick when a slice closes

Closing a slice pulls its plate from where it had charged down to vss, and the node falls by the plate voltage times C_slice / C_node, up to 0.45 of it for the bit-2 slices. A transient of the filter alone with the bit-2 plates preset and ctrim2 rising at 1 ns gave:

| Corner | Plate before | vctrl, from 0.30 V to |
|---|---|---|
| tt | 0.70 V (vdd) | 0.021 V |
| ss | 0.665 V (vdd) | 0.038 V |
| ss | 0.29 V (operating point) | 0.175 V |
| ff | 0.735 V (vdd) | 0.005 V |

z and vtune end within 3 mV of vctrl. This happens only during RC_TRIM, before the band search forces vctrl to vc_mid, so the loop is never closed across it. A write of the override's ctrim while the loop is locked will kick the loop in the same way.

## Loop decks without an operating point

The T-switch left the loop decks with no operating point: an open plate is held only by the off device at its top. With the filter cell of 7224c8a, a 1 ns run of the whole transistor deck (band 4, vtune 0.28 V) failed its operating point at tt (code 1) and ss (code 0), where the single switch had converged, and the settling form failed at ff (code 5), where it had converged too. `.options rshunt=1e10` brought back ss but not tt, and a .nodeset of the plates did not help at ff. An .ic of every open plate at vdd, the value its pull-up chain leaves it at, brought back all five cases (whole deck at tt and ss, settling form at tt, ss and ff, outside signoff at 29db930). The loop and integer benches now read the open plates from the corner's netlist at the run's code (`open_plates_ic` in pumice/filter_bench.py) and start them so; the filter's noise deck converged at ss without it.
