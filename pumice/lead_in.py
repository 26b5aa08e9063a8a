import numpy as np

from pumice.closed_loop import EDGE_S, reference_pwl, with_reference
from pumice.decks import TREF
from pumice.loop_runs import run_settling, waveforms
from pumice.measure import edges
from pumice.spice import SimulationError

LEAD_IN_NS = 24
LONG_LEAD_IN_NS = 32              # when the first divisions were long and left too few edges to align on
REFERENCE_DELAY = 2e-9            # lead-in reference delay; the aligned run moves it onto the divider


# RUN ALIGNED ON THE DIVIDER

def aligned_delay(waves, vdd, delay, skip=2):
    """Reference delay that puts the reference edges on the divider edges after its first `skip` divisions.

    The first division runs from the divider's state at the operating point and the second carries the
    modulator's reset word, so neither shows where the divider settles against the reference.
    """
    divider = edges(waves["t"], waves["div"], vdd / 2)[skip:]
    if len(divider) < 2:
        raise SimulationError(f"the lead-in run shows {len(divider)} divider edges after its first {skip}")
    angle = 2 * np.pi * (divider - delay) / TREF
    shift = float(np.angle(np.mean(np.exp(1j * angle)))) * TREF / (2 * np.pi)
    return (delay + shift - 0.2e-9) % TREF + 0.2e-9


def aligned_run(runner, name, make_deck, run_ns, files, vdd, netlist_edit=None, behavioural=None):
    """A transistor run started in lock: a lead-in finds where the divider's edges fall against a reference
    delayed by REFERENCE_DELAY, and the run proper has its reference moved onto them.

    make_deck(run_ns, tref) gives the deck. Returns the result, the time from which it is judged and the
    reference delay.
    """
    lead, start = run_settling(runner, f"{name}_lead", make_deck(LEAD_IN_NS, f"{REFERENCE_DELAY * 1e9:.4f}n"),
                               files, netlist_edit, behavioural)
    waves, lead_cpu = waveforms(lead, start), lead.cpu_s
    # The divider's first divisions run from its operating-point state and the modulator's reset word, and
    # can be long enough to leave one edge to align on; the lead-in is then run again, longer.
    if len(edges(waves["t"], waves["div"], vdd / 2)) < 4:
        print(f"{name}_lead: fewer than four divider edges in {LEAD_IN_NS} ns, so the lead-in runs "
              f"{LONG_LEAD_IN_NS} ns")
        lead, start = run_settling(runner, f"{name}_lead_long",
                                   make_deck(LONG_LEAD_IN_NS, f"{REFERENCE_DELAY * 1e9:.4f}n"),
                                   files, netlist_edit, behavioural)
        waves, lead_cpu = waveforms(lead, start), lead_cpu + lead.cpu_s
    delay = aligned_delay(waves, vdd, REFERENCE_DELAY)
    result, start = run_settling(runner, name, make_deck(run_ns, f"{delay * 1e9:.4f}n"), files, netlist_edit,
                                 behavioural)
    return result, start, delay, lead_cpu


# RUNS STARTED IN LOCK

LOCK_LEAD_NS = 24                 # quiet lead-in of a run that starts in lock
LEAD_SKIP = 2                     # divisions of a lead-in left out of its timing
FREQUENCY_TOLERANCE = 3e-4        # ring frequency error that a lead-in leaves uncorrected
LEAD_RESISTOR = "rlead div_clk refsrc 100"


def quiet_lead_in(text):
    """The deck with the PFD's reference input fed from the divider's own output.

    Both PFD inputs then see the same edge, so the pump gives only its reset pulses and vtune holds its
    preset while the lead-in times the ring and the divider.
    """
    return with_reference(text, LEAD_RESISTOR)


def ring_period(clock):
    """Least-squares period of a run of ring edges; d_osc places its edges on the analog steps, so the
    end points alone carry a picosecond or two of error."""
    return float(np.polyfit(np.arange(len(clock)), clock, 1)[0])


