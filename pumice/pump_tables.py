import re

import numpy as np

from pumice import mismatch
from pumice.decks import deck, with_params
from pumice.oscillator import CONTROL_RANGE
from pumice.spice import SimulationError

VCTRL_STEPS = [round(0.05 * k, 2) for k in range(15)]
TRIMS = range(16)


def cp_table(runner, trims=TRIMS, seeds=(None,)):
    template = deck("cp_table.sp")
    jobs = []
    for seed in seeds:
        for trim in trims:
            label = f"cp_t{trim}" + ("" if seed is None else f"_s{seed}")
            jobs.append((label, with_params(template, trim=trim), None,
                         None if seed is None else mismatch.editor(seed)))
    results = runner.run_many(jobs)
    return results


def pump_currents(result):
    """I_up and I_dn against vctrl from one cp_table run, in amperes; point k is at 50 mV times k."""
    up, down = {}, {}
    for key, value in result.values.items():
        match = re.fullmatch(r"i(up|dn)_ua_(\d+)", key)
        if match:
            (up if match.group(1) == "up" else down)[int(match.group(2))] = value * 1e-6
    if len(up) != len(VCTRL_STEPS) or sorted(up) != sorted(down):
        raise SimulationError(f"{result.name}: expected {len(VCTRL_STEPS)} points each of I_up and I_dn")
    return np.array(VCTRL_STEPS), np.array([up[k] for k in sorted(up)]), np.array([down[k] for k in sorted(up)])


def mismatch_figures(results):
    worst = 0.0
    for result in results:
        vctrl, i_up, i_dn = pump_currents(result)
        inside = (vctrl >= CONTROL_RANGE[0] - 1e-9) & (vctrl <= CONTROL_RANGE[1] + 1e-9)
        ratio = np.abs(i_up[inside] - i_dn[inside]) / (0.5 * (i_up[inside] + i_dn[inside]))
        worst = max(worst, float(ratio.max()))
    return 100 * worst
