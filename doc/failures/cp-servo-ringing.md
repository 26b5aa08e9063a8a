# Servo loop rang after long pulses

With 4.4 uA amplifier tails, a 0.1 pF hold node and 20 kohm to a 1 pF hold capacitor, the loop crossed over near the 80 MHz pole of the hold network and rang with a 4 ns period for more than 10 ns after a 1 ns UP pulse (scratch servo transient at tt). The tails were cut to 1.1 uA, the node capacitor to 50 fF and the hold capacitor raised to 2 pF, which removed the ringing. The zero at 20 kohm times 2 pF leaves a 40 ns tail, so benches/cp_table.sp still reads the dummy node 7 to 22 mV from vctrl 8 ns after each 50 mV step, and its table points at 0.15 to 0.2 V carry up to 5% of that settling error.
