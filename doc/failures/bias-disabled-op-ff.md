# Bias block's disabled operating point at ff

The tap bench (benches/bias_taps.sp) also took an operating point with en low. At ff (0.735 V, −40 °C)
that second operating point stopped on "Timestep too small; trouble with node iref", even with a 1 TΩ
shunt on every node: with the block off, the 12.5 µA reference current has no path but the junctions,
and neither gmin nor source stepping found the node. The enabled operating point at the same corner
converges and gives the taps within 1 mV of their values.

Because the model bench reads the taps from that deck, the failed second operating point voided the whole
model bench at ff. The disabled check now stands in its own deck, benches/bias_off.sp, which no bench
runs, and the tap deck takes the enabled operating point alone. The disabled state at ff is still not
shown; a real source impedance on iref in the deck (the chip's PMOS mirror output) is the next step.
