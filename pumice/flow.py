import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pumice.bench import cpu_seconds
from pumice.decks import figure
from pumice.spice import NUMBER, ROOT, SLOTS, run_slots

DESIGN = "pumice_logic"
PLATFORM = "asap7"
CORES = 4                 # 532 s against 852 s at 2, for the same CPU time
CORNERS = ("slow", "fast")
CLOCKS = ("ref_clk", "div_clk")
TIMING_MINUTES = 5
LIBRARIES = {
    "slow": ("asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz", "asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz",
             "asap7sc7p5t_OA_RVT_SS_nldm_211120.lib.gz", "asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib",
             "asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz"),
    "fast": ("asap7sc7p5t_AO_RVT_FF_nldm_211120.lib.gz", "asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz",
             "asap7sc7p5t_OA_RVT_FF_nldm_211120.lib.gz", "asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib",
             "asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz"),
}
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
AREA_KEY = "finish__design__instance__area__stdcell"
COUNT_KEY = "finish__design__instance__count__stdcell"
TIMING_LINE = re.compile(rf"^timing (\w+) = ({NUMBER})$", re.MULTILINE)


class FlowError(RuntimeError):
    pass


# FOLDERS

def work_folder():
    """The flow's WORK_HOME: the bench's own run folder under signoff, build/flow otherwise."""
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / "orfs" if folder else Path("build") / "flow"


def stage_folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {kind: Path(work) / kind / tail for kind in ("results", "logs", "reports")}


# REPORTS

def _metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no report {path}")
    try:
        metrics = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no table of metrics")
    return metrics


def _count(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: {key} is {value!r}, not a count")
    return value


def route_violations(path):
    """Detailed routing's DRC errors plus its antenna-violating nets."""
    metrics = _metrics(path)
    return sum(_count(metrics, key, path) for key in ROUTE_KEYS)


def final_size(path):
    """Standard-cell area (um2) and instance count of the finished block."""
    metrics = _metrics(path)
    area = metrics.get(AREA_KEY)
    if isinstance(area, bool) or not isinstance(area, (int, float)) or not math.isfinite(area) or area <= 0:
        raise FlowError(f"{path}: {AREA_KEY} is {area!r}, not an area")
    return float(area), _count(metrics, COUNT_KEY, path)


def timing_figures(text, corner):
    """The figures one corner's timing session printed, in ns, checked for a value of every name."""
    found = {}
    for name, value in TIMING_LINE.findall(text):
        if name in found:
            raise FlowError(f"{corner}: timing session printed {name} twice")
        found[name] = float(value)
    wanted = ("setup_s", "hold_s", *(f"{clock}_period_s" for clock in CLOCKS))
    missing = [name for name in wanted if name not in found]
    if missing:
        raise FlowError(f"{corner}: timing session printed no {', '.join(missing)}")
    # OpenSTA gives an infinite slack where no path is timed
    for name in wanted:
        if not math.isfinite(found[name]) or abs(found[name]) > 1e-3:
            raise FlowError(f"{corner}: {name} = {found[name]!r} is no timed value")
    figures = {name[:-2] + "_ns": found[name] * 1e9 for name in wanted}
    # OpenSTA keeps a period in single precision (4 ns reads 3.99999989), so periods are rounded to 1 fs
    for clock in CLOCKS:
        figures[f"{clock}_period_ns"] = round(figures[f"{clock}_period_ns"], 6)
    return figures


def worst(corners):
    """Worst setup and hold slack over the corners, and the periods, which every corner must read alike."""
    if not corners:
        raise FlowError("no corner was timed")
    summary = {"setup_slack_ns": min(figures["setup_ns"] for figures in corners.values()),
               "hold_slack_ns": min(figures["hold_ns"] for figures in corners.values())}
    for clock in CLOCKS:
        periods = {figures[f"{clock}_period_ns"] for figures in corners.values()}
        if len(periods) != 1:
            raise FlowError(f"the corners read {clock} periods of {sorted(periods)} ns")
        summary[f"{clock}_period_ns"] = periods.pop()
    return summary


# TIMING SESSIONS

def timing_script(corner, results):
    libraries = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / PLATFORM / "lib" / "NLDM"
    lines = [f"read_liberty {libraries / name}" for name in LIBRARIES[corner]]
    lines += [f"read_db {results / '6_final.odb'}",
              f"read_sdc {results / '6_final.sdc'}",
              f"read_spef {results / '6_final.spef'}",
              "set_propagated_clock [all_clocks]",
              'puts "timing setup_s = [sta::worst_slack_cmd max]"',
              'puts "timing hold_s = [sta::worst_slack_cmd min]"']
    lines += [f'puts "timing {clock}_period_s = [[sta::find_clock {clock}] period]"' for clock in CLOCKS]
    return "\n".join(lines) + "\n"


def time_corner(corner, results, folder):
    script = Path(folder) / f"timing_{corner}.tcl"
    script.write_text(timing_script(corner, Path(results).resolve()))
    log = Path(folder) / f"timing_{corner}.log"
    try:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(script)],
                              capture_output=True, text=True, timeout=TIMING_MINUTES * 60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"{corner}: timing session did not run: {error}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"{corner}: timing session exited {done.returncode}, see {log}")
    # openroad goes on after a failed read in some versions, so its errors are read as well
    errors = [line for line in (done.stdout + done.stderr).splitlines() if re.match(r"^\[?ERROR", line)]
    if errors:
        raise FlowError(f"{corner}: {errors[0]}")
    return timing_figures(done.stdout, corner)


# BENCH

def run_flow(work, cores):
    # the flow runs up to NUM_CORES threads, so it takes that many ngspice slots, gathered under the claim
    with run_slots(cores):
        done = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work), str(cores)])
        if done.returncode != 0:
            raise FlowError(f"the flow exited {done.returncode}")
        folders = stage_folders(work)
        with ThreadPoolExecutor(len(CORNERS)) as pool:
            jobs = {corner: pool.submit(time_corner, corner, folders["results"], work) for corner in CORNERS}
            return {corner: job.result() for corner, job in jobs.items()}


def bench(work, cores):
    corners = run_flow(work, cores)
    folders = stage_folders(work)
    violations = route_violations(folders["logs"] / "5_2_route.json")
    area, cells = final_size(folders["logs"] / "6_report.json")
    summary = worst(corners)

    figure("violations", violations)
    figure("setup_slack_ns", summary["setup_slack_ns"])
    figure("hold_slack_ns", summary["hold_slack_ns"])
    for corner, figures in corners.items():
        figure(f"setup_slack_{corner}_ns", figures["setup_ns"])
        figure(f"hold_slack_{corner}_ns", figures["hold_ns"])
    for clock in CLOCKS:
        figure(f"{clock}_period_ns", summary[f"{clock}_period_ns"])
    figure("area_um2", area, 6)
    figure("cells", cells, 6)


def main(argv):
    cores = min(int(os.environ.get("PUMICE_FLOW_CORES", CORES)), SLOTS)
    work = Path(argv[1]) if len(argv) > 1 else work_folder()
    started = time.monotonic()
    status = 1
    try:
        bench(work, cores)
        status = 0
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
    finally:
        # make, yosys and openroad are reaped children, so their CPU time is counted here
        figure("flow_cpu_s", cpu_seconds(), 6)
        figure("flow_wall_s", time.monotonic() - started, 6)
        figure("flow_cores", cores)
        sys.stdout.flush()
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
