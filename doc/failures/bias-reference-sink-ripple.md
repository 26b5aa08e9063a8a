# bias: output currents still carry 0.3% of ripple

With every PMOS source cascoded and the regulator's and oscillator's taps filtered, benches/bias_ripple.sp (20 mV at 50 MHz on vdd, tone fitted over four periods) reads 2.4 µV on vref_ldo and 6.5 µV on vc_mid_vco at tt, but 0.030 µA of 9.99 µA (0.30%) on ib_cp and ib_vco, and 0.045 µA of 8.34 µA (0.54%) at ss. The unfiltered vc_mid carries 0.83 mV at tt and 1.72 mV at ss, against 3.40 mV before the cascodes.

The tone is in phase with vdd, so it is conductance, not capacitance. A DC sweep of vdd shows the reference sink as the cause: the NMOS cascode gate tracks the mirror, whose gate rides on vdd, and its gain of about 23 at 0.17 V leaves 1.5 mV of the 40 mV swing on the sink's drain, which sits at only 0.107 V and is near triode. The output cascodes themselves add little.

Attempt: NIR and NMR at 84 nm with the NMOS drains at 0.14 V (RN 14 kΩ), with the cascodes first at 84 nm and then at 42 nm. The DC sweep gave 0.60% and 0.61% over 40 mV, against 0.57% for the committed sizes, because the longer devices need more gate voltage and push the cascode towards triode. The committed design keeps 42 nm devices and a 10 kΩ RN. The current ripple reaches the oscillator through ib_vco, and the supply path runs show how much of it moves the ring.
