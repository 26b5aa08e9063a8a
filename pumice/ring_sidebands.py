import argparse
import csv
import datetime
import hashlib
import io
import math
import re
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from model import figures
from model.measure import level_dbc
from pumice import blocks as block_benches
from pumice import oscillator
from pumice.crossings import failure_cause
from pumice.datasheet import DATASHEET, head_commit, write_section
from pumice.decks import figure
from pumice.oscillator import DUTIES, HARMONIC_NAMES, duty_label
from pumice.parallel import HeldOutput
from pumice.operating_point import ShuntedRunner
from pumice.spice import ROOT, Corner, Runner, SimulationError

CORNERS = ("tt", "ss", "ff")
CHANNELS = tuple(figures.SPUR_RATIOS)
TABLE = ROOT / "model" / "tables" / "ring_sidebands.csv"
FOLDER = ROOT / "build" / "ring_sidebands"
SECTION = "ring_sidebands"
GENERATOR = "make ring-sidebands (python3 -m pumice.ring_sidebands)"
TONES = tuple((harmonic, duty) for harmonic in HARMONIC_NAMES for duty in DUTIES)
LEVEL_COLUMNS = tuple(f"{HARMONIC_NAMES[h]}_dbc_{duty_label(d)}" for h, d in TONES)
INDEX_COLUMNS = tuple(f"{HARMONIC_NAMES[h]}_index_{duty_label(d)}" for h, d in TONES)
HEADER = ("corner", "n", "band", "vtune_v") + LEVEL_COLUMNS + INDEX_COLUMNS + ("failure",)
TONE_LABELS = {1: "fref", 2: "2 fref"}
LEVEL_TOLERANCE_DB = 0.01         # a level written to 0.01 dB against its index written to six digits
CHECK_DB = 1.0                    # the model bench's own levels at its spur channel against the table's
DECK = "vco_sidebands.sp"
DIGEST_SCHEME = "pumice ring sidebands inputs 1"
# Each run sets these lines of the deck; the table holds them in its band and vtune columns and its duty labels
RUN_PARAMS = ("band", "vtune", "duty")
DIGEST_LINE = re.compile(r"^# inputs sha256:([0-9a-f]{64}) of subcircuits ([\w, ]+) and deck benches/(\S+) ")
STAMP = "python3 -m pumice.ring_sidebands --stamp"


class TableError(ValueError):
    pass


class InputError(ValueError):
    """The netlist or deck gives no input digest."""


@dataclass
class Channel:
    """One integer channel at one corner: the band and vtune calibration gives, and the ring's FM there."""

    corner: str
    n: int
    band: int = None
    vtune_v: float = None
    index: dict = field(default_factory=dict)     # (harmonic, duty) to the fitted modulation index
    failure: str = ""
    cpu_s: float = 0.0

    def level(self, harmonic, duty):
        return level_dbc(self.index[harmonic, duty])

    def levels(self):
        return [self.level(*tone) for tone in TONES]

    def worst_dbc(self):
        return max(self.levels())

    def worst_tone(self):
        return max(TONES, key=lambda tone: self.level(*tone))


def tone_name(harmonic, duty):
    return f"{TONE_LABELS[harmonic]}, {100 * duty:.0f}% duty"


# INPUT DIGEST
# The table is tied to the netlist text and the deck it was measured on by a sha256 over them: the subcircuits
# that the sideband deck instantiates, with every child they instantiate, taken from the cells netlist (so
# that cells the deck does not use, and their order, do not count), and the deck as pumice.oscillator writes
# it. Comment lines (xschem's sch_path lines name the checkout), blank lines, the deck's title line and runs
# of blanks are left out, continuation lines are joined, and the deck's band, vtune and duty lines, which each
# run sets, read <run>. ngspice keeps a subcircuit's first definition, and so does the digest.

@dataclass(frozen=True)
class Inputs:
    digest: str
    cells: tuple


