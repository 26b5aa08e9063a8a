# vco_current: a follower V-to-I cannot hold both the cold headroom and the hot zero point

The first V-to-I of the oscillator current kept the flipped voltage follower of the present ring (PMOS input NPT1 at 2.5 uA) and set the tuning zero V0 by a matched follower: the resistor ran from xt = vtune + Vsg to a node held at vr + Vsg of a copy of NPT1, with the sink cascoded down to the ring's tail drain. Scratch DC sweeps of the cell alone at tt, ss, ff and ss at -40 C (14:52 to 14:58 UTC, before the cell was committed) showed two failures at opposite ends of temperature:

- At ss and -40 C the input follower needs Vsg of 0.173 V at 208 fins (0.182 V with its drain at 0), so xt reached 0.623 V at vtune 0.45 V, 42 mV under vdd against the 60 mV required, and the last 50 mV step gave a quarter of the others. A separate run put the density that meets 60 mV cold at about 2.4 nA a fin, where the device's thermal noise alone would be 28 to 36 nV/rtHz, about 16 to 24 pA/rtHz at the tail.
- At ss (110 C) the same follower's Vsg fell to 0.05 V, so the reference node sat at 0.18 V, too low for the cascode above the ring's 0.15 V tail drain. The cascode went into triode and the tuning share at 0.15 V rose to 33%.

Vsg of a PMOS at fixed current moves about 0.13 V over -40 to 110 C, which is more than the window between the two limits. The fix is to take Vsg out of the transfer: a folded-cascode amplifier with both a PMOS and an NMOS input pair forces xa to vtune itself, and a second amplifier holds the resistor's low end at V0 = 0.125 V. The same sweeps then read xa within 2 mV of vtune at 0.45 V at every corner and cold, and the local gain within -4.4 to +1.6% at ss.
