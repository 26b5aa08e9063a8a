import math
from dataclasses import dataclass

import numpy as np

from model.loop_filter import LoopFilter

FREF = 250e6


@dataclass
class LoopGain:
    """Open-loop gain L(f) of the locked loop, with the half-cycle sampling delay and the V-to-I pole.

    icp is the pump current (A), kvco the local gain (Hz/V) at the locked vtune, ratio the division N and
    vtoi_pole_hz the V-to-I's pole as its bench measures it at the corner (by default the one that the
    filter from Blocks carries).
    Calling it with frequencies in Hz returns complex L; noise budgets take it as the loop's transfer.
    """

    icp: float
    loop_filter: LoopFilter
    kvco: float
    ratio: float
    vtoi_pole_hz: float = None
    fref: float = FREF

    def __post_init__(self):
        if self.vtoi_pole_hz is None:
            self.vtoi_pole_hz = self.loop_filter.vtoi_pole_hz
        if self.vtoi_pole_hz is None:
            raise ValueError("no V-to-I pole: the filter carries none and none was given")
        for name in ("icp", "kvco", "ratio", "vtoi_pole_hz", "fref"):
            value = getattr(self, name)
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be positive, got {value!r}")

    def __call__(self, frequency_hz):
        f = np.asarray(frequency_hz, dtype=float)
        s = 2j * np.pi * f
        detector = self.icp / (2 * np.pi)                          # A per radian
        oscillator = 2 * np.pi * self.kvco / s                     # radians per volt-second
        vtoi = 1 / (1 + s / (2 * np.pi * self.vtoi_pole_hz))
        sampling = np.exp(-s / (2 * self.fref))
        return detector * self.loop_filter.impedance(f) * oscillator * vtoi * sampling / self.ratio

    def bandwidth_hz(self, low=1e4, high=1e9):
        """Unity-gain frequency of |L|, which falls monotonically over this span."""
        if not abs(self(low)) > 1 > abs(self(high)):
            raise ValueError("the loop gain does not cross unity between "
                             f"{low / 1e6:g} and {high / 1e6:g} MHz")
        for _ in range(100):
            middle = math.sqrt(low * high)
            if abs(self(middle)) > 1:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def phase_margin_deg(self):
        """180 degrees plus the phase of L at the unity-gain frequency."""
        return float(np.degrees(np.angle(-self(self.bandwidth_hz()))))

    def closed_loop(self, frequency_hz):
        """Output phase over reference phase, times N."""
        gain = self(frequency_hz)
        return self.ratio * gain / (1 + gain)
