import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
BAND = (10e3, 100e6)              # integration band of the jitter row
POINTS_PER_DECADE = 200


class NoiseError(ValueError):
    pass


# SPECTRA

@dataclass
class Spectrum:
    """A one-sided density in unit^2/Hz at rising frequencies, interpolated in log-log."""

    frequency: np.ndarray
    density: np.ndarray

    def __post_init__(self):
        frequency = np.asarray(self.frequency, dtype=float)
        density = np.asarray(self.density, dtype=float)
        if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
            raise NoiseError("a spectrum needs at least two frequencies, each with one density")
        if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
            raise NoiseError("a spectrum holds a value that is not a number")
        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise NoiseError("a spectrum's frequencies must be positive and rise")
        if np.any(density < 0):
            raise NoiseError("a noise density cannot be negative")
        self.frequency, self.density = frequency, density

    def __call__(self, f):
        f = np.asarray(f, dtype=float)
        low, high = self.frequency[0], self.frequency[-1]
        if np.any(f < low * (1 - 1e-9)) or np.any(f > high * (1 + 1e-9)):
            raise NoiseError(f"the spectrum covers {low:.3g} to {high:.3g} Hz, not {f.min():.3g} to {f.max():.3g} Hz")
        floor = np.log(np.maximum(self.density, 1e-300))
        return np.exp(np.interp(np.log(f), np.log(self.frequency), floor))

    @classmethod
    def flat(cls, density, band=(1.0, 1e12)):
        return cls(np.array(band, dtype=float), np.array([density, density], dtype=float))


def frequency_grid(band=BAND, points_per_decade=POINTS_PER_DECADE):
    low, high = check_band(band)
    count = max(int(math.ceil(points_per_decade * math.log10(high / low))) + 1, 2)
    return np.logspace(math.log10(low), math.log10(high), count)


def check_band(band):
    try:
        low, high = (float(edge) for edge in band)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"an integration band is two frequencies, not {band!r}") from error
    if not (0 < low < high and math.isfinite(high)):
        raise NoiseError(f"the integration band {low:g} to {high:g} Hz is empty or not positive")
    return low, high


# TRANSFER FUNCTIONS TO THE OUTPUT PHASE

def closed_loop(open_loop, f):
    """Reference-side gain T = L/(1+L) and oscillator-side gain E = 1/(1+L) at f."""
    gain = np.asarray(open_loop(np.asarray(f, dtype=float)), dtype=complex)
    if gain.shape != np.shape(f) or not np.all(np.isfinite(gain)):
        raise NoiseError("the open-loop gain must give one finite complex value at each frequency")
    return gain / (1 + gain), 1 / (1 + gain)


# SOURCES

@dataclass
class Source:
    """A noise source of the loop, as the output phase density (rad^2/Hz) it would give with the loop open.

    side is "reference" for sources at the phase detector's input (pump, divider), multiplied by N and
    shaped by L/(1+L), or "oscillator" for sources at the ring (ring devices, filter, regulator, bias),
    shaped by 1/(1+L).
    """

    name: str
    side: str
    phase: object                 # callable f -> rad^2/Hz, one-sided, referred to the output

    def __post_init__(self):
        if self.side not in ("reference", "oscillator"):
            raise NoiseError(f"{self.name}: side must be reference or oscillator, not {self.side!r}")


def pump_source(current, icp, n, duty=1.0, name="pump"):
    """Pump output current noise (A^2/Hz) while both sources conduct for a share duty of each cycle."""
    if not 0 < duty <= 1:
        raise NoiseError(f"{name}: the pump's duty must lie in (0, 1], not {duty}")
    if icp <= 0:
        raise NoiseError(f"{name}: Icp must be positive")
    return Source(name, "reference", lambda f: duty * current(f) * (2 * math.pi * n / icp) ** 2)


