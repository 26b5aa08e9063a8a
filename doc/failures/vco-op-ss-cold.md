# vco and outbuf: no operating point at ss and -40 °C

At the slow and cold crossing (ss models, 0.665 V, -40 °C, rspread = cspread = 1.2) the oscillator start-up deck, benches/vco_start.sp (band 0 at vtune 0.15 V and band 7 at 0.45 V), and the output buffer deck, benches/outbuf_duty.sp, found no operating point in `make crossings` at commit b261e19. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, and ngspice named the oscillator's bias input ibias. That node is held by the diode NB0 and fed by the bench's bias current, 1% of it at time zero in the start-up deck and all of it in the buffer deck, so the level of the current is not the cause. Every other block deck converged at this crossing, the divider sweep from its supply ramp. The start-up deck converges under signoff at ss (110 °C) and at ff (-40 °C), and the buffer deck has not been run at either.

A diagnostic run of the same three decks at the same crossing and commit, with `.options rshunt=1e10` added (10 GΩ from every node to ground), converged. The ring started in both bands (ph0 − phb0 of 775 and 854 mV at 16 to 20 ns, hold released at 6.82 ns) and ran at 1.501 GHz in band 0 at 0.15 V and 5.119 GHz in band 7 at 0.45 V. Its reference settled by 44.5 ns, so the table deck's check of 25 to 35 ns against 35 to 45 ns passes there by half a nanosecond. clk_out ran at 4.97 GHz with a 55.1% duty, 35 and 38 ps edges and no runt over the enable toggles. The runs took 54, 88 and 118 CPU s. The shunt is not part of `make crossings`, whose table keeps the failure.

So the runs show a DC solution that ngspice cannot find for the oscillator's bias network on the slow models when cold, not a ring that fails to start or to reach its range. The cells are unchanged. The rebuilt oscillator must be run at this crossing, and its bias and reference nodes need a DC state that the operating point finds without a shunt.
