import fcntl
import os
import re
import shutil
import subprocess
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")
FINISHED = "pumice run finished"

# ngspice aborts with exit code 0, so the log is read for these as well; warnings of the operating
# point's gmin stepping are not among them, since source stepping then takes over
FAILURE_MARKERS = (
    "simulation(s) aborted",
    "Timestep too small",
    "doAnalyses: ",
    "Error:",
    "ERROR:",
    "error on line",
    "Could not find",
    "unknown subckt",
    "no such vector",
)


class SimulationError(RuntimeError):
    pass


# MACHINE-WIDE RUN SLOTS
# Every bench of a sign-off run starts its simulations through these slots, one ngspice process a core.
# Twelve benches of up to three runs each once shared the 8 cores, and a 20 ns divider run at tt took
# 90.5 CPU seconds among 17 processes against 68.7 among 7.
SLOTS = int(os.environ.get("PUMICE_SLOTS", os.cpu_count() or 1))
# The folder lies outside the checkout, since signoff runs each planted fault in a copy of the project
# and the copies' runs must share the cores with the clean run's.
SLOT_FOLDER = Path(os.environ.get("PUMICE_SLOT_FOLDER", Path(tempfile.gettempdir()) / "pumice-slots"))
SLOT_POLL_S = 0.5


def _take_free_slot(folder, slots):
    """The lock of one free slot and its number, or None when every slot is held."""
    for k in range(slots):
        handle = open(folder / f"slot{k}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return k, handle
    return None


def _release(handle):
    fcntl.flock(handle, fcntl.LOCK_UN)
    handle.close()


# A run that needs several slots (the logic's flow, one a thread) holds the claim file while it gathers
# them, and no single run takes a slot meanwhile. Without the claim the flow gathered its four slots one
# at a time against every waiting ngspice run and held those it had while it waited for the rest: in the
# CI run of 1d2de8c it started 714 s after the sign-off run, with 570 s of work of its own.
def _claimed(folder):
    with open(folder / "claim", "a") as claim:
        try:
            fcntl.flock(claim, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        fcntl.flock(claim, fcntl.LOCK_UN)
        return False


@contextmanager
def run_slot(folder=SLOT_FOLDER, slots=SLOTS, poll=SLOT_POLL_S):
    """Holds one of `slots` lock files in `folder` while the block runs; the lock goes with the process."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        taken = None if _claimed(folder) else _take_free_slot(folder, slots)
        if taken is not None:
            break
        time.sleep(poll)
    k, handle = taken
    try:
        yield k
    finally:
        _release(handle)


@contextmanager
def run_slots(count, folder=SLOT_FOLDER, slots=SLOTS, poll=SLOT_POLL_S):
    """Holds `count` of the slots while the block runs, gathered under the claim file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not 1 <= count <= slots:
        raise ValueError(f"{count} slots asked of {slots}")
    handles = []
    try:
        with open(folder / "claim", "a") as claim:
            fcntl.flock(claim, fcntl.LOCK_EX)
            try:
                while len(handles) < count:
                    taken = _take_free_slot(folder, slots)
                    if taken is None:
                        time.sleep(poll)
                    else:
                        handles.append(taken)
            finally:
                fcntl.flock(claim, fcntl.LOCK_UN)
        yield [k for k, _ in handles]
    finally:
        for _, handle in handles:
            _release(handle)


class Corner:
    """The corner that signoff hands to a command bench, read from its environment."""

    @classmethod
    def from_limits(cls, name, folder, limits=ROOT / "signoff" / "pumice-tile.limits.toml", label=None,
                    vdd=None, temp=None, **params):
        """A corner of the locked limits file, for runs made outside signoff (make targets).

        vdd, temp and any of the corner's own params (rspread, cspread, wireload) may be overridden to
        reach a crossing of the corners; such a corner needs a label, which becomes its name.
        """
        import tomllib

        corners = {entry["name"]: entry for entry in tomllib.loads(Path(limits).read_text())["corner"]}
        if name not in corners:
            raise SimulationError(f"no corner {name} in {limits}")
        entry = dict(corners[name])
        params = {key: value for key, value in params.items() if value is not None}
        unknown = sorted(set(params) - set(entry["params"]))
        if unknown:
            raise SimulationError(f"corner {name} has no parameter {', '.join(unknown)} to override")
        changes = {key: value for key, value in (("vdd", vdd), ("temp", temp), *params.items()) if value is not None}
        if changes and not label:
            raise SimulationError(f"corner {name} with {changes} needs a label of its own")
        if label and not changes:
            raise SimulationError(f"label {label} names corner {name} unchanged")
        entry.update({key: value for key, value in (("vdd", vdd), ("temp", temp)) if value is not None})
        entry["params"] = {**entry["params"], **params}
        label = label or name
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"
        values = "".join(f".param {key}={value}\n" for key, value in entry["params"].items())
        origin = "" if label == name else f" (corner {name} with " + ", ".join(
            f"{key}={value}" for key, value in changes.items()) + ")"
        header = folder / "header.spice"
        header.write_text(f"* {label}{origin}\n.include {models}/7nm_{entry['process'].upper()}.pm\n"
                          f".temp {entry['temp']}\n.param vdd={entry['vdd']}\n{values}")
        netlist = folder / "cells.spice"
        environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": label,
                   "SIGNOFF_VDD": str(entry["vdd"]), "SIGNOFF_TEMP": str(entry["temp"])}
        environ.update({f"SIGNOFF_{key.upper()}": str(value) for key, value in entry["params"].items()})
        return cls(environ)

    @classmethod
    def crossing(cls, settings, folder, label):
        """A crossing of the limits file's corners: settings names the process whose models it takes and every
        one of vdd, temp, rspread and cspread. Refused unless it comes out as asked."""
        crossing = cls.from_limits(settings["process"], folder, label=label,
                                   **{key: settings[key] for key in ("vdd", "temp", "rspread", "cspread")})
        taken = {"vdd": crossing.vdd, "temp": crossing.temp, "rspread": crossing.rspread, "cspread": crossing.cspread}
        wrong = [f"{key} {value:g}" for key, value in taken.items() if abs(value - settings[key]) > 1e-9]
        if wrong:
            raise SimulationError(f"the crossing came out at {', '.join(wrong)}, not {settings}")
        if not re.search(rf"7nm_{settings['process'].upper()}\.pm", crossing.header.read_text()):
            raise SimulationError(f"the crossing's header does not include the {settings['process']} models")
        return crossing

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
                   if not environ.get(key)]
        if missing:
            raise SimulationError("the bench runs under signoff, which sets " + ", ".join(missing))
        self.name = environ["SIGNOFF_CORNER"]
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.rspread = float(environ.get("SIGNOFF_RSPREAD", "1"))
        self.cspread = float(environ.get("SIGNOFF_CSPREAD", "1"))
        self.wireload = float(environ.get("SIGNOFF_WIRELOAD", "1"))
        seed = environ.get("SIGNOFF_SEED", "")
        self.seed = int(seed) if seed.strip() else None


