"""Band search, gain trim and RC trim as the control logic runs them, in the logic's integer arithmetic."""

import math
from dataclasses import dataclass

FREF = 250e6
COUNT_CYCLES = 1024               # reference cycles in one count window
SEARCH_MODULUS = 16               # divider modulus while counting
BANDS = 8
TRIM_MAX = 15
CTRIM_MAX = 7
TAP_VOLTS = {"lo": 0.20, "mid": 0.30, "hi": 0.40}
WORD_MIN = 8 << 16                # FREQ holds N as 5.16 fixed point
WORD_MAX = 16 << 16

# GAIN TRIM CONSTANT
# Icp(code) = I0 (1 + code/10) and the loop's crossover is Icp R2 Kvco / (2 pi N), so the code that
# puts it at 5 MHz is 10 K N / dc - 10, with dc the count difference between the lo and hi taps and
# K = 2 pi 5 MHz 1024 0.2 V / (R2 16 fref I0) for R2 7 kohm and I0 11.1 uA. Icp R2 does not move with
# rspread, because the pump's bias comes from iref.
GAIN_K = 207                      # 10 K, rounded

# RC TRIM CONSTANT
# The replica timer counts 65.5 reference cycles at nominal R and C. The trimmed product rc_cycles (72 + 15 code)
# aims at 65.5 x 96, an R C 4% below nominal, because settling to 20 ppm follows the tail of C2's zero. With
# this aim ff takes code 5 (R C 0.94) instead of code 6 (1.04), while tt keeps code 2 (1.02) and ss code 0 (1.04).
RC_TARGET = 6288


def word(ratio):
    """FREQ word (N_int and 16-bit fraction) for a ratio, rounded to the nearest step."""
    return int(round(ratio * 65536))


def word_valid(value):
    return WORD_MIN <= value <= WORD_MAX


def ideal_count(frequency_hz, phase=0.0):
    """div_clk edges counted in one window at the search modulus; phase in [0, 1) is the first edge's."""
    return int(math.floor(frequency_hz * COUNT_CYCLES / (SEARCH_MODULUS * FREF) + phase))


@dataclass
class Calibration:
    band: int
    trim: int
    ctrim: int
    count_mid: int
    count_lo: int
    count_hi: int
    error: bool


def band_search(measure, value):
    """Binary search on vc_mid counts, then the neighbour above; keeps the band nearer in ratio.

    measure(band, tap) returns the count of one window with vctrl forced to that tap. The target count
    is value / 1024 (64 N), so counts are compared after a shift of 10 bits.
    """
    band = 0
    for bit in (2, 1, 0):
        trial = band | (1 << bit)
        if measure(trial, "mid") << 10 <= value:
            band = trial

    below = measure(band, "mid")
    if band == BANDS - 1:
        return band, below
    above = measure(band + 1, "mid")
    # keep the lower band when target/below <= above/target
    if value * value <= (below * above) << 20:
        return band, below
    return band + 1, above


def out_of_reach(value, count_lo, count_hi):
    """True when the target lies outside f(0.15 V) to f(0.45 V), extrapolated from the tap counts."""
    slope = count_hi - count_lo
    if slope <= 0:
        return True
    return (value << 2) < (4 * count_lo - slope) << 10 or (value << 2) > (4 * count_hi + slope) << 10


def gain_trim(value, count_lo, count_hi):
    """Pump trim code from the stored tap counts and the FREQ word."""
    slope = max(count_hi - count_lo, 1)
    ratio = value >> 6                                   # N in 10 fractional bits
    code = (GAIN_K * ratio + 512 * slope) // (1024 * slope) - 10
    return min(max(code, 0), TRIM_MAX)


def rc_trim(rc_cycles):
    """Filter capacitor code that brings the replica's R C product nearest nominal; ties take the lower code."""
    errors = [abs(rc_cycles * (72 + 15 * code) - RC_TARGET) for code in range(CTRIM_MAX + 1)]
    return errors.index(min(errors))


def calibrate(measure, value, rc_cycles):
    """Start-up calibration: RC trim, band search, tap counts, CAL_ERROR and gain trim."""
    ctrim = rc_trim(rc_cycles)
    band, count_mid = band_search(measure, value)
    count_lo = measure(band, "lo")
    count_hi = measure(band, "hi")
    error = out_of_reach(value, count_lo, count_hi)
    trim = gain_trim(value, count_lo, count_hi)
    return Calibration(band, trim, ctrim, count_mid, count_lo, count_hi, error)


def retune(previous, value):
    """A new FREQ word: a calibration in place when the band holds it, else None (rerun band search)."""
    if previous.error or out_of_reach(value, previous.count_lo, previous.count_hi):
        return None
    trim = gain_trim(value, previous.count_lo, previous.count_hi)
    return Calibration(previous.band, trim, previous.ctrim, previous.count_mid, previous.count_lo,
                       previous.count_hi, False)
