# vco: start-up deck without bias had no operating point at ff

The start-up deck first ramped the bias current from exactly zero. At ss and tt it ran, but at ff the transient's operating point failed ("Transient op failed, timestep too small") in both bands, since the bias mirrors, the reference amplifier and the tail servo then have floating nodes. The ramp now starts at 1% of the bias current, which still leaves the tail off at the operating point.
