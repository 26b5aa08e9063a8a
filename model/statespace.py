import numpy as np

# Pade (6, 6) coefficients of the matrix exponential
PADE = [1.0, 0.5, 5 / 44, 1 / 66, 1 / 792, 1 / 15840, 1 / 665280]


def expm(matrix):
    """Matrix exponential by scaling and squaring of a (6, 6) Pade approximant."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.linalg.norm(matrix, np.inf)
    squarings = max(0, int(np.ceil(np.log2(norm / 0.5)))) if norm > 0.5 else 0
    scaled = matrix / 2.0 ** squarings
    identity = np.eye(len(matrix))
    power = identity
    even = PADE[0] * identity
    odd = np.zeros_like(matrix)
    for k in range(1, len(PADE)):
        power = power @ scaled
        if k % 2:
            odd = odd + PADE[k] * power
        else:
            even = even + PADE[k] * power
    result = np.linalg.solve(even - odd, even + odd)
    for _ in range(squarings):
        result = result @ result
    return result


class LinearSystem:
    """x' = A x + B u with u piecewise linear in time, advanced exactly over any interval.

    The input and its slope are carried as two extra states of an augmented matrix, so one exponential
    covers the free response and the ramp. u is scaled by input_unit inside to keep the augmented matrix
    well balanced (amperes against farads give entries near 1e12).
    """

    def __init__(self, a, b, input_unit=1e-6):
        a = np.asarray(a, dtype=float)
        b = np.asarray(b, dtype=float).reshape(-1)
        self.size = len(a)
        self.a, self.b = a, b
        self.unit = input_unit
        self._cache = {}

    def _propagator(self, interval):
        key = round(interval * 1e18)           # attoseconds
        found = self._cache.get(key)
        if found is None:
            n = self.size
            augmented = np.zeros((n + 2, n + 2))
            augmented[:n, :n] = self.a * interval
            augmented[:n, n] = self.b * self.unit * interval
            augmented[n, n + 1] = interval
            full = expm(augmented)
            found = (full[:n, :n].copy(), full[:n, n].copy(), full[:n, n + 1].copy())
            if len(self._cache) > 20000:
                self._cache.clear()
            self._cache[key] = found
        return found

    def advance(self, state, interval, current, slope=0.0):
        """State after interval seconds, with input current + slope * (t - t0), in amperes and amperes per second."""
        if interval < 0:
            raise ValueError(f"cannot advance by a negative interval {interval!r}")
        if interval == 0:
            return np.array(state, dtype=float)
        free, by_current, by_slope = self._propagator(interval)
        return free @ state + by_current * (current / self.unit) + by_slope * (slope / self.unit)

    def response(self, output, frequency_hz):
        """Transfer function output^T (sI - A)^-1 B at s = j 2 pi f, vectorised over frequency."""
        output = np.asarray(output, dtype=float)
        frequencies = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
        values = np.empty(len(frequencies), dtype=complex)
        identity = np.eye(self.size)
        for k, f in enumerate(frequencies):
            values[k] = output @ np.linalg.solve(2j * np.pi * f * identity - self.a, self.b)
        return values if np.ndim(frequency_hz) else values[0]
