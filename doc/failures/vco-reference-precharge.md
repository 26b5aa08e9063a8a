# vco: switched-capacitor reference without a DC operating point

The node xs saw only capacitors at DC, so at the operating point the servo amplifier railed, the tail started off and the ring took 90 ns (tt) to 120 ns (ss) to come within 0.1%.

During hold the capacitors are no longer clocked and xs has a DC path through RDC (7.5 kohm, close to the capacitors' 8.2 kohm at tt), so the amplifier sits near its final point at the operating point. When hold falls, RDC is switched out and the capacitors take over. At ss and ff the step at release is still 30 to 40% of the current, because RDC follows rspread and the capacitors follow cspread.

The servo itself was the slow part. With its 4-fin PMOS pair the tail source had only 0.14 V at ss and the amplifier gain was about 10, and the 0.2 pF on g together with the 0.3 pF of the RC filter gave a pole near 40 ns. In a reference-only transient at ss (ring replaced by a load) the loop rang with a period near 40 ns and f3 still moved 5 mV between 36 and 56 ns. Adding a zero (5 to 20 kohm in series with the capacitor on g) or a larger xs capacitor did not help. The filter now uses 50 kohm and 20 fF sections so it no longer loads g, g has no capacitor of its own, xs has 4 pF and the pair has 16 fins. The same transient then settled (f3 within 1 mV between successive 10 ns windows) by 24 ns at ss and 20 ns at tt. The 500 MHz ripple left on f3 is 0.2 mV peak to peak at ss and 1.0 mV at tt, against about 0.02 mV with the old filter. A fourth filter section took the ripple down but settled 15 ns later at ss.
