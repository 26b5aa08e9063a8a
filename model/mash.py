WIDTH = 16
MODULUS = 1 << WIDTH
SEED = 0x0001       # odd, so frac = 0 or a power of two still dithers
P_BITS = 5
P_RESET = 16
LATENCY = 3         # clocks the pipeline adds, so y is 0 for the first 3 after reset


class Mash111:
    """Bit-exact rtl/mash111.sv from reset, register by register; frac and n_int may change between clocks,
    as a FREQ write does."""

    def __init__(self, seed=SEED):
        self.acc1, self.acc2, self.acc3 = seed, 0, 0
        self.carries1, self.carries2, self.carries3 = [0] * LATENCY, [0] * LATENCY, [0] * LATENCY
        self.n_ints = [0] * LATENCY
        self.filled = [0] * LATENCY
        self.p = P_RESET

    def step(self, frac, n_int=None):
        """One clock: the y that p takes at this edge, or p itself when n_int is given."""
        if not isinstance(frac, int) or not 0 <= frac < MODULUS:
            raise ValueError(f"frac must be an integer in 0..{MODULUS - 1}, got {frac!r}")
        if n_int is not None and (not isinstance(n_int, int) or not 0 <= n_int < 1 << P_BITS):
            raise ValueError(f"n_int must be an integer in 0..{(1 << P_BITS) - 1}, got {n_int!r}")
        word = 0 if n_int is None else n_int

        # stage k adds the sum that stage k - 1 registered a clock earlier, and stage 2 skips the seed
        c1, sum1 = divmod(self.acc1 + frac, MODULUS)
        c2, sum2 = divmod(self.acc2 + self.acc1, MODULUS)
        c3, sum3 = divmod(self.acc3 + self.acc2, MODULUS)

        # newest carry first: carry1 two clocks late and carry2 one clock late line up with carry3
        y = (self.carries1[2] + self.carries2[1] - self.carries2[2]
             + self.carries3[0] - 2 * self.carries3[1] + self.carries3[2])
        aligned = self.n_ints[2] if self.filled[2] else word
        self.p = (aligned + y) % (1 << P_BITS)

        self.acc1, self.acc3 = sum1, sum3
        if self.filled[0]:
            self.acc2 = sum2
        self.carries1 = [c1] + self.carries1[:-1]
        self.carries2 = [c2] + self.carries2[:-1]
        self.carries3 = [c3] + self.carries3[:-1]
        self.n_ints = [word] + self.n_ints[:-1]
        self.filled = [1] + self.filled[:-1]
        return y if n_int is None else self.p


def mash111(frac, cycles, n_int=None, seed=SEED):
    """Bit-exact rtl/mash111.sv with a constant word: y for each clock after reset, or p = (n_int + y) mod 32
    when n_int is given."""
    if not isinstance(frac, int) or not 0 <= frac < MODULUS:
        raise ValueError(f"frac must be an integer in 0..{MODULUS - 1}, got {frac!r}")
    if not isinstance(cycles, int) or cycles < 0:
        raise ValueError(f"cycles must be a non-negative integer, got {cycles!r}")
    if n_int is not None and (not isinstance(n_int, int) or not 0 <= n_int < 1 << P_BITS):
        raise ValueError(f"n_int must be an integer in 0..{(1 << P_BITS) - 1}, got {n_int!r}")

    modulator = Mash111(seed)
    return [modulator.step(frac, n_int) for _ in range(cycles)]


def frac_code(ratio):
    """Integer and 16-bit fractional words for a division ratio, the fraction rounded to the nearest code."""
    n_int = int(ratio // 1)
    frac = round((ratio - n_int) * MODULUS)
    if frac == MODULUS:
        n_int, frac = n_int + 1, 0
    return n_int, frac
