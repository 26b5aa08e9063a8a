from pathlib import Path

import numpy as np

from model.blocks import Blocks, ctrims_in_use
from model.loop_filter import LoopFilter, Slice
from model.oscillator import Oscillator
from model.pump import PumpCurves, Switching
from pumice.filter_bench import read_filter

VTUNES = np.round(np.arange(0.10, 0.501, 0.05), 2)
VCTRLS = np.round(np.arange(0.0, 0.701, 0.05), 2)
FILTER_NETLIST = Path(__file__).resolve().parent / "cases" / "loop_filter.spice"
TT = {"vdd": 0.7, "rspread": 1.0, "cspread": 1.0, "wireload": 1.0}
SWITCH_OHMS = {True: 1e3, False: 1e8}        # closed and open, about the tt operating point's
VTOI_POLE_HZ = 360e6                          # about the tt bench's
SWITCHING = Switching(reset=60e-12, pfd_delay=46e-12, pfd_skew=0.0, up_delay=7e-12, up_edge=1.8e-12,
                      down_delay=3.4e-12, down_edge=5e-12)


def oscillator():
    """Eight bands 13% apart, each 0.9 of its centre per volt about 0.30 V with a little bow."""
    rows = [1.62e9 * 1.13 ** band * (1 + 0.9 * (VTUNES - 0.3) - 0.3 * (VTUNES - 0.3) ** 2) for band in range(8)]
    return Oscillator(VTUNES, rows)


def pumps(mismatch=0.01):
    return {trim: PumpCurves(VCTRLS, np.full(len(VCTRLS), 1.11e-6 * (10 + trim)),
                             np.full(len(VCTRLS), 1.11e-6 * (10 + trim) * (1 + mismatch)))
            for trim in range(16)}


def filter_elements(code=2, params=TT):
    """The case netlist's filter at a ctrim code, every switch at SWITCH_OHMS."""
    elements = read_filter(FILTER_NETLIST.read_text(), params, code)
    return elements.with_switches({part.switch: SWITCH_OHMS for part in elements.slices})


def loop_filter(code=2, params=TT, pole_hz=VTOI_POLE_HZ):
    """The model's filter from the case netlist's plain element values."""
    values = filter_elements(code, params).model_values()
    return LoopFilter(values["c1"], values["r2"], values["c2"], values["r3"], values["c3"],
                      tuple(Slice(*part) for part in values["slices"]), pole_hz)


def blocks(mismatch=0.01):
    """The case filter stands for its own AC run, so every code in use matches it."""
    rc_cycles = 65.5
    codes = ctrims_in_use(rc_cycles)
    return Blocks("tt", 1.0, 1.0, oscillator(), pumps(mismatch), SWITCHING, rc_cycles,
                  {"lo": 0.2, "mid": 0.3, "hi": 0.4},
                  filters={code: loop_filter(code, pole_hz=None) for code in range(8)},
                  vtoi_pole_hz=VTOI_POLE_HZ, filter_match_pct={code: 0.0 for code in codes}, ctrims=codes)
