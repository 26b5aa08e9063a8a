# vco: band 0 above 2.0 GHz fast and hot at high supply

At the crossing of fast models, 0.735 V and 110 °C (rspread = cspread = 0.8), band 0 ran at 2.018 GHz at vtune 0.15 V, so the tile could not reach 2.0 GHz there. The oscillator table deck (benches/vco_table.sp, ideal 10 µA/rspread bias, vc_mid 0.30 V and vreg 0.50 V from the deck's sources) read 1.960 GHz at 0.665 V and 2.018 GHz at 0.735 V at the same crossing of models, temperature and spreads, on the cells of 16bf955. The logic's bench, calibrating on that crossing's table, ended FREQ = 8.0 in CAL_ERROR, with count_lo at 569 against the 512 that 2.0 GHz gives. Sign-off's fast corner is cold, where band 0 starts at 1.496 GHz, and the crossings table had run fast and hot only at 0.665 V, so no bench saw it.

## Cause

The bottom of the band plan had 2% of room at the fast and hot crossing at low supply, and the ring's current rises with vdd. With the ring on its own 0.50 V rail, the tail current in band 0 at 0.15 V went from 224.5 to 232.5 µA (+3.6%) between 0.665 and 0.735 V. Node voltages of the two runs put most of it in the oscillator's vdd-side current path:

- The reference servo's output g sits one PMOS source-gate voltage under vdd, so it moves 70 mV with the supply, and the amplifier's gain of about 16 turns that into 4.3 mV more on xs, the switched capacitors' voltage, which is 1.45% more reference current.
- The V-to-I's folding mirror (NT7 into the PMOS diode NPT8, copied by NPT9) sees its drains move with vdd. A cascode on NT7 and 84 nm mirror devices took 0.45% off.
- The tail mirror's drain servo lets dm drift 6.3 mV against vrs.

## Fix

The capacitor bank carries the margin. Band b switches in steps b+1 to 7, so band 0 sees all seven steps and bands 5 to 7 see only steps 6 and 7. Steps 1 to 5 are 11.3% larger (6.62, 5.87, 5.19, 4.60 and 4.06 fF a node, from 5.95, 5.27, 4.66, 4.13 and 3.65 fF), and steps 6 and 7 keep 3.23 and 2.86 fF, so band 0 gains 9% of bank capacitance and starts about 4% under 2.0 GHz at 0.15 V at this crossing, while bands 5 to 7, and with them the top of the range and the band that holds 4.0 GHz near vc_mid, stay as they were. A first fix grew all seven steps by 9% (976f1ed); it moved band 5's 4.0 GHz 22 mV up the control range, and the integer bench's power run, whose lead-in holds vtune at vc_mid, then lost lock on its release (doc/failures, Power run off lock after the capacitor bank grew in every step).

In the CI run of 0ca0cde (schematic) band 0 at 0.15 V reads 1.921 GHz and band 7 at 0.45 V 6.723 GHz at this crossing (rows range_low_fast_hot and range_high_fast_hot), range_low reads 1.672, 1.464 and 1.424 GHz at tt, ss and ff, the least band overlap 65.6, 46.2 and 84.9% (50.2% at ss before), and the power run at 4.0 GHz reads 0.882 mW as before.

The vdd dependence of the ring's current is not removed by this. Patching the three paths above (longer mirror loads in the servo, the folding cascode, a slower drain servo) took it only from 3.6 to 1.9% and moved the reference's own operating point by 19 mV, so the bank carries the margin instead, and the supply path stays on signoff/pending as vco_supply_path until the oscillator's current is rebuilt with its fixed group referenced to vss.

The crossing is now a row of the project's configuration (bench vco_fast_hot, rows range_low_fast_hot and range_high_fast_hot), `make tables` writes its oscillator table, and the logic's bench locks FREQ = 8.0 on it (case lowest_channel_fast_and_hot).
