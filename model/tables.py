import subprocess
from pathlib import Path

import numpy as np

from model.oscillator import Oscillator
from model.pump import PumpCurves

FOLDER = Path(__file__).resolve().parent / "tables"
GENERATOR = "python3 -m pumice.tables"
# tables written before the generator moved name it so, until they are next written
FORMER_GENERATOR = "python3 -m model.tables"
BANDS = 8
TRIMS = 16
VTUNE_STEPS = [round(0.10 + 0.05 * k, 2) for k in range(9)]
VCTRL_STEPS = [round(0.05 * k, 2) for k in range(15)]
CELLS = ["bias", "ldo", "vco", "outbuf", "mmd", "pfd", "cp", "loop_filter"]


class TableError(ValueError):
    pass


def oscillator_header():
    return "vtune_v," + ",".join(f"band{band}_ghz" for band in range(BANDS))


def pump_header():
    return "vctrl_v," + ",".join(f"up{trim}_ua,dn{trim}_ua" for trim in range(TRIMS))


# READING

def _read(path, header, grid):
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path} is missing: run make tables")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith((f"# {GENERATOR}", f"# {FORMER_GENERATOR}")):
        raise TableError(f"{path}: the first line must name the generator ({GENERATOR})")
    if lines[1].strip() != header:
        raise TableError(f"{path}: header is not {header}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        try:
            row = [float(word) for word in line.split(",")]
        except ValueError:
            raise TableError(f"{path}, line {number}: not a row of numbers") from None
        if len(row) != header.count(",") + 1 or not np.all(np.isfinite(row)):
            raise TableError(f"{path}, line {number}: expected {header.count(',') + 1} finite values")
        rows.append(row)
    data = np.array(rows)
    if len(rows) != len(grid) or not np.allclose(data[:, 0], grid, atol=1e-9):
        raise TableError(f"{path}: the first column must run {grid[0]} to {grid[-1]} V in {len(grid)} rows")
    return data


def read_oscillator(path):
    data = _read(path, oscillator_header(), VTUNE_STEPS)
    try:
        return Oscillator(data[:, 0], 1e9 * data[:, 1:].T)
    except ValueError as error:
        raise TableError(f"{path}: {error}") from None


def read_pump(path):
    data = _read(path, pump_header(), VCTRL_STEPS)
    try:
        return {trim: PumpCurves(data[:, 0], 1e-6 * data[:, 1 + 2 * trim], 1e-6 * data[:, 2 + 2 * trim])
                for trim in range(TRIMS)}
    except ValueError as error:
        raise TableError(f"{path}: {error}") from None


# WRITING

def cells_commit(root):
    def git(*args):
        return subprocess.run(["git", *args], cwd=root, capture_output=True, text=True).stdout.strip()

    commit = git("log", "-1", "--format=%h", "--", "cells") or "unknown"
    return commit + (" with uncommitted changes" if git("status", "--porcelain", "--", "cells") else "")


def first_line(corner, commit):
    return f"# {GENERATOR} (make tables) at corner {corner}, schematic cells of commit {commit}\n"


def write_oscillator(path, corner, commit, vtunes, table_ghz):
    rows = "".join(",".join([f"{v:.2f}"] + [f"{f:.5f}" for f in column]) + "\n"
                   for v, column in zip(vtunes, np.asarray(table_ghz).T))
    Path(path).write_text(first_line(corner, commit) + oscillator_header() + "\n" + rows)


def write_pump(path, corner, commit, vctrl, pumps):
    rows = []
    for k, v in enumerate(vctrl):
        values = [f"{v:.2f}"]
        for trim in range(TRIMS):
            values += [f"{1e6 * pumps[trim].up[k]:.5f}", f"{1e6 * pumps[trim].down[k]:.5f}"]
        rows.append(",".join(values) + "\n")
    Path(path).write_text(first_line(corner, commit) + pump_header() + "\n" + "".join(rows))
