import sys
import types
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import bench as model_bench  # noqa: E402
from model import blocks as block_benches  # noqa: E402
from model.pump import PumpCurves  # noqa: E402
from tests.model_cases import blocks  # noqa: E402


class PumpRun:
    """A cp_table result as the bench's mismatch figure reads it."""

    def __init__(self, curves):
        self.name = "cp"
        self.values = {**{f"iup_ua_{k}": 1e6 * curves.up[k] for k in range(len(curves.vctrl))},
                       **{f"idn_ua_{k}": 1e6 * curves.down[k] for k in range(len(curves.vctrl))}}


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

    monkeypatch.setattr(block_benches, "measure", measure)
    monkeypatch.setattr(block_benches, "measure_pumps", measure_pumps)
    monkeypatch.setattr(block_benches, "measure_seeds", measure_seeds)
    corner = types.SimpleNamespace(name="tt", folder=tmp_path, rspread=1.0, cspread=1.0)
    model_bench.run(None, corner, None, None)

    output = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "settle_us", "spur_dbc", "mash_wander_ppm",
                 "cp_mismatch_worst_pct", "icp_code8_ua"):
        assert name in printed, name
    assert 3.5 < float(printed["bw_min_mhz"]) < float(printed["bw_max_mhz"]) < 6.5
    assert float(printed["settle_us"]) == pytest.approx(0.98, abs=0.05)
    # seed 8 has the most mismatch of the eight
    assert "worst spur from mismatch seed 8" in output
    assert (tmp_path / "model_settling.csv").read_text().startswith("# model settling run")
