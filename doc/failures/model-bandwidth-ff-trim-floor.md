# Bandwidth above 6.5 MHz at ff after a retune down a band

The model bench at ff (signoff sim, commit 21b385c) gave bw_max_mhz = 7.454 against 6.5. Start-up alone keeps every ratio from 8.0 to 16.0 within 4.67 to 5.64 MHz. The high figure comes from retunes in place to the bottom of a band, the worst being band 2 calibrated at N = 10.5 and retuned to N = 8.16, where the loop settles at vtune 0.157 V with trim code 0.

The ff ring's gain is about 1.6 times that at tt (band spans 1.62 to 1.65, against 1.25 to 1.45 planned and 1.31 to 1.33 at tt), so gain trim asks for code -1 to 0 at start-up and for lower codes after a retune to a lower ratio, but the code stops at 0. The local gain at the bottom of band 2 is also 15% above the average that the tap counts measure (4.9 against 4.3 GHz/V). Neither GAIN_K nor the RC trim can lower the pump current below code 0's, so this is not mended in the model. The pump's trim range must reach about 0.7 of code 0's current, or the ring's span at ff must come back within 1.45. This is the first recorded attempt.
