from dataclasses import dataclass

import numpy as np


@dataclass
class PumpCurves:
    """I_up and I_dn against vctrl at one trim code (and one mismatch seed), in amperes."""

    vctrl: np.ndarray
    up: np.ndarray
    down: np.ndarray

    def __post_init__(self):
        self.vctrl = np.asarray(self.vctrl, dtype=float)
        self.up = np.asarray(self.up, dtype=float)
        self.down = np.asarray(self.down, dtype=float)
        if not (len(self.vctrl) == len(self.up) == len(self.down)) or len(self.vctrl) < 2:
            raise ValueError("pump curves need equal numbers of vctrl, I_up and I_dn points")
        if not np.all(np.diff(self.vctrl) > 0):
            raise ValueError("pump curves need rising vctrl")
        if not (np.all(np.isfinite(self.up)) and np.all(np.isfinite(self.down))):
            raise ValueError("pump curves hold a value that is not a number")

    def currents(self, v):
        """I_up and I_dn at vctrl v, interpolated linearly and held at the table's ends."""
        return float(np.interp(v, self.vctrl, self.up)), float(np.interp(v, self.vctrl, self.down))

    def icp(self, v):
        up, down = self.currents(v)
        return 0.5 * (up + down)


@dataclass(frozen=True)
class Switching:
    """Timing of the PFD and the pump's current edges, in seconds."""

    reset: float                      # both PFD outputs high, at zero phase error
    pfd_delay: float                  # reference edge to up
    pfd_skew: float                   # up delay less dn delay
    up_delay: float                   # up at half swing to UP current at half
    up_edge: float                    # UP current 10 to 90 %
    down_delay: float
    down_edge: float

    def __post_init__(self):
        for name in ("reset", "pfd_delay", "up_delay", "up_edge", "down_delay", "down_edge"):
            value = getattr(self, name)
            if not np.isfinite(value) or value < 0 or value > 1e-9:
                raise ValueError(f"switching time {name} = {value!r} s is not a delay of a few ps")
        if not np.isfinite(self.pfd_skew) or abs(self.pfd_skew) > 1e-10:
            raise ValueError(f"PFD skew {self.pfd_skew!r} s is out of range")

    @property
    def up_ramp(self):
        """Whole ramp of the UP current, taken as linear, from its 10 to 90 % time."""
        return self.up_edge / 0.8

    @property
    def down_ramp(self):
        return self.down_edge / 0.8
