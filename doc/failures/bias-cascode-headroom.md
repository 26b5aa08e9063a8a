# bias: first cascoded sources left the taps 12 mV low

The first cascoded bias used the 4-fin PMOS sources of the old design, each with a 4-fin cascode whose gate sits 0.1 V below the mirror gate, and a self-biased NMOS cascode on the reference sink. benches/bias_taps.sp read vc_hi at 388.1 mV at tt and 370.5 mV at ss, against 400 ± 5 mV, and the output currents 2.2% (tt) and 6% (ss) below iref. At ss the mirror gate sat at 0.306 V, so the cascode gate was at 0.211 V and the NMOS cascode's drain at 0.190 V, which left that cascode in triode and its source 14 mV below the reference side.

Widening every PMOS source and cascode to 12 fins (3 fins in the RC timer) lowers their source-gate voltage by about 0.1 V. The mirror gate then sits at 0.404 V at ss, the NMOS cascode has 0.16 V across it, and the same deck reads vc_hi at 398.2, 396.7 and 399.2 mV at tt, ss and ff with the output currents within 0.2% of iref.
