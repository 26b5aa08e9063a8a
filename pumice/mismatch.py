import re

import numpy as np

SIGMA_V = 0.015
DEVICE = re.compile(r"^(N\S*\s.*?)(\s+delvtrand=\S+)?\s*$", re.IGNORECASE)


def with_mismatch(netlist, seed, sigma=SIGMA_V):
    """Every FinFET of the netlist gets its own threshold offset, drawn per instance from a named seed.

    The offsets are drawn here rather than by agauss in the netlist, because ngspice gave every seed the
    same draws when the seed option came in through the included cells file.
    """
    if seed < 1:
        raise ValueError("mismatch seeds are named from 1")
    draws = np.random.default_rng(seed)
    lines, count = [], 0
    for line in netlist.splitlines():
        match = DEVICE.match(line)
        if match and not line.lower().startswith(("nmos", "pmos")):
            line = f"{match.group(1)} delvtrand={draws.normal(0.0, sigma):.6f}"
            count += 1
        lines.append(line)
    if count == 0:
        raise ValueError("the netlist has no FinFET to give an offset")
    return "\n".join(lines) + "\n"


def editor(seed, sigma=SIGMA_V):
    if seed < 1:
        raise ValueError("mismatch seeds are named from 1")
    return lambda netlist: with_mismatch(netlist, seed, sigma)