def mash_source(fref, order=3, name="mash"):
    """Quantisation of a MASH of the given order at the divider, in rad^2/Hz of the output.

    The modulator's error (variance 1/12 a sample) leaves the divider as (1 - z^-1)^(order-1) times
    2 pi of output phase, since the divider sums the modulus.
    """
    def phase(f):
        shaping = (2 * np.sin(np.pi * np.asarray(f, dtype=float) / fref)) ** (2 * (order - 1))
        return 2 * (2 * math.pi) ** 2 / (12 * fref) * shaping
    return Source(name, "reference", phase)


def voltage_source(voltage, kvco, name):
    """A voltage noise (V^2/Hz) at a node that tunes the ring by kvco Hz/V."""
    return Source(name, "oscillator", lambda f: voltage(f) * (kvco / np.asarray(f, dtype=float)) ** 2)


def frequency_source(frequency_noise, name):
    """A frequency noise of the ring (Hz^2/Hz)."""
    return Source(name, "oscillator", lambda f: frequency_noise(f) / np.asarray(f, dtype=float) ** 2)


def phase_source(phase, name):
    """The free-running ring's own phase noise (rad^2/Hz, one-sided)."""
    return Source(name, "oscillator", phase)


# RING PHASE NOISE FROM THE IMPULSE SENSITIVITY FUNCTION

@dataclass
class RingNoise:
    """Phase sensitivity s(x) = dphi/dq (rad/C) over the cycle, and device noise across the cycle.

    white(x) in A^2/Hz and flicker(x) in A^2 (the density is flicker(x)/f) at cycle phases x in [0, 1),
    for one ring node. The ring has `nodes` equal nodes with independent devices.
    """

    phases: np.ndarray
    sensitivity: np.ndarray
    noise_phases: np.ndarray
    white: np.ndarray
    flicker: np.ndarray
    nodes: int = 8
    q_max: float = float("nan")   # node capacitance times swing, only for quoting Gamma

    def __post_init__(self):
        for name in ("phases", "sensitivity", "noise_phases", "white", "flicker"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.ndim != 1 or value.size < 4 or not np.all(np.isfinite(value)):
                raise NoiseError(f"ring noise: {name} needs at least four finite values")
            setattr(self, name, value)
        if self.phases.shape != self.sensitivity.shape:
            raise NoiseError("ring noise: one sensitivity a kick phase")
        if not (self.noise_phases.shape == self.white.shape == self.flicker.shape):
            raise NoiseError("ring noise: one white and one flicker density a bias point")
        for name in ("phases", "noise_phases"):
            value = getattr(self, name)
            if np.any(value < 0) or np.any(value >= 1) or np.any(np.diff(value) <= 0):
                raise NoiseError(f"ring noise: {name} must rise within one cycle [0, 1)")
        if np.any(self.white < 0) or np.any(self.flicker < 0):
            raise NoiseError("ring noise: a negative noise density")

    def _on_grid(self, values, phases, grid):
        return np.interp(grid, phases, values, period=1.0)

    def effective(self, points=720):
        """Mean of s^2 S_white and the square of the mean of s sqrt(S_flicker) over the cycle."""
        grid = np.arange(points) / points
        s = self._on_grid(self.sensitivity, self.phases, grid)
        white = self._on_grid(self.white, self.noise_phases, grid)
        flicker = self._on_grid(self.flicker, self.noise_phases, grid)
        return float(np.mean(s ** 2 * white)), float(np.mean(s * np.sqrt(flicker)) ** 2)

    def phase(self, f):
        """S_phi(f) = nodes (mean(s^2 S_w) + mean(s sqrt(K_f))^2 / f) / (2 pi f)^2."""
        white, flicker = self.effective()
        f = np.asarray(f, dtype=float)
        return self.nodes * (white + flicker / f) / (2 * np.pi * f) ** 2

    def gamma(self):
        """Gamma_rms and Gamma_dc of the node, with Gamma = s q_max."""
        grid = np.arange(720) / 720
        gamma = self._on_grid(self.sensitivity, self.phases, grid) * self.q_max
        return float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma))


