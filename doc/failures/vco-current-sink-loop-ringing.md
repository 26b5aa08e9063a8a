# vco_current: the two V-to-I loops rang at ff at the bottom of the range

The first committed cell (83ea15d) met every row of its bench at tt, ss and ff, but a 10 mV vtune step run outside the bench (scratch deck, 15:40 UTC) showed what the bench did not look at: at ff with vtune near 0.16 V the tuning current oscillated at 5 GHz, 1.26 uA peak to peak on 13 uA, with xa and zr swinging 23 mV together, and at ss the V-to-I's pole at the bottom of the range was 65 MHz against the 100 MHz that the model's phase margin assumes. Each loop alone was stable (xa forced by an ideal source, or zr by one).

At ff and cold the sink carries little current at the bottom of the range, so its gate gtune sits low, and the sink amplifier's NMOS cascode (NC4, on the shared cascode gate vcn) went into triode. The amplifier then lost its gain and its output pole, and the two loops, coupled through RT, rang. Lowering that cascode gate for the sink amplifier alone, with denser cascodes, stopped the ringing but pushed its folding sinks NS3 and NS4 out of saturation at ss, where the tail noise rose to 34 pA/rtHz at 0.3 MHz and the tuning share's spread over rspread to 15.5%.

The sink amplifier now has its own cascode gate vcn2 from an l=42n diode (NPV1B, NV1B), NS3 and NS4 have 8 fins so that they stay saturated on the lower folding nodes, the PMOS cascode gate vcp comes from an l=42n diode so that the cascodes keep room hot, and the compensation is 30 fF on gtune and 50 fF on g. With 20 fF on gtune the loops rang again at ff. The bench now steps vtune by 10 mV at 0.15, 0.30 and 0.44 V and gives no figure while the current still swings 60 ns later: the slowest pole reads 225.8, 108.3 and 520.8 MHz at tt, ss and ff, and scratch steps at 0.10 to 0.50 V and at both crossings showed no ringing.