def lead_timing(waves, vdd, skip=LEAD_SKIP):
    """The first divider edge of a lead-in, the phase of its later edges within a reference cycle and the
    ring's frequency over those divisions.

    The phase is a circular mean, so edges that straddle a reference edge do not average to mid-cycle. The
    ring's frequency is timed on the divider's input clock, so a fractional word does not disturb it.
    """
    t = waves["t"]
    divider = edges(t, waves["div"], vdd / 2)
    if len(divider) < skip + 3:
        raise SimulationError(f"the lead-in shows {len(divider)} divider edges, at least {skip + 3} needed")
    later = divider[skip:]
    clock = edges(t, waves["clk"], vdd / 2)
    clock = clock[(clock >= later[0]) & (clock <= later[-1])]
    if len(clock) < 8:
        raise SimulationError(f"the lead-in shows {len(clock)} ring edges over its timed divisions")
    frequency = 1 / ring_period(clock)
    angle = 2 * np.pi * later / TREF
    phase = float(np.angle(np.mean(np.exp(1j * angle)))) * TREF / (2 * np.pi) % TREF
    return float(divider[0]), phase, float(frequency)


def reference_delay(first, phase, edge=EDGE_S):
    """Delay of a reference source (edge time `edge`) whose mid-supply crossings fall at `phase` in each
    cycle, with its first crossing the one nearest the divider's first edge `first`.

    A divider edge that comes with no reference edge near it holds DN on for a whole cycle, so the reference
    starts with the divider rather than from time zero.
    """
    crossing = phase + TREF * round((first - phase) / TREF)
    while crossing - edge / 2 < edge:
        crossing += TREF
    return crossing - edge / 2


def corrected_vtune(vtunes, row, vtune, measured_hz, target_hz):
    """vtune that brings the ring to target_hz, from its frequency measured_hz at vtune.

    The ring is taken to run off the oscillator table (row, GHz) by a fixed ratio, and the table's local
    slope carries it from there.
    """
    vtunes, row = np.asarray(vtunes, dtype=float), np.asarray(row, dtype=float)
    if not np.all(np.diff(row) > 0) or not np.isfinite(measured_hz) or measured_hz <= 0:
        raise SimulationError("vtune correction needs a rising table and a measured frequency")
    wanted = float(np.interp(vtune, vtunes, row)) * target_hz / measured_hz
    if not row[0] <= wanted <= row[-1]:
        raise SimulationError(f"the ring needs {wanted:.3f} GHz on the table for {target_hz / 1e9:.3f} GHz, "
                              f"outside {row[0]:.3f} to {row[-1]:.3f}")
    return float(np.interp(wanted, row, vtunes))


def locked_start(runner, name, make_deck, target_hz, vtunes, row, vtune, files, vdd, netlist_edit=None,
                 lead_ns=LOCK_LEAD_NS):
    """vtune and reference delay that start a loop run in lock, from quiet lead-ins.

    make_deck(vtune, run_ns) gives the deck. A lead-in at the table's vtune times the ring and the divider;
    where the ring runs more than FREQUENCY_TOLERANCE off target_hz, vtune is corrected through the table
    and a second lead-in there gives the divider's phase. Returns vtune, the reference delay and the
    lead-ins' CPU seconds.
    """
    cpu = 0.0
    for attempt in (1, 2):
        label = f"{name}_lead" if attempt == 1 else f"{name}_lead{attempt}"
        lead, start = run_settling(runner, label, quiet_lead_in(make_deck(vtune, lead_ns)), files, netlist_edit)
        cpu += lead.cpu_s
        first, phase, frequency = lead_timing(waveforms(lead, start), vdd)
        error = frequency / target_hz - 1
        print(f"{label}: vtune {vtune:.4f} V, ring {frequency / 1e9:.5f} GHz ({1e6 * error:+.0f} ppm), "
              f"first divider edge {1e9 * first:.3f} ns, divider phase {1e9 * phase:.3f} ns, CPU {lead.cpu_s:.0f} s")
        if abs(error) <= FREQUENCY_TOLERANCE or attempt == 2:
            break
        vtune = corrected_vtune(vtunes, row, vtune, frequency, target_hz)
    return vtune, reference_delay(first, phase), cpu


def locked_run(runner, name, make_deck, run_ns, target_hz, vtunes, row, vtune, files, vdd, netlist_edit=None,
               step_at=None, advance=0.0):
    """A loop run started in lock (locked_start), with a PWL reference that may step at step_at.

    Returns the result, the time from which it is judged, the reference delay and the lead-ins' CPU seconds.
    """
    vtune, delay, lead_cpu = locked_start(runner, name, make_deck, target_hz, vtunes, row, vtune, files, vdd,
                                          netlist_edit)
    text = with_reference(make_deck(vtune, run_ns), reference_pwl(delay, run_ns * 1e-9, step_at, advance))
    result, start = run_settling(runner, name, text, files, netlist_edit)
    return result, start, delay, lead_cpu
