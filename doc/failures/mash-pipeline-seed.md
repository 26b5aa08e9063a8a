# Pipelined MASH added its seed twice

The first pipelined mash111 let every stage add the registered sum of the stage before it from the first clock after reset. At that clock acc1 still held the seed, so acc2 added it as if it were a sum, and the modulator ran from a different initial state. The sequence kept its moments and its range of -3 to +4 over long runs, but two checks in tests/test_mash.py failed: the full swing at frac 0x1234 reached +3 and never +4 in 65536 cycles, and the octave from fs/128 to fs/64 stood only x39.6 above the one below it, where the third-order check asks for more than x40.

acc2 now holds on the first clock after reset, so y is exactly the sequence of the modulator without pipeline registers, three cycles late, and both checks pass as they stand.

The running-error check failed on both versions at N = 13.2, 10.5 and 15.99998. The three zero words ahead of the first word out of the pipeline carry none of frac, so the running sum of y - frac/65536 starts 3 frac/65536 low (-3.0 at 15.99998) and leaves the (-2, 3) band that the check holds. The check now starts at the first word out of the pipeline, with the same band.