def split_flicker(frequency, density, band=(1e3, 1e9)):
    """White level (A^2/Hz) and flicker coefficient (A^2) of a device noise spectrum, S = W + K/f.

    Fitted over band in relative error, so the decades of low density weigh as much as the flicker end.
    """
    Spectrum(frequency, density)
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1]) & (density > 0)
    if inside.sum() < 4:
        raise NoiseError(f"the spectrum has fewer than four points from {band[0]:g} to {band[1]:g} Hz")
    f, s = frequency[inside], density[inside]
    basis = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(s), rcond=None)
    if white < 0 or flicker < 0:
        # one term alone then carries the spectrum
        only_white = float(np.exp(np.mean(np.log(s))))
        only_flicker = float(np.exp(np.mean(np.log(s * f))))
        misfit_white = np.sum(np.log(s / only_white) ** 2)
        misfit_flicker = np.sum(np.log(s * f / only_flicker) ** 2)
        white, flicker = (only_white, 0.0) if misfit_white <= misfit_flicker else (0.0, only_flicker)
    return float(white), float(flicker)


# INTEGRATION

def integrate(f, density):
    """Trapezoidal integral of a density sampled on a log grid."""
    return float(np.trapezoid(density, f)) if hasattr(np, "trapezoid") else float(np.trapz(density, f))


def jitter_seconds(phase_variance, f_out):
    return math.sqrt(phase_variance) / (2 * math.pi * f_out)


@dataclass
class Budget:
    f: np.ndarray
    output: dict                  # source name -> closed-loop output phase density, rad^2/Hz
    jitter_s: dict                # source name -> rms jitter over the band
    total_s: float


def budget(sources, open_loop, f_out, band=BAND, points_per_decade=POINTS_PER_DECADE):
    """Each source through its own transfer function, integrated over band and summed in power."""
    if f_out <= 0:
        raise NoiseError("the output frequency must be positive")
    if not sources:
        raise NoiseError("no noise source was given")
    names = [source.name for source in sources]
    if len(set(names)) != len(names):
        raise NoiseError(f"two sources share a name: {names}")
    f = frequency_grid(band, points_per_decade)
    reference, oscillator = closed_loop(open_loop, f)
    output, jitter = {}, {}
    for source in sources:
        open_density = np.asarray(source.phase(f), dtype=float)
        if open_density.shape != f.shape or not np.all(np.isfinite(open_density)) or np.any(open_density < 0):
            raise NoiseError(f"{source.name}: the source gives no finite, non-negative density on the band")
        shaping = np.abs(reference if source.side == "reference" else oscillator) ** 2
        output[source.name] = open_density * shaping
        jitter[source.name] = jitter_seconds(integrate(f, output[source.name]), f_out)
    total = math.sqrt(sum(value ** 2 for value in jitter.values()))
    return Budget(f, output, jitter, total)


def ssb_dbc(phase_density):
    """L(f) in dBc/Hz of a one-sided phase density."""
    return 10 * np.log10(np.asarray(phase_density, dtype=float) / 2)


# REFERENCE LOOP FOR DESIGN RUNS

def charge_pump_loop(icp=20e-6, c1=0.5e-12, r2=7e3, c2=20e-12, r3=10e3, c3=0.2e-12, kvco=2.9e9, n=13.2,
                     vtoi_pole=100e6, fref=250e6):
    """Open-loop gain of a third-order type-II charge-pump loop with a half-cycle sampling delay.

    Used where the phase-domain model's own gain is not at hand; kvco in Hz/V.
    """
    def gain(f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        admittance = s * c1 + 1 / (r2 + 1 / (s * c2)) + 1 / (r3 + 1 / (s * c3))
        impedance = 1 / admittance / (1 + s * r3 * c3)
        delay = np.exp(-s / (2 * fref))
        return icp / (2 * np.pi) * impedance * 2 * np.pi * kvco / (n * s) / (1 + s / (2 * np.pi * vtoi_pole)) * delay
    return gain
