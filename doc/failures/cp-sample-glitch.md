# Servo sampled the DN switch glitch

In the first cut the track signal of the sample-and-hold was decoded from the steering-gate outputs, so it fell after the DN switches had started to move. The break-before-make gap pulled ndn to 0.1 V and the coupled kick reached vbn while the switch was still closed, which left vbn 6 mV low for the whole pulse and I_dn 12% below I_up (scratch servo transient at tt, vctrl 0.3 V, 2 ns pulses). The track signal is now one OAI gate straight from up, dn and nrm, with a fast pull-down and a weak 2x-length pull-up, so the hold opens before the switches move and closes after they settle. The same deck with 1 ns pulses then gave 20.06 uA against 20.04 uA.
