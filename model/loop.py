import math
from dataclasses import dataclass, field

import numpy as np

from model.loop_filter import VCTRL, VTUNE, LoopFilter
from model.mash import Mash111
from model.oscillator import Band
from model.phase import phase_errors
from model.pump import PumpCurves, Switching
from model.statespace import LinearSystem

FREF = 250e6
TREF = 1 / FREF
SUBSTEPS = 32                     # vtune samples a reference cycle


class ExactDivider:
    """Noiseless fractional division: every cycle divides by exactly N."""

    def __init__(self, ratio):
        self.ratio = float(ratio)

    def next_modulus(self):
        return self.ratio


class MashDivider:
    """Integer moduli p from the bit-exact MASH 1-1-1; a new word keeps the modulator's state and reaches p
    through its pipeline, as in the RTL."""

    def __init__(self, n_int, frac, modulator=None, first_moduli=()):
        self.n_int, self.frac = n_int, frac
        self.modulator = modulator or Mash111()
        self.queued = list(first_moduli)

    def retuned(self, n_int, frac):
        return MashDivider(n_int, frac, self.modulator)

    def next_modulus(self):
        if self.queued:
            return self.queued.pop(0)
        return self.modulator.step(self.frac, self.n_int)


@dataclass
class Record:
    cycle_start: list = field(default_factory=list)      # nominal reference times k Tref
    ring_phase: list = field(default_factory=list)       # ring cycles at each of those times
    vtune: list = field(default_factory=list)            # SUBSTEPS samples a cycle
    vctrl: list = field(default_factory=list)
    ref_edges: list = field(default_factory=list)
    div_edges: list = field(default_factory=list)


