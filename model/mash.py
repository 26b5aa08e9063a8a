WIDTH = 16
MODULUS = 1 << WIDTH
SEED = 0x0001       # odd, so frac = 0 or a power of two still dithers
P_BITS = 5
P_RESET = 16


class Mash111:
    """Bit-exact rtl/mash111.sv from reset; frac may change between clocks, as a FREQ write does."""

    def __init__(self, seed=SEED):
        self.acc1, self.acc2, self.acc3 = seed, 0, 0
        self.c2_d = self.c3_d = self.c3_dd = 0

    def step(self, frac):
        if not isinstance(frac, int) or not 0 <= frac < MODULUS:
            raise ValueError(f"frac must be an integer in 0..{MODULUS - 1}, got {frac!r}")
        c1, self.acc1 = divmod(self.acc1 + frac, MODULUS)
        c2, self.acc2 = divmod(self.acc2 + self.acc1, MODULUS)
        c3, self.acc3 = divmod(self.acc3 + self.acc2, MODULUS)

        y = c1 + (c2 - self.c2_d) + (c3 - 2 * self.c3_d + self.c3_dd)

        self.c2_d, self.c3_dd, self.c3_d = c2, self.c3_d, c3
        return y


def mash111(frac, cycles, n_int=None, seed=SEED):
    """Bit-exact rtl/mash111.sv: y for each clock after reset, or p = (n_int + y) mod 32 when n_int is given."""
    if not isinstance(frac, int) or not 0 <= frac < MODULUS:
        raise ValueError(f"frac must be an integer in 0..{MODULUS - 1}, got {frac!r}")
    if not isinstance(cycles, int) or cycles < 0:
        raise ValueError(f"cycles must be a non-negative integer, got {cycles!r}")
    if n_int is not None and (not isinstance(n_int, int) or not 0 <= n_int < 1 << P_BITS):
        raise ValueError(f"n_int must be an integer in 0..{(1 << P_BITS) - 1}, got {n_int!r}")

    modulator = Mash111(seed)
    out = []
    for _ in range(cycles):
        y = modulator.step(frac)
        out.append(y if n_int is None else (n_int + y) % (1 << P_BITS))
    return out


def frac_code(ratio):
    """Integer and 16-bit fractional words for a division ratio, the fraction rounded to the nearest code."""
    n_int = int(ratio // 1)
    frac = round((ratio - n_int) * MODULUS)
    if frac == MODULUS:
        n_int, frac = n_int + 1, 0
    return n_int, frac
