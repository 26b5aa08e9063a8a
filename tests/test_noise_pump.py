import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.blocks import switching_from  # noqa: E402
from model.calibration import Calibration  # noqa: E402
from pumice.noise_bench import FREF, PumpSetting, pump_duty, pump_setting, pump_share  # noqa: E402
from pumice.spice import SimulationError  # noqa: E402

PFD = {"reset_ps": 63.0, "up_delay_ps": 21.0, "updn_mismatch_ps": 1.5}
PULSE = {"up_delay_ps": 12.0, "up_rise_ps": 9.0, "dn_delay_ps": 14.0, "dn_rise_ps": 8.0}
CHANNEL_HZ = 3.3e9
RATIO = 13.2


def calibration(trim=11, ctrim=5):
    return Calibration(band=5, trim=trim, ctrim=ctrim, count_mid=211, count_lo=190, count_hi=232, error=False)


def flat(density):
    return lambda f: np.full(np.shape(f), density)


# RESET PULSE AND CODES FROM THE MODEL RUN

def test_setting_takes_the_measured_reset_and_the_channel_codes():
    blocks = SimpleNamespace(switching=switching_from(PFD, PULSE))
    assert pump_setting(blocks, calibration(11, 5)) == PumpSetting(63e-12, 11, 5)
    assert pump_setting(blocks, calibration(3, 0)) == PumpSetting(63e-12, 3, 0)
    longer = SimpleNamespace(switching=switching_from({**PFD, "reset_ps": 91.0}, PULSE))
    assert pump_setting(longer, calibration()).reset == pytest.approx(91e-12)


def test_setting_without_a_reset_measure_fails():
    pfd = {key: value for key, value in PFD.items() if key != "reset_ps"}
    with pytest.raises(ValueError):
        switching_from(pfd, PULSE)


@pytest.mark.parametrize("reset", [0.0, -60e-12, float("nan")])
def test_setting_with_no_reset_pulse_fails(reset):
    with pytest.raises(SimulationError):
        pump_setting(SimpleNamespace(switching=SimpleNamespace(reset=reset)), calibration())


# DUTY AND SHARE

def test_duty_of_the_reset_pulse_and_the_mash_error():
    assert pump_duty(60e-12, 0.0, CHANNEL_HZ) == pytest.approx(0.015)
    assert pump_duty(60e-12, 0.5, CHANNEL_HZ) == pytest.approx(0.015 + 0.25 * FREF / CHANNEL_HZ)


@pytest.mark.parametrize("reset", [0.0, float("nan"), -1e-12])
def test_duty_without_a_reset_pulse_fails(reset):
    with pytest.raises(SimulationError):
        pump_duty(reset, 0.5, CHANNEL_HZ)


def test_share_known_answer():
    share = pump_share([flat(1e-24), flat(3e-24)], 20e-6, RATIO, 0.02)
    expected = 0.02 * 4e-24 * (2 * math.pi * RATIO / 20e-6) ** 2
    assert share.side == "reference"
    assert share.phase(1e6) == pytest.approx(expected, rel=1e-12)


def test_share_scales_with_the_reset_pulse():
    short = pump_share([flat(2e-24)] * 2, 20e-6, RATIO, pump_duty(60e-12, 0.0, CHANNEL_HZ))
    long = pump_share([flat(2e-24)] * 2, 20e-6, RATIO, pump_duty(90e-12, 0.0, CHANNEL_HZ))
    assert long.phase(1e6) / short.phase(1e6) == pytest.approx(1.5)
    # the MASH's part of the on-time does not move with the reset pulse
    mash_part = 0.5 * 0.8 / CHANNEL_HZ * FREF
    shares = [pump_share([flat(2e-24)] * 2, 20e-6, RATIO, pump_duty(reset, 0.8, CHANNEL_HZ)).phase(1e6)
              for reset in (60e-12, 120e-12)]
    assert shares[1] / shares[0] == pytest.approx((120e-12 * FREF + mash_part) / (60e-12 * FREF + mash_part))


def test_share_scales_with_the_trim_code_current():
    # a source's current noise grows with its current, so the share referred through Icp falls as 1/Icp
    duty = pump_duty(63e-12, 0.4, CHANNEL_HZ)
    low = pump_share([flat(1e-24), flat(1e-24)], 10e-6, RATIO, duty)
    high = pump_share([flat(2e-24), flat(2e-24)], 20e-6, RATIO, duty)
    assert high.phase(1e6) / low.phase(1e6) == pytest.approx(0.5)
    same_noise = pump_share([flat(1e-24), flat(1e-24)], 20e-6, RATIO, duty)
    assert same_noise.phase(1e6) / low.phase(1e6) == pytest.approx(0.25)


# MODEL BENCH HANDS THE SETTING ON

def test_model_bench_jitter_takes_the_blocks_reset_and_channel_codes(monkeypatch):
    from model import figures
    from pumice import model_bench, noise_bench

    gain = SimpleNamespace(bandwidth_hz=lambda: 4.9e6)
    taken = {}
    monkeypatch.setattr(figures, "channel", lambda blocks, ratio: calibration(9, 0))
    monkeypatch.setattr(figures, "loop_gain", lambda blocks, ratio, found: (gain, 0.245))
    monkeypatch.setattr(noise_bench, "jitter_figures",
                        lambda runner, corner, open_loop, band, vtune, pump: taken.update(pump=pump, band=band))
    blocks = SimpleNamespace(switching=switching_from({**PFD, "reset_ps": 71.5}, PULSE))
    model_bench.jitter(None, None, blocks)
    assert taken == {"pump": PumpSetting(71.5e-12, 9, 0), "band": 5}
