import re

SIGMA_V = 0.015
DEVICE = re.compile(r"^(N\S*\s.*?)(\s+delvtrand=\S+)?\s*$", re.IGNORECASE)


def with_mismatch(netlist, seed):
    """Every FinFET of the netlist gets its own threshold offset, drawn per instance from a named seed."""
    if seed < 1:
        raise ValueError("mismatch seeds are named from 1")
    lines = [f".option seed={seed}"]
    count = 0
    for line in netlist.splitlines():
        match = DEVICE.match(line)
        if match and not line.lower().startswith(("nmos", "pmos")):
            line = f"{match.group(1)} delvtrand={{agauss(0,{SIGMA_V},1)}}"
            count += 1
        lines.append(line)
    if count == 0:
        raise ValueError("the netlist has no FinFET to give a mismatch")
    return "\n".join(lines) + "\n"


def editor(seed):
    return lambda netlist: with_mismatch(netlist, seed)
