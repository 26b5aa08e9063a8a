# bias: cascoded output currents still carried 0.3% of ripple

With every PMOS source cascoded and the regulator's and oscillator's taps filtered, benches/bias_ripple.sp (20 mV at 50 MHz on vdd, tone fitted over four periods) read 2.4 µV on vref_ldo and 6.5 µV on vc_mid_vco at tt, but 0.030 µA of 9.99 µA (0.30%) on ib_cp and ib_vco, and 0.045 µA of 8.34 µA (0.54%) at ss. The unfiltered vc_mid carried 0.83 mV at tt and 1.72 mV at ss, against 3.40 mV before the cascodes.

The tone was in phase with vdd, so it came from conductance, not capacitance. A DC sweep of vdd showed the reference sink as the cause. The mirror gate and the cascode gate ride on vdd, the NMOS cascode on the sink passes 1.5 mV of a 40 mV swing to the sink's drain, and that drain sits at only 0.107 V, near triode. The reference current then moves by 0.57% over 40 mV, and every copy follows it.

- Attempt: NIR and NMR at 84 nm with the NMOS drains at 0.14 V (RN 14 kΩ), the cascodes first at 84 nm and then at 42 nm. The DC sweep gave 0.60% and 0.61% over 40 mV, no better than 0.57%, because the longer devices need more gate voltage and push the cascode towards triode.
- Fix: the copies take their mirror gate and their cascode gate through 200 kΩ with 1 pF to vdd (pole near 0.8 MHz). No DC current flows in either resistor, so the copies still match, and at 50 MHz the copies hold their gate-source voltages while the reference moves. Filtering the mirror gate alone halved the tone (0.145% at tt). With both gates filtered the same bench reads 0.083% at tt, 0.166% at ss and 0.058% at ff on ib_vco, and vc_mid 0.31, 0.91 and 0.17 mV.

What remains is the cascodes' finite gain at 0.1 V across each source, which is all the headroom the tap string leaves at the ss trough.
