import sys

from model.pump import PumpCurves
from model.tables import (CELLS, FOLDER, TRIMS, VCTRL_STEPS, TableError, cells_commit, write_oscillator,
                          write_pump)
from pumice.oscillator import FAST_HOT, vco_table
from pumice.pump_tables import cp_table, pump_currents
from pumice.operating_point import ShuntedRunner
from pumice.spice import ROOT, Corner, SimulationError


# The logic's bench also calibrates on the crossing where the ring runs fastest
CROSSINGS = {"ff_hot_high": FAST_HOT}
CORNERS = ["tt", "ss", "ff", *CROSSINGS]


def table_corner(name, folder):
    if name in CROSSINGS:
        return Corner.crossing(CROSSINGS[name], folder, name)
    return Corner.from_limits(name, folder)


def generate(name, root):
    netlists = [root / "build" / "netlist" / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in netlists if not path.exists()]
    if missing:
        raise TableError(f"netlists missing ({', '.join(missing)}): run make netlists")
    corner = table_corner(name, root / "build" / "tables" / name)
    corner.netlist.write_text("".join(path.read_text() for path in netlists))
    runner = ShuntedRunner(corner, jobs=2)
    commit = cells_commit(root)
    FOLDER.mkdir(exist_ok=True)
    refused = []

    try:
        vtunes, table = vco_table(runner)
        write_oscillator(FOLDER / f"oscillator_{name}.csv", name, commit, vtunes, table)
    except SimulationError as error:
        refused.append(f"oscillator table at {name}: {error}")

    try:
        runs = cp_table(runner)
        pumps = {trim: PumpCurves(*pump_currents(result)) for trim, result in zip(range(TRIMS), runs)}
        write_pump(FOLDER / f"pump_{name}.csv", name, commit, VCTRL_STEPS, pumps)
    except SimulationError as error:
        refused.append(f"pump table at {name}: {error}")
    print(f"tables at {name}: ngspice CPU {runner.cpu_s:.0f} s")
    return refused


def main(argv):
    corners = argv[1:] or CORNERS
    refused = []
    for name in corners:
        refused += generate(name, ROOT)
    for line in refused:
        print(f"refused: {line}", file=sys.stderr)
    return 1 if refused else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
