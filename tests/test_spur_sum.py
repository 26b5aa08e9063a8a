import itertools
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import figures  # noqa: E402
from model.measure import fm_index, ripple_harmonic, sideband_sum  # noqa: E402
from pumice.measure import Sidebands  # noqa: E402
from pumice.oscillator import worse_duty  # noqa: E402
from tests.model_cases import blocks  # noqa: E402

FREF = 250e6
NONE = {1: 0.0, 2: 0.0}


def dbc(index):
    return 20 * math.log10(index / 2)


def vtune_record(first, second, cycles=64, per_cycle=32, drift=1e-7):
    """vtune samples, one row a cycle, with peak tones `first` at fref and `second` at 2 fref."""
    n = np.arange(cycles * per_cycle)
    values = 0.3 + drift * n + first * np.sin(2 * np.pi * n / per_cycle + 0.3)
    values += second * np.cos(4 * np.pi * n / per_cycle + 1.1)
    return values.reshape(cycles, per_cycle)


# VTUNE'S HARMONICS

@pytest.mark.parametrize("first, second", [(1e-5, 4e-5), (4e-5, 1e-5)])
def test_vtune_harmonics_of_known_tones(first, second):
    samples = vtune_record(first, second)
    assert ripple_harmonic(samples, 1) == pytest.approx(first, rel=0.02)
    assert ripple_harmonic(samples, 2) == pytest.approx(second, rel=0.02)


def test_vtune_index_at_the_second_harmonic_divides_by_its_frequency():
    # 3 GHz/V and 20 uV: beta is 2.4e-4 at 250 MHz and 1.2e-4 at 500 MHz
    assert fm_index(3e9, 2e-5, FREF) == pytest.approx(2.4e-4, rel=1e-9)
    assert fm_index(3e9, 2e-5, 2 * FREF) == pytest.approx(1.2e-4, rel=1e-9)


def test_harmonic_beyond_the_samples_fails():
    with pytest.raises(ValueError, match="not resolved"):
        ripple_harmonic(vtune_record(1e-5, 0.0, per_cycle=4), 2)


# THE SUM

def test_pure_ring_tone():
    found = sideband_sum(NONE, {1: 0.0, 2: 0.0326})
    assert found.harmonic == 2
    assert found.dbc == pytest.approx(dbc(0.0326), abs=1e-9)
    assert found.ring_dbc == found.dbc
    assert found.vtune_dbc == -math.inf


def test_pure_vtune_tone():
    found = sideband_sum({1: 3.4e-5, 2: 1e-6}, NONE)
    assert found.harmonic == 1
    assert found.dbc == pytest.approx(-95.4, abs=0.05)
    assert found.vtune_dbc == found.dbc
    assert found.ring_dbc == -math.inf


def test_both_at_once_add_in_magnitude():
    found = sideband_sum({1: 0.01, 2: 0.0}, {1: 0.01, 2: 0.0})
    assert found.harmonic == 1
    assert found.dbc == pytest.approx(dbc(0.02), abs=1e-9)
    assert found.dbc - found.vtune_dbc == pytest.approx(6.02, abs=0.01)
    assert found.ring_dbc == pytest.approx(dbc(0.01), abs=1e-9)


def test_a_factor_of_two():
    one = sideband_sum({1: 0.001, 2: 0.002}, {1: 0.004, 2: 0.001})
    two = sideband_sum({1: 0.002, 2: 0.004}, {1: 0.008, 2: 0.002})
    assert one.harmonic == two.harmonic == 1
    assert two.dbc - one.dbc == pytest.approx(6.02, abs=0.01)


# The largest single part sits at the other harmonic, so the worst is found only from the sums
@pytest.mark.parametrize("vtune, ring, harmonic", [
    ({1: 0.003, 2: 0.0}, {1: 0.003, 2: 0.005}, 1),
    ({1: 0.0, 2: 0.003}, {1: 0.005, 2: 0.003}, 2),
])
def test_worst_harmonic_wherever_it_sits(vtune, ring, harmonic):
    for order in itertools.permutations(vtune):
        found = sideband_sum({h: vtune[h] for h in order}, {h: ring[h] for h in reversed(order)})
        assert found.harmonic == harmonic
        assert found.dbc == pytest.approx(dbc(0.006), abs=1e-9)


@pytest.mark.parametrize("vtune, ring, message", [
    ({1: 0.001}, {1: 0.001, 2: 0.002}, "differ"),
    ({}, NONE, "both parts"),
    ({1: 0.001, 2: math.nan}, NONE, "not a finite"),
    ({1: 0.001, 2: None}, NONE, "not a finite"),
    ({1: 0.001, 2: -0.002}, NONE, "not a finite"),
    ({1: 0.001, 2: "high"}, NONE, "not a finite"),
])
def test_truncated_or_garbled_parts_fail(vtune, ring, message):
    with pytest.raises(ValueError, match=message):
        sideband_sum(vtune, ring)


# THE RING'S WORSE DUTY

@pytest.mark.parametrize("order", [(0.50, 0.45), (0.45, 0.50)])
def test_worse_duty_at_each_harmonic(order):
    runs = {0.50: Sidebands((0.002, 0.033), 3.3e9), 0.45: Sidebands((0.11, 0.030), 3.3e9)}
    assert worse_duty({duty: runs[duty] for duty in order}) == {1: 0.11, 2: 0.033}


def test_worse_duty_of_nothing_or_a_garbled_fit_fails():
    with pytest.raises(ValueError, match="no sideband runs"):
        worse_duty({})
    with pytest.raises(ValueError, match="different numbers"):
        worse_duty({0.5: Sidebands((0.01, 0.02), 3e9), 0.45: Sidebands((0.01,), 3e9)})
    with pytest.raises(ValueError, match="not a finite"):
        worse_duty({0.5: Sidebands((0.01, math.nan), 3e9)})


# THE MODEL'S SPUR

def test_model_spur_adds_the_ring():
    found = blocks()
    ratio = 12.0
    vtune_only = figures.vtune_sidebands(found, ratio)
    found.ring_fm = {1: 0.0, 2: 0.0326}
    spur = figures.spur(found, ratio)
    assert spur.harmonic == 2
    assert spur.ring_dbc == pytest.approx(dbc(0.0326), abs=1e-9)
    assert spur.vtune_dbc == pytest.approx(dbc(vtune_only[2]), abs=1e-9)
    assert spur.dbc >= spur.ring_dbc


def test_model_spur_without_the_ring_fails():
    with pytest.raises(ValueError, match="ring's own sidebands"):
        figures.spur(blocks(), 12.0)
