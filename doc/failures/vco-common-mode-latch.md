# vco: ring latched with ph[k] = phb[k]

Each side of the four-stage ring with its crossover is a loop of eight inverters, so the state with ph[k] = phb[k] and alternate stages high and low is stable. At ss the oscillator table deck left the tail off at its operating point, and as the tail came up the ring settled into ph0 = phb0 = 0.464 V, ph1 = phb1 = 0.201 V. The keepers load only their own node in that state and a small charge kick decayed.

The ring now starts from a held differential state. A detector counts reference edges on a small switched capacitor (CPP into CCNT), and until the second or third edge the signal hold keeps ph1 and phb0 at vreg through 32-fin PMOS devices, turns the tail down and stops the reference's switched capacitors. When hold falls the ring is released with stages 1 to 3 already differential.

Two forms were dropped on the way. Holding ph0 low and phb0 high against the full tail did not hold at all at tt (16-fin devices, the ring ran through the hold) and, with 32-fin devices, the operating point at ff no longer converged (gmin and source stepping failed). Turning the tail down while the ring is held (NHS, 3 kohm) made the operating point converge at ff through source stepping.
