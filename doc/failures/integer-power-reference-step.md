# Power run off lock after the capacitor bank grew in every step

With the capacitor bank's seven steps all 9% larger (976f1ed), the integer bench's power run at tt (band 5, 4.0 GHz) took no figure in the CI run of 61a6aa7: it counted all ten divisions right, but the PFD pulses over the averaging window were 145 to 244 ps against the bench's 200 ps bound for lock. The power row, met at 0.882 mW before, had no figure.

## First attempt, at the reference step

The run proper moved the reference 247 ps earlier to pair a crossing with the lead-in's first regular divider edge, and a step shortens one cycle of the oscillator's switched-capacitor reference, so the ring runs slow for some tens of nanoseconds after it (failure note "Power run at 4.0 GHz still pulling in"). The lead-in was made 38 ns long and the run paired with whichever of its first three regular divider edges needed the smallest step (75f7386). In the CI run of 75f7386 that took a step of −25 ps, and the window's pulses were still 254 to 359 ps, rising over the first cycles after the release (225, 311, 350, 359 ps) as before. The step was not the cause, and the change was taken back.

## Cause

The force holds vctrl at vc_mid, so the lead-in runs the ring at vtune 0.2895 V (3.857 GHz), while C2 is preset to the vtune that 4.0 GHz needs. At the release vctrl and vtune rise to C2's level through R2 C1 and R3 C3, for a few nanoseconds in which the ring runs up to 3.6% slow, and the divider falls about 200 ps behind before the pump answers. The uniformly larger bank put 4.0 GHz in band 5 at 0.3215 V, 32 mV above the forced level; on the bank before it band 5 made 4.0 GHz at 0.300 V, within 10 mV.

## Fix

The bank's extra capacitance went to the steps that only the low bands switch in. Band b switches in steps b+1 to 7, so bands 5 to 7 see steps 6 and 7 alone: those two keep their earlier size (3.23 and 2.86 fF a node) and steps 1 to 5 grow by 11.3%, which gives band 0 the same capacitance as the uniform growth and leaves bands 5 to 7, 4.0 GHz near vc_mid and the power run's start as they were. The power bench is the landed one again (26 ns lead-in, first regular divider edge).

In the CI run of 0ca0cde (schematic) the power run at tt counted its ten divisions right, its window's PFD pulses were at most 112.8 ps, and it read 0.882 mW, as on the bank before.
