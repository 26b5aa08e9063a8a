# MASH never reset in the settling image

In the first settling image the modulator's reset was low from time zero, and the p bits stayed unknown (half supply on the dac_bridge outputs), so the divider's modulus was unknown too. mash111 resets on the falling edge of rst_n, and a signal that is low from the start has no edge. The image now holds rst_n high for the first clock, low for four and high after (benches/behavioural/settling_cosim.sv).
