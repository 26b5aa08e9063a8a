# ldo: 50 MHz rejection below 20 dB at the ss trough

benches/ldo_ac.sp gave 17.8 to 19.1 dB at 6 mA at the ss trough with an 800-fin pass device. With only 145 mV across it the device sits in triode, so its output resistance is a few tens of ohms against the 4 ohm of the output capacitor at 50 MHz, and the 6 mA loop gain at ss was 15 dB. Growing the pass device to 1100 fins moved it towards saturation, and with the feedforward capacitor and the output zero the final design has 24 dB of loop gain and 22.9 dB of rejection there.
