# Power run at 4.0 GHz still pulling in

In the CI run of 885a2a2 the integer bench's transistor run at 4.0 GHz (tt, band 5, vtune 0.300 V from
the oscillator table) counted every division right, but the PFD pulses over its eight-cycle averaging
window fell from 2253 ps to 30 ps, so the loop was still pulling in and the bench took no power figure.
The decrements shrink by about 0.85 a cycle, so the phase error would overshoot to several hundred ps
before the type-II loop brings it back, well past any run length CI can afford on transistors.

The cause is the preset: the table is taken with an ideal 0.5 V vreg and the table deck's loading, and
in the loop deck the ring runs off that frequency at the same vtune. Not fixed yet. The run should start
from a vtune corrected by the lead-in's measured drift, or the table should be taken on the regulator.
The earlier 3.11 mW was averaged during start-up and is no figure in lock.
