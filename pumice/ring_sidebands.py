import argparse
import csv
import datetime
import io
import math
import sys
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


class TableError(ValueError):
    pass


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


def read_table(path=None):
    """Every (corner, N) of the committed table to its Channel; a missing or garbled table raises TableError."""
    path = Path(TABLE if path is None else path)
    if not path.is_file():
        raise TableError(f"{path} is missing: run make ring-sidebands")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path} cannot be read: {error}") from None
    if not lines or not lines[0].startswith(f"# generated by {GENERATOR}"):
        raise TableError(f"{path}: the first line must name its generator, {GENERATOR}")
    if len(lines) < 2 or lines[1].strip() != ",".join(HEADER):
        raise TableError(f"{path}: the second line must be the header {','.join(HEADER)}")
    channels = {}
    for line, fields in enumerate(csv.reader(lines[2:]), start=3):
        where = f"{path}, line {line}"
        channel = parse_row(fields, where)
        key = (channel.corner, channel.n)
        if key in channels:
            raise TableError(f"{where}: a second row for N = {channel.n} at {channel.corner}")
        channels[key] = channel
    return channels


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


def table_text(channels, commit, date):
    buffer = io.StringIO()
    buffer.write(f"# generated by {GENERATOR} at commit {commit} on {date}, schematic; edit the generator, "
                 "not this file\n")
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


def corner_run(name, channels, log, runners):
    started = time.monotonic()
    outcome = CornerRun(name, [])
    runner = None
    try:
        corner = Corner.from_limits(name, FOLDER / name)
        corner.netlist.write_text(netlists())
        runner = Runner(corner, jobs=len(oscillator.BANDS))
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


def run_corners(corners, channels, runners):
    """Every corner side by side, each corner's channels side by side once its calibration is done."""
    stream = sys.stdout
    log = HeldLog(stream)
    sys.stdout = log.output
    try:
        with ThreadPoolExecutor(max_workers=len(corners)) as pool:
            futures = [pool.submit(corner_run, name, channels, log, runners) for name in corners]
        return [future.result() for future in futures]
    finally:
        sys.stdout = stream


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m pumice.ring_sidebands")
    parser.add_argument("--corners", type=corner_list, default=list(CORNERS))
    parser.add_argument("--channels", type=channel_list, default=list(CHANNELS))
    arguments = parser.parse_args(argv[1:])
    # Only a run of every corner and channel stands for the committed table and the datasheet
    complete = arguments.corners == list(CORNERS) and arguments.channels == list(CHANNELS)
    table_path = TABLE if complete else FOLDER / "ring_sidebands.csv"

    started = time.monotonic()
    commit, date = head_commit(), datetime.date.today().isoformat()
    runners = []
    try:
        try:
            netlists()
        except SimulationError as error:
            print(f"ring sidebands not run: {error}", file=sys.stderr)
            return 1
        outcomes = run_corners(arguments.corners, arguments.channels, runners)
        cpu, wall = sum(runner.cpu_s for runner in runners), time.monotonic() - started
        summary(outcomes)

        # TABLE AND DATASHEET
        channels = [channel for outcome in outcomes for channel in outcome.channels]
        table_path.parent.mkdir(parents=True, exist_ok=True)
        table_path.write_text(table_text(channels, commit, date))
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
