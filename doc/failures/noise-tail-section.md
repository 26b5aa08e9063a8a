# noise: tail noise counted only the devices on the mirror's nodes

After the ring's repair the tail run of the noise bench froze every device whose drain is on vrs or dn and
held their other terminals at the running ring's mean voltages. The repaired mirror has a cascode NC, a
servo amplifier on gc and a start-up pull-down NHS on dn, so the run stopped with no bias voltage for gc,
dm, hold and hs. The ring node run stopped the same way on the kick device NPKD0, whose gate is vdd.

Holding those nodes would have let it run, but it would still have missed most of the noise. With the
whole section live, the reference filter resistors RF1 to RF3, the reference amplifier and the V-to-I
branches give well over half of the tail current's noise (10 MHz at ss: 160 pA/rtHz in all, 76 pA from each
filter resistor), and none of them has its drain on vrs or dn.

The tail run (benches/noise_tail.sp) now takes the oscillator cell without its ring, band decoder and
start-up hold, with vrs held at its mean, and runs .noise on it with the bias block feeding ibias and vc_mid.
Every node of the cell is placed on the ring's side or the tail's in model/noise_bench.py, so a new node
stops the run instead of dropping a device. The two switched capacitors become one resistor, set by
bisection until the reference copy's gate f3 sits at its mean in the running ring (8.8 kohm at ss against
the 6.9 kohm of C fref, because the discharge switches do not empty the capacitors in half a cycle). The run
is refused when f3 or dn ends more than 10 mV from the running ring.
