import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import figures as model_figures
from model import noise
from model.mash import LATENCY, mash111
from pumice import blocks as block_benches
from pumice.decks import deck, with_params
from pumice.filter_code import rc_timer, report_filter_code
from pumice.measure import edges
from pumice.oscillator import REFERENCE_NODES, vco_table
from pumice.parallel import run_side_by_side
from pumice.spice import ROOT, Corner, Runner, SimulationError

FREF = 250e6
CHANNEL = (13, 13107)             # N = 13.2, 3.3 GHz
CHANNEL_TOLERANCE = 0.05          # share the ring may sit off the channel before the figures are refused
SETTLED_V = 1e-3
TAIL_DN_V = 10e-3                 # f3 and dn of the tail run against the running ring

# KICKS
KICK_COUNT = 30
KICK_CYCLES = 3                   # ring cycles between kicks; a kick has died out within one
KICK_VOLTS = 5.0
KICK_START = 25e-9                # the preset reference is within 1 mV of its end value by then at ss
KICK_CENTRE = 15e-12              # from the pulse's delay to the middle of its 10 ps flat top
KICK_WINDOW = (-5e-12, 60e-12)    # charge integration window around each pulse
SETTLE_CYCLES = 1.5               # cycles after a kick before its phase shift is read
ISF_STEP = "1.5p"

# BIAS POINTS AND DEVICE NOISE
BIAS_POINTS = 16
RING_NODE = "ph0"
RING_NODES = 8                    # four pseudo-differential stages
PUMP_DRAINS = ("pup", "ndn", "tsum", "tb0", "tb1", "tb2", "tb3", "tb4")
REFERENCE_LOOP_TRIM = 8           # the pump code nearest charge_pump_loop's 20 uA
MASH_CYCLES = 1 << 14

# SENSITIVITY STEPS, as in benches/noise_gain.sp
STEPS = {"vtune": 10e-3, "vreg": 10e-3, "tail": 5e-6}
GAIN_STEP = "5p"                  # 60 steps a cycle at 3.3 GHz; at 6p the tt run stopped on a collapsed step
GAIN_SETTLE = 140e-9              # the oscillator reference takes about 120 ns at ss from the operating point

# OSCILLATOR NODES OF THE TAIL SECTION
TAIL_NODES = {"vdd", "vss", "vtune", "vc_mid", "ibias", "pbias", "vb", "xs", "g", "tail", "da", "f1", "f2", "f3",
              "xt", "zt", "wt", "xm", "zm", "wm", "pt", "dn", "dm", "gc", "ls1", "ls2",
              "vrsf", "tn", "e1", "vrs", "hs", "xr", "hold"}
RING_SIDE = re.compile(r"^(ph\d|phb\d|bp\w+|t\d|xphb?\d|d\d\w*|clkb?|sclb?|g[ab]|k[12]|pp|cnt|run|vreg|ref_clk|band\d)$")
SWITCHED = {"k1", "k2"}           # the reference's switched capacitors

FINFET = re.compile(r"^(N\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+((?:n|p)mos_lvt)\b(.*)$", re.IGNORECASE)


# FROZEN DEVICES

