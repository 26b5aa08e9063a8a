import numpy as np

from model.blocks import Blocks
from model.oscillator import Oscillator
from model.pump import PumpCurves, Switching

VTUNES = np.round(np.arange(0.10, 0.501, 0.05), 2)
VCTRLS = np.round(np.arange(0.0, 0.701, 0.05), 2)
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


def blocks(mismatch=0.01):
    return Blocks("tt", 1.0, 1.0, oscillator(), pumps(mismatch), SWITCHING, 65.5,
                  {"lo": 0.2, "mid": 0.3, "hi": 0.4})
