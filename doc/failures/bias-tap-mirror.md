# Tap string mirror error at ff

The PMOS mirror that feeds the tap string sees about 0.3 V on its output drain but only the diode's source-gate voltage on the reference side, and with the kit's short-channel output conductance the tap current was 1.5% high at ff. benches/bias_taps.sp read vc_hi at 406.0 mV at ff with 8 kohm in the diode's drain, and 392.1 mV at ss with 4 kohm. A resistor of 6.5 kohm (times rspread) between the diode drain and the mirror gate lifts the reference drain to match the taps, and the same deck then read vc_hi at 400.3, 396.3 and 404.2 mV at tt, ss and ff.