def logical_lines(text):
    """The text's SPICE lines with continuations joined, without comment lines, blank lines or runs of blanks."""
    lines = []
    for raw in text.splitlines():
        line = " ".join(raw.split())
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise InputError("a continuation line '+' opens the text")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(netlist):
    """Each subcircuit's name (lower case) to its logical lines from .subckt to .ends; the first definition."""
    found, current, name = {}, None, None
    for line in logical_lines(netlist):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise InputError(f"subcircuit {words[1] if len(words) > 1 else '?'} opens inside {name}")
            if len(words) < 2:
                raise InputError("a .subckt line without a name")
            current, name = [line], words[1].lower()
        elif current is not None:
            if keyword == ".ends":
                # signoff's netlist closes each cell with ".ends NAME", xschem's with ".ends"
                if len(words) > 2 or (len(words) == 2 and words[1].lower() != name):
                    raise InputError(f"subcircuit {name} closes with {line!r}")
                current.append(".ends")
                found.setdefault(name, current)
                current, name = None, None
            else:
                current.append(line)
    if current is not None:
        raise InputError(f"subcircuit {name} has no .ends")
    return found


def instantiated(lines):
    """The subcircuit names (lower case) that the X lines among these logical lines name."""
    names = []
    for line in lines:
        words = line.split()
        if words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            if not plain:
                raise InputError(f"instance line without a subcircuit: {line}")
            names.append(plain[-1].lower())
    return names


def closure(netlist, roots):
    """The named subcircuits and every one they instantiate, each to its logical lines."""
    defined = subcircuits(netlist)
    taken, waiting = {}, [(name, "the sideband deck") for name in roots]
    while waiting:
        name, user = waiting.pop(0)
        if name in taken:
            continue
        if name not in defined:
            raise InputError(f"the netlist has no subcircuit {name}, which {user} instantiates")
        taken[name] = defined[name]
        waiting += [(child, f"subcircuit {name}") for child in instantiated(defined[name][1:-1])]
    return taken


def normal_deck(text):
    """The deck's logical lines without its title line, each run's band, vtune and duty lines reading <run>."""
    lines = logical_lines("\n".join(text.splitlines()[1:]))
    for param in RUN_PARAMS:
        pattern = re.compile(rf"^\.param\s+{param}\s*=.*$", re.IGNORECASE)
        places = [k for k, line in enumerate(lines) if pattern.match(line)]
        if len(places) != 1:
            raise InputError(f"the sideband deck has {len(places)} lines .param {param}=, expected one")
        lines[places[0]] = f".param {param}=<run>"
    return lines


def sideband_deck_text():
    """The deck as the sideband runs write it (pumice.oscillator.sideband_deck), at one band, vtune and duty."""
    try:
        return oscillator.sideband_deck(0, 0.3, DUTIES[0])
    except (OSError, SimulationError) as error:
        raise InputError(f"no sideband deck: {error}") from None


def input_digest(netlist, deck=None):
    """Inputs whose digest is the sha256 of the normalised deck and of the subcircuits it uses."""
    deck = sideband_deck_text() if deck is None else deck
    deck_lines = normal_deck(deck)
    cells = closure(netlist, instantiated(deck_lines))
    text = [DIGEST_SCHEME, f"deck benches/{DECK}", *deck_lines]
    for name in sorted(cells):
        text += [f"subcircuit {name}", *cells[name]]
    digest = hashlib.sha256(("\n".join(text) + "\n").encode()).hexdigest()
    return Inputs(digest, tuple(sorted(cells)))


def digest_line(inputs):
    return (f"# inputs sha256:{inputs.digest} of subcircuits {', '.join(inputs.cells)} and deck benches/{DECK} "
            "as measured, without comments and each run's band, vtune and duty (pumice.ring_sidebands."
            "input_digest); the model bench refuses this table when its own netlist and deck give another")


def check_inputs(table, netlist, deck=None):
    """Raises TableError unless the table was measured on this netlist's subcircuits and this deck."""
    try:
        own = input_digest(netlist, deck)
    except InputError as error:
        raise TableError(f"this run's netlist and deck give no input digest to hold the ring's sideband table "
                         f"against ({error}), so its channels may not be this circuit's") from None
    if table.digest is None:
        raise TableError(f"{table.path} carries no input digest, so its channels may not be this circuit's")
    if own.digest != table.digest:
        raise TableError(f"{table.path} was measured on another netlist or deck: its input digest is "
                         f"sha256:{table.digest[:16]}, and this run's subcircuits {', '.join(own.cells)} and deck "
                         f"benches/{DECK} give sha256:{own.digest[:16]}, so its channels and levels are stale; "
                         "run make ring-sidebands")
    return own


