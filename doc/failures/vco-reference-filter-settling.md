# vco: reference filter too slow for a cheap frequency point

The switched-capacitor reference first fed the ring mirror through three RC sections of 50 kohm and 0.1 pF. The Elmore delay of such a ladder is six times RC (30 ns), so in benches/vco_tune.sp at tt the filter output was still 36 mV from its final value 70 ns after start and the ring ran at 2.47 GHz on 170 uA instead of about 300 uA. The sections are now 20 kohm, with the servo's own capacitor cut from 0.3 pF to 0.2 pF, which brings the reference within about 1% in 60 ns while still attenuating the 500 MHz charge-packet ripple by more than 40 dB.
