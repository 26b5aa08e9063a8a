# vco: V-to-I input follower lost the low end of vtune

The first V-to-I drove the gate of the PMOS supply device of each flipped voltage follower straight from the drain of the PMOS input device. Below vtune of about 0.25 V the supply device needed its gate near 0.40 V, so the input device's drain sat at its own source voltage and it went into triode. A scratch DC sweep of vtune from 0.10 to 0.50 V on the vco netlist at tt showed node xt stuck at 0.40 V and the tuning current flat below 0.25 V. The input device's drain now goes into a common-gate NMOS (NT8, NM8) held near 0.18 V, which frees the gate node of the supply device. The same sweep then gave 2.51 to 2.54 uA per 50 mV over 0.10 to 0.50 V.
