import math

import pytest

from model import calibration as cal

CENTRES_GHZ = [1.7 * 1.13 ** band for band in range(8)]


def table_measure(centres=CENTRES_GHZ, gain=0.9):
    """Counts of a ring whose frequency is centre * (1 + gain (v - 0.3))."""
    def measure(band, tap):
        volts = cal.TAP_VOLTS[tap]
        return cal.ideal_count(1e9 * centres[band] * (1 + gain * (volts - 0.30)))
    return measure


def test_word_steps():
    assert cal.word(13.2) == 865075
    assert cal.word_valid(cal.word(8.0)) and cal.word_valid(cal.word(16.0))
    assert not cal.word_valid(cal.word(7.99)) and not cal.word_valid(cal.word(16.01))


def test_ideal_count_of_3g3():
    # 3.3 GHz / 16 over 1024 cycles of 4 ns
    assert cal.ideal_count(3.3e9) == 844
    assert cal.ideal_count(3.3e9, phase=0.99) == 845


@pytest.mark.parametrize("ratio", [8.0, 9.1, 10.5, 12.0, 13.2, 14.7, 16.0])
def test_band_search_keeps_the_nearer_centre(ratio):
    band, _ = cal.band_search(table_measure(), cal.word(ratio))
    target = ratio * 0.25
    nearest = min(range(8), key=lambda b: abs(math.log(CENTRES_GHZ[b] / target)))
    assert band == nearest


def test_band_search_neighbour_both_orders():
    # just below the next centre the upper band must win, just above a centre the lower one
    below_next = CENTRES_GHZ[4] * 0.99 / 0.25
    above_this = CENTRES_GHZ[3] * 1.01 / 0.25
    assert cal.band_search(table_measure(), cal.word(below_next))[0] == 4
    assert cal.band_search(table_measure(), cal.word(above_this))[0] == 3


def test_gain_trim_nominal_and_direction():
    value = cal.word(13.2)
    # level 430 x 13.2 / 148 = 38.4 fins, so (38.4 - 10) / 3 = 9.45 rounds to code 9
    assert cal.gain_trim(value, 844 - 74, 844, 844 + 74) == 9
    # twice the gain halves the current the loop needs: 19.2 fins is code 3
    assert cal.gain_trim(value, 844 - 148, 844, 844 + 148) == 3
    assert cal.gain_trim(value, 844 - 37, 844, 844 + 37) == cal.TRIM_MAX


def test_gain_trim_floor():
    # a ring with four times the gain asks for 9.6 fins, below the base of 10, so code 0
    assert cal.gain_trim(cal.word(13.2), 844 - 296, 844, 844 + 296) == 0
    assert cal.gain_trim(cal.word(8.0), 512 - 300, 512, 512 + 300) == 0


def test_gain_trim_takes_the_slope_at_the_target():
    above, below = cal.word(13.9), cal.word(12.5)
    straight = (cal.gain_trim(above, 770, 844, 918), cal.gain_trim(below, 770, 844, 918))
    assert straight == (10, 9)
    # slope rising with vtune: steeper above the middle tap, so less current there, and more below
    rising = (cal.gain_trim(above, 770, 840, 918), cal.gain_trim(below, 770, 840, 918))
    assert rising == (9, 10)
    falling = (cal.gain_trim(above, 770, 848, 918), cal.gain_trim(below, 770, 848, 918))
    assert falling == (11, 8)


def test_local_slope_is_held_at_the_control_range():
    # 1.5 tap steps above the middle tap is 111 counts; a target further out takes the same slope
    edge = cal.local_slope((848 + 111) << 10, 770, 848, 918)
    assert cal.local_slope((848 + 200) << 10, 770, 848, 918) == edge
    assert cal.local_slope((848 - 200) << 10, 770, 848, 918) == cal.local_slope((848 - 111) << 10, 770, 848, 918)
    assert edge == 148 * 148 * 256 - 8 * 768 * 148
    # a curve steep enough to reverse the slope is held at half the straight slope
    assert cal.local_slope((900 + 111) << 10, 770, 900, 918) == (148 * 148) << 7


def test_out_of_reach():
    assert not cal.out_of_reach(844 << 10, 800, 888)
    assert cal.out_of_reach(760 << 10, 800, 888)
    assert cal.out_of_reach(930 << 10, 800, 888)
    assert cal.out_of_reach(844 << 10, 888, 800)


def test_rc_trim():
    # whole counts of the replica timer at tt, ss and ff (69.97, 100.9 and 44.89 cycles)
    assert cal.rc_trim(69) == 2
    assert cal.rc_trim(70) == 2
    assert cal.rc_trim(100) == 0
    assert cal.rc_trim(44) == 5
    assert cal.rc_trim(42) == 6


def test_calibrate_and_retune():
    measure = table_measure()
    result = cal.calibrate(measure, cal.word(13.2), 65)
    assert not result.error and result.ctrim == 2
    inside = cal.retune(result, cal.word(13.2 * 1.02))
    assert inside is not None and inside.band == result.band
    assert cal.retune(result, cal.word(13.2 * 1.3)) is None


def test_unreachable_target_is_an_error():
    measure = table_measure(centres=[c * 0.5 for c in CENTRES_GHZ])
    assert cal.calibrate(measure, cal.word(16.0), 65).error


# ON THE MODEL'S TABLES

def test_timer_count_is_whole_cycles():
    from model.startup import timer_count
    assert timer_count(65.48) == 65
    assert timer_count(93.4) == 93
    assert cal.rc_trim(timer_count(44.9)) == 5
    with pytest.raises(ValueError):
        timer_count(float("nan"))


def test_counts_from_a_table_follow_the_first_edge_phase():
    from model.startup import COUNT_PHASES, table_counts
    from tests.model_cases import oscillator

    taps = {"lo": 0.2, "mid": 0.3, "hi": 0.4}
    table = oscillator()
    typical = table_counts(table, taps, COUNT_PHASES["typical"])
    low = table_counts(table, taps, COUNT_PHASES["slope_low"])
    high = table_counts(table, taps, COUNT_PHASES["slope_high"])
    assert typical(4, "mid") == cal.ideal_count(table.band(4).frequency(0.3), 0.5)
    span = typical(4, "hi") - typical(4, "lo")
    assert low(4, "hi") - low(4, "lo") <= span <= high(4, "hi") - high(4, "lo")
    assert (high(4, "hi") - high(4, "lo")) - (low(4, "hi") - low(4, "lo")) == 2


def test_start_up_on_a_table_keeps_the_target_inside_the_band():
    from model.startup import start_up
    from tests.model_cases import blocks

    for ratio in (8.0, 11.75, 16.0):
        result = start_up(blocks(), ratio)
        band = blocks().oscillator.band(result.band)
        assert 0.15 <= band.vtune_for(ratio * 250e6) <= 0.45
        assert result.ctrim == 2 and not result.error


def test_every_ratio_calibrates_on_the_committed_tt_table():
    from model.figures import RATIOS
    from model.startup import start_up
    from model.tables import FOLDER, read_oscillator
    from tests.model_cases import blocks

    found = blocks()
    found.oscillator = read_oscillator(FOLDER / "oscillator_tt.csv")
    for ratio in RATIOS:
        result = start_up(found, ratio)
        vtune = found.oscillator.band(result.band).vtune_for(ratio * 250e6)
        assert not result.error and 0.15 <= vtune <= 0.45, f"ratio {ratio}: band {result.band}, vtune {vtune:.3f} V"
        assert 4 <= result.trim <= 12
