# Pump mismatch seeds all gave the same table

In the first model bench run at tt (signoff sim, commit 8039efe) the pump tables of mismatch seeds 1 to 8 at trim code 8 were identical to the last digit (I_up 32.46 µA, I_dn 34.72 µA at vctrl 0.30 V against 20.01 and 20.02 µA without mismatch), so all eight spurs read -103.4 dBc and the worst of eight seeds was one draw. The seeds came from pumice/mismatch.py, which writes `.option seed=N` at the top of the cells file and `delvtrand={agauss(0,0.015,1)}` on every FinFET. A deck of two resistors with the same option and agauss values, included the same way, does change with the seed, so the fault lies in how the FinFET lines' draws are made in the pump deck. It was not traced further.

The model bench now draws each FinFET's offset in Python from numpy's generator seeded with the seed's number (sigma 15 mV) and writes the value into the netlist, so a seed is the same draw on every machine and two seeds differ. In the next runs the eight seeds gave spurs from -113.2 to -97.5 dBc at ff.

The integer bench's named seeds went through the same agauss edit (pumice/mismatch.py), so its static
phase error runs before this change may all have carried one draw. The Python draw now lives in
pumice/mismatch.py and serves the pump seeds and the integer runs alike.
