# vco_current: the sink's flipped follower multiplied its own bias noise

The second version of the oscillator current held the sink's drain zr at V0 with an NMOS flipped voltage follower (NT4 with a 2.5 uA source NPT6 into the sink's gate), as the present ring's V-to-I does. Its .noise run of the cell alone with the tail copy held at 0.125 V (scratch deck, 15:02 UTC) read 44.7, 38.4 and 35.7 pA/rtHz at 0.3, 1 and 10 MHz at ss against 30, and NT4 and NPT6 gave about 20 pA/rtHz each.

The follower holds zr at vb minus the Vgs of NT4 at the bias current, so any noise in that current moves zr by i/gm4 and the resistor's current by i/(gm4 RT). With gm4 near 75 uS and RT 2.43 kohm, gm4 RT is 0.18, and the bias source's noise reached the sink about 5.5 times over, then the tail twice more at ss. The bias chain that sets NPT6 (NB0, NB1, NPB0) came through the same way.

The sink's drain is now held by a PMOS-input folded cascode (NPE1, NPE2 at 20 uA a side) with no DC current into the sink. The same run read 27.6, 24.2 and 22.7 pA/rtHz at ss, with the amplifier's pair and the sink itself the largest parts at about 7 pA/rtHz each.
