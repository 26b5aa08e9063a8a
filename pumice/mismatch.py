import re
import zlib

import numpy as np

SIGMA_V = 0.015
DEVICE = re.compile(r"^(N\S*\s.*?)(\s+delvtrand=\S+)?\s*$", re.IGNORECASE)


def offset(seed, subckt, device, sigma=SIGMA_V):
    """The threshold offset of one device line, drawn from the seed, its subcircuit's name and its own."""
    key = [seed, zlib.crc32(subckt.lower().encode()), zlib.crc32(device.lower().encode())]
    return np.random.default_rng(key).normal(0.0, sigma)


def with_mismatch(netlist, seed, sigma=SIGMA_V):
    """Every FinFET of the netlist gets its own threshold offset, drawn per instance from a named seed.

    The offsets are drawn here rather than by agauss in the netlist, because ngspice gave every seed the
    same draws when the seed option came in through the included cells file. Each draw is keyed by the
    subcircuit and the device's name rather than taken in netlist order, because a device added to one cell
    would otherwise move the offsets of every cell after it.
    """
    if seed < 1:
        raise ValueError("mismatch seeds are named from 1")
    lines, keys, subckt = [], set(), ""
    for line in netlist.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            subckt = words[1].lower()
        elif keyword == ".ends":
            subckt = ""
        match = DEVICE.match(line)
        if match and not line.lower().startswith(("nmos", "pmos")):
            key = (subckt, keyword)
            if key in keys:
                raise ValueError(f"two FinFETs named {words[0]} in {subckt or 'the top level'} would share an offset")
            keys.add(key)
            line = f"{match.group(1)} delvtrand={offset(seed, subckt, keyword, sigma):.6f}"
        lines.append(line)
    if not keys:
        raise ValueError("the netlist has no FinFET to give an offset")
    return "\n".join(lines) + "\n"


def editor(seed, sigma=SIGMA_V):
    if seed < 1:
        raise ValueError("mismatch seeds are named from 1")
    return lambda netlist: with_mismatch(netlist, seed, sigma)
