from dataclasses import dataclass

import numpy as np

VCTRL, Z, VTUNE = range(3)        # the filter's nodes, and its first three states


@dataclass(frozen=True)
class Slice:
    """A trim capacitor from one of the filter's nodes to ground through its switch chain's resistance."""

    node: int                     # VCTRL, Z or VTUNE
    c: float
    r: float                      # the switch chain's resistance at its operating point, closed or open


@dataclass(frozen=True)
class LoopFilter:
    """Third-order passive filter with its trim slices, as the corner's netlist gives it.

    C1 on vctrl, C2 on z behind R2 and C3 on vtune behind R3 are the fixed capacitors to ground; each slice
    hangs a capacitor on one of those nodes through its switch chain. States: vctrl, z, vtune, then each slice's
    capacitor; input: the pump current into vctrl. vtoi_pole_hz is the pole of the V-to-I that vtune drives,
    as its bench measures it at the corner; the loop's gain and time-domain model take it from here unless
    they are given it.
    """

    c1: float
    r2: float
    c2: float
    r3: float
    c3: float
    slices: tuple = ()
    vtoi_pole_hz: float = None

    def __post_init__(self):
        values = [self.c1, self.r2, self.c2, self.r3, self.c3] + [v for s in self.slices for v in (s.c, s.r)]
        if not all(np.isfinite(value) and value > 0 for value in values):
            raise ValueError("every element of the loop filter must be positive")
        if self.vtoi_pole_hz is not None and not (np.isfinite(self.vtoi_pole_hz) and self.vtoi_pole_hz > 0):
            raise ValueError(f"the V-to-I pole must be positive, got {self.vtoi_pole_hz!r}")
        if any(s.node not in (VCTRL, Z, VTUNE) for s in self.slices):
            raise ValueError("a slice hangs on vctrl, z or vtune")

    def node_capacitance(self, node):
        """The node's fixed capacitance to ground."""
        return (self.c1, self.c2, self.c3)[node]

    def matrices(self):
        g2, g3 = 1 / self.r2, 1 / self.r3
        size = 3 + len(self.slices)
        a = np.zeros((size, size))
        a[VCTRL, VCTRL], a[VCTRL, Z], a[VCTRL, VTUNE] = -(g2 + g3) / self.c1, g2 / self.c1, g3 / self.c1
        a[Z, VCTRL], a[Z, Z] = g2 / self.c2, -g2 / self.c2
        a[VTUNE, VCTRL], a[VTUNE, VTUNE] = g3 / self.c3, -g3 / self.c3
        for k, part in enumerate(self.slices, start=3):
            # current (v_node - v_slice) / r leaves the node and charges the slice
            c_node = self.node_capacitance(part.node)
            a[part.node, part.node] -= 1 / (part.r * c_node)
            a[part.node, k] += 1 / (part.r * c_node)
            a[k, part.node], a[k, k] = 1 / (part.r * part.c), -1 / (part.r * part.c)
        b = np.zeros(size)
        b[VCTRL] = 1 / self.c1
        return a, b

    def admittance(self, node, s):
        """The node's admittance to ground: its fixed capacitor and every slice on it."""
        y = s * self.node_capacitance(node)
        for part in self.slices:
            if part.node == node:
                y = y + s * part.c / (1 + s * part.r * part.c)
        return y

    def impedance(self, frequency_hz):
        """vtune per ampere of pump current."""
        s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
        z_series = self.r2 + 1 / self.admittance(Z, s)
        z_out = self.r3 + 1 / self.admittance(VTUNE, s)
        y_total = self.admittance(VCTRL, s) + 1 / z_series + 1 / z_out
        return (1 / y_total) * (1 / self.admittance(VTUNE, s)) / z_out
