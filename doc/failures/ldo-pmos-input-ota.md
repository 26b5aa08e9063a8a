# ldo: PMOS-input OTA ran out of gain at the ss trough

The first regulator used a PMOS input pair with an NMOS mirror load, since the 0.25 V input level suits a PMOS pair. At the ss ripple trough (0.665 V minus 20 mV, 110 C) benches/ldo_ac.sp showed a loop gain of only 12 to 17 dB and vreg at 0.447 to 0.539 V over 0.1 to 6 mA. The pass gate has to swing from about 0.17 V to 0.46 V over that load range, and with the tail and the output device both squeezed into 0.645 V the OTA gain fell to 2 to 5. An NMOS pair with a PMOS mirror load fixed it: the mirror lets the gate rise close to vdd at light load, and the pair works in weak inversion with its tail a few tens of millivolts above vss. Note that the tail then runs in triode, so the OTA current follows the input level rather than ibias.
