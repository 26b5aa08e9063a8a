import math

import numpy as np
import pytest

from model import noise
from model.noise import NoiseError
from pumice import forecast
from pumice.forecast import ForecastError, forecast_lines, jitter_forecast, supply_forecast
from pumice.spice import VALUE_LINE

# Today's ring at ss and the other sources' shares, as the noise budget at 8dcc53d gives them
KTAIL_SS = 7.44e12                # Hz/A
RING_SS = 3.387e9                 # Hz
OTHERS_PS = {"ring": 4.67, "pump": 0.58, "filter": 1.82, "mash": 4.01, "regulator": 0.28, "bias": 0.83}
LOW, HIGH = noise.BAND
FC = 5e6


def loop_open(f):
    return np.zeros(np.shape(f))


def first_order(f):
    """L = fc/(j f), so the ring's noise is shaped by |1/(1+L)|^2 = f^2/(f^2+fc^2)."""
    return FC / (1j * np.asarray(f, dtype=float))


def picoseconds(variance):
    return 1e12 * math.sqrt(variance) / (2 * math.pi * RING_SS)


def bowed(scale=1.0):
    """A tail spectrum with flicker below 1 MHz and a white floor, on the noise runs' decade grid."""
    f = np.logspace(3, 10, 141)
    return noise.Spectrum(f, scale * (25e-12) ** 2 * (1 + 1e6 / f))


# JITTER

def test_flat_spectrum_with_loop_open():
    density = (30e-12) ** 2
    found = jitter_forecast(noise.Spectrum.flat(density), open_loop=loop_open)
    # frequency noise S ktail^2 over f^2, integrated from LOW to HIGH
    expected = picoseconds(density * KTAIL_SS ** 2 * (1 / LOW - 1 / HIGH))
    assert found.tail_ps == pytest.approx(expected, rel=1e-3)


def test_flat_spectrum_through_the_loop():
    density = (30e-12) ** 2
    found = jitter_forecast(noise.Spectrum.flat(density), open_loop=first_order)
    # S ktail^2 / f^2 times f^2/(f^2+fc^2) integrates to S ktail^2 (atan(HIGH/fc) - atan(LOW/fc)) / fc
    expected = picoseconds(density * KTAIL_SS ** 2 * (math.atan(HIGH / FC) - math.atan(LOW / FC)) / FC)
    assert found.tail_ps == pytest.approx(expected, rel=1e-3)
    others = math.sqrt(sum(value ** 2 for value in OTHERS_PS.values()))
    assert found.total_ps == pytest.approx(math.hypot(expected, others), rel=1e-3)


def test_twice_the_density_gives_root_two_in_the_tail_share():
    once = jitter_forecast(bowed(), open_loop=first_order)
    twice = jitter_forecast(bowed(2.0), open_loop=first_order)
    assert twice.tail_ps == pytest.approx(math.sqrt(2) * once.tail_ps, rel=1e-9)
    assert twice.kept_ps == once.kept_ps


def test_no_tail_noise_leaves_the_other_sources():
    found = jitter_forecast(noise.Spectrum.flat(0.0), open_loop=first_order)
    assert found.tail_ps == pytest.approx(0.0, abs=1e-9)
    assert found.kept_ps == OTHERS_PS
    assert found.total_ps == pytest.approx(math.sqrt(sum(value ** 2 for value in OTHERS_PS.values())), rel=1e-9)


def test_bias_share_dropped_when_the_spectrum_carries_it():
    found = jitter_forecast(noise.Spectrum.flat(0.0), bias_in_spectrum=True, open_loop=first_order)
    kept = {name: value for name, value in OTHERS_PS.items() if name != "bias"}
    assert found.kept_ps == kept
    assert found.total_ps == pytest.approx(math.sqrt(sum(value ** 2 for value in kept.values())), rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    ([], []),                                   # empty
    ([1e3, 1e6, 1e9], [1e-22, float("nan"), 1e-22]),
    ([1e3, 1e6, 1e9], [1e-22, -1e-22, 1e-22]),
    ([1e3, 1e9, 1e6], [1e-22, 1e-22, 1e-22]),   # frequencies out of order
    ([1e3, 1e6, 1e9], [1e-22, 1e-22]),          # one density short
])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(NoiseError):
        jitter_forecast(noise.Spectrum(frequency, density), open_loop=first_order)


@pytest.mark.parametrize("spectrum", [
    None,
    [(1e3, 1e-22), (1e9, 1e-22)],
    np.full(10, 1e-22),
    noise.Spectrum([1e5, 1e9], [1e-22, 1e-22]),  # starts above 10 kHz
    noise.Spectrum([1e3, 1e7], [1e-22, 1e-22]),  # ends below 100 MHz
])
def test_spectrum_not_over_the_band_fails(spectrum):
    with pytest.raises(ForecastError):
        jitter_forecast(spectrum, open_loop=first_order)


def test_today_loop_holds_the_bandwidth():
    if not forecast.FILTER_NETLIST.exists():
        pytest.skip("no loop_filter netlist: run make netlists")
    gain = forecast.today_loop()
    assert 3.5e6 < gain.bandwidth_hz() < 6.5e6
    assert gain.phase_margin_deg() >= 50
    assert gain.ratio == pytest.approx(13.2, abs=1e-5)


def test_today_loop_refuses_a_closed_slice(monkeypatch):
    if not forecast.FILTER_NETLIST.exists():
        pytest.skip("no loop_filter netlist: run make netlists")
    monkeypatch.setattr(forecast, "CTRIM_SS", 5)
    with pytest.raises(ForecastError, match="closes"):
        forecast.today_loop()


# SUPPLY

def test_supply_known_answer():
    # ss: 7.44 GHz/mA x 0.311 mA / 3.387 GHz, with the regulator's 0.0088% and the bias block's 0.0100%
    expected = 100 * 7.44 * 0.311 / 3.387 * 0.003 + 0.0088 + 0.0100
    assert supply_forecast(0.003, "ss") == pytest.approx(expected, rel=1e-12)
    assert supply_forecast(0.0, "tt") == pytest.approx(0.0117 + 0.0049, rel=1e-12)


def test_supply_at_ff_takes_the_worse_path_of_tt_and_ss():
    expected = 100 * 10.07 * 0.267 / 3.410 * 0.002 + 0.0117 + 0.0100
    assert supply_forecast(0.002, "ff") == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("ripple", [-0.001, float("nan"), float("inf"), -float("inf"), 1.5, "0.3%", None])
def test_supply_refuses_a_bad_ripple(ripple):
    with pytest.raises(ForecastError):
        supply_forecast(ripple, "ss")


def test_supply_refuses_an_unknown_corner():
    with pytest.raises(ForecastError):
        supply_forecast(0.003, "sf")


# PRINTED LINES

def test_lines_are_forecasts_and_no_figure():
    lines = forecast_lines("ss", 0.003, noise.Spectrum.flat((30e-12) ** 2), open_loop=first_order)
    assert len(lines) == 2
    for line in lines:
        assert line.startswith("forecast, not a row: ")
        assert "=" not in line and not VALUE_LINE.match(line)
    assert "jitter at ss" in lines[0] and "against 15" in lines[0]
    assert "supply figure at ss" in lines[1] and "against 0.5" in lines[1]


def test_lines_at_ff_name_the_path_choice():
    (line,) = forecast_lines("ff", 0.003)
    assert "worse of tt and ss" in line


def test_jitter_forecast_only_at_ss():
    with pytest.raises(ForecastError):
        forecast_lines("tt", 0.003, noise.Spectrum.flat(1e-22), open_loop=first_order)