def crossing_corner(corner, settings, label):
    """A crossing of the corners that signoff's own do not reach, built in a folder under the bench's on the
    netlist that signoff hands it."""
    crossing = Corner.crossing(settings, corner.folder / label, label)
    crossing.netlist.write_text(corner.netlist.read_text())
    return crossing


def osdi_path():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"


def set_param(text, name, value):
    """Rewrite the deck's line `.param NAME=...`, which must exist exactly once."""
    pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.MULTILINE | re.IGNORECASE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise SimulationError(f"deck has {len(found)} lines .param {name}=, expected one")
    return pattern.sub(f".param {name}={value}", text)


def read_values(log_text):
    values = {}
    for line in log_text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


class Runner:
    """Runs ngspice decks in folders of their own beside the corner's header and netlist."""

    def __init__(self, corner, jobs=2):
        self.corner = corner
        self.jobs = jobs
        self.cpu_s = 0.0
        self.base = corner.folder / "runs"
        self.base.mkdir(parents=True, exist_ok=True)
        self.inputs = {
            "corner.spice": corner.header.read_text(),
            "cells.spice": corner.netlist.read_text(),
            "top.spice": (ROOT / "spice" / "pumice_tile.sp").read_text(),
        }

    def run(self, name, deck, extra_files=None, netlist_edit=None):
        folder = self.base / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(f"osdi {osdi_path()}\nset num_threads=1\n")
        files = {**self.inputs, **(extra_files or {})}
        if netlist_edit is not None:
            files["cells.spice"] = netlist_edit(files["cells.spice"])
        for file_name, content in files.items():
            if isinstance(content, Path):
                shutil.copyfile(content, folder / file_name)
            else:
                (folder / file_name).write_text(content)
        (folder / "deck.sp").write_text(deck)
        log_path = folder / "run.log"
        with open(log_path, "w") as log, run_slot():
            # signoff's own time limit on the bench stops a run that hangs
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            _, status, usage = os.wait4(process.pid, 0)
        cpu = usage.ru_utime + usage.ru_stime
        self.cpu_s += cpu
        text = log_path.read_text(errors="replace")
        problems = [marker for marker in FAILURE_MARKERS if marker in text]
        if os.waitstatus_to_exitcode(status) != 0 or problems or FINISHED not in text:
            tail = "\n".join(text.splitlines()[-15:])
            raise SimulationError(f"{name}: ngspice failed ({', '.join(problems) or 'no finish line'})"
                                  f" in {folder}\n{tail}")
        return Result(name, folder, text, cpu)

    def run_many(self, jobs):
        """jobs: list of (name, deck) or (name, deck, extra_files)."""
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = [pool.submit(self.run, *job) for job in jobs]
            return [future.result() for future in futures]


