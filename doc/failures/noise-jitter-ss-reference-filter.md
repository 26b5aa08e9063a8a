# noise: reference copy filter at 1 kohm leaves the reference unsettled

The largest share of the tail noise at ss is the thermal noise of RF1 to RF3, the 50 kohm resistors that
filter the reference amplifier's output g on its way to the copy NPF (see "random jitter at ss on the
repaired ring misses 15 ps"). The same three poles near 130 MHz were tried with 1 kohm and 1 pF
(`python3 -m model.noise_bench ss model vco.RF1=1k*rspread vco.RF2=1k*rspread vco.RF3=1k*rspread
vco.CF1=1p*cspread vco.CF2=1p*cspread vco.CF3=1p*cspread` on the cells of c9a8783). The tail run alone, at
the bias point of the c9a8783 run, gave 69 pA/rtHz at 10 MHz against 160, which would make the jitter
about 19.4 ps (tail spectrum scaled onto that run's tail share, not a run of the changed oscillator).

The run gave no figure. Its oscillator table stopped in band 0 with the reference still moving, 8.8 mV
on f3 between the 25 to 35 ns and 35 to 45 ns windows (0.28 V falling to 0.27 V). The 3 pF ladder behind
1 kohm loads g, which carries no capacitor of its own and must stay fast against the servo's dominant pole
at xs, so the reference servo slows.

Lighter ladders fail the same way. The oscillator table's band 5 run alone at ss on the same cells
(pumice.bench.vco_table with the changed netlist) read 12.0 mV of movement with 2 kohm and 0.5 pF, and 8.9 mV
with 5 kohm and 0.2 pF, against 0.3 mV with the drawn 50 kohm and 20 fF. Their tail runs would have given
87 and 113 pA/rtHz at 10 MHz (about 21.1 and 23.6 ps in all, by the same scaling), so none of them meets the
limit even where it settles. Lowering this resistor needs g buffered from the ladder, or the copy filtered
in a way that does not load the amplifier, and the run must then show the reference settled again.
