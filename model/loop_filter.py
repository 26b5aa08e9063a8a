from dataclasses import dataclass

import numpy as np

C1 = 0.5e-12
R2 = 7e3
C2 = 20e-12
R3 = 10e3
C3 = 0.2e-12


def ctrim_factor(code):
    if not 0 <= code <= 7:
        raise ValueError(f"ctrim code must be 0 to 7, got {code!r}")
    return 0.72 + 0.15 * code


@dataclass(frozen=True)
class LoopFilter:
    """Third-order passive filter; states vctrl (on C1), z (on C2) and vtune (on C3), input the pump current."""

    c1: float
    r2: float
    c2: float
    r3: float
    c3: float

    @classmethod
    def at(cls, rspread=1.0, cspread=1.0, ctrim=2):
        scale = cspread * ctrim_factor(ctrim)
        return cls(C1 * scale, R2 * rspread, C2 * scale, R3 * rspread, C3 * scale)

    def matrices(self):
        g2, g3 = 1 / self.r2, 1 / self.r3
        a = np.array([
            [-(g2 + g3) / self.c1, g2 / self.c1, g3 / self.c1],
            [g2 / self.c2, -g2 / self.c2, 0.0],
            [g3 / self.c3, 0.0, -g3 / self.c3],
        ])
        b = np.array([1 / self.c1, 0.0, 0.0])
        return a, b

    def impedance(self, frequency_hz):
        """vtune per ampere of pump current."""
        s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
        z_series = self.r2 + 1 / (s * self.c2)
        z_out = self.r3 + 1 / (s * self.c3)
        y_total = s * self.c1 + 1 / z_series + 1 / z_out
        return (1 / y_total) * (1 / (s * self.c3)) / z_out
