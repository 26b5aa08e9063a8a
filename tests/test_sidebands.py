import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pumice.measure import Sidebands, fm_sidebands, settled, sideband_fit  # noqa: E402
from pumice import oscillator as osc  # noqa: E402
from pumice.operating_point import with_shunt  # noqa: E402
from pumice.oscillator import FIT_START_NS, fit_sidebands, reference_settled  # noqa: E402
from pumice.spice import SimulationError  # noqa: E402

FREF = 250e6
F_RING = 3.3e9
START = 40e-9
PERIODS = 8


def ring_edges(index, f_ring=F_RING, phases=(0.0, 0.0), drift_per_s=0.0, jitter=0.0, stop=80e-9, seed=5):
    """Edge times of a ring whose frequency is f_ring (1 + drift t) + sum of h fref index[h] cos(h w t + phase).

    index[h - 1] is the modulation index at h fref; jitter is the rms of Gaussian noise on every edge.
    """
    w = 2 * np.pi * FREF

    def phase(t):
        total = f_ring * (t + drift_per_s * t ** 2 / 2)
        for h, (beta, offset) in enumerate(zip(index, phases), start=1):
            total = total + beta * np.sin(h * w * (t - START) + offset) / (2 * np.pi)
        return total

    def rate(t):
        total = f_ring * (1 + drift_per_s * t)
        for h, (beta, offset) in enumerate(zip(index, phases), start=1):
            total = total + beta * h * FREF * np.cos(h * w * (t - START) + offset)
        return total

    grid = np.linspace(0, stop, int(stop * f_ring * 20))
    cycles = phase(grid)
    targets = np.arange(math.ceil(cycles[0]), math.floor(cycles[-1]) + 1)
    times = np.interp(targets, cycles, grid)
    for _ in range(6):
        times -= (phase(times) - targets) / rate(times)
    times += jitter * np.random.default_rng(seed).standard_normal(len(times))
    return times


def per_period(times):
    return 0.5 * (times[1:] + times[:-1]), 1 / np.diff(times)


def fit(times, **options):
    return sideband_fit(*per_period(times), FREF, START, PERIODS, **options)


# KNOWN ANSWERS

def test_known_index_with_noise_and_drift():
    # the drift moves the ring 2% over the run and the edges carry 0.05 ps rms of noise
    times = ring_edges([0.02, 0.0], drift_per_s=0.02 / 80e-9, jitter=0.05e-12)
    found = fit(times)
    assert found.index[0] == pytest.approx(0.02, rel=0.03)
    assert found.index[1] < 0.001
    assert found.level_dbc(1) == pytest.approx(20 * math.log10(0.01), abs=0.3)
    assert found.mean == pytest.approx(F_RING * (1 + 0.02 * 56 / 80), rel=1e-3)


def test_second_harmonic_on_a_slow_ring():
    # 6.4 periods a reference cycle, where a period's average loses 1.45 dB of the 500 MHz tone
    times = ring_edges([0.0, 0.01], f_ring=1.6e9, phases=(0.0, 1.0))
    found = fit(times)
    assert found.index[1] == pytest.approx(0.01, rel=0.03)
    assert found.index[0] < 0.0005


def test_a_factor_of_two():
    small = fit(ring_edges([0.01, 0.004], jitter=0.1e-12))
    large = fit(ring_edges([0.02, 0.008], jitter=0.1e-12))
    assert large.index[0] / small.index[0] == pytest.approx(2.0, rel=0.03)
    assert large.index[1] / small.index[1] == pytest.approx(2.0, rel=0.03)
    assert large.level_dbc(1) - small.level_dbc(1) == pytest.approx(6.02, abs=0.25)


def test_sign_and_phase_do_not_change_the_index():
    one = fit(ring_edges([0.02, 0.01], phases=(0.0, 0.0)))
    other = fit(ring_edges([0.02, 0.01], phases=(math.pi, 2.0)))
    assert other.index == pytest.approx(one.index, rel=0.02)


@pytest.mark.parametrize("index, harmonic", [((0.03, 0.01), 1), ((0.01, 0.03), 2)])
def test_two_tones_worst_wherever_it_sits(index, harmonic):
    found = fit(ring_edges(list(index), jitter=0.1e-12))
    assert found.index == pytest.approx(index, rel=0.03)
    worst_harmonic, level = found.worst()
    assert worst_harmonic == harmonic
    assert level == pytest.approx(20 * math.log10(0.03 / 2), abs=0.3)


