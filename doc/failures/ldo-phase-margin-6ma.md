# ldo: phase margin at 6 mA fell below 45 degrees at ff

With 800 pF ideal on vreg, benches/ldo_ac.sp gave 22 to 39 degrees at 6 mA at ff and 34 to 51 degrees at tt, because the 6 mA crossover sits at 120 to 270 MHz, close to the pass-gate pole. Raising the OTA current and a 2 pF feedforward capacitor across the upper divider resistor were not enough on their own. A 1 ohm resistor in series with the output capacitor adds a zero near 200 MHz and brought the 6 mA margin to 59 degrees at ff and 72 degrees at tt, while the 50 MHz rejection at the ss trough stayed above 22 dB.
