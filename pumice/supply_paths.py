import argparse
import sys
import time

from pumice.decks import figure
from pumice.spice import ROOT, Corner, Runner, SimulationError
from pumice.supply_bench import CONTROL_LIMIT, SUPPLY_PINS, run_label, supply_fit, supply_runs

PATHS = {"ldo": ("ldo",), "vco": ("vco",), "bias": ("bias",), "all": SUPPLY_PINS, "control": ()}
PATH_TARGET_PCT = 0.1
TOP_BAND = 7
BLOCKS = ("bias", "ldo", "vco", "outbuf")


def block_corner(name, folder, blocks=BLOCKS):
    """A corner of the limits file for a run outside signoff, its netlist the named blocks' cells."""
    corner = Corner.from_limits(name, folder)
    missing = [block for block in blocks if not (ROOT / "build" / "netlist" / f"{block}.spice").exists()]
    if missing:
        raise SimulationError(f"no netlist of {', '.join(missing)}: run make netlists")
    corner.netlist.write_text("".join((ROOT / "build" / "netlist" / f"{block}.spice").read_text()
                                      for block in blocks))
    return corner


def corner_paths(name, paths=tuple(PATHS)):
    """Fitted FM tone of band 7 with ripple on each block's vdd pin alone, on all, and none, at the vtune for
    4.0 GHz held inside the control range (band_vtune): at tt 0.15 V, 4.151 GHz, since band 7 does not reach
    down to 4.0 GHz there."""
    corner = block_corner(name, ROOT / "build" / "supply_paths" / name)
    runner = Runner(corner, jobs=2)
    cases = [(f"path_{path}" if pins else path, TOP_BAND, None, bool(pins), pins or SUPPLY_PINS)
             for path, pins in PATHS.items() if path in paths]
    missed = []
    try:
        results, _ = supply_runs(runner, cases)
        for (case, band, vtune, _, _), result in results:
            fm, vreg = supply_fit(result, corner.vdd)
            print(run_label(f"{name} {case}", band, vtune, fm.mean / 1e9))
            print(f"{name} {case}: vreg tone {1e3 * vreg.amplitude:.3f} mV")
            figure(f"{name}_{case}_fdev_pct", 100 * fm.peak)
            if case == "control" and fm.peak >= CONTROL_LIMIT:
                raise SimulationError(f"{name}: the control run reads {100 * fm.peak:.4f}%, so the fit cannot "
                                      "resolve a path's tone")
            if case.startswith("path_") and case != "path_all" and 100 * fm.peak > PATH_TARGET_PCT:
                missed.append(case)
    finally:
        figure(f"{name}_paths_cpu_s", runner.cpu_s)
    return missed


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m pumice.supply_paths")
    parser.add_argument("corners", nargs="*", default=["tt"])
    parser.add_argument("--paths", default=",".join(PATHS), help="any of " + ", ".join(PATHS))
    arguments = parser.parse_args(argv[1:])
    paths = arguments.paths.split(",")
    unknown = [path for path in paths if path not in PATHS]
    if unknown:
        parser.error(f"no path {', '.join(unknown)}")
    started = time.time()
    missed = []
    try:
        for name in arguments.corners:
            missed += [f"{name} {case}" for case in corner_paths(name, paths)]
    except SimulationError as error:
        print(f"supply paths failed: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"supply paths wall time {time.time() - started:.0f} s")
    if missed:
        print(f"above the {PATH_TARGET_PCT}% target a path: {', '.join(missed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
