import bisect
from dataclasses import dataclass

import numpy as np


def pchip_slopes(x, y):
    """Node slopes of the monotone piecewise-cubic interpolant (Fritsch and Carlson)."""
    h = np.diff(x)
    delta = np.diff(y) / h
    slopes = np.zeros_like(y)
    for k in range(1, len(x) - 1):
        if delta[k - 1] * delta[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            slopes[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    slopes[0] = _end_slope(h[0], h[1], delta[0], delta[1])
    slopes[-1] = _end_slope(h[-1], h[-2], delta[-1], delta[-2])
    return slopes


def _end_slope(h0, h1, d0, d1):
    slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
    if np.sign(slope) != np.sign(d0):
        return 0.0
    if np.sign(d0) != np.sign(d1) and abs(slope) > abs(3 * d0):
        return 3 * d0
    return slope


@dataclass
class Band:
    """One band's frequency against vtune, interpolated through every table point and never fitted."""

    vtune: np.ndarray
    frequency_hz: np.ndarray

    def __post_init__(self):
        self.vtune = np.asarray(self.vtune, dtype=float)
        self.frequency_hz = np.asarray(self.frequency_hz, dtype=float)
        if len(self.vtune) < 3 or len(self.vtune) != len(self.frequency_hz):
            raise ValueError("a band needs at least three points of vtune and frequency")
        if not np.all(np.diff(self.vtune) > 0) or not np.all(np.diff(self.frequency_hz) > 0):
            raise ValueError("a band's frequency must rise with vtune")
        self.slopes = pchip_slopes(self.vtune, self.frequency_hz)
        self._nodes = list(self.vtune)

    def _segment(self, v):
        k = bisect.bisect_right(self._nodes, v) - 1
        return min(max(k, 0), len(self.vtune) - 2)

    def frequency(self, v):
        """Hz at vtune v; beyond the table the end segments' cubic is continued linearly."""
        if v < self.vtune[0]:
            return self.frequency_hz[0] + self.slopes[0] * (v - self.vtune[0])
        if v > self.vtune[-1]:
            return self.frequency_hz[-1] + self.slopes[-1] * (v - self.vtune[-1])
        k = self._segment(v)
        h = self.vtune[k + 1] - self.vtune[k]
        t = (v - self.vtune[k]) / h
        f0, f1 = self.frequency_hz[k], self.frequency_hz[k + 1]
        m0, m1 = self.slopes[k] * h, self.slopes[k + 1] * h
        return ((2 * t ** 3 - 3 * t ** 2 + 1) * f0 + (t ** 3 - 2 * t ** 2 + t) * m0
                + (-2 * t ** 3 + 3 * t ** 2) * f1 + (t ** 3 - t ** 2) * m1)

    def gain(self, v):
        """Local Kvco, Hz per volt, at vtune v."""
        if v <= self.vtune[0]:
            return float(self.slopes[0])
        if v >= self.vtune[-1]:
            return float(self.slopes[-1])
        k = self._segment(v)
        h = self.vtune[k + 1] - self.vtune[k]
        t = (v - self.vtune[k]) / h
        f0, f1 = self.frequency_hz[k], self.frequency_hz[k + 1]
        m0, m1 = self.slopes[k] * h, self.slopes[k + 1] * h
        return ((6 * t ** 2 - 6 * t) * f0 + (3 * t ** 2 - 4 * t + 1) * m0
                + (-6 * t ** 2 + 6 * t) * f1 + (3 * t ** 2 - 2 * t) * m1) / h

    def vtune_for(self, frequency_hz):
        """vtune at which the band runs at frequency_hz, inside the table or a ValueError."""
        if not self.frequency_hz[0] <= frequency_hz <= self.frequency_hz[-1]:
            raise ValueError(f"{frequency_hz / 1e9:.4f} GHz is outside the band's table "
                             f"({self.frequency_hz[0] / 1e9:.4f} to {self.frequency_hz[-1] / 1e9:.4f} GHz)")
        low, high = self.vtune[0], self.vtune[-1]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(middle) < frequency_hz:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


@dataclass
class Oscillator:
    """The ring's table: frequency against vtune in every band at one corner."""

    vtune: np.ndarray
    frequency_hz: np.ndarray          # bands by points

    def __post_init__(self):
        self.vtune = np.asarray(self.vtune, dtype=float)
        self.frequency_hz = np.atleast_2d(np.asarray(self.frequency_hz, dtype=float))
        self.bands = [Band(self.vtune, row) for row in self.frequency_hz]

    def band(self, index):
        if not 0 <= index < len(self.bands):
            raise ValueError(f"no band {index} in a table of {len(self.bands)}")
        return self.bands[index]
