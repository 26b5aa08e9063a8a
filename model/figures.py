from dataclasses import dataclass

import numpy as np

from model import calibration as cal
from model.linear import LoopGain
from model.loop import FREF, TREF, ExactDivider, Loop, MashDivider
from model.mash import frac_code
from model.measure import (first_within, fm_index, level_dbc, ripple_harmonic, settling_time, sideband_sum,
                           wander_ppm, worst)
from model.startup import COUNT_PHASES, retune, start_up

RATIOS = [8.0 + 0.25 * k for k in range(33)]
CONTROL_RANGE = (0.15, 0.45)
SETTLING_STEPS = [(2.0e9, 2.2e9), (2.2e9, 2.0e9), (3.0e9, 3.2e9), (3.2e9, 3.0e9), (4.0e9, 3.8e9), (3.8e9, 4.0e9)]
PRE_STEP_CYCLES = 100
SETTLE_CYCLES = 600               # 2.4 us after the step
SPUR_RATIOS = range(8, 17)
SPUR_CYCLES = 500
SPUR_HARMONICS = (1, 2)          # of the reference
RIPPLE_CYCLES = 64
WANDER_CHANNEL = 13.2
WANDER_CYCLES = 1500


@dataclass
class Operating:
    """One calibrated channel as the loop runs it."""

    ratio: float
    case: str
    band: int
    trim: int
    ctrim: int
    vtune: float
    bandwidth_hz: float
    phase_margin_deg: float


class NotSettled(ValueError):
    """A step whose average frequency did not stay inside; the run is kept for what else it shows."""

    def __init__(self, message, loop):
        super().__init__(message)
        self.loop = loop


def exact_ratio(ratio):
    return cal.word(ratio) / 65536


def loop_gain(blocks, ratio, calibration, seed=None):
    """L(f) of a calibrated channel at its locked vtune, and that vtune."""
    band = blocks.oscillator.band(calibration.band)
    vtune = band.vtune_for(exact_ratio(ratio) * FREF)
    icp = blocks.pump(calibration.trim, seed).icp(vtune)
    gain = LoopGain(icp, blocks.loop_filter(calibration.ctrim), band.gain(vtune), exact_ratio(ratio))
    return gain, vtune


def operating(blocks, ratio, calibration, case):
    gain, vtune = loop_gain(blocks, ratio, calibration)
    return Operating(ratio, case, calibration.band, calibration.trim, calibration.ctrim, vtune,
                     gain.bandwidth_hz(), gain.phase_margin_deg())


def band_ends(blocks, calibration):
    """Ratios at the two ends of the band's control range that a retune in place accepts, inside 8 to 16."""
    band = blocks.oscillator.band(calibration.band)
    ends = []
    for volts, inward in ((CONTROL_RANGE[0], 1.0), (CONTROL_RANGE[1], -1.0)):
        ratio = min(max(band.frequency(volts) / FREF, 8.0), 16.0)
        for _ in range(40):
            if retune(calibration, ratio) is not None:
                ends.append(ratio)
                break
            ratio = min(max(ratio * (1 + inward * 0.0025), 8.0), 16.0)
    return ends


def dynamics(blocks):
    """Bandwidth and phase margin over every ratio after start-up, and after retunes to the band's ends.

    Returns the operating points and the ratios whose calibration failed (CAL_ERROR or no lock in the table).
    """
    points, failures = [], []
    for ratio in RATIOS:
        for case, phases in COUNT_PHASES.items():
            calibration = start_up(blocks, ratio, phases)
            try:
                if calibration.error:
                    raise ValueError("CAL_ERROR")
                points.append(operating(blocks, ratio, calibration, case))
                for end in band_ends(blocks, calibration):
                    points.append(operating(blocks, end, retune(calibration, end), f"{case}, retuned from {ratio:g}"))
            except ValueError as error:
                failures.append((ratio, case, str(error)))
    return points, failures


def channel(blocks, ratio):
    calibration = start_up(blocks, ratio)
    if calibration.error:
        raise ValueError(f"ratio {ratio:g} ends in CAL_ERROR at {blocks.corner}")
    return calibration


def locked_loop(blocks, ratio, calibration, divider, seed=None):
    band = blocks.oscillator.band(calibration.band)
    vtune = band.vtune_for(exact_ratio(ratio) * FREF)
    return Loop(band, blocks.pump(calibration.trim, seed), blocks.switching, blocks.loop_filter(calibration.ctrim),
                divider, vtune)


