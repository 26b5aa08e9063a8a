# Power run at 4.0 GHz still pulling in

In the CI run of 885a2a2 the integer bench's transistor run at 4.0 GHz (tt, band 5, vtune 0.300 V from
the oscillator table) counted every division right, but the PFD pulses over its eight-cycle averaging
window fell from 2253 ps to 30 ps, so the loop was still pulling in and the bench took no power figure.
The decrements shrink by about 0.85 a cycle, so the phase error would overshoot to several hundred ps
before the type-II loop brings it back, well past any run length CI can afford on transistors.
The earlier 3.11 mW was averaged during start-up and is no figure in lock.

## Cause

We first took the cause to be the preset, with the ring on the loop deck running off the oscillator
table. A 24 ns lead-in of the same deck at tt (schematic, 2 ps, reference from 2 ns) showed otherwise:
- the ring gives its first edge at 8.5 ns, once its start-up hold is released, and the divider's first
  two divisions run from its state at the operating point (the second counts 31);
- so the reference's first edge at 2 ns holds UP on for 7.5 ns, vctrl jumps by the pump current times
  R2, and vtune reaches 0.42 V with the ring at 4.5 GHz. The lead-in's later edges, on which the run's
  reference was aligned, fall inside that swing;
- once started, the ring runs at the table's frequency for the vtune it sees: 3.984 GHz at 0.2969 V
  against 3.986 GHz from the table in a lead-in with vctrl forced.

## Fix

The run now starts the way the sequencer closes the loop. force[1:0] = 10 holds vctrl at vc_mid while
the ring and divider start, so the pump's start-up pulses go to the dummy branch and the buffer. A
forced lead-in (26 ns, 5 ps, charge tolerance 1e-15) gives the first divider edge that closes a regular
division and the ring's frequency at the forced vtune. The run proper follows the lead-in with the same
reference up to half a cycle before that edge, then moves the reference onto it, and releases the
force 0.5 ns after the pair, with C2 preset to the vtune that the table's local slope gives for
4.0 GHz from the lead-in's measured frequency. Its averaging window starts 8 ns after the release.
The run proper is at 2 ps, since at 5 ps it collapsed at 28.9 ns ("trouble with node ref_clk") even
with the tighter charge tolerance. It now takes 4 ps, which runs through (note "Loop and integer
benches too slow for CI").

## Result

The integer bench at tt (`signoff sim signoff/pumice-tile.toml integer --corner tt`, schematic, commit
bc80648) made the forced lead-in: ring 3.98397 GHz at vtune 0.2969 V (192 CPU seconds), release at
18.04 ns at vtune 0.3004 V. Its run proper first collapsed at 5 ps and was repeated at 2 ps, and the
pulses it printed were 3.8 to 4.0 ns in the window, so it took no figure. The waveforms showed the
PFD's real phase error within 153 ps over the window. The moved reference crossing had come 6.7 ps
after the divider's first regular edge, inside the PFD's reset, where the PFD lost it but pfd_pulses,
which has no reset time, took it as a new UP and paired every later cycle one edge late. The moved
crossing now leads that divider edge by 40 ps, where both absorb it.

The run proper made again from the same lead-in with that lead (outside signoff, the bench's own
power_in_lock steps on the tt corner of the limits file, commit 81ad78c, schematic, 2 ps, 898 CPU
seconds) counted all ten divisions right and took the figure. Its PFD pulses were -54 -120 -130 -113
-84 -51 -20 9 33 54 ps, those in the window -130 to 54 ps against the 200 ps limit, and the supply
current over the window gives 0.8825 mW. The window's pulses still move by about 30 ps a cycle, since
the reference's step at 16 ns shortens one cycle of the oscillator's switched-capacitor reference and
the ring runs about 0.4% slow for some tens of nanoseconds after it.
