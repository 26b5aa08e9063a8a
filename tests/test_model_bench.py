import sys
import types
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pumice import model_bench  # noqa: E402
from pumice import blocks as block_benches  # noqa: E402
from model.pump import PumpCurves  # noqa: E402
from pumice import oscillator, ring_sidebands  # noqa: E402
from model import figures  # noqa: E402
from pumice.measure import Sidebands  # noqa: E402
from tests.model_cases import blocks  # noqa: E402

NETLIST = (Path(__file__).resolve().parent / "cases" / "ring_sidebands" / "cells.spice").read_text()


class PumpRun:
    """A cp_table result as the bench's mismatch figure reads it."""

    def __init__(self, curves):
        self.name = "cp"
        self.values = {**{f"iup_ua_{k}": 1e6 * curves.up[k] for k in range(len(curves.vctrl))},
                       **{f"idn_ua_{k}": 1e6 * curves.down[k] for k in range(len(curves.vctrl))}}


def ring_table(folder, corner, worst):
    """A sideband table of every channel at the corner, the named channel 6 dB above the rest, measured on
    the case netlist and the deck."""
    rows = []
    for n in ring_sidebands.CHANNELS:
        scale = 1.0 if n == worst else 0.5
        rows.append(ring_sidebands.Channel(corner, n, band=3, vtune_v=0.3, index={
            tone: scale * index for tone, index in zip(ring_sidebands.TONES, (0.004, 0.11, 0.033, 0.031))}))
    path = folder / "ring_sidebands.csv"
    path.write_text(ring_sidebands.table_text(rows, "abc1234", "2026-12-24", ring_sidebands.input_digest(NETLIST)))
    return path


def test_model_bench_prints_every_figure(monkeypatch, tmp_path, capsys):
    def measure(runner, corner, vtunes, table):
        found = blocks()
        found.pumps = {}
        found.values = {"pfd": {"reset_ps": 60.0}, "cp": {"up_delay_ps": 7.0}}
        return found

    def measure_pumps(runner, found, trims):
        found.pumps.update({trim: blocks().pumps[trim] for trim in trims})

    def measure_seeds(runner, found, trim, seeds):
        nominal = blocks().pumps[trim]
        found.seeded = {seed: PumpCurves(nominal.vctrl, nominal.up * (1 + 0.01 * seed), nominal.down)
                        for seed in seeds}
        found.seed_trim = trim
        return [PumpRun(curves) for curves in found.seeded.values()]

    ring_runs = []

    def sideband_runs(runner, band, vtune):
        ring_runs.append((band, vtune))
        # the table's levels at the channel, within a dB
        return {0.50: Sidebands((0.0041, 0.0326), 3.3e9), 0.45: Sidebands((0.11, 0.030), 3.3e9)}

    noise_corners = []

    def jitter(runner, corner, found):
        noise_corners.append(corner.name)

    monkeypatch.setattr(oscillator, "sideband_runs", sideband_runs)
    monkeypatch.setattr(ring_sidebands, "TABLE", ring_table(tmp_path, "tt", worst=13))
    monkeypatch.setattr(model_bench, "jitter", jitter)
    monkeypatch.setattr(block_benches, "measure", measure)
    monkeypatch.setattr(block_benches, "measure_pumps", measure_pumps)
    monkeypatch.setattr(block_benches, "measure_seeds", measure_seeds)
    corner = types.SimpleNamespace(name="tt", folder=tmp_path, rspread=1.0, cspread=1.0)
    model_bench.run(types.SimpleNamespace(inputs={"cells.spice": NETLIST}), corner, None, None)

    output = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "settle_us", "spur_dbc", "mash_wander_ppm",
                 "cp_mismatch_worst_pct", "icp_code8_ua"):
        assert name in printed, name
    assert 3.5 < float(printed["bw_min_mhz"]) < float(printed["bw_max_mhz"]) < 6.5
    assert float(printed["settle_us"]) == pytest.approx(0.98, abs=0.05)
    # the ring's part is the 45% duty's fref tone, 20 log10(0.11 / 2)
    assert float(printed["spur_ring_dbc"]) == pytest.approx(-25.19, abs=0.01)
    assert float(printed["spur_harmonic"]) == 1
    assert float(printed["spur_dbc"]) >= float(printed["spur_ring_dbc"])
    assert float(printed["spur_vtune_dbc"]) < -60
    # the ring's runs and the seeds go to the table's worst channel, at the model's own band and vtune there
    calibration, vtune = figures.spur_channel(blocks(), 13.0)
    assert ring_runs == [(calibration.band, pytest.approx(vtune))] and 0.15 <= vtune <= 0.45
    assert float(printed["spur_ratio"]) == 13
    assert float(printed["spur_band"]) == calibration.band
    assert all(f"vtune sideband, nominal pump, N = {n}:" in output for n in range(8, 17))
    # seed 8 has the most mismatch of the eight
    assert "worst spur from mismatch seed 8" in output
    assert (tmp_path / "model_settling.csv").read_text().startswith("# model settling run")
    # the noise runs are made at ss alone
    assert noise_corners == []
