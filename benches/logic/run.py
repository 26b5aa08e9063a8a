import os
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = ["calibration_pkg", "sync2", "div_counter", "word_cdc", "regs", "band_search", "gain_trim",
       "lock_detect", "sequencer", "mash111", "pumice_logic"]
RESET_TEST = ROOT / "tests" / "cases" / "logic_reset_tb.sv"


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def cocotb_failures(work, selection=None):
    from cocotb_tools.runner import get_runner

    sources = [ROOT / "rtl" / f"{name}.sv" for name in RTL]
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="pumice_logic", build_dir=work / "sim",
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True, log_file=work / "build.log")
    results = work / "results.xml"
    results.unlink(missing_ok=True)
    # the runner passes its own sys.path to the simulator's Python
    sys.path[:0] = [str(ROOT), str(HERE)]
    environment = {"PUMICE_ROOT": str(ROOT)}
    if "PUMICE_TABLES" in os.environ:
        environment["PUMICE_TABLES"] = os.environ["PUMICE_TABLES"]
    runner.test(test_module="test_logic", hdl_toplevel="pumice_logic", build_dir=work / "sim",
                test_dir=work, results_xml=str(results), extra_env=environment, test_filter=selection, seed=1,
                log_file=work / "cocotb.log")
    if not results.is_file():
        raise RuntimeError("cocotb wrote no results")
    cases = list(ElementTree.parse(results).getroot().iter("testcase"))
    if not cases:
        raise RuntimeError("cocotb ran no case")
    failed = 0
    for case in cases:
        problem = case.find("failure")
        if problem is None:
            problem = case.find("error")
        failed += problem is not None
        times = {item.get("name"): item.get("value") for item in case.iter("property")}
        simulated = float(times.get("sim_time_stop", 0)) - float(times.get("sim_time_start", 0))
        verdict = "pass" if problem is None else f"FAIL, {problem.get('message', '').splitlines()[0][:160]}"
        print(f"case {case.get('name')}: {simulated / 1000:.1f} us simulated, {verdict}")
    return failed


def reset_unknowns(work):
    sources = [str(ROOT / "rtl" / f"{name}.sv") for name in RTL]
    image = work / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "logic_reset_tb", "-o", str(image), str(RESET_TEST), *sources],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    for line in run.stdout.splitlines():
        if line.startswith("unknown after reset"):
            print(line)
    lines = [line for line in run.stdout.splitlines() if line.startswith("reset_unknowns =")]
    if len(lines) != 1:
        raise RuntimeError("the reset test printed no count of unknown outputs")
    return int(lines[0].split("=")[1])


def main():
    start = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    status = 0
    try:
        unknowns = reset_unknowns(work)
        failures = cocotb_failures(work, sys.argv[1] if len(sys.argv) > 1 else None)
        print(f"failures = {failures}")
        print(f"reset_unknowns = {unknowns}")
    except Exception as error:
        print(f"logic bench could not run: {error}")
        status = 1
    print(f"logic_cpu_s = {cpu_seconds():.1f}")
    print(f"logic_wall_s = {time.monotonic() - start:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
