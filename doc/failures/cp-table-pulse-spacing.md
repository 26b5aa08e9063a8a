# Pump table read DN 12% low

The first pulse form of benches/cp_table.sp sent the DN pulse 0.5 ns after the UP pulse. At vctrl 0.30 V it read I_up 20.0 uA and I_dn 17.5 uA, because the servo's hold node had not recovered from the UP pulse. In the loop the pulses come once a reference period, so the table now starts each point from the operating point and sends the DN pulse one reference period (4 ns) after the UP pulse; the same point then reads 20.0 and 20.0 uA.