def level_check(channel, found, tolerance=CHECK_DB):
    """Lines comparing a run's four levels at the channel with the table's, and what refuses the table.

    found: duty to the run's Sidebands, as pumice.oscillator.sideband_runs returns it. The table ranks its
    channels by each one's highest level, and the spur figure rests on it, so the run's highest level must be
    the table's within the tolerance; the other tones are printed beside it. They gate nothing, since a wire
    load of 2 moves the fref tone at 50% duty, 28 dB under the highest, by 1.7 to 2.2 dB and the highest by
    0.3 to 0.6 dB (the datasheet's wireload table). A tone missing from the run refuses the table too.
    """
    lines, off, own = [], [], {}
    for harmonic, duty in TONES:
        table = channel.level(harmonic, duty)
        try:
            own[harmonic, duty] = level_dbc(found[duty].index[harmonic - 1])
        except (KeyError, IndexError, TypeError):
            off.append(f"{tone_name(harmonic, duty)}: no level in this run")
            continue
        level = own[harmonic, duty]
        lines.append(f"{channel.corner} N = {channel.n} {tone_name(harmonic, duty)}: {level:.2f} dBc, table "
                     f"{table:.2f} dBc, {level - table:+.2f} dB")
    if off:
        return lines, off
    tone = max(own, key=own.get)
    highest, table = own[tone], channel.worst_dbc()
    lines.append(f"{channel.corner} N = {channel.n} highest level: {highest:.2f} dBc ({tone_name(*tone)}), table "
                 f"{table:.2f} dBc ({tone_name(*channel.worst_tone())}), {highest - table:+.2f} dB against "
                 f"±{tolerance:g} dB")
    if not (math.isfinite(highest) and abs(highest - table) <= tolerance):
        off.append(f"highest level {highest:.2f} dBc at {tone_name(*tone)}, table {table:.2f} dBc at "
                   f"{tone_name(*channel.worst_tone())}")
    return lines, off


# READING THE TABLE

