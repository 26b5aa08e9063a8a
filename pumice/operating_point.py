import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pumice.decks import text_stop, with_tran
from pumice.spice import SimulationError, read_first_point

OP_FAILURES = ("Transient op failed", "could not be simulated", "initial timepoint")
SHUNT_OPTIONS = ".options method=trap\n"
RAMP_NS = 8
RAMP_SUPPLY = "vdd vdd 0 {vdd}"
RAMP_REFERENCE_CURRENT = "iref vdd iref {10u/rspread}"
# A dc source whose value is an expression in vdd: the logic's words, enables and the modulator's inputs
SUPPLY_LEVEL = re.compile(r"^(v\w*\s+\S+\s+\S+)\s+(\{vdd[^}]*\})[ \t]*$", re.MULTILINE | re.IGNORECASE)


def op_failed(runner, name):
    log = runner.base / name / "run.log"
    return log.exists() and any(marker in log.read_text(errors="replace") for marker in OP_FAILURES)


def with_shunt(text):
    """The deck with 10 Gohm from every node to ground, 70 pA at vdd against the ring's 200 uA and more."""
    if text.count(SHUNT_OPTIONS) != 1:
        raise SimulationError("deck needs exactly one line .options method=trap to take the shunt")
    return text.replace(SHUNT_OPTIONS, ".options method=trap rshunt=1e10\n")


class ShuntedRunner:
    """A runner that runs a deck again with the shunt on every node when its log shows no operating point.

    The plain deck always goes first and no other failure is retried, so a deck always takes the same path.
    """

    def __init__(self, runner):
        self.runner = runner

    def __getattr__(self, name):
        if name == "runner":
            raise AttributeError(name)
        return getattr(self.runner, name)

    def run(self, name, text, *args):
        try:
            return self.runner.run(name, text, *args)
        except SimulationError:
            if not op_failed(self.runner, name):
                raise
        print(f"{name}: no operating point, run again with 10 Gohm from every node to ground")
        try:
            shunted = with_shunt(text)
        except SimulationError as error:
            raise SimulationError(f"{name}: no operating point, and {error}") from None
        return self.runner.run(f"{name}_shunt", shunted, *args)

    def run_many(self, jobs):
        """jobs as Runner.run_many takes them."""
        with ThreadPoolExecutor(max_workers=self.runner.jobs) as pool:
            futures = [pool.submit(self.run, *job) for job in jobs]
            return [future.result() for future in futures]


def with_levels_ramped(text):
    """Every dc source set from vdd ramped from zero over 1 ns, with the supply."""
    return SUPPLY_LEVEL.sub(r"\1 pwl(0 0 1n \2)", text)


def ramped(text):
    """The same run powered up over 1 ns from zero, whose operating point is trivial, and RAMP_NS longer.

    The logic's words and enables and the reference current rise with vdd. Held at their full values while
    vdd is 0 they drove the whole deck's operating point to NaN at ff, also with no .ic at all.
    """
    for line in (RAMP_SUPPLY, RAMP_REFERENCE_CURRENT):
        if text.count(line) != 1:
            raise SimulationError(f"deck needs exactly one line {line} to ramp")
    text = text.replace(RAMP_REFERENCE_CURRENT, "iref vdd iref pwl(0 0 1n {10u/rspread})")
    text = with_levels_ramped(text)
    stop = float(text_stop(text).rstrip("n"))
    return with_tran(text, re.search(r"^tran\s+(\S+)", text, re.MULTILINE).group(1), f"{stop + RAMP_NS:g}n")


def ramped_files(files):
    """The run's extra files with their supply-level sources ramped as in ramped()."""
    return {name: with_levels_ramped(content) if isinstance(content, str) else content
            for name, content in files.items()}


# Instances that the settling form replaces, and the nodes that they drive
SWAPPED_BLOCKS = ("xdut.xvco.", "xdut.xout.", "xdut.xmmd.")
SWAPPED_OUTPUTS = {f"xdut.{side}{stage}" for side in ("ph", "phb") for stage in range(4)} | {
    "clk_out", "xdut.clk_mmd", "div_clk", "modout"} | {f"p{bit}" for bit in range(5)}
HELD_NODE = re.compile(r"\bv\(([^)]+)\)\s*=")


def held_nodes(texts):
    """Nodes that the .ic lines of these deck texts already set."""
    found = set()
    for text in texts:
        for line in text.splitlines():
            if line.lower().startswith(".ic"):
                found.update(node.lower() for node in HELD_NODE.findall(line))
    return found


def start_deck(text):
    """The deck cut down to its transient operating point, written with every node to start.raw."""
    pattern = re.compile(r"^\.save .*$", re.MULTILINE)
    control = re.compile(r"^\.control$.*^\.endc$", re.MULTILINE | re.DOTALL)
    if len(pattern.findall(text)) != 1 or len(control.findall(text)) != 1:
        raise SimulationError("deck needs exactly one .save line and one control block")
    text = pattern.sub(".save all", text)
    return control.sub(".control\ntran 1p 2p\nset filetype=ascii\nwrite start.raw all\n"
                       "echo pumice run finished\n.endc", text)


def start_conditions(values, held, swapped=SWAPPED_BLOCKS, driven=SWAPPED_OUTPUTS):
    """.ic lines for the nodes of a behavioural form's solution that the transistor deck shares with it.

    The nodes inside the swapped instances, the nodes that they drive and the nodes that the deck already
    holds are left out, so the transistor blocks start with every node at 0.
    """
    lines = []
    for node, value in sorted(values.items()):
        if node.startswith(swapped) or node in driven or node.lower() in held or "#" in node:
            continue
        if not np.isfinite(value):
            raise SimulationError(f"the behavioural form's operating point has {value} at {node}")
        lines.append(f".ic v({node})={value:.6g}")
    if not lines:
        raise SimulationError("the behavioural form's operating point shares no node with the deck")
    return "\n".join(lines) + "\n"


def with_start(text, conditions_file="start.spice"):
    """The deck with a transient from its .ic values (uic), the behavioural form's solution included."""
    control = "\n.control\n"
    tran = re.compile(r"^(tran\s+\S+.*?)[ \t]*$", re.MULTILINE)
    if text.count(control) != 1 or len(tran.findall(text)) != 1:
        raise SimulationError("deck needs exactly one control block and one tran line")
    if re.search(r"^tran\s.*\buic\b", text, re.MULTILINE):
        raise SimulationError("deck already runs its transient with uic")
    text = text.replace(control, f"\n.include {conditions_file}\n{control}", 1)
    return tran.sub(r"\1 uic", text)


def behavioural_start(runner, name, text, files, behavioural, netlist_edit=None, swapped=SWAPPED_BLOCKS,
                      driven=SWAPPED_OUTPUTS):
    """Start conditions for a transistor deck from the operating point of its behavioural form.

    The behavioural form (behavioural files, or a netlist edit, in place of the swapped blocks) converges
    where the whole transistor deck does not, and holds the same bias, regulator, pump and filter nodes.
    Returns the .ic text and the operating point's CPU seconds.
    """
    result = runner.run(f"{name}_start", start_deck(text), behavioural, netlist_edit)
    values = read_first_point(result.folder / "start.raw", result.name)
    held = held_nodes([text] + [content for content in files.values() if isinstance(content, str)])
    return start_conditions(values, held, swapped, driven), result.cpu_s
