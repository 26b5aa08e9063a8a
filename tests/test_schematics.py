import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
MARK = "edit the script and rerun make schematics"


def drawn_cells():
    paths = [*CELLS.glob("*.sch"), *CELLS.glob("*.sym")]
    return sorted(path.name for path in paths if MARK in path.read_text())


def netlist_text(path):
    # the path comments name the folder the schematic was read from
    lines = path.read_text().splitlines()
    return [line for line in lines if not line.startswith(("** sch_path:", "** sym_path:"))]


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    subprocess.run([sys.executable, "-m", "tools.schematics", str(folder)], cwd=ROOT, check=True)
    return folder


@pytest.fixture(scope="module")
def netlists(regenerated, tmp_path_factory):
    if shutil.which("xschem") is None:
        pytest.fail("xschem must be on PATH to netlist the cells")
    work = tmp_path_factory.mktemp("netlist")
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)

    # The regenerated folder goes ahead of cells/ so that a parent picks up its
    # regenerated children, while sym/ still resolves from cells/.
    rcfile = work / "regenerated.rc"
    rcfile.write_text(f"append XSCHEM_LIBRARY_PATH :{regenerated}\nsource {ROOT / 'xschemrc'}\n")

    # RUN BOTH SETS AT ONCE
    jobs = []
    for name in sorted(path.name for path in regenerated.glob("*.sch")):
        for side, rc, sheet in (("committed", ROOT / "xschemrc", CELLS / name),
                                ("regenerated", rcfile, regenerated / name)):
            out = work / side
            out.mkdir(exist_ok=True)
            command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc),
                       "--tcl", "set undo_type memory", "-o", str(out), str(sheet)]
            jobs.append(subprocess.Popen(command, cwd=ROOT, stdout=subprocess.DEVNULL,
                                         stderr=subprocess.DEVNULL))
    for job in jobs:
        assert job.wait(timeout=120) in (0, 10)
    return work


def test_every_drawn_cell_is_generated(regenerated):
    assert sorted(os.listdir(regenerated)) == drawn_cells()


@pytest.mark.parametrize("name", drawn_cells())
def test_cell_matches_generator(regenerated, name):
    assert (regenerated / name).read_bytes() == (CELLS / name).read_bytes()


@pytest.mark.parametrize("name", [name for name in drawn_cells() if name.endswith(".sch")])
def test_netlist_matches(netlists, name):
    spice = Path(name).stem + ".spice"
    committed = netlists / "committed" / spice
    regenerated = netlists / "regenerated" / spice
    assert committed.exists() and regenerated.exists(), f"no netlist for {name}"
    text = netlist_text(regenerated)
    assert any(line.startswith(".ends") for line in text)
    assert not any("IS MISSING" in line for line in text)
    assert text == netlist_text(committed)
