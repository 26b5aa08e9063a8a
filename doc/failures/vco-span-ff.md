# vco: band span too wide at ff

The oscillator table at ff gave spans of 1.85 to 1.91 over vtune 0.15 to 0.45 V, against 1.25 to 1.45 in the plan (tt 1.41 to 1.43, ss 1.28 to 1.30). The fixed part of the tail current comes from the switched capacitors and follows cspread, while the tuning part is (vtune - vc_mid)/RT and follows 1/rspread, so at ff the tail runs from 147 to 428 uA across the control range and at ss only from 275 to 397 uA. With the tail mirror now held at a fixed ratio the whole spread reaches the ring. The tuning current should be set by a conductance of the switched-capacitor type as well, so that g(vtune) is the same at every corner; this is not done yet.