def finite(text, what, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {what} is {text}, not a finite number")
    return value


def whole(text, what, where, allowed):
    value = finite(text, what, where)
    if value != int(value) or int(value) not in allowed:
        raise TableError(f"{where}: {what} {text!r} is not one of {allowed[0]} to {allowed[-1]}")
    return int(value)


def parse_row(fields, where):
    if len(fields) != len(HEADER):
        raise TableError(f"{where}: {len(fields)} fields, expected {len(HEADER)}")
    values = dict(zip(HEADER, (text.strip() for text in fields)))
    if not values["corner"].isidentifier():
        raise TableError(f"{where}: corner {values['corner']!r} is not a corner name")
    channel = Channel(values["corner"], whole(values["n"], "N", where, CHANNELS), failure=values["failure"])
    if values["band"]:
        channel.band = whole(values["band"], "band", where, tuple(oscillator.BANDS))
    if values["vtune_v"]:
        channel.vtune_v = finite(values["vtune_v"], "vtune", where)
    figures_given = [values[name] for name in LEVEL_COLUMNS + INDEX_COLUMNS if values[name]]

    if channel.failure:
        if figures_given:
            raise TableError(f"{where}: a failed channel carries figures")
        return channel
    if channel.band is None or channel.vtune_v is None:
        raise TableError(f"{where}: a channel without a failure needs its band and vtune")
    for tone, level_name, index_name in zip(TONES, LEVEL_COLUMNS, INDEX_COLUMNS):
        if not values[level_name] or not values[index_name]:
            raise TableError(f"{where}: {level_name} or {index_name} is empty and no failure is given")
        index = finite(values[index_name], index_name, where)
        if index <= 0:
            raise TableError(f"{where}: {index_name} is {index:g}, not a positive index")
        level = finite(values[level_name], level_name, where)
        if abs(level - level_dbc(index)) > LEVEL_TOLERANCE_DB:
            raise TableError(f"{where}: {level_name} {level:g} dBc does not match {index_name} "
                             f"({level_dbc(index):.3f} dBc)")
        channel.index[tone] = index
    return channel


class Table(dict):
    """(corner, N) to Channel, with the table's path, first line and input digest."""

    def __init__(self, path, first_line, digest, cells, channels=()):
        super().__init__(channels)
        self.path, self.first_line, self.digest, self.cells = path, first_line, digest, cells


def read_table(path=None, require_digest=True):
    """Every (corner, N) of the committed table to its Channel, in a Table that carries the input digest.

    A missing or garbled table, or one without its digest line, raises TableError. require_digest=False
    reads a table of the form before the digest line (for the stamp alone); its digest is then None.
    """
    path = Path(TABLE if path is None else path)
    if not path.is_file():
        raise TableError(f"{path} is missing: run make ring-sidebands")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path} cannot be read: {error}") from None
    if not lines or not lines[0].startswith(f"# generated by {GENERATOR}"):
        raise TableError(f"{path}: the first line must name its generator, {GENERATOR}")
    digest = cells = None
    found = DIGEST_LINE.match(lines[1]) if len(lines) > 1 else None
    if found:
        digest, cells = found.group(1), tuple(found.group(2).split(", "))
        if found.group(3) != DECK:
            raise TableError(f"{path}, line 2: the digest is of deck benches/{found.group(3)}, not benches/{DECK}")
        start = 2
    elif not require_digest and len(lines) > 1 and lines[1].strip() == ",".join(HEADER):
        start = 1
    elif len(lines) > 1 and lines[1].startswith("# inputs"):
        raise TableError(f"{path}, line 2: the input digest line is garbled; it must read '# inputs "
                         "sha256:<64 hex digits> of subcircuits ... and deck benches/...'")
    else:
        raise TableError(f"{path}: the second line must be the input digest '# inputs sha256:... of subcircuits "
                         "... and deck ...', written by make ring-sidebands; a table without it cannot be tied "
                         "to the netlist it was measured on")
    if len(lines) <= start or lines[start].strip() != ",".join(HEADER):
        raise TableError(f"{path}: line {start + 1} must be the header {','.join(HEADER)}")
    table = Table(path, lines[0], digest, cells)
    for line, fields in enumerate(csv.reader(lines[start + 1:]), start=start + 2):
        where = f"{path}, line {line}"
        channel = parse_row(fields, where)
        key = (channel.corner, channel.n)
        if key in table:
            raise TableError(f"{where}: a second row for N = {channel.n} at {channel.corner}")
        table[key] = channel
    return table


def worst_channel(channels, corner):
    """The channel whose highest of the four levels is highest at this corner; the lower N on a tie.

    Every channel of CHANNELS must be in the table with its figures, since a channel without them could be
    the worst.
    """
    rows = {n: channel for (name, n), channel in channels.items() if name == corner}
    if not rows:
        raise TableError(f"the ring's sideband table has no row for corner {corner}")
    missing = [n for n in CHANNELS if n not in rows]
    if missing:
        listed = ", ".join(str(n) for n in missing)
        raise TableError(f"the ring's sideband table has no row for N = {listed} at {corner}, so the worst "
                         "channel is not known")
    failed = [rows[n] for n in CHANNELS if rows[n].failure]
    if failed:
        listed = "; ".join(f"N = {channel.n}: {channel.failure}" for channel in failed)
        raise TableError(f"the ring's sideband table has no figures for {listed} at {corner}, so the worst "
                         "channel is not known")
    return max((rows[n] for n in CHANNELS), key=lambda channel: channel.worst_dbc())


# WRITING THE TABLE

def row_fields(channel):
    failed = bool(channel.failure)
    levels = ["" if failed else f"{channel.level(*tone):.2f}" for tone in TONES]
    indices = ["" if failed else f"{channel.index[tone]:.6g}" for tone in TONES]
    return ([channel.corner, str(channel.n), "" if channel.band is None else str(channel.band),
             "" if channel.vtune_v is None else f"{channel.vtune_v:.4f}"] + levels + indices
            + [" ".join(channel.failure.split())])


def ordered(channels):
    rank = {name: k for k, name in enumerate(CORNERS)}
    return sorted(channels, key=lambda channel: (rank.get(channel.corner, len(rank)), channel.corner, channel.n))


