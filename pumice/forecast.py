import math
import tomllib
from dataclasses import dataclass

from model import calibration as cal
from model import noise, tables
from model.linear import LoopGain
from model.loop_filter import LoopFilter
from model.startup import COUNT_PHASES, table_counts
from pumice.filter_bench import read_filter
from pumice.noise_bench import CHANNEL, FREF
from pumice.spice import ROOT

LIMITS = ROOT / "signoff" / "pumice-tile.limits.toml"
FILTER_NETLIST = ROOT / "build" / "netlist" / "loop_filter.spice"
JITTER_CORNER = "ss"              # the jitter row's only corner
CORNERS = ("tt", "ss", "ff")

# The jitter forecast was checked on today's tail at 3ad10be: the noise bench's runs at ss that give the tail
# (noise_gain, the unkicked ISF run and noise_tail, built as jitter_figures builds them) gave a spectrum whose
# tail share here reads 36.98 ps on the model's loop at 8dcc53d (V-to-I pole 170.8 MHz), against 36.98 ps from
# make noise-budget there, and 37.27 ps on today's loop (121.3 MHz) against 37.28 ps in the CI run of 1d2de8c.

# Today's ring on the jitter channel, by corner: tail gain (Hz/A), tail current (A) and ring frequency (Hz)
# in the noise runs (make noise-budget at 8dcc53d)
RING = {"tt": (6.60e12, 0.367e-3, 3.377e9), "ss": (7.44e12, 0.311e-3, 3.387e9), "ff": (10.07e12, 0.267e-3, 3.410e9)}
# Today's jitter at ss by source, ps (make noise-budget at 8dcc53d). The forecast replaces the tail's share
# and keeps the others; the bias block's share also reaches the ring through its tail, so it is kept unless
# the block's spectrum carries the bias block's devices too
SHARES_SS_PS = {"ring": 4.67, "tail": 36.98, "pump": 0.58, "filter": 1.82, "mash": 4.01, "regulator": 0.28,
                "bias": 0.83}
# Supply figure with ripple on the regulator's and the bias block's vdd pin alone, % (make supply-paths at
# 655fba2). At ff the control run read 0.0526%, so those pins lie under the fit's floor there, unresolved
PATHS_PCT = {"regulator": {"tt": 0.0117, "ss": 0.0088}, "bias": {"tt": 0.0049, "ss": 0.0100}}
# The model's loop at ss: the V-to-I's slowest pole of its three steps (model bench in the CI run of 1d2de8c;
# 170.8 MHz, the middle step alone, at 8dcc53d) and the RC trim's filter code (make noise-budget at 8dcc53d)
VTOI_POLE_SS_HZ = 121.3e6
CTRIM_SS = 0


class ForecastError(ValueError):
    pass


def row_limit(name, limits=LIMITS):
    """The max of the limits file's row `name`."""
    rows = {row["name"]: row for row in tomllib.loads(limits.read_text()).get("spec", [])}
    if name not in rows or "max" not in rows[name]:
        raise ForecastError(f"the limits file has no row {name} with a max")
    return rows[name]["max"]


def corner_params(name, limits=LIMITS):
    """The corner's parameters (rspread, cspread, wireload) and vdd from the limits file."""
    corners = {entry["name"]: entry for entry in tomllib.loads(limits.read_text())["corner"]}
    if name not in corners:
        raise ForecastError(f"no corner {name} in {limits}")
    return {"vdd": corners[name]["vdd"], **corners[name]["params"]}


def check_corner(corner):
    if corner not in CORNERS:
        raise ForecastError(f"no corner {corner!r}: the forecast knows {', '.join(CORNERS)}")


# TODAY'S LOOP AT SS

def channel_ratio():
    n_int, frac = CHANNEL
    return n_int + frac / 65536


