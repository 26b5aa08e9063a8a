# Sequencer waited 2 µs for a regulator whose reference settles in 12 µs

The sequencer waited 500 reference cycles (2 µs) after en_ldo before the RC trim, as the plan had it.
The bias block's filtered copy of vref_ldo (200 kΩ, 8 pF) has a time constant of 1.6 µs at tt and
2.3 µs at ss, so vreg was still far from its value when band search began counting. The wait is now
3500 cycles (14 µs, six time constants at ss), and the logic bench's waits follow; every case but the
ss band edge (no table) passes at commit be3b67b.
