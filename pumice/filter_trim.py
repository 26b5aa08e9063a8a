"""The loop filter's R C after the RC trim, from the replica timer and the filter's AC run at the code it picks.

A short bench on the cells bias and loop_filter. The replica RC timer deck (benches/bias_rctimer.sp) gives the
timer's delay, the whole reference cycles that the logic counts and the ctrim code that model/calibration.py's
rc_trim picks from that count (pumice/filter_code.py). The filter's AC deck (benches/loop_filter_ac.sp) then runs
at that code and its complement, and the filter's elements are read from the corner's netlist with the switch
chains' resistances from those runs, and confirmed against the measured transimpedance at 0.2, 10 and 50 MHz
within the model's 2% (pumice/filter_bench.py, pumice/blocks.py), as the model bench takes them.

The figure is built from those confirmed elements, not from the typed trim law: R2 C2 (the zero), R2 C1 and
R3 C3 at the code, each as a share of its nominal product, and rc_after_trim is the one furthest from 1. The
trim law scales every capacitor alike, so in the drawn filter the three shares agree; a slice at the wrong value
or on the wrong ctrim bit, or a timer that counts wrong, moves at least one of them.
"""

import math
import time

from model.blocks import FILTER_MATCH_LIMIT_PCT, FilterMismatch
from model.calibration import trimmed_rc
from pumice import filter_bench
from pumice.blocks import loop_filters
from pumice.decks import figure
from pumice.filter_bench import FilterNetlistError
from pumice.filter_code import rc_timer, report_filter_code
from pumice.spice import Runner

# The filter's design values at rspread and cspread 1, to which the trim law C = Cnom (0.72 + 0.15 code) refers
# (cells/loop_filter.sch: C1 0.5 pF, C2 20 pF and C3 0.2 pF trimmed, R2 7 kohm, R3 10 kohm)
NOMINAL = {"r2": 7e3, "r3": 10e3, "c1": 0.5e-12, "c2": 20e-12, "c3": 0.2e-12}
PRODUCTS = (("r2c2", "r2", "c2"), ("r2c1", "r2", "c1"), ("r3c3", "r3", "c3"))


def element_value(source, key):
    """One element's value in ohm or farad, from a dict or an object's attribute; a value that is missing, not a
    number, not finite or not positive fails."""
    value = source.get(key) if isinstance(source, dict) else getattr(source, key, None)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise FilterNetlistError(f"{key} is {value!r}, not a positive element, so no R C share")
    return float(value)


def rc_shares(elements, nominal=NOMINAL):
    """R2 C2, R2 C1 and R3 C3 of the filter's elements at their code, each as a share of its nominal product.

    elements holds r2, r3, c1, c2 and c3 in ohm and farad (pumice/filter_bench.py's FilterElements, or a dict).
    """
    return {name: element_value(elements, r) * element_value(elements, c)
            / (element_value(nominal, r) * element_value(nominal, c)) for name, r, c in PRODUCTS}


def rc_after_trim(shares):
    """The share furthest from 1 by ratio (0.5 as far as 2), with its product's name."""
    if not shares:
        raise FilterNetlistError("no R C share to judge")
    name = max(shares, key=lambda key: abs(math.log(shares[key])))
    return name, shares[name]


def confirmed_elements(runs, code, limit=FILTER_MATCH_LIMIT_PCT):
    """The filter's elements at the code and their worst difference from its AC run, which must lie within limit."""
    if code not in runs.measured:
        raise FilterMismatch(f"no AC run of the filter at ctrim code {code}")
    _, match = loop_filters(runs)
    if not match[code] <= limit:
        raise FilterMismatch(f"the filter's elements at ctrim code {code} differ from its AC run by "
                             f"{match[code]:.2f}%, more than {limit:g}%, so no R C after trim")
    return runs.elements[code], match[code]


def measure(runner):
    """Timer run, the code from its count, the filter's AC runs at that code; prints the bench's figures."""
    found = rc_timer(runner)
    report_filter_code(found)
    figure("rc_timer_count", found.count)
    started = time.monotonic()
    runs = filter_bench.run_filter(runner, [found.code])
    elements, match = confirmed_elements(runs, found.code)
    print(f"{elements.describe()}; AC difference {match:.3f}% (limit {FILTER_MATCH_LIMIT_PCT:g}%), "
          f"AC runs at codes {' '.join(str(code) for code in sorted(runs.measured))}, CPU {runs.cpu_s:.1f} s, "
          f"wall {time.monotonic() - started:.1f} s")
    figure("filter_match_pct", match)
    figure("filter_cpu_s", runs.cpu_s)
    shares = rc_shares(elements)
    for name, share in shares.items():
        figure(f"rc_share_{name}", share, 6)
    name, worst = rc_after_trim(shares)
    corner = runner.corner
    print(f"R C after trim at ctrim {found.code}: R2 C2 {shares['r2c2']:.4f}, R2 C1 {shares['r2c1']:.4f}, "
          f"R3 C3 {shares['r3c3']:.4f} of nominal; the furthest from 1 is {name}, {worst:.4f} (the typed trim law "
          f"gives {trimmed_rc(corner.rspread, corner.cspread, found.code):.4f})")
    figure("rc_after_trim", worst, 6)
    return worst


def bench_filter_trim(corner):
    measure(Runner(corner, jobs=2))
