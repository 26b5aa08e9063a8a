import pytest

from pumice.noise_table import SOURCES, bench_figures, corner_figures, table


def write_log(folder, corner, text):
    path = folder / "model" / corner
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def full_log(total, tail):
    lines = [f"jitter_ps = {total}", f"jitter_tail_ps = {tail}"]
    lines += [f"jitter_{source}_ps = 1.5" for source in SOURCES if source != "tail"]
    lines += ["ring_ghz = 3.385", "tail_ma = 0.311", "ktail_ghz_per_ma = 7.42", "kvco_ghz_per_v = 3.0",
              "ring_l_1mhz_dbc = -79.5", "icp_ua = 17.47", "pump_trim = 9", "pump_reset_ps = 78.9",
              "filter_ctrim = 0"]
    return "\n".join(lines) + "\n"


def test_figures_and_reasons(tmp_path):
    write_log(tmp_path, "ss", full_log(37.49, 36.92))
    write_log(tmp_path, "tt", "osc_fmin_ghz = 1.7\nrandom jitter: no figure, noise_gain: the ring runs at 2.1 GHz\n")
    write_log(tmp_path, "ff", "osc_fmin_ghz = 1.5\n")
    figures, reason = corner_figures(tmp_path, "ss")
    assert figures["jitter_ps"] == pytest.approx(37.49) and reason is None
    assert corner_figures(tmp_path, "tt") == (None, "noise_gain: the ring runs at 2.1 GHz")
    assert corner_figures(tmp_path, "ff")[0] is None
    with pytest.raises(FileNotFoundError):
        corner_figures(tmp_path / "elsewhere", "ss")


def test_table_rows(tmp_path):
    write_log(tmp_path, "ss", full_log(37.49, 36.92))
    write_log(tmp_path, "tt", full_log(12.5, 3.0))
    found = {corner: corner_figures(tmp_path, corner)[0] for corner in ("tt", "ss")}
    lines = table(found)
    assert lines[0] == "| Source | tt | ss |"
    tail = [line for line in lines if line.startswith("| ring tail")][0]
    assert tail.endswith("| 3.00 | 36.92 |")
    total = [line for line in lines if "sum in power" in line][0]
    assert total.endswith("| **12.50** | **37.49** |")
    assert [line for line in lines if "at 1 MHz" in line][0].endswith("| −79.5 | −79.5 |")


def test_table_refuses_a_missing_source(tmp_path):
    write_log(tmp_path, "ss", full_log(37.49, 36.92).replace("jitter_pump_ps = 1.5\n", ""))
    with pytest.raises(ValueError):
        table({"ss": corner_figures(tmp_path, "ss")[0]})
    assert "no estimate" in table({"ss": None})[2]


def test_bench_log_figures_and_reason(tmp_path):
    good = tmp_path / "ss.log"
    good.write_text("jitter channel N = 13.2000: band 5\n" + full_log(37.49, 36.92) + "noise bench CPU 2400.0 s\n")
    figures, reason = bench_figures(good)
    assert figures["jitter_tail_ps"] == pytest.approx(36.92) and reason is None
    failed = tmp_path / "tt.log"
    failed.write_text("Error: measure  ta0  when(WHEN) : out of interval\nnoise bench CPU 40.0 s\n"
                      "Traceback (most recent call last):\n  File \"x\", line 1\n"
                      "pumice.spice.SimulationError: noise_gain: ngspice failed (Timestep too small) in /tmp/a/b\n")
    assert bench_figures(failed) == (None, "pumice.spice.SimulationError: noise_gain: ngspice failed "
                                           "(Timestep too small)")
    silent = tmp_path / "ff.log"
    silent.write_text("osc_fmin_ghz = 1.5\n")
    assert bench_figures(silent) == (None, "the noise bench printed no jitter")
    with pytest.raises(FileNotFoundError):
        bench_figures(tmp_path / "none.log")