def today_loop(netlist=None, vtoi_pole_hz=VTOI_POLE_SS_HZ):
    """The model's open-loop gain L(f) of the jitter channel at ss, from the committed ss tables.

    Band and gain trim come from the model's calibration on model/tables/oscillator_ss.csv at the bias
    block's nominal taps (band 5 and code 9, the code of the noise budget); vtune is where that band runs on
    the channel, and Icp and Kvco are the tables' there, as model.figures.loop_gain takes them. The filter is
    the loop_filter cell of `netlist` (text, build/netlist/loop_filter.spice unless given) with the ss
    corner's spreads at code CTRIM_SS, which closes no slice: the open slices' switch chains, whose
    resistance only an AC run gives, are left out, since each is a high resistance in series with its
    capacitor.
    """
    ratio = channel_ratio()
    oscillator = tables.read_oscillator(tables.FOLDER / f"oscillator_{JITTER_CORNER}.csv")
    pumps = tables.read_pump(tables.FOLDER / f"pump_{JITTER_CORNER}.csv")
    measure = table_counts(oscillator, cal.TAP_VOLTS, COUNT_PHASES["typical"])
    word = cal.word(ratio)
    band_code, count_mid = cal.band_search(measure, word)
    trim = cal.gain_trim(word, measure(band_code, "lo"), count_mid, measure(band_code, "hi"))
    band = oscillator.band(band_code)
    vtune = band.vtune_for(word / 65536 * FREF)

    if netlist is None:
        if not FILTER_NETLIST.exists():
            raise ForecastError(f"no netlist {FILTER_NETLIST.relative_to(ROOT)}: run make netlists")
        netlist = FILTER_NETLIST.read_text()
    elements = read_filter(netlist, corner_params(JITTER_CORNER), CTRIM_SS)
    closed = [part.capacitor for part in elements.slices if part.closed]
    if closed:
        raise ForecastError(f"filter code {CTRIM_SS} closes {', '.join(closed)}, whose switch resistance needs an "
                            "AC run; the forecast's filter takes open slices only")
    loop_filter = LoopFilter(elements.c1, elements.r2, elements.c2, elements.r3, elements.c3, (), vtoi_pole_hz)
    return LoopGain(pumps[trim].icp(vtune), loop_filter, band.gain(vtune), word / 65536)


# JITTER

@dataclass
class JitterForecast:
    total_ps: float               # the forecast jitter at ss
    tail_ps: float                # the block's tail share
    kept_ps: dict                 # today's other shares, by source, as kept


def tail_share_ps(tail_spectrum, open_loop, band=noise.BAND):
    """Jitter (ps rms) of a tail-current spectrum (A^2/Hz) on today's ring at ss: the tail gain turns it
    into frequency noise, and the loop shapes it by 1/(1+L) as it does today's tail."""
    if not isinstance(tail_spectrum, noise.Spectrum):
        raise ForecastError(f"the tail's noise must be a model.noise.Spectrum in A^2/Hz, not "
                            f"{type(tail_spectrum).__name__}")
    ktail, _, f_ring = RING[JITTER_CORNER]
    low, high = noise.check_band(band)
    if tail_spectrum.frequency[0] > low * (1 + 1e-9) or tail_spectrum.frequency[-1] < high * (1 - 1e-9):
        raise ForecastError(f"the tail spectrum covers {tail_spectrum.frequency[0]:.3g} to "
                            f"{tail_spectrum.frequency[-1]:.3g} Hz, not the band {low:g} to {high:g} Hz")
    source = noise.frequency_source(lambda f: tail_spectrum(f) * ktail ** 2, "tail")
    return 1e12 * noise.budget([source], open_loop, f_ring, band).jitter_s["tail"]


def jitter_forecast(tail_spectrum, bias_in_spectrum=False, open_loop=None, band=noise.BAND):
    """The jitter at ss (ps rms, 10 kHz to 100 MHz, fractional channel 3.3 GHz) with `tail_spectrum` in place
    of today's tail share, every other source kept at today's share.

    tail_spectrum is the block's tail current noise, a model.noise.Spectrum in A^2/Hz covering the band. The
    bias block's share is kept as today unless bias_in_spectrum says the spectrum already carries the bias
    block's devices, when it is dropped. open_loop is the loop's L(f), today_loop() unless given.
    """
    tail = tail_share_ps(tail_spectrum, today_loop() if open_loop is None else open_loop, band)
    kept = {name: value for name, value in SHARES_SS_PS.items()
            if name != "tail" and not (bias_in_spectrum and name == "bias")}
    total = math.sqrt(tail ** 2 + sum(value ** 2 for value in kept.values()))
    return JitterForecast(total, tail, kept)


# SUPPLY

def ring_sensitivity(corner):
    """Today's ring's d ln f / d ln I_tail at the corner: tail gain times tail current over frequency."""
    check_corner(corner)
    ktail, current, frequency = RING[corner]
    return ktail * current / frequency


