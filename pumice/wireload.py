import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from pumice.datasheet import DATASHEET, stamp, write_section
from pumice.spice import FAILURE_MARKERS, ROOT
from pumice.spice import read_values as spice_values

CONFIG = ROOT / "signoff" / "pumice-tile.toml"
CORNERS = ("tt", "ss", "ff")
DOUBLED = "_wireload_2.0"                # a run folder's suffix under signoff sim --at wireload=2
LOGS = ("run.log", "post.log", "command.log")
SECTION = "wireload"


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    corners: tuple
    stretch: bool

    def margin(self, value):
        """Distance inside the limit, negative when missed; a row with both bounds takes the nearer."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def limit_text(self):
        parts = []
        if self.low is not None:
            parts.append(f"≥ {number(self.low)}")
        if self.high is not None:
            parts.append(f"≤ {number(self.high)}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")


def load_config(path=CONFIG):
    """The configuration with its included files, as (benches, rows)."""
    path = Path(path)
    config = tomllib.loads(path.read_text())
    specs = list(config.get("spec", []))
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    include = config.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        included = tomllib.loads((ROOT / name).read_text())
        specs = list(included.get("spec", [])) + specs
        benches.update({bench["name"]: bench for bench in included.get("bench", [])})
    corners = tuple(entry["name"] for entry in tomllib.loads((ROOT / include).read_text()).get("corner", [])) \
        if isinstance(include, str) else CORNERS
    rows = [Row(spec["name"], spec["figure"], spec.get("unit", ""), spec.get("min"), spec.get("max"),
                tuple(spec.get("corners", corners)), bool(spec.get("stretch", False))) for spec in specs]
    return benches, rows


def place_figures(folder):
    """The figures a bench printed in one run folder, or None for a run that signoff voids: a command that
    reported its failure, raised or printed an ngspice failure, or an ngspice error in a deck's log."""
    folder = Path(folder)
    texts = {name: (folder / name).read_text(errors="replace") for name in LOGS if (folder / name).is_file()}
    if not texts:
        raise FileNotFoundError(f"no bench log in {folder}")
    command = texts.get("command.log", "")
    if re.search(r"^bench \S+ failed at ", command, re.MULTILINE) or "Traceback (most recent call last)" in command:
        return None
    if any(marker in texts.get(name, "") for marker in FAILURE_MARKERS for name in ("run.log", "command.log")):
        return None
    figures = {}
    for text in texts.values():
        figures.update(spice_values(text))
    return figures


def read_run(spec, rows, suffix=""):
    """{(row, corner): value} from the bench folders of a signoff run's spec folder, for the places named
    CORNER plus suffix; a place the run did not reach or that it voided gives no figure."""
    spec = Path(spec)
    if not spec.is_dir():
        raise FileNotFoundError(f"no run folder {spec}")
    values, seen = {}, 0
    for row in rows:
        bench, name = row.figure.split(".", 1)
        for corner in row.corners:
            place = spec / bench / f"{corner}{suffix}"
            if not place.is_dir():
                continue
            seen += 1
            figures = place_figures(place)
            if figures is not None and name in figures:
                values[row.name, corner] = figures[name]
    if seen == 0:
        raise ValueError(f"{spec} holds no bench run at {suffix.lstrip('_') or 'the plain corners'}")
    return values


def number(value):
    return f"{value:.4g}".replace("-", "−")


def table(rows, benches, single, doubled, runs=None):
    """Markdown lines: each row at each of its corners, at wireload 1 and 2, with margins and the move.
    runs maps a (row, corner) pair to the key of the run that gave its figure at wireload 2."""
    runs = runs or {}
    lines = ["| Row | Corner | Limit | Wireload 1 | Wireload 2 | Margin at 1 | Margin at 2 | Move | At 2 | Run |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        bench = row.figure.split(".")[0]
        label = f"{row.name} (stretch)" if row.stretch else row.name
        for corner in row.corners:
            if bench not in benches:
                lines.append(f"| {label} | {corner} | {row.limit_text()} | | | | | | no bench yet | |")
                continue
            first, second = single.get((row.name, corner)), doubled.get((row.name, corner))
            cells = [number(first) if first is not None else "no figure",
                     number(second) if second is not None else "no figure"]
            if first is not None and second is not None:
                before, after = row.margin(first), row.margin(second)
                cells += [number(before), number(after), number(after - before)]
            else:
                cells += [number(row.margin(first)) if first is not None else "",
                          number(row.margin(second)) if second is not None else "", ""]
            state = "no figure" if second is None else "met" if row.margin(second) >= 0 else "missed"
            lines.append(f"| {label} | {corner} | {row.limit_text()} | " + " | ".join(cells) +
                         f" | {state} | {runs.get((row.name, corner), '')} |".replace("|  |", "| |"))
    return lines


def merged_runs(folders, rows):
    """Figures at wireload 2 from each run folder in turn, a later run's figure standing over an earlier
    one's; returns the figures, the key of the run behind each and the runs' descriptions."""
    doubled, keys, described = {}, {}, []
    for number_, folder in enumerate(folders):
        folder = Path(folder)
        key = chr(ord("A") + number_)
        commit, date = Path(f"{folder}.stamp").read_text().split("\n")[:2]
        found = read_run(folder / "spec", rows, DOUBLED)
        doubled.update(found)
        keys.update({pair: key for pair in found})
        corners = sorted({corner for _, corner in found}, key=CORNERS.index)
        described.append(f"{key}, the run of `make wireload` at {commit} on {date} "
                         f"({', '.join(corners)})")
    return doubled, keys, described


def main(argv):
    if len(argv) >= 2 and argv[1] == "benches":
        print(" ".join(load_config()[0]))
        return 0
    if len(argv) == 3 and argv[1] == "stamp":
        stamp(argv[2])
        return 0
    if len(argv) < 5 or argv[1] != "table":
        print("usage: python3 -m pumice.wireload benches | stamp FILE | table REFERENCE_SPEC[,REFERENCE_SPEC ...] REFERENCE_RUN RUN [RUN ...]")
        return 2
    reference, reference_run, folders = Path(argv[2]), argv[3], argv[4:]
    benches, rows = load_config()
    single = {}
    for spec in str(reference).split(","):
        single.update(read_run(spec, rows))
    doubled, keys, described = merged_runs(folders, rows)
    lines = ["<!-- generated by make wireload (python3 -m pumice.wireload) from the runs named below; edit the "
             "generator, not these lines -->",
             "",
             f"Wireload 1 is {reference_run}. Wireload 2 comes from the runs " + "; ".join(described) +
             ", where a later run stands over an earlier one for the benches and corners it reran. Every figure "
             "is on the schematic. A margin is the distance inside the limit in the row's unit, negative when the "
             "row misses, and the move is the margin at 2 less the margin at 1.",
             ""] + table(rows, benches, single, doubled, keys)
    write_section(DATASHEET, SECTION, "\n".join(lines))
    missed = [line for line in lines if "| missed |" in line or "| no figure |" in line]
    print(f"wire-load table written to {DATASHEET.relative_to(ROOT)}: {len(missed)} row and corner pairs "
          "missed or without a figure at wireload 2")
    for line in missed:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
