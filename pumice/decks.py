import re

from pumice.spice import ROOT, SimulationError, set_param

FREF = 250e6
FINISH = "echo pumice run finished"
TREF = 1 / FREF


def deck(name):
    return (ROOT / "benches" / name).read_text()


def with_params(text, **params):
    for key, value in params.items():
        text = set_param(text, key, value)
    return text


def with_tran(text, step, stop):
    pattern = re.compile(r"^tran\s+\S+\s+\S+.*$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise SimulationError("deck needs exactly one tran line")
    return pattern.sub(f"tran {step} {stop}", text)


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def with_finish(text):
    """A bench deck whose control block ends with the line the runner waits for."""
    if FINISH in text:
        return text
    if text.count(".endc") != 1:
        raise ValueError("deck needs exactly one .endc")
    return text.replace(".endc", f"{FINISH}\n.endc")


def named_waves(result, filename, columns):
    """The time axis and each named column of a wrdata file that holds one (time, value) pair a column."""
    data = result.table(filename)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{result.name}: {filename} has {data.shape[1]} columns, expected {2 * len(columns)}")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(columns)}


def text_stop(text):
    return re.search(r"^tran\s+\S+\s+(\S+)", text, re.MULTILINE).group(1)


def split_subcircuits(netlist, names):
    """The netlist's lines outside and inside the named subcircuits."""
    outside, inside, within = [], [], False
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in names:
            within = True
        (inside if within else outside).append(line)
        if within and words and words[0].lower() == ".ends":
            within = False
    return outside, inside


def without_subcircuits(netlist, names):
    return "\n".join(split_subcircuits(netlist, names)[0]) + "\n"