def path_pcts(corner):
    """The regulator's and bias block's supply paths (%) at the corner, and a note where they are not its own.

    make supply-paths did not resolve them at ff, so ff takes the worse of tt and ss for each path."""
    check_corner(corner)
    if all(corner in by_corner for by_corner in PATHS_PCT.values()):
        return {path: by_corner[corner] for path, by_corner in PATHS_PCT.items()}, ""
    found = {path: max(by_corner.values()) for path, by_corner in PATHS_PCT.items()}
    worst = ", ".join(f"{path} {max(by_corner, key=by_corner.get)}" for path, by_corner in PATHS_PCT.items())
    return found, (f"; at {corner} make supply-paths at 655fba2 did not resolve them, so each path is the worse "
                   f"of tt and ss ({worst})")


def supply_forecast(ripple_fraction, corner):
    """The supply figure (%, peak frequency deviation for 20 mV at 50 MHz on vdd) at the corner: the tail's
    ripple (peak tone over the tail's DC current, a fraction) through today's ring's d ln f / d ln I_tail,
    plus the regulator's and bias block's paths, added in magnitude since their phases are not known."""
    try:
        ripple = float(ripple_fraction)
    except (TypeError, ValueError):
        raise ForecastError(f"the tail's ripple must be a number, not {ripple_fraction!r}") from None
    if not math.isfinite(ripple) or ripple < 0:
        raise ForecastError(f"the tail's ripple reads {ripple_fraction!r}; it must be finite and not negative")
    if ripple >= 1:
        raise ForecastError(f"the tail's ripple reads {ripple:g} of its current; it is a fraction, not a percentage")
    paths, _ = path_pcts(corner)
    return 100 * ring_sensitivity(corner) * ripple + sum(abs(value) for value in paths.values())


# PRINTED LINES

def forecast_lines(corner, ripple_fraction, tail_spectrum=None, bias_in_spectrum=False, open_loop=None):
    """Plain lines, each named a forecast: the supply figure at the corner and, given the block's tail
    spectrum at ss, the jitter there. No line has the form name = number, so signoff judges none of them."""
    check_corner(corner)
    lines = []
    if tail_spectrum is not None:
        if corner != JITTER_CORNER:
            raise ForecastError(f"the jitter forecast is made at {JITTER_CORNER} on that corner's ring and loop, "
                                f"so it takes the {JITTER_CORNER} spectrum, not {corner}'s")
        jitter = jitter_forecast(tail_spectrum, bias_in_spectrum, open_loop)
        kept = math.sqrt(sum(value ** 2 for value in jitter.kept_ps.values()))
        bias = ("the bias block's left to this block's spectrum" if bias_in_spectrum
                else f"the bias block's {SHARES_SS_PS['bias']:.2f} ps among them")
        lines.append(f"forecast, not a row: jitter at {corner} {jitter.total_ps:.2f} ps against "
                     f"{row_limit('jitter'):g} (stretch {row_limit('jitter_stretch'):g}) with this block's tail "
                     f"noise on today's ring and loop (model): tail share {jitter.tail_ps:.2f} ps in place of the "
                     f"noise budget's {SHARES_SS_PS['tail']:.2f}, the other sources {kept:.2f} ps kept as make "
                     f"noise-budget at 8dcc53d gave them, {bias}")
    paths, note = path_pcts(corner)
    lines.append(f"forecast, not a row: supply figure at {corner} {supply_forecast(ripple_fraction, corner):.4f}% "
                 f"against {row_limit('supply_ripple'):g} with this block's ripple of {100 * ripple_fraction:.4f}% "
                 f"of its current through today's ring (d ln f / d ln I {ring_sensitivity(corner):.3f}, make "
                 f"noise-budget at 8dcc53d), the regulator's and bias block's paths "
                 f"{paths['regulator']:.4f}% and {paths['bias']:.4f}% added in magnitude{note}")
    return lines


def print_forecast(corner, ripple_fraction, tail_spectrum=None, bias_in_spectrum=False):
    """The forecast lines for the block's bench: at each corner its ripple, at ss its tail spectrum as well."""
    for line in forecast_lines(corner, ripple_fraction, tail_spectrum, bias_in_spectrum):
        print(line)
