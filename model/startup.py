import math

from model import calibration as cal

# First-edge phases of the tap counts. The middle set is the typical count; the other two put the lo and hi
# counts one LSB apart in each direction, so the gain trim sees its worst count error.
COUNT_PHASES = {
    "typical": {"lo": 0.5, "mid": 0.5, "hi": 0.5},
    "slope_low": {"lo": 0.999, "mid": 0.5, "hi": 0.0},
    "slope_high": {"lo": 0.0, "mid": 0.5, "hi": 0.999},
}


def table_counts(oscillator, taps, phases):
    """measure(band, tap) for the calibration: the logic's count of the table's frequency at a tap voltage."""
    def measure(band, tap):
        frequency = oscillator.band(band).frequency(taps[tap])
        return cal.ideal_count(frequency, phases[tap])
    return measure


def timer_count(rc_cycles):
    """Whole reference cycles the logic counts while the replica RC timer runs."""
    if not math.isfinite(rc_cycles) or rc_cycles <= 0:
        raise ValueError(f"RC timer count {rc_cycles!r} is not a positive number of cycles")
    return int(math.floor(rc_cycles))


def start_up(blocks, ratio, phases=COUNT_PHASES["typical"]):
    """The calibration the logic would reach for a FREQ word, run on this corner's tables."""
    value = cal.word(ratio)
    if not cal.word_valid(value):
        raise ValueError(f"ratio {ratio} is outside 8.0 to 16.0")
    measure = table_counts(blocks.oscillator, blocks.taps, phases)
    return cal.calibrate(measure, value, timer_count(blocks.rc_cycles))


def retune(previous, ratio):
    return cal.retune(previous, cal.word(ratio))