def table_text(channels, commit, date, inputs, note=""):
    """The table: its generator, commit and date (and a note, the stamp's), its input digest, header and rows."""
    buffer = io.StringIO()
    buffer.write(f"# generated by {GENERATOR} at commit {commit} on {date}, schematic; "
                 + (f"{note}; " if note else "") + "edit the generator, not this file\n")
    buffer.write(digest_line(inputs) + "\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(HEADER)
    for channel in ordered(channels):
        writer.writerow(row_fields(channel))
    return buffer.getvalue()


# DATASHEET SECTION

def dbc(value):
    return f"{value:.1f}".replace("-", "−")


def corner_lines(corner, rows):
    try:
        worst = worst_channel({(channel.corner, channel.n): channel for channel in rows}, corner)
    except TableError:
        worst = None
    failed = [channel.n for channel in rows if channel.failure]
    if worst is not None:
        lead = (f"At {corner} the worst channel is N = {worst.n} in band {worst.band}, at {dbc(worst.worst_dbc())} "
                f"dBc ({tone_name(*worst.worst_tone())}).")
    elif failed:
        lead = (f"At {corner} the worst channel is not known, since N = "
                + ", ".join(str(n) for n in failed) + " gave no figure.")
    else:
        lead = f"At {corner} the worst channel is not known, since the run did not cover every channel."
    lines = [lead, "", "| N | Band | vtune (V) | " + " | ".join(f"{tone_name(*tone)} (dBc)" for tone in TONES) + " |",
             "|---|---|---|" + "---|" * len(TONES)]
    for channel in rows:
        band = "" if channel.band is None else str(channel.band)
        vtune = "" if channel.vtune_v is None else f"{channel.vtune_v:.3f}"
        if channel.failure:
            cells = [str(channel.n), band, vtune, "fails: " + channel.failure.replace("|", "/")]
            cells += ["no figure"] * (len(TONES) - 1)
        else:
            cells = [str(channel.n), band, vtune] + [dbc(level) for level in channel.levels()]
            if channel is worst:
                cells[0] += " (worst)"
                cells = [f"**{cell}**" for cell in cells]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def section(channels, commit, date, cpu_s, wall_s):
    lines = [f"<!-- generated by {GENERATOR} at commit {commit} on {date}; edit the generator, not these lines -->",
             "",
             f"The ring's own FM sidebands at fref (250 MHz) and 2 fref (500 MHz) at every integer channel, "
             f"N = {CHANNELS[0]} to {CHANNELS[-1]}, from `make ring-sidebands` at commit {commit} on {date} "
             f"({cpu_s:.0f} CPU s of ngspice runs in {wall_s:.0f} s of wall time). At each corner the start-up "
             "calibration runs on that corner's oscillator table, bias taps and RC timer count and picks each "
             "channel's band, and the ring is then held at the channel's locked vtune in that band with ref_clk "
             "at 50% and 45% duty. The figures come from the schematic (transistor oscillator, bias, regulator and "
             "output buffer netlists), with vreg held at 0.50 V by the decks' source. A level is 20 log(β/2) of "
             "the fitted modulation index β. Each corner's worst channel, the one whose highest level is highest, "
             "is in bold, and the model bench runs its ring sideband and pump mismatch runs there."]
    for corner in CORNERS:
        rows = [channel for channel in ordered(channels) if channel.corner == corner]
        if rows:
            lines += [""] + corner_lines(corner, rows)
    return "\n".join(lines)


# RUNS

class HeldLog:
    """Each job's printed lines, held while it runs and written out whole when it ends."""

    def __init__(self, stream):
        self.stream = stream
        self.output = HeldOutput(stream)
        self.lock = threading.Lock()

    def held(self, job, *arguments):
        buffer = io.StringIO()
        ident = threading.get_ident()
        self.output.buffers[ident] = buffer
        try:
            return job(*arguments)
        finally:
            del self.output.buffers[ident]
            self.write(buffer.getvalue())

    def write(self, text):
        with self.lock:
            self.stream.write(text if not text or text.endswith("\n") else text + "\n")
            self.stream.flush()


@dataclass
class CornerRun:
    name: str
    channels: list
    calibration_cpu_s: float = 0.0
    wall_s: float = 0.0

    @property
    def cpu_s(self):
        return self.calibration_cpu_s + sum(channel.cpu_s for channel in self.channels)


def netlists():
    paths = [ROOT / "build" / "netlist" / f"{block}.spice" for block in oscillator.BLOCKS]
    missing = [path.name for path in paths if not path.exists()]
    if missing:
        raise SimulationError(f"netlists missing ({', '.join(missing)}): run make netlists")
    return "".join(path.read_text() for path in paths)


def calibrate(runner, corner):
    """Oscillator table, bias taps and RC timer at this corner, and the Blocks that start-up calibration reads."""
    details = {}
    # the taps and timer print nothing, so they run on a pool of their own while the table's lines stay held
    with ThreadPoolExecutor(max_workers=2) as pool:
        taps = pool.submit(runner.run, *block_benches.taps_job())
        timer = pool.submit(runner.run, *block_benches.timer_job())
        vtunes, table = oscillator.vco_table(runner, details=details)
        taps, timer = taps.result(), timer.result()
    for band, row, cpu in zip(oscillator.BANDS, table, details["cpu_s"]):
        print(f"{corner.name} oscillator table, band {band}: {row[0]:.3f} to {row[-1]:.3f} GHz over "
              f"{vtunes[0]:.2f} to {vtunes[-1]:.2f} V, CPU {cpu:.0f} s")
    volts = block_benches.tap_volts(taps)
    rc_cycles = timer.value("rc_cycles")
    print(f"{corner.name} bias taps: vc_lo {1e3 * volts['lo']:.1f}, vc_mid {1e3 * volts['mid']:.1f}, "
          f"vc_hi {1e3 * volts['hi']:.1f} mV, CPU {taps.cpu_s:.1f} s")
    print(f"{corner.name} RC timer: {rc_cycles:.3f} reference cycles, CPU {timer.cpu_s:.1f} s")
    return block_benches.calibration_blocks(corner, vtunes, table, rc_cycles, volts)


def channel_run(corner, blocks, n, runners):
    """The pair of sideband runs at the band and locked vtune that calibration gives channel N."""
    channel = Channel(corner.name, n)
    runner = Runner(corner, jobs=len(DUTIES))
    runners.append(runner)
    try:
        calibration, vtune = figures.spur_channel(blocks, float(n))
        channel.band, channel.vtune_v = calibration.band, vtune
        print(f"{corner.name} N = {n}: band {calibration.band}, locked vtune {vtune:.4f} V")
        found = oscillator.sideband_runs(runner, calibration.band, vtune, prefix=f"ring_n{n}", channel=n)
        channel.index = {(harmonic, duty): found[duty].index[harmonic - 1] for harmonic, duty in TONES}
    except (SimulationError, ValueError) as error:
        channel.failure = failure_cause(error, runner)
        channel.index = {}
    channel.cpu_s = runner.cpu_s
    print(channel_line(channel))
    return channel


def channel_line(channel):
    head = f"{channel.corner} N = {channel.n}: "
    if channel.band is not None:
        head += f"band {channel.band}, vtune {channel.vtune_v:.4f} V, "
    if channel.failure:
        return head + f"fails: {channel.failure}; CPU {channel.cpu_s:.0f} s"
    levels = ", ".join(f"{tone_name(*tone)} {channel.level(*tone):.2f} dBc" for tone in TONES)
    return head + f"{levels}; CPU {channel.cpu_s:.0f} s"


def corner_run(name, channels, log, runners, netlist):
    started = time.monotonic()
    outcome = CornerRun(name, [])
    runner = None
    try:
        corner = Corner.from_limits(name, FOLDER / name)
        corner.netlist.write_text(netlist)
        runner = ShuntedRunner(corner, jobs=len(oscillator.BANDS))
        runners.append(runner)
        blocks = log.held(calibrate, runner, corner)
    except (SimulationError, ValueError) as error:
        cause = failure_cause(error, runner)
        log.write(f"{name} calibration fails: {cause}; no channel is run")
        outcome.channels = [Channel(name, n, failure=f"calibration: {cause}") for n in channels]
    else:
        with ThreadPoolExecutor(max_workers=len(channels)) as pool:
            futures = [pool.submit(log.held, channel_run, corner, blocks, n, runners) for n in channels]
        outcome.channels = [future.result() for future in futures]
    outcome.calibration_cpu_s = 0.0 if runner is None else runner.cpu_s
    outcome.wall_s = time.monotonic() - started
    log.write(f"{name}: CPU {outcome.cpu_s:.0f} s ({outcome.calibration_cpu_s:.0f} s of it calibration), "
              f"wall {outcome.wall_s:.0f} s")
    return outcome


def summary(outcomes):
    channels = {(channel.corner, channel.n): channel for outcome in outcomes for channel in outcome.channels}
    for outcome in outcomes:
        print(f"\n{outcome.name}: CPU {outcome.cpu_s:.0f} s, wall {outcome.wall_s:.0f} s")
        for channel in outcome.channels:
            print(channel_line(channel))
        try:
            worst = worst_channel(channels, outcome.name)
            print(f"{outcome.name} worst channel: N = {worst.n}, band {worst.band}, vtune {worst.vtune_v:.4f} V, "
                  f"{worst.worst_dbc():.2f} dBc at {tone_name(*worst.worst_tone())}")
            figure(f"{outcome.name}_worst_n", worst.n)
            figure(f"{outcome.name}_worst_dbc", worst.worst_dbc())
        except TableError as error:
            print(f"{outcome.name} worst channel not known: {error}")


def channel_list(text):
    try:
        chosen = [int(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"channels are integers separated by commas, not {text!r}") from None
    outside = [n for n in chosen if n not in CHANNELS]
    if outside or len(set(chosen)) != len(chosen):
        raise argparse.ArgumentTypeError(f"each channel once, from {CHANNELS[0]} to {CHANNELS[-1]}")
    return sorted(chosen)


def corner_list(text):
    chosen = text.split(",")
    if any(name not in CORNERS for name in chosen) or len(set(chosen)) != len(chosen):
        raise argparse.ArgumentTypeError(f"each corner once, of {', '.join(CORNERS)}")
    return [name for name in CORNERS if name in chosen]


def run_corners(corners, channels, runners, netlist):
    """Every corner side by side, each corner's channels side by side once its calibration is done."""
    stream = sys.stdout
    log = HeldLog(stream)
    sys.stdout = log.output
    try:
        with ThreadPoolExecutor(max_workers=len(corners)) as pool:
            futures = [pool.submit(corner_run, name, channels, log, runners, netlist) for name in corners]
        return [future.result() for future in futures]
    finally:
        sys.stdout = stream


# STAMP
# A table measured before the digest line existed gets its digest through stamp(), which recomputes it from
# this checkout's netlists and deck and from those of the commit the table names, and refuses unless the two
# are the same: the rows are then the measurement of exactly these inputs, and they are written back unchanged.

def inputs_at(commit, work):
    """The input digest of the commit's own cells (netlisted by its own make netlists) and its own deck."""
    archive = subprocess.run(["git", "archive", commit], cwd=ROOT, capture_output=True, check=False)
    if archive.returncode != 0:
        raise InputError(f"git archive {commit}: {archive.stderr.decode(errors='replace').strip()}")
    subprocess.run(["tar", "-x", "-C", str(work)], input=archive.stdout, check=True)
    made = subprocess.run(["make", "-C", str(work), "netlists"], capture_output=True, text=True)
    if made.returncode != 0:
        raise InputError(f"make netlists at {commit} failed:\n{made.stdout}{made.stderr}")
    netlist = "".join((work / "build" / "netlist" / f"{block}.spice").read_text() for block in oscillator.BLOCKS)
    program = ("import sys\nfrom pumice.oscillator import DUTIES, sideband_deck\n"
               "sys.stdout.write(sideband_deck(0, 0.3, DUTIES[0]))\n")
    deck = subprocess.run([sys.executable, "-c", program], cwd=work, capture_output=True, text=True)
    if deck.returncode != 0:
        raise InputError(f"the sideband deck at {commit} cannot be written:\n{deck.stderr}")
    return input_digest(netlist, deck.stdout)


def stamp(path=None):
    """Writes the input digest into a table measured before it had one, if its inputs are this checkout's."""
    path = Path(TABLE if path is None else path)
    table = read_table(path, require_digest=False)
    head = re.match(rf"# generated by {re.escape(GENERATOR)} at commit (\w+) on (\d{{4}}-\d\d-\d\d), schematic; ",
                    table.first_line)
    if not head:
        raise TableError(f"{path}: the first line names no commit and date of its run")
    commit, date = head.groups()
    now = input_digest(netlists())
    print(f"this checkout: sha256:{now.digest} (subcircuits {', '.join(now.cells)}, deck benches/{DECK})")
    with tempfile.TemporaryDirectory(prefix="ring-sidebands-stamp-") as work:
        then = inputs_at(commit, Path(work))
    print(f"commit {commit}: sha256:{then.digest} (subcircuits {', '.join(then.cells)}, deck benches/{DECK})")
    if then != now:
        raise InputError(f"the netlist or deck differs from that of commit {commit}, which measured the table, "
                         "so the table is not stamped: run make ring-sidebands")
    if table.digest is not None and table.digest != now.digest:
        raise InputError(f"{path} carries another digest, sha256:{table.digest}")
    note = (f"input digest stamped on {datetime.date.today().isoformat()} by {STAMP} from {commit}'s own "
            "cells and deck, which give this checkout's digest")
    text = table_text(table.values(), commit, date, now, note)
    old_rows = path.read_text().splitlines()[-len(table) - 1:]
    if text.splitlines()[-len(table) - 1:] != old_rows:
        raise InputError("the rows would not be written back unchanged, so the table is not stamped")
    path.write_text(text)
    print(f"{path} stamped with sha256:{now.digest}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m pumice.ring_sidebands")
    parser.add_argument("--corners", type=corner_list, default=list(CORNERS))
    parser.add_argument("--channels", type=channel_list, default=list(CHANNELS))
    parser.add_argument("--stamp", action="store_true",
                        help="write the input digest into the committed table, whose rows stay as they are, if "
                             "the commit that measured it has this checkout's netlist and deck; no run")
    arguments = parser.parse_args(argv[1:])
    if arguments.stamp:
        try:
            stamp()
        except (TableError, InputError, SimulationError, OSError, subprocess.CalledProcessError) as error:
            print(f"ring sidebands table not stamped: {error}", file=sys.stderr)
            return 1
        return 0
    # Only a run of every corner and channel stands for the committed table and the datasheet
    complete = arguments.corners == list(CORNERS) and arguments.channels == list(CHANNELS)
    table_path = TABLE if complete else FOLDER / "ring_sidebands.csv"

    started = time.monotonic()
    commit, date = head_commit(), datetime.date.today().isoformat()
    runners = []
    try:
        # the digest is of the very netlist text that every corner's runs read, and of their deck
        try:
            netlist = netlists()
            inputs = input_digest(netlist)
        except (SimulationError, InputError) as error:
            print(f"ring sidebands not run: {error}", file=sys.stderr)
            return 1
        print(f"inputs sha256:{inputs.digest} (subcircuits {', '.join(inputs.cells)}, deck benches/{DECK})")
        outcomes = run_corners(arguments.corners, arguments.channels, runners, netlist)
        cpu, wall = sum(runner.cpu_s for runner in runners), time.monotonic() - started
        summary(outcomes)

        # TABLE AND DATASHEET
        channels = [channel for outcome in outcomes for channel in outcome.channels]
        table_path.parent.mkdir(parents=True, exist_ok=True)
        table_path.write_text(table_text(channels, commit, date, inputs))
        print(f"\ntable written to {table_path}")
        if complete:
            write_section(DATASHEET, SECTION, section(channels, commit, date, cpu, wall))
            print(f"section {SECTION} written to {DATASHEET}")
        failed = [channel for channel in channels if channel.failure]
        for channel in failed:
            print(f"{channel.corner} N = {channel.n} fails: {channel.failure}", file=sys.stderr)
        return 1 if failed else 0
    finally:
        figure("ring_sidebands_cpu_s", sum(runner.cpu_s for runner in runners), 6)
        figure("ring_sidebands_wall_s", time.monotonic() - started, 6)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
