# vco_current: the V-to-I lost its bottom step where the pass device turned off

With V0 moved up to 0.15 V so that the tuning share at vtune 0.15 V came out near 5%, the resistor's current at 0.15 V fell to zero and the pass device NPX had to turn off. At ss its gate could not rise far enough, xa sat 15 mV above vtune, and the step from 0.15 to 0.20 V read 26.5 uA against 32.8 in the middle, a local gain spread of -14.7% (scratch sweep, 15:00 UTC).

A 20 uA NMOS bleed from xa (NBL) now keeps NPX on at every vtune. It lies outside the resistor's path, since the amplifier forces xa, so its noise and spread do not reach the tail. V0 went back to 0.125 V, and the 5% share at the bottom comes from that level alone. The first step at ss then read 29.99 uA against 32.9 in the middle.
