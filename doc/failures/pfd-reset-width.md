# Reset pulse too long

With four delay inverters at l=42n in the reset path, benches/pfd_delay.sp gave a 115 ps reset pulse at ss, against 60 to 80 ps. The flip-flop, the reset NAND and the clear driver already take about 55 ps at ss, so the chain was cut to two inverters at l=21n and nfin 2, which gave 79 ps at ss and 47 ps at ff. Wider chain devices (nfin 3) did not shorten it further, because they load each other.
