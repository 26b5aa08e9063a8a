# top level: control nets without a wire load

The logic's codes and enables into the analog blocks (band0 to band2, trim0 to trim3, force0 and force1, ctrim0 to ctrim2, p0 to p4, en_bias, en_ldo, en_clk, rc_start, rc_done) and the reference current iref carried no wire load in their cells or at the top level, and neither do the ring's inner nets ph1 to ph3 and phb1 to phb3 in the vco cell. The specification puts a load on every net. The cause was that the top level loaded only the analog nets between blocks.

## Fix

spice/pumice_tile.sp now gives each of those 23 nets its 1 fF inter-block load, as the other nets between blocks have. They are driven through the logic's 1 kΩ outputs in the benches, so the load adds about 1 ps to their edges; the loop decks' operating points converged with it at tt (whole deck) and ff (settling form) at 74f9fc2. The ring's inner nets are left for the oscillator's rebuild, since their 0.15 fF loads move every oscillator table and the trim figures built on them (signoff/pending, vco_ring_wire_load).
