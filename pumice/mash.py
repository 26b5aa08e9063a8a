WIDTH = 16
MODULUS = 1 << WIDTH
SEED = 0x0001       # odd, so frac = 0 or a power of two still dithers
P_BITS = 5
P_RESET = 16


def mash111(frac, cycles, n_int=None, seed=SEED):
    """Bit-exact rtl/mash111.sv: y for each clock after reset, or p = (n_int + y) mod 32 when n_int is given."""
    if not isinstance(frac, int) or not 0 <= frac < MODULUS:
        raise ValueError(f"frac must be an integer in 0..{MODULUS - 1}, got {frac!r}")
    if not isinstance(cycles, int) or cycles < 0:
        raise ValueError(f"cycles must be a non-negative integer, got {cycles!r}")
    if n_int is not None and (not isinstance(n_int, int) or not 0 <= n_int < 1 << P_BITS):
        raise ValueError(f"n_int must be an integer in 0..{(1 << P_BITS) - 1}, got {n_int!r}")

    acc1, acc2, acc3 = seed, 0, 0
    c2_d = c3_d = c3_dd = 0
    out = []
    for _ in range(cycles):
        c1, acc1 = divmod(acc1 + frac, MODULUS)
        c2, acc2 = divmod(acc2 + acc1, MODULUS)
        c3, acc3 = divmod(acc3 + acc2, MODULUS)

        y = c1 + (c2 - c2_d) + (c3 - 2 * c3_d + c3_dd)

        c2_d, c3_dd, c3_d = c2, c3_d, c3
        out.append(y if n_int is None else (n_int + y) % (1 << P_BITS))
    return out


def frac_code(ratio):
    """Integer and 16-bit fractional words for a division ratio, the fraction rounded to the nearest code."""
    n_int = int(ratio // 1)
    frac = round((ratio - n_int) * MODULUS)
    if frac == MODULUS:
        n_int, frac = n_int + 1, 0
    return n_int, frac