class Result:
    def __init__(self, name, folder, log, cpu_s):
        self.name = name
        self.folder = folder
        self.log = log
        self.cpu_s = cpu_s
        self.values = read_values(log)

    def value(self, key):
        if key not in self.values:
            raise SimulationError(f"{self.name}: the log has no value {key}")
        return self.values[key]

    def table(self, file_name):
        """Columns of a wrdata file, one row a time point."""
        return read_table(self.folder / file_name, self.name)


def read_table(path, name=None):
    """Columns of a wrdata file, one row a time point, for a run called `name` (default: the path).

    ngspice writes a breakpoint's time twice; the later sample stands, but time never runs back.
    """
    import numpy as np

    path = Path(path)
    name = name or str(path.parent)
    if not path.exists():
        raise SimulationError(f"{name}: {path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"{name}: {path.name} is empty")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise SimulationError(f"{name}: time runs backwards in {path.name}")
    return data[np.append(step > 0, True)]


def read_first_point(path, name=None):
    """Node voltages at the first point of an ASCII raw file (ngspice's write with filetype=ascii)."""
    path = Path(path)
    name = name or str(path.parent)
    if not path.exists():
        raise SimulationError(f"{name}: {path.name} was not written")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    for line in lines:
        key, _, value = line.partition(":")
        if key in ("Flags", "No. Variables", "No. Points") and key not in header:
            header[key] = value.strip()
    try:
        count = int(header["No. Variables"])
        variables = lines.index("Variables:")
        values = lines.index("Values:")
    except (KeyError, ValueError):
        raise SimulationError(f"{name}: {path.name} is not an ASCII raw file") from None
    if header.get("Flags") != "real":
        raise SimulationError(f"{name}: {path.name} holds {header.get('Flags')} data, not real")
    listed = [line.split() for line in lines[variables + 1:values]]
    if len(listed) != count or any(len(words) < 3 for words in listed):
        raise SimulationError(f"{name}: {path.name} lists {len(listed)} variables, expected {count}")
    words = " ".join(lines[values + 1:]).split()
    if len(words) < count + 1 or words[0] != "0":
        raise SimulationError(f"{name}: {path.name} has no complete first point")
    try:
        numbers = [float(word) for word in words[1:count + 1]]
    except ValueError:
        raise SimulationError(f"{name}: {path.name} has a garbled first point") from None
    voltages = {}
    for (_, label, kind, *_), number in zip(listed, numbers):
        if kind == "voltage" and label.startswith("v(") and label.endswith(")"):
            voltages[label[2:-1]] = number
    return voltages
