# model: filter and V-to-I pole typed in Python

The model's loop filter was a set of typed constants (C1 0.5 pF, R2 7 kΩ, C2 20 pF, R3 10 kΩ, C3 0.2 pF, trim 0.72 + 0.15 × code) and its V-to-I pole a typed 100 MHz floor, so no change of the filter or the V-to-I in the schematic moved a model row.

## Filter

Built from the corner's netlist with ideal elements, the model missed the filter's AC run by 1.07% at tt (code 1), 8.64% at ss (code 0, at 0.2 MHz) and 0.60% at ff (code 5). The closed switches sit in series with their slices, and at ss every slice was open, its switch leaking 1.1 to 12 MΩ at 110 °C. The model now takes each slice in series with its switch chain's resistance from the AC deck's operating point, and the model bench refuses loop figures when any code in use differs by more than 2% at 0.2, 10 or 50 MHz. The leak itself was fixed in the cell (note "Loop filter: open trim switches leaked at 110 °C").

## V-to-I pole

benches/vco_vtoi.sp took the pole from the 63% crossing of the mirror gate xvco.dn after a 0.30 to 0.35 V step of vtune. The crossing fired on the ring's ripple on that node and read 2097 MHz at tt, its i(Vreg) included the output buffer's load, and its 8 ns hold left no room for a slow pole. The deck now settles 48 ns, holds 28 ns after the step and feeds the buffer's load from its own supply. The pole is taken from the mean delay of the ring's tail current, averaged over each ring cycle with its levels taken over whole reference cycles, and the run fails unless the reference had settled before the step and the current has settled by the end (pumice/filter_bench.py). It reads 326.5, 170.8 and 880.2 MHz at tt, ss and ff (CI run of 74f9fc2, schematic), against a no-step control about 10% high.