def test_from_the_waveform():
    times = ring_edges([0.02, 0.01])
    t = np.unique(np.concatenate([np.linspace(0, 80e-9, 60001), times]))
    # the cycle count rises linearly between edges, so its sine crosses zero exactly on them
    cycle = np.interp(t, times, np.arange(len(times)))
    v = np.sin(2 * np.pi * cycle)
    found = fm_sidebands(t, v, 0.0, FREF, START, PERIODS)
    assert found.index == pytest.approx((0.02, 0.01), rel=0.03)


def test_a_clean_ring_reads_no_sideband():
    found = fit(ring_edges([0.0, 0.0], drift_per_s=0.02 / 80e-9, jitter=0.05e-12))
    assert max(found.index) < 5e-4


# TRUNCATED AND GARBLED RECORDS

def test_truncated_record_fails():
    midpoints, frequencies = per_period(ring_edges([0.02, 0.0], stop=60e-9))
    with pytest.raises(ValueError, match="does not cover"):
        sideband_fit(midpoints, frequencies, FREF, START, PERIODS)


def test_record_starting_late_fails():
    midpoints, frequencies = per_period(ring_edges([0.02, 0.0]))
    late = midpoints > 45e-9
    with pytest.raises(ValueError, match="does not cover"):
        sideband_fit(midpoints[late], frequencies[late], FREF, START, PERIODS)


