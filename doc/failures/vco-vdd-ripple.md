# vco: ring moves with ripple on its own vdd pin

With 20 mV of 50 MHz ripple on the oscillator's vdd pin alone and vreg held clean, band 7 at vtune 0.45 V at tt showed a fitted 50 MHz tone of 1.56% in the per-period frequency (least squares with offset, slope and the second and third harmonics over 40 to 120 ns, 1 ps step, 5.92 GHz mean), against 0.1% planned and 0.74% measured on the first cell. No control run without ripple was made. The vdd-side sources of the V-to-I, the reference and the new tail servo are not cascoded yet, and the faster reference servo passes more of the ripple to the copy NPF.
