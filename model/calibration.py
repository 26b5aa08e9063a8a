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

# GAIN TRIM CONSTANTS
# The pump's bias sums TRIM_BASE + TRIM_STEP code fins against an 18-fin diode on iref, so
# Icp(code) = (10 + 3 code) iref / 18, 5.6 to 30.6 uA at tt, in steps of 30% at code 0 and 6% at code 15.
# The ff ring's span of up to 1.9 takes code 0 after a retune to the bottom of a band, and ss takes up to
# code 13 at the top of one. The crossover is Icp R2 Kvco / (2 pi N), so the level in fins that puts it at
# 5 MHz is GAIN_K N / s, with s the ring's slope at the target in counts per 0.2 V (lo to hi tap), and
# GAIN_K = 2 pi 5 MHz 1024 0.2 V 18 / (R2 16 fref iref) = 414 for R2 7 kohm and iref 10 uA. The corners'
# tables put it at 430, since the pump's current falls by up to 15% towards vctrl 0.45 V at ss.
# Icp R2 does not move with rspread, because the pump's bias comes from iref.
GAIN_K = 430
TRIM_BASE = 10
TRIM_STEP = 3
LOCAL_REACH = 768                 # target held within 0.15 V of vc_mid, the control range's ends

# RC TRIM CONSTANT
# The replica timer runs 69.97 reference cycles at tt with nominal R and C (benches/bias_rctimer.sp). The
# trimmed product count (72 + 15 code) aims at 69.97 x 96, an R C 4% below nominal, because settling to
# 20 ppm follows the tail of C2's zero. tt then takes code 2 (R C 1.02), ss code 0 (1.04) and ff code 5 (0.94).
RC_TARGET = 6717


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


def local_slope(value, count_lo, count_mid, count_hi):
    """256 slope times the ring's slope at the target, from the parabola through the three tap counts.

    The slope is in counts per 0.2 V, as count_hi - count_lo is. The target's place is taken on the straight
    line through the taps and held within the control range.
    """
    slope = max(count_hi - count_lo, 1)
    curve = count_hi - 2 * count_mid + count_lo
    offset = min(max(value - (count_mid << 10), -LOCAL_REACH * slope), LOCAL_REACH * slope)
    return max((slope * slope << 8) + curve * offset, slope * slope << 7)


def gain_trim(value, count_lo, count_mid, count_hi):
    """Pump trim code from the stored tap counts and the FREQ word.

    The level GAIN_K N / s in fins, with s the slope at the target, is rounded to the nearest code of
    TRIM_BASE + TRIM_STEP code, all in the integers that the logic divides.
    """
    slope = max(count_hi - count_lo, 1)
    local = local_slope(value, count_lo, count_mid, count_hi)
    numerator = 2 * GAIN_K * (value >> 6) * slope - 4 * (2 * TRIM_BASE - TRIM_STEP) * local
    if numerator < 0:
        return 0
    return min(numerator // (8 * TRIM_STEP * local), TRIM_MAX)


def rc_trim(rc_cycles):
    """Filter capacitor code that brings the replica's R C product nearest nominal; ties take the lower code."""
    errors = [abs(rc_cycles * (72 + 15 * code) - RC_TARGET) for code in range(CTRIM_MAX + 1)]
    return errors.index(min(errors))


def trimmed_rc(rspread, cspread, code):
    """The filter's R C after trim as a share of nominal, its C at 0.72 + 0.15 code of Cnom."""
    return rspread * cspread * (72 + 15 * code) / 100


def calibrate(measure, value, rc_cycles):
    """Start-up calibration: RC trim, band search, tap counts, CAL_ERROR and gain trim."""
    ctrim = rc_trim(rc_cycles)
    band, count_mid = band_search(measure, value)
    count_lo = measure(band, "lo")
    count_hi = measure(band, "hi")
    error = out_of_reach(value, count_lo, count_hi)
    trim = gain_trim(value, count_lo, count_mid, count_hi)
    return Calibration(band, trim, ctrim, count_mid, count_lo, count_hi, error)


def retune(previous, value):
    """A new FREQ word: a calibration in place when the band holds it, else None (rerun band search)."""
    if previous.error or out_of_reach(value, previous.count_lo, previous.count_hi):
        return None
    trim = gain_trim(value, previous.count_lo, previous.count_mid, previous.count_hi)
    return Calibration(previous.band, trim, previous.ctrim, previous.count_mid, previous.count_lo,
                       previous.count_hi, False)