class Loop:
    """The loop in the time domain, advanced one reference cycle a step.

    Between events the filter and the V-to-I are linear with a piecewise-linear pump current, so their
    state is advanced exactly; the ring phase integrates the table's frequency at the V-to-I's output.
    The V-to-I is a single pole at vtoi_pole_hz, the pole that the V-to-I bench measures at the corner
    (by default the one that the filter from Blocks carries).
    """

    def __init__(self, band: Band, pump: PumpCurves, switching: Switching, loop_filter: LoopFilter,
                 divider, vtune, vtoi_pole_hz=None, divider_lag_s=0.0):
        if vtoi_pole_hz is None:
            vtoi_pole_hz = loop_filter.vtoi_pole_hz
        if vtoi_pole_hz is None or not math.isfinite(vtoi_pole_hz) or vtoi_pole_hz <= 0:
            raise ValueError(f"the V-to-I pole must be positive, got {vtoi_pole_hz!r}")
        self.band, self.pump, self.switching, self.divider = band, pump, switching, divider
        a_filter, b_filter = loop_filter.matrices()
        # the V-to-I's output is the last state, after the filter's
        self.vtoi = len(a_filter)
        pole = 2 * math.pi * vtoi_pole_hz
        a = np.zeros((self.vtoi + 1, self.vtoi + 1))
        a[:self.vtoi, :self.vtoi] = a_filter
        a[self.vtoi, VTUNE], a[self.vtoi, self.vtoi] = pole, -pole
        self.system = LinearSystem(a, np.append(b_filter, 0.0))
        self.state = np.full(self.vtoi + 1, float(vtune))

        # the divider's edge falls divider_lag_s after the reference edge at t = 0
        self.cycle = 0
        frequency = band.frequency(vtune)
        self.t = -TREF / 2
        self.phase = 0.0
        self.next_edge = frequency * (TREF / 2 + divider_lag_s)
        self.ref_advance = 0.0
        self.ref_index = 0

        # PFD flops, their outputs' rise times and the clear of each reset
        self.up_set = self.down_set = False
        self.up_rise = self.down_rise = None
        self.clear_at = None
        self.up_amplitude = self.down_amplitude = 0.0

        # pump current as a base plus linear ramps (start, length, change)
        self.base_current = 0.0
        self.ramps = []
        self.record = Record()

    # PUMP CURRENT

    def _current(self, t):
        current, slope = self.base_current, 0.0
        for start, length, change in self.ramps:
            if t >= start + length:
                current += change
            elif t >= start:
                current += change * (t - start) / length
                slope += change / length
        return current, slope

    def _breakpoint_after(self, t):
        times = [edge for start, length, _ in self.ramps for edge in (start, start + length) if edge > t]
        return min(times) if times else math.inf

    def _retire_ramps(self, t):
        finished = [ramp for ramp in self.ramps if ramp[0] + ramp[1] <= t]
        for ramp in finished:
            self.base_current += ramp[2]
            self.ramps.remove(ramp)

    def _ramp(self, half_time, length, change):
        length = max(length, 1e-15)
        self.ramps.append((half_time - length / 2, length, change))

    # PHASE FREQUENCY DETECTOR

    def _reference_edge(self, t):
        self.record.ref_edges.append(t)
        if self.up_set:
            return
        self.up_set = True
        self.up_rise = t + self.switching.pfd_delay
        up, _ = self.pump.currents(self.state[VCTRL])
        self.up_amplitude = up
        self._ramp(self.up_rise + self.switching.up_delay, self.switching.up_ramp, up)
        self._arm_reset()

    def _divider_edge(self, t):
        self.record.div_edges.append(t)
        if self.down_set:
            return
        self.down_set = True
        self.down_rise = t + self.switching.pfd_delay - self.switching.pfd_skew
        _, down = self.pump.currents(self.state[VCTRL])
        self.down_amplitude = down
        self._ramp(self.down_rise + self.switching.down_delay, self.switching.down_ramp, -down)
        self._arm_reset()

    def _arm_reset(self):
        if not (self.up_set and self.down_set):
            return
        fall = max(self.up_rise, self.down_rise) + self.switching.reset
        self._ramp(fall + self.switching.up_delay, self.switching.up_ramp, -self.up_amplitude)
        self._ramp(fall + self.switching.down_delay, self.switching.down_ramp, self.down_amplitude)
        # an edge that arrives before the flops clear is lost, as in the NAND reset
        self.clear_at = fall

    def _clear(self):
        self.up_set = self.down_set = False
        self.clear_at = None

    # INTEGRATION

    def _advance_to(self, t_stop):
        while self.t < t_stop:
            events = [t_stop, self._breakpoint_after(self.t)]
            if self.clear_at is not None:
                events.append(self.clear_at)
            t_next = min(events)
            current, slope = self._current(self.t)
            interval = t_next - self.t
            state = self.system.advance(self.state, interval, current, slope)
            f_start = self.band.frequency(self.state[self.vtoi])
            f_end = self.band.frequency(state[self.vtoi])
            gained = 0.5 * (f_start + f_end) * interval
            if self.phase + gained >= self.next_edge:
                needed = self.next_edge - self.phase
                curvature = (f_end - f_start) / (2 * interval)
                root = f_start * f_start + 4 * curvature * needed
                crossing = 2 * needed / (f_start + math.sqrt(max(root, 0.0)))
                crossing = min(max(crossing, 0.0), interval)
                self.state = self.system.advance(self.state, crossing, current, slope)
                self.t += crossing
                self.phase = self.next_edge
                self.next_edge += self.divider.next_modulus()
                self._divider_edge(self.t)
                self._retire_ramps(self.t)
                continue
            self.state, self.t, self.phase = state, t_next, self.phase + gained
            if self.clear_at is not None and self.t >= self.clear_at:
                self._clear()
            self._retire_ramps(self.t)

    def advance_reference(self, seconds):
        """Reference edges not yet reached arrive this much earlier (a negative value delays them)."""
        if abs(seconds) >= TREF / 2:
            raise ValueError(f"a reference step of {seconds * 1e12:.0f} ps is not within half a cycle")
        self.ref_advance = float(seconds)

    def step(self):
        """One reference cycle from its nominal start, with the reference edges that fall in it."""
        start = self.cycle * TREF
        samples_vtune, samples_vctrl = [], []
        for k in range(SUBSTEPS + 1):
            when = start + k * TREF / SUBSTEPS
            while self.ref_index * TREF - self.ref_advance <= when:
                edge = self.ref_index * TREF - self.ref_advance
                self._advance_to(edge)
                self._reference_edge(edge)
                self.ref_index += 1
            self._advance_to(when)
            if k == 0:
                self.record.cycle_start.append(start)
                self.record.ring_phase.append(self.phase)
            else:
                samples_vtune.append(self.state[VTUNE])
                samples_vctrl.append(self.state[VCTRL])
        self.record.vtune.append(samples_vtune)
        self.record.vctrl.append(samples_vctrl)
        self.cycle += 1

    def run(self, cycles):
        for _ in range(cycles):
            self.step()
        return self

    def phase_errors(self):
        """Divider edge less its reference edge, and the reference edge's time, for every paired cycle."""
        when, error, _ = phase_errors(self.record.ref_edges, self.record.div_edges, TREF)
        return when, error
