# Noise decks with the bias block's old port list

In the CI run of 885a2a2 the jitter estimate at ss gave no figure: noise_cp.sp stopped on "Too few
parameters for subcircuit type bias", because the noise decks were written before the bias block gained
its filtered vc_mid_vco port. The three noise decks that place the bias block now use the new port list,
and noise_bias.sp measured the noise on vc_mid_vco, the copy that feeds the oscillator. The bias block now
feeds the tail run instead (see "step sensitivities read the reference loop's transient"), and the decks run at ss.