def test_missing_edge_fails():
    times = ring_edges([0.02, 0.0])
    times = np.delete(times, len(times) // 2)
    with pytest.raises(ValueError, match="missing or extra edge"):
        fit(times)


def test_gap_in_the_record_fails():
    midpoints, frequencies = per_period(ring_edges([0.02, 0.0]))
    kept = (midpoints < 55e-9) | (midpoints > 56e-9)
    with pytest.raises(ValueError, match="gap"):
        sideband_fit(midpoints[kept], frequencies[kept], FREF, START, PERIODS)


@pytest.mark.parametrize("garble, message", [
    (lambda m, f: (m, np.where(np.arange(len(f)) == 50, np.nan, f)), "NaN"),
    (lambda m, f: (m[::-1], f), "not strictly increasing"),
    (lambda m, f: (m, f[:-1]), "differ in length"),
    (lambda m, f: (m, -f), "not positive"),
    (lambda m, f: (m, ["fast"] * len(f)), "not numeric"),
])
def test_garbled_record_fails(garble, message):
    midpoints, frequencies = garble(*per_period(ring_edges([0.02, 0.0])))
    with pytest.raises(ValueError, match=message):
        sideband_fit(midpoints, frequencies, FREF, START, PERIODS)


def test_too_sparse_a_record_fails():
    midpoints, frequencies = per_period(ring_edges([0.02, 0.0]))
    with pytest.raises(ValueError, match="too few|gap"):
        sideband_fit(midpoints[::4], frequencies[::4], FREF, START, PERIODS)


def test_level_of_a_missing_harmonic_fails():
    with pytest.raises(ValueError, match="no harmonic 3"):
        Sidebands((0.01, 0.02), 3e9).level_dbc(3)


# REFERENCE SETTLING

def reference_node(drift_v=0.0, tau=10e-9, ripple_v=0.0, stop=60e-9):
    """A node at 0.4 V whose approach drift_v exp(-t / tau) carries a square ripple at 45% duty."""
    t = np.linspace(0, stop, 60001)
    high = ((t * FREF) % 1.0) < 0.45
    return t, 0.4 - drift_v * np.exp(-t / tau) + np.where(high, ripple_v, -ripple_v * 0.45 / 0.55)


def test_reference_ripple_is_not_read_as_drift():
    t, v = reference_node(ripple_v=0.01)
    # the plain 10 ns windows hold two and a half periods, so they differ by the ripple's share
    assert not settled(t, v, 40e-9)[0]
    still, change = reference_settled(t, v, 40e-9)
    assert still and abs(change) < 1e-5


@pytest.mark.parametrize("drift_v, passes", [(0.05, False), (0.005, True)])
def test_reference_drift_under_ripple(drift_v, passes):
    t, v = reference_node(drift_v, ripple_v=0.01)
    still, change = reference_settled(t, v, 40e-9)
    # 10 ns windows of drift_v exp(-t / 10 ns) ending at 40 ns, after the one-period average (k)
    k = 2.5 * (math.exp(0.4) - 1)
    expected = drift_v * k * (1 - math.exp(-1)) ** 2 * math.exp(-2)
    assert still == passes
    assert change == pytest.approx(expected, rel=0.02)


def test_reference_record_too_short_fails():
    t, v = reference_node(stop=30e-9)
    with pytest.raises(ValueError, match="does not hold"):
        reference_settled(t, v, 40e-9)
    t, v = reference_node()
    with pytest.raises(ValueError, match="does not hold"):
        reference_settled(t[t > 20e-9], v[t > 20e-9], 40e-9)


# A WHOLE RUN'S RECORD

class Record:
    """A sideband run's wrdata table, as the runner's result gives it."""

    def __init__(self, columns):
        self.name = "sidebands_test"
        self.columns = columns

    def table(self, file_name):
        assert file_name == "sidebands.txt"
        return self.columns


def run_record(index=(0.02, 0.01), drift_v=0.0, swing=1.0, nodes=4):
    start = FIT_START_NS * 1e-9
    times = ring_edges(list(index), stop=start + 40e-9)
    t = np.linspace(start - 26e-9, start + 34e-9, 60001)
    cycle = np.interp(t, times, np.arange(len(times)))
    columns = [t, swing * np.sin(2 * np.pi * cycle)]
    for _ in range(nodes):
        columns += [t, 0.4 - drift_v * np.exp(-(t - start) / 10e-9)]
    return Record(np.column_stack(columns))


def test_run_record_gives_the_known_index():
    found, move_mv = fit_sidebands(run_record())
    assert found.index == pytest.approx((0.02, 0.01), rel=0.03)
    assert move_mv < 1e-6


@pytest.mark.parametrize("record, message", [
    (run_record(drift_v=0.01), "has not settled"),
    (run_record(swing=0.1), "latched"),
    (run_record(nodes=3), "columns"),
    (Record(run_record().columns[:40000]), "does not hold"),
])
def test_run_record_that_cannot_be_trusted_fails(record, message):
    with pytest.raises(SimulationError, match=message):
        fit_sidebands(record)


# OPERATING-POINT FALLBACK

class FailingRunner:
    """Refuses the plain deck with the given log text, and runs any deck with the shunt."""

    def __init__(self, base, log_text):
        self.base, self.log_text, self.names = base, log_text, []

    def run(self, name, text):
        self.names.append(name)
        if "rshunt" in text:
            return name
        folder = self.base / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text(self.log_text)
        raise SimulationError(f"{name}: ngspice failed")


def test_no_operating_point_reruns_with_the_shunt(tmp_path):
    runner = FailingRunner(tmp_path, "Error: The operating point could not be simulated successfully.\n")
    deck = osc.sideband_deck(3, 0.2825, 0.5)
    assert osc.sideband_run(runner, "sidebands_n12_b3_d50", deck) == "sidebands_n12_b3_d50_shunt"
    assert runner.names == ["sidebands_n12_b3_d50", "sidebands_n12_b3_d50_shunt"]


def test_other_failures_are_not_rerun(tmp_path):
    runner = FailingRunner(tmp_path, "Error: Timestep too small at 41 ns\n")
    with pytest.raises(SimulationError):
        osc.sideband_run(runner, "sidebands_b5_d45", osc.sideband_deck(5, 0.30, 0.45))
    assert runner.names == ["sidebands_b5_d45"]


def test_shunt_goes_before_the_control_block():
    text = osc.with_shunt(osc.sideband_deck(5, 0.30, 0.5))
    assert "\n.options rshunt=1e10\n\n.control\n" in text
    with pytest.raises(SimulationError):
        osc.with_shunt("* no control block\n")


def test_shunted_runner_reruns_only_a_missing_operating_point(tmp_path, monkeypatch):
    from pumice import operating_point
    from pumice.spice import Runner

    names = []

    def fake_run(self, name, deck, extra_files=None, netlist_edit=None):
        names.append(name)
        folder = tmp_path / name
        folder.mkdir(parents=True, exist_ok=True)
        if "rshunt" in deck:
            return name
        (folder / "run.log").write_text(self.log_text)
        raise SimulationError(f"{name}: ngspice failed")

    monkeypatch.setattr(Runner, "run", fake_run)
    runner = object.__new__(operating_point.ShuntedRunner)
    runner.base = tmp_path
    runner.log_text = "Error: The operating point could not be simulated successfully.\n"
    deck = osc.sideband_deck(5, 0.30, 0.5)
    assert runner.run("table", deck) == "table_shunt"
    runner.log_text = "Error: Timestep too small at 41 ns\n"
    with pytest.raises(SimulationError):
        runner.run("other", deck)
    assert names == ["table", "table_shunt", "other"]
