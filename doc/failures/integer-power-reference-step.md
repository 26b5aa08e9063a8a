# Power run knocked off lock by its own reference step

In the CI run of 61a6aa7, the first with the capacitor bank's larger steps, the integer bench's power run at tt (band 5, 4.0 GHz) counted all ten divisions right, but the PFD pulses rose from 107 to 244 ps after the release and were 145 to 244 ps over the averaging window, against the bench's 200 ps bound for lock. So the bench took no power figure, and the power row, met at 0.882 mW before, had none.

## Cause

The forced lead-in ran the ring at 3.868 GHz at vtune 0.288 V, which the oscillator table gives within 0.1%, so the released vtune (0.3176 V for 4.0 GHz) was right. The run proper then moved the reference 247 ps earlier to pair a crossing with the lead-in's first regular divider edge. That shortens one cycle of the oscillator's switched-capacitor reference, and the ring runs slow for some tens of nanoseconds after it (failure note "Power run at 4.0 GHz still pulling in"). The pulses grew by 38, 33, 25 and 18 ps a cycle, the loop's answer to that dip. On the old bank the window's pulses stayed within 118 ps (CI run of d7df4a5).

## First fix, and what it showed

The lead-in now runs 38 ns in place of 26, and the run pairs with whichever of its first three regular divider edges needs the smallest step, since the lead-in's ring runs 3.6% slow of 4.0 GHz and each later divider edge needs a step about 137 ps smaller. In the CI run of 75f7386 that took the third edge with a step of -25 ps, and the window's pulses were still 254 to 359 ps, with the same rise over the first cycles after the release (225, 311, 350, 359 ps). So the reference's step was not the cause.

## Cause

The force holds vctrl at vc_mid, so the ring runs the lead-in at vtune 0.2895 V and 3.857 GHz, while C2 is preset to the vtune that 4.0 GHz needs, 0.3215 V. At the release vctrl and vtune rise to C2's level through R2 C1 and R3 C3, a few nanoseconds in which the ring runs up to 3.6% slow, so the divider falls about 200 ps behind before the pump answers. On the old bank band 5 made 4.0 GHz at 0.300 V at tt, within 10 mV of the forced level, and the same step was small. The larger bank puts 4.0 GHz at 0.318 V in band 5, and at 0.211 V in band 6, 11 mV above vc_lo, but the bench forces vc_mid and its table run does not measure band 6.

## Next

Not fixed yet, so the larger bank stays off main. Either the power run starts closer to its locked vtune (band 6 forced at vc_lo, or the filter's nodes preset at the locked level with the pump's start-up pulses kept off them), or the bank grows only in the steps that band 5 does not switch in (t1 to t5), which leaves bands 5 to 7, the power run and the top of the range as they were.