def settling_step(blocks, start_hz, target_hz, with_mash=False):
    """Settling time after a step within one band, calibrated at the start and retuned in place."""
    start, target = start_hz / FREF, target_hz / FREF
    first = channel(blocks, start)
    second = retune(first, target)
    if second is None:
        # the band chosen for the start does not hold the target, so the pair is set up in the band
        # that start-up picks for their midpoint, as a step within one band must be
        middle = channel(blocks, 0.5 * (start + target))
        first, second = retune(middle, start), retune(middle, target)
        if first is None or second is None:
            raise ValueError(f"no band holds both {start_hz / 1e9:g} and {target_hz / 1e9:g} GHz")
    if with_mash:
        divider = MashDivider(*frac_code(exact_ratio(start)))
        after = divider.retuned(*frac_code(exact_ratio(target)))
    else:
        divider, after = ExactDivider(exact_ratio(start)), ExactDivider(exact_ratio(target))
    loop = locked_loop(blocks, start, first, divider)
    loop.run(PRE_STEP_CYCLES)
    loop.divider = after
    loop.pump = blocks.pump(second.trim)
    step_time = loop.cycle * TREF
    loop.run(SETTLE_CYCLES)
    record = loop.record
    if with_mash:
        # the MASH's wander can keep the average from staying inside, so the first entry is given as well
        loop.first_within = first_within(record.cycle_start, record.ring_phase, exact_ratio(target) * FREF, step_time)
    try:
        seconds = settling_time(record.cycle_start, record.ring_phase, exact_ratio(target) * FREF, step_time)
    except ValueError as error:
        raise NotSettled(str(error), loop) from None
    return seconds, loop


def settling(blocks, with_mash=False):
    """Worst settling time over the steps, with each step's time."""
    results = []
    for start_hz, target_hz in SETTLING_STEPS:
        try:
            seconds, _ = settling_step(blocks, start_hz, target_hz, with_mash)
        except ValueError as error:
            seconds = None
            print(f"step {start_hz / 1e9:g} to {target_hz / 1e9:g} GHz: {error}")
        results.append((start_hz, target_hz, seconds))
    return results


def spur_channel(blocks, ratio):
    """Calibration, band and locked vtune of an integer channel."""
    calibration = channel(blocks, ratio)
    band = blocks.oscillator.band(calibration.band)
    return calibration, band.vtune_for(exact_ratio(ratio) * FREF)


def vtune_sidebands(blocks, ratio, seed=None):
    """Modulation index of vtune's tone at each of SPUR_HARMONICS in integer mode, from the locked loop.

    The loop records vtune SUBSTEPS times a reference cycle, so the harmonics are taken from those samples.
    """
    calibration = channel(blocks, ratio)
    loop = locked_loop(blocks, ratio, calibration, ExactDivider(ratio), seed)
    loop.run(SPUR_CYCLES)
    samples = np.array(loop.record.vtune[-RIPPLE_CYCLES:])
    band = blocks.oscillator.band(calibration.band)
    kvco = band.gain(float(np.mean(samples)))
    return {h: fm_index(kvco, ripple_harmonic(samples, h), h * FREF) for h in SPUR_HARMONICS}


def spur(blocks, ratio, seed=None):
    """Worst reference sideband of vtune's tone and the ring's own FM (blocks.ring_fm) together."""
    if not blocks.ring_fm:
        raise ValueError("the ring's own sidebands have not been measured")
    return sideband_sum(vtune_sidebands(blocks, ratio, seed), blocks.ring_fm)


def worst_spur_ratio(blocks):
    """The integer ratio whose nominal vtune sideband is highest, with each ratio's level in dBc."""
    levels = {ratio: max(level_dbc(index) for index in vtune_sidebands(blocks, float(ratio)).values())
              for ratio in SPUR_RATIOS}
    return worst(levels), levels


def mash_wander(blocks, ratio=WANDER_CHANNEL):
    """Peak and rms wander of the 64-cycle average frequency with the MASH running in lock."""
    calibration = channel(blocks, ratio)
    loop = locked_loop(blocks, ratio, calibration, MashDivider(*frac_code(exact_ratio(ratio))))
    loop.run(PRE_STEP_CYCLES + WANDER_CYCLES)
    start = PRE_STEP_CYCLES
    return wander_ppm(loop.record.cycle_start[start:], loop.record.ring_phase[start:], exact_ratio(ratio) * FREF)