def subcircuit_body(netlist, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?$(.*?)^\.ends\b", netlist,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError(f"the netlist has no subcircuit {name}")
    return match.group(1).splitlines()


def frozen_devices(body, drains, voltages, sensed):
    """The FinFETs of `body` whose drain is in `drains`, every other terminal held at `voltages`.

    The sensed node is held by Vsense, whose current noise appears as the voltage of node sense through
    Hsense. Drains that are neither sensed nor held are left free, so their own devices set them.
    """
    devices = []
    for line in body:
        match = FINFET.match(line.strip())
        if match and match.group(2).lower() in drains:
            devices.append(match)
    if not devices:
        raise SimulationError(f"no device has its drain on {', '.join(drains)}")
    free = set(drains) - {sensed} - set(voltages)
    nodes = set()
    for match in devices:
        nodes.update(node.lower() for node in match.groups()[1:5])
    missing = sorted(nodes - free - set(voltages) - {sensed})
    if missing:
        raise SimulationError(f"no bias voltage for {', '.join(missing)}")
    if sensed not in voltages:
        raise SimulationError(f"no bias voltage for the sensed node {sensed}")
    lines = [match.group(0) for match in devices]
    lines += [f"Vhold_{node} {node} 0 {voltages[node]:.6f}" for node in sorted(nodes & set(voltages)) if node != sensed]
    lines += [f"Vsense {sensed} 0 dc {voltages[sensed]:.6f} ac 1", "Hsense sense 0 Vsense 1"]
    return "\n".join(lines) + "\n"


def tail_section(body, fref=FREF):
    """The oscillator without its ring, band decoder and start-up hold, for the tail current's .noise run.

    The switched capacitors become their mean resistance 1/(C fref), whose thermal noise equals their
    sampled kT/C noise below fref. Every node must be placed on one side or the other, so a change of the
    cell stops the run instead of dropping devices from it.
    """
    kept, switched = [], []
    for line in body:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        kind = words[0][0].upper()
        if kind == "N":
            nodes = [node.lower() for node in words[1:5]]
        elif kind in "RC":
            nodes = [node.lower() for node in words[1:3]]
        elif kind == "X":
            nodes = [node.lower() for node in words[1:-1]]
        else:
            raise SimulationError(f"the tail section cannot place the oscillator's line {line.strip()!r}")
        unplaced = [node for node in nodes if node not in TAIL_NODES and not RING_SIDE.match(node)]
        if unplaced:
            raise SimulationError(f"oscillator node {', '.join(unplaced)} is on neither the ring's side nor the tail's")
        if kind == "C" and set(nodes) & SWITCHED and set(nodes) <= SWITCHED | {"vss"}:
            switched.append(words[3].strip("{}"))
        if all(node in TAIL_NODES for node in nodes):
            kept.append(line.strip())
    if not kept or not switched:
        raise SimulationError("the oscillator has no tail section or no switched capacitor")
    capacitance = " + ".join(switched)
    kept.append(f"Rsc xs vss {{1/({fref:.6g}*({capacitance}))}}")
    return "\n".join(kept) + "\n"


def noise_shares(path):
    """Frequencies, the total output density and each element's share, in unit^2/Hz, of an ascii raw file
    of an ngspice noise spectrum with its per-element summary.

    An element's share is its vector onoise_NAME (element names here carry no underscore, and the
    vectors named onoise_NAME_PART are its parts). The shares must add up to the total in power.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path.name}: not an ascii raw file of one plot") from None
    names = [line.split()[1] for line in lines[start:values_at] if line.split()]
    if len(names) != count or names[0] != "frequency" or "onoise_spectrum" not in names:
        raise SimulationError(f"{path.name}: expected {count} variables from frequency with onoise_spectrum")
    words = " ".join(lines[values_at + 1:]).split()
    if len(words) != points * (count + 1):
        raise SimulationError(f"{path.name}: {len(words)} numbers where {points} points of {count} make "
                              f"{points * (count + 1)}, so the file is cut short or garbled")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise SimulationError(f"{path.name}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table)):
        raise SimulationError(f"{path.name}: the points are out of order or hold a value that is not a number")
    columns = dict(zip(names, table[:, 1:].T))
    frequency = columns["frequency"]
    total = columns["onoise_spectrum"] ** 2
    shares = {name[len("onoise_"):]: column ** 2 for name, column in columns.items()
              if name.startswith("onoise_") and name != "onoise_spectrum" and "_" not in name[len("onoise_"):]}
    if not shares:
        raise SimulationError(f"{path.name}: no element shares (run .noise with a summary at every point)")
    added = np.sum(list(shares.values()), axis=0)
    if np.any(np.abs(added - total) > 0.01 * total):
        raise SimulationError(f"{path.name}: the element shares do not add up to the total noise")
    return frequency, total, shares


def noise_density(result, file_name):
    """Frequencies and the one-sided density in unit^2/Hz of an onoise_spectrum written in unit/sqrt(Hz)."""
    data = result.table(file_name)
    if data.shape[1] < 2:
        raise SimulationError(f"{result.name}: {file_name} has no noise column")
    spectrum = noise.Spectrum(data[:, 0], data[:, 1] ** 2)
    return spectrum


# CHARGE KICKS

@dataclass
class Kicks:
    phases: np.ndarray            # cycle phase of each kick, 0 at the rising zero crossing of ph0 - phb0
    sensitivity: np.ndarray       # rad/C
    charge: np.ndarray            # C
    period: float
    capacitance: float
    swing: float


def crossings(t, v):
    rising = edges(t, v, 0.0)
    falling = edges(t, v, 0.0, rising=False)
    return np.sort(np.concatenate([rising, falling])), rising


def kick_response(reference, kicked, kick_times):
    """Phase shift per unit charge of each kick, from the two runs' zero crossings of ph0 - phb0.

    reference and kicked are (t, ph0, phb0, i_kick) arrays; kick_times are the pulses' delays.
    """
    t_ref, vd_ref = reference[0], reference[1] - reference[2]
    t_kick, vd_kick = kicked[0], kicked[1] - kicked[2]
    rising_ref = edges(t_ref, vd_ref, 0.0)
    period = float(np.median(np.diff(rising_ref)))
    end = min(t_ref[-1], t_kick[-1]) - 0.5 * period

    # Each reference crossing is paired with the kicked run's nearest crossing of the same direction, from
    # a few cycles before the first kick to half a cycle before either record ends, where a shifted run
    # may hold one edge more.
    pairs = []
    for rising in (True, False):
        ref = edges(t_ref, vd_ref, 0.0, rising=rising)
        kick = edges(t_kick, vd_kick, 0.0, rising=rising)
        ref = ref[(ref > kick_times[0] - SETTLE_CYCLES * period) & (ref < end)]
        if len(ref) < 2 or len(kick) < 2:
            raise SimulationError("the records hold too few crossings around the kicks")
        nearest = np.clip(np.searchsorted(kick, ref), 1, len(kick) - 1)
        nearest -= (ref - kick[nearest - 1]) < (kick[nearest] - ref)
        if len(np.unique(nearest)) != len(nearest):
            raise SimulationError("two reference crossings share one kicked crossing")
        pairs.append(np.column_stack([ref, ref - kick[nearest]]))
    pairs = np.concatenate(pairs)
    pairs = pairs[np.argsort(pairs[:, 0])]
    cross_ref, shift = pairs[:, 0], pairs[:, 1]
    if np.max(np.abs(shift)) > period / 4:
        raise SimulationError(f"the kicked run moved {1e12 * np.max(np.abs(shift)):.1f} ps from the reference: "
                              "a kick was large enough to add or drop an edge")

    spacing = float(np.median(np.diff(kick_times))) if len(kick_times) > 1 else KICK_CYCLES * period
    settled = []
    for k, start in enumerate(np.append(kick_times, kick_times[-1] + spacing)):
        previous = start - spacing
        window = (cross_ref > previous + SETTLE_CYCLES * period) & (cross_ref < start - 0.05 * period)
        if k == 0:
            window = (cross_ref > start - SETTLE_CYCLES * period) & (cross_ref < start - 0.05 * period)
        if window.sum() < 2:
            raise SimulationError(f"fewer than two settled crossings before kick {k}")
        settled.append(float(np.mean(shift[window])))
    phase_step = 2 * np.pi * np.diff(settled) / period

    current_ref = np.interp(t_kick, t_ref, reference[3])
    injected = -(kicked[3] - current_ref)
    charge, phases = [], []
    for start in kick_times:
        inside = (t_kick >= start + KICK_WINDOW[0]) & (t_kick <= start + KICK_WINDOW[1])
        charge.append(noise.integrate(t_kick[inside], injected[inside]))
        centre = start + KICK_CENTRE
        before = rising_ref[rising_ref <= centre]
        if len(before) == 0:
            raise SimulationError("a kick came before the first rising crossing")
        phases.append(((centre - before[-1]) / period) % 1.0)
    charge = np.array(charge)
    if np.any(charge <= 0):
        raise SimulationError("a kick injected no charge")

    # At the steepest edge a kick moves the crossing by dq/(C dv/dt), which gives the node capacitance
    # that turns the measured dphi/dq into Gamma = q_max dphi/dq with q_max = C times the swing.
    sensitivity = phase_step / charge
    swing = float(np.max(reference[1]) - np.min(reference[1]))
    slope = float(np.max(np.abs(np.gradient(reference[1], t_ref))))
    capacitance = 2 * np.pi / (period * np.max(np.abs(sensitivity)) * slope)
    order = np.argsort(phases)
    return Kicks(np.array(phases)[order], sensitivity[order], charge[order], period, capacitance, swing)


def bias_points(data, columns, period, start, count=BIAS_POINTS):
    """Node voltages at `count` evenly spread phases of one cycle from the rising crossing `start`."""
    t = data[:, 0]
    points = []
    for j in range(count):
        when = start + j * period / count
        points.append({name: float(np.interp(when, t, data[:, index])) for name, index in columns.items()})
    return points


# MASH AND PUMP DUTY

@dataclass
class PumpSetting:
    reset: float                  # PFD reset pulse in seconds, measured in the same run
    trim: int
    ctrim: int


def pump_setting(blocks, calibration):
    """The jitter channel's pump and filter codes from its calibration, and the PFD reset pulse that the
    model's own block runs measured (blocks.switching.reset)."""
    reset = blocks.switching.reset
    if not math.isfinite(reset) or reset <= 0:
        raise SimulationError(f"the PFD reset pulse reads {reset!r} s, so the pump's share has no on-time")
    return PumpSetting(reset, calibration.trim, calibration.ctrim)


def pump_duty(reset, mash_mean, f_channel, fref=FREF):
    """Share of a reference cycle in which both pump sources conduct: the reset pulse, and one of them
    through the MASH's mean phase error (mash_mean in ring periods)."""
    if not math.isfinite(reset) or reset <= 0:
        raise SimulationError(f"the PFD reset pulse reads {reset!r} s, so the pump's share has no on-time")
    return reset * fref + 0.5 * mash_mean / f_channel * fref


def pump_share(spectra, icp, ratio, duty):
    """The pump's noise source: both sides' current noise through the on-time, referred by Icp at the trim code."""
    return noise.pump_source(lambda f: sum(spectrum(f) for spectrum in spectra), icp, ratio, duty)


def mash_error_mean(n_int, frac, cycles=MASH_CYCLES):
    """Mean |divider edge error| in ring periods, from the bit-exact modulator sequence once its pipeline is full."""
    words = np.array(mash111(frac, cycles + LATENCY)[LATENCY:], dtype=float)
    error = np.cumsum(words - frac / 65536.0)
    return float(np.mean(np.abs(error - error.mean())))


# ENTRY POINT

def check_running(result, label, window):
    """The oscillator reference's nodes xs and f3 still and the ring swinging, or the run fails."""
    for node in ("xs", "f3"):
        drift = abs(result.value(f"{node}_second") - result.value(f"{node}_first"))
        if drift > SETTLED_V:
            raise SimulationError(f"{label}: the oscillator reference node {node} moved {1e3 * drift:.2f} mV "
                                  f"{window}")
    if result.value("swing_pp") < 0.3:
        raise SimulationError(f"{label}: ph0 swings less than 300 mV, so the ring is latched")


def jitter_figures(runner, corner, open_loop, band, vtune, pump, settle=GAIN_SETTLE, verbose=True):
    """Random jitter estimate of the fractional 3.3 GHz channel, 10 kHz to 100 MHz, by source.

    open_loop(f) is the loop's complex open-loop gain; band and vtune put the ring on the channel, and pump
    (PumpSetting) gives the pump's trim code, the filter's ctrim and the measured PFD reset pulse. settle
    is the time the oscillator bench waits before its first window, and the bench fails when the
    reference has not settled by then.
    Returns the figures as a dict; every figure is a model estimate from simulated sensitivities and
    device noise, since ngspice has no periodic noise analysis and its devices are silent in transient.
    """
    started = time.time()
    cpu_before = runner.cpu_s
    n_int, frac = CHANNEL
    ratio = n_int + frac / 65536
    f_channel = FREF * ratio
    netlist = runner.inputs["cells.spice"]
    vco_body = subcircuit_body(netlist, "vco")
    cp_body = subcircuit_body(netlist, "cp")
    cpu = {}

    # SENSITIVITIES AND SMALL-SIGNAL NOISE
    first = runner.run_many([
        ("noise_gain", with_params(deck("noise_gain.sp"), band=band, vtune=f"{vtune:.4f}", tstep=GAIN_STEP,
                                  settle=f"{settle * 1e9:.1f}n")),
        ("noise_cp", with_params(deck("noise_cp.sp"), trim=pump.trim, vctrl=f"{vtune:.4f}")),
        ("noise_filter", with_params(deck("noise_filter.sp"), ctrim=pump.ctrim, vctrl=f"{vtune:.4f}")),
    ])
    gain, pump_op, filter_run = first
    for result in first:
        cpu[result.name] = result.cpu_s
    check_running(gain, "noise_gain", "between two 10 ns windows, so it has not settled")
    f_base = gain.value("f_base")
    if abs(f_base / f_channel - 1) > CHANNEL_TOLERANCE:
        raise SimulationError(f"the ring runs at {f_base / 1e9:.3f} GHz in band {band} at vtune {vtune:.3f} V, "
                              f"not at the channel's {f_channel / 1e9:.3f} GHz")
    kvco = (gain.value("f_vtune") - f_base) / STEPS["vtune"]
    kvreg = (gain.value("f_vreg") - f_base) / STEPS["vreg"]
    ktail = (gain.value("f_tail") - gain.value("f_rest")) / STEPS["tail"]
    if abs(gain.value("f_rest") - f_base) > 0.1 * abs(gain.value("f_tail") - gain.value("f_rest")):
        raise SimulationError(f"noise_gain: the ring reads {gain.value('f_rest') / 1e9:.4f} GHz after the vreg step "
                              f"against {f_base / 1e9:.4f} GHz before it, so the tail step starts from a moving ring")
    ring_current = abs(gain.value("i_vreg_a"))
    presets = "".join(f".ic v(xvco.{node})={gain.value(f'preset_{node}'):.5f}\n" for node in REFERENCE_NODES)

    # KICKED AND REFERENCE RUNS
    spacing = KICK_CYCLES / f_base + 1 / (KICK_COUNT * f_base)
    stop = KICK_START + (KICK_COUNT + 1) * spacing
    isf = with_params(deck("noise_isf.sp"), band=band, vtune=f"{vtune:.4f}", kick_count=KICK_COUNT,
                      kick_start=f"{KICK_START * 1e9:.4f}n", kick_spacing=f"{spacing * 1e12:.3f}p",
                      kick_stop=f"{stop * 1e9:.4f}n", tstep=ISF_STEP)
    files = {"preset.spice": presets}
    ldo = with_params(deck("noise_ldo.sp"), iload=f"{ring_current * 1e3:.4f}m")
    second = runner.run_many([("noise_ldo", ldo, {}),
                              ("noise_isf_kicked", with_params(isf, kick_volts=KICK_VOLTS), files),
                              ("noise_isf_reference", with_params(isf, kick_volts=0), files)])
    ldo_run, kicked_run, reference_run = second
    for result in second:
        cpu[result.name] = result.cpu_s
    check_running(reference_run, "noise_isf", "over the kicks")
    reference = reference_run.table("isf.txt")
    kicked = kicked_run.table("isf.txt")
    kick_times = KICK_START + spacing * np.arange(KICK_COUNT)
    kicks = kick_response(reference[:, [0, 1, 3, 5]].T, kicked[:, [0, 1, 3, 5]].T, kick_times)

    # BIAS POINTS ACROSS ONE CYCLE
    columns = {"ph0": 1, "phb0": 3, "ph3": 7, "phb3": 9, "vrs": 11, "dn": 13, "vreg": 15,
               "f3": 17, "pt": 19, "wm": 21, "gc": 23, "hold": 25}
    t = reference[:, 0]
    _, rising = crossings(t, reference[:, 1] - reference[:, 3])
    middle = rising[np.searchsorted(rising, stop - 8e-9)]
    points = bias_points(reference, columns, kicks.period, middle)
    mean_bias = {name: float(np.mean([point[name] for point in points])) for name in columns}
    frozen = deck("noise_frozen.sp")
    frozen_jobs = []
    for j, point in enumerate(points):
        voltages = {**point, "vss": 0.0, "vdd": corner.vdd}
        frozen_jobs.append((f"noise_ring_{j:02d}", frozen,
                            {"frozen.spice": frozen_devices(vco_body, {RING_NODE}, voltages, RING_NODE)}))
    tail_deck = with_params(deck("noise_tail.sp"), vtune=f"{vtune:.4f}", vrs=f"{mean_bias['vrs']:.5f}",
                            hold=f"{mean_bias['hold']:.5f}", f3=f"{mean_bias['f3']:.5f}")
    frozen_jobs.append(("noise_tail", tail_deck, {"tail.spice": tail_section(vco_body)}))
    pump_voltages = {name: pump_op.value(f"v_{name}") for name in
                     ("pup", "ndn", "vbn", "ibias", "trim0", "trim1", "trim2", "trim3")}
    pump_voltages.update(vss=0.0, vdd=corner.vdd)
    for side, other in (("pup", "ndn"), ("ndn", "pup")):
        devices = frozen_devices(cp_body, set(PUMP_DRAINS) - {other}, pump_voltages, side)
        frozen_jobs.append((f"noise_pump_{side}", frozen, {"frozen.spice": devices}))
    third = runner.run_many(frozen_jobs)
    for result in third:
        cpu["noise_frozen"] = cpu.get("noise_frozen", 0.0) + result.cpu_s
    ring_runs, tail_run, pump_runs = third[:BIAS_POINTS], third[BIAS_POINTS], third[BIAS_POINTS + 1:]

    # RING NODE NOISE ACROSS THE CYCLE
    white, flicker = [], []
    for result in ring_runs:
        spectrum = noise_density(result, "frozen_noise.txt")
        level, coefficient = noise.split_flicker(spectrum.frequency, spectrum.density)
        white.append(level)
        flicker.append(coefficient)
    ring = noise.RingNoise(kicks.phases, kicks.sensitivity, np.arange(BIAS_POINTS) / BIAS_POINTS,
                           np.array(white), np.array(flicker), nodes=RING_NODES,
                           q_max=kicks.capacitance * kicks.swing)
    gamma_rms, gamma_dc = ring.gamma()

    # SOURCES
    # The bias block reaches the ring only through the oscillator's ibias and vc_mid inputs, so its share
    # of the tail run is its whole effect on the ring, with the reference loop's own response
    tail_f, _, shares = noise_shares(tail_run.folder / "tail_noise.raw")
    if not any(".xbias." in name for name in shares):
        raise SimulationError("noise_tail: no element of the bias block has a share of the tail noise")
    bias_part = np.sum([share for name, share in shares.items() if ".xbias." in name], axis=0)
    oscillator_part = np.sum([share for name, share in shares.items() if ".xbias." not in name], axis=0)
    tail = noise.Spectrum(tail_f, oscillator_part)
    bias = noise.Spectrum(tail_f, bias_part)
    tail_current = abs(tail_run.value("i_sense"))
    if abs(tail_run.value("v_f3") - mean_bias["f3"]) > TAIL_DN_V:
        raise SimulationError(f"noise_tail: no switched-capacitor resistance brings the reference copy's gate to "
                              f"{mean_bias['f3']:.4f} V (it reached {tail_run.value('v_f3'):.4f} V)")
    if abs(tail_run.value("v_dn") - mean_bias["dn"]) > TAIL_DN_V:
        raise SimulationError(f"noise_tail: the mirror gate sits at {tail_run.value('v_dn'):.4f} V against "
                              f"{mean_bias['dn']:.4f} V in the running ring, so its bias is not the ring's")
    pump_spectra = [noise_density(result, "frozen_noise.txt") for result in pump_runs]
    icp = 0.5 * (abs(pump_runs[0].value("i_sense")) + abs(pump_runs[1].value("i_sense")))
    duty = pump_duty(pump.reset, mash_error_mean(n_int, frac), f_channel)
    filter_noise = noise_density(filter_run, "filter_noise.txt")
    ldo_noise = noise_density(ldo_run, "ldo_noise.txt")
    sources = [
        noise.phase_source(ring.phase, "ring"),
        noise.frequency_source(lambda f: tail(f) * ktail ** 2, "tail"),
        pump_share(pump_spectra, icp, ratio, duty),
        noise.voltage_source(filter_noise, kvco, "filter"),
        noise.mash_source(FREF),
        noise.voltage_source(ldo_noise, kvreg, "regulator"),
        noise.frequency_source(lambda f: bias(f) * ktail ** 2, "bias"),
    ]
    result = noise.budget(sources, open_loop, f_base)
    ring_1mhz = float(noise.ssb_dbc(ring.phase(1e6)))

    figures = {"jitter_ps": 1e12 * result.total_s}
    figures.update({f"jitter_{name}_ps": 1e12 * value for name, value in result.jitter_s.items()})
    figures.update({"ring_l_1mhz_dbc": ring_1mhz, "gamma_rms": gamma_rms, "gamma_dc": gamma_dc,
                    "ring_ghz": f_base / 1e9, "kvco_ghz_per_v": kvco / 1e9, "kvreg_ghz_per_v": kvreg / 1e9,
                    "ktail_ghz_per_ma": ktail / 1e9 * 1e-3, "tail_ma": tail_current * 1e3,
                    "icp_ua": icp * 1e6, "pump_trim": pump.trim, "pump_reset_ps": pump.reset * 1e12,
                    "pump_duty": duty, "filter_ctrim": pump.ctrim, "node_ff": kicks.capacitance * 1e15,
                    "noise_cpu_s": runner.cpu_s - cpu_before, "noise_wall_s": time.time() - started})
    figures.update({f"{name}_cpu_s": value for name, value in cpu.items()})
    if verbose:
        print(f"random jitter estimate at {corner.name}, {f_base / 1e9:.3f} GHz (band {band}, vtune {vtune:.3f} V), "
              f"{noise.BAND[0] / 1e3:g} kHz to {noise.BAND[1] / 1e6:g} MHz, from simulated sensitivities and "
              "device noise (model estimate, not a periodic noise analysis)")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    archive = corner.folder / "phase_noise.npz"
    np.savez(archive, f=result.f, ring_open=ring.phase(result.f), **result.output)
    if verbose:
        print(f"phase noise by source written to {archive}")
    return figures


def changed_netlist(netlist, changes):
    """The netlist with element values or FinFET parameters set, each change as CELL.ELEMENT=VALUE or
    CELL.ELEMENT.PARAMETER=VALUE (vco.RF1=5k*rspread, vco.ND.l=168n)."""
    for change in changes:
        match = re.fullmatch(r"(\w+)\.(\w+)(?:\.(\w+))?=(\S+)", change)
        if not match:
            raise SimulationError(f"a change is CELL.ELEMENT=VALUE or CELL.ELEMENT.PARAMETER=VALUE, not {change!r}")
        cell, element, parameter, value = match.groups()
        body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not body:
            raise SimulationError(f"the netlist has no subcircuit {cell}")
        lines = body.group(0).splitlines()
        found = [k for k, line in enumerate(lines) if line.split() and line.split()[0].lower() == element.lower()]
        if len(found) != 1:
            raise SimulationError(f"{cell} has {len(found)} elements named {element}")
        words = lines[found[0]].split()
        if parameter is None:
            if words[0][0].upper() not in "RC":
                raise SimulationError(f"{cell}.{element}: only a resistor or capacitor takes a bare value")
            words[3] = f"{{{value}}}"
        else:
            keys = [k for k, word in enumerate(words) if word.lower().startswith(parameter.lower() + "=")]
            if len(keys) != 1:
                raise SimulationError(f"{cell}.{element} has no parameter {parameter}")
            words[keys[0]] = f"{parameter}={value}"
        lines[found[0]] = " ".join(words)
        netlist = netlist[:body.start()] + "\n".join(lines) + netlist[body.end():]
    return netlist


def model_loop(runner, corner, ratio):
    """The phase-domain model's open-loop gain of the jitter channel at this corner, with its band and vtune,
    from this corner's oscillator table, timing benches and the pump table at the trim code it picks."""
    vtunes, table = vco_table(runner)
    blocks = block_benches.measure(runner, corner, vtunes, table)
    calibration = model_figures.channel(blocks, ratio)
    block_benches.measure_pumps(runner, blocks, [calibration.trim])
    gain, vtune = model_figures.loop_gain(blocks, ratio, calibration)
    pump = pump_setting(blocks, calibration)
    print(f"jitter channel N = {ratio:.4f}: band {calibration.band}, trim {calibration.trim}, ctrim {calibration.ctrim}, "
          f"vtune {vtune:.4f} V, bandwidth {gain.bandwidth_hz() / 1e6:.3f} MHz, "
          f"phase margin {gain.phase_margin_deg():.1f} deg, PFD reset pulse {pump.reset * 1e12:.1f} ps")
    return gain, calibration.band, vtune, pump


def reference_loop_pump(runner):
    """charge_pump_loop's pump code, with this corner's PFD reset pulse and the filter code from its RC timer."""
    runs, failures = run_side_by_side({"pfd": lambda: runner.run("pfd", deck("pfd_delay.sp")),
                                       "rc timer": lambda: rc_timer(runner)}, workers=2)
    if failures:
        raise SimulationError("; ".join(failures))
    report_filter_code(runs["rc timer"])
    reset = runs["pfd"].value("reset_ps") * 1e-12
    print(f"reference loop: pump trim {REFERENCE_LOOP_TRIM}, PFD reset pulse {reset * 1e12:.1f} ps")
    return PumpSetting(reset, REFERENCE_LOOP_TRIM, runs["rc timer"].code)


def main(argv):
    """Design run outside signoff.

    python3 -m pumice.noise_bench CORNER BAND VTUNE [CHANGE ...] runs the budget on the reference loop of
    charge_pump_loop; python3 -m pumice.noise_bench CORNER model [CHANGE ...] first measures the oscillator
    table, timing and pump at that corner and runs it on the phase-domain model's own loop gain, at the band
    and vtune that the model's calibration picks, as the model bench does. A CHANGE (see changed_netlist)
    applies to this run alone, to cost a proposed change of a cell before it is drawn, and such a run works
    in build/noise/CORNER_changed.
    """
    arguments = [word for word in argv[1:] if "=" not in word]
    changes = [word for word in argv[1:] if "=" in word]
    name = arguments[0] if arguments else "ss"
    use_model = len(arguments) > 1 and arguments[1] == "model"
    band = 5 if use_model or len(arguments) < 2 else int(arguments[1])
    vtune = float(arguments[2]) if len(arguments) > 2 and not use_model else 0.245
    folder = ROOT / "build" / "noise" / (f"{name}_changed" if changes else name)
    corner = Corner.from_limits(name, folder)
    netlists = sorted((ROOT / "build" / "netlist").glob("*.spice"))
    if not netlists:
        raise SimulationError("no block netlists: run make netlists")
    corner.netlist.write_text(changed_netlist("".join(path.read_text() for path in netlists), changes))
    for change in changes:
        print(f"design change for this run: {change}")
    runner = Runner(corner, jobs=2)
    started, wall = time.process_time(), time.time()
    figures = {}
    try:
        if use_model:
            open_loop, band, vtune, pump = model_loop(runner, corner, CHANNEL[0] + CHANNEL[1] / 65536)
        else:
            open_loop = noise.charge_pump_loop()
            pump = reference_loop_pump(runner)
        figures = jitter_figures(runner, corner, open_loop, band, vtune, pump)
    finally:
        print(f"noise bench CPU {runner.cpu_s + time.process_time() - started:.1f} s, "
              f"wall {time.time() - wall:.1f} s")
    return 0 if figures else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
