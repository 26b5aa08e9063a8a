# Pump mismatch seeds all gave the same table

In the first model bench run at tt (signoff sim, commit 8039efe) the pump tables of mismatch seeds 1 to 8 at trim code 8 were identical to the last digit (I_up 32.46 µA, I_dn 34.72 µA at vctrl 0.30 V against 20.01 and 20.02 µA without mismatch), so all eight spurs read -103.4 dBc and the worst of eight seeds was one draw. The seeds came from pumice/mismatch.py, which writes `.option seed=N` at the top of the cells file and `delvtrand={agauss(0,0.015,1)}` on every FinFET. The same two lines in a plain deck do change with the seed, so the option is lost when it reaches ngspice through the included cells file, and every seed draws from the same default state.

The model bench now draws each FinFET's offset in Python from numpy's generator seeded with the seed's number (sigma 15 mV) and writes the value into the netlist, so a seed is the same draw on every machine and two seeds differ. The other benches that use pumice/mismatch.py (the integer bench's named seed) still have the fault.
