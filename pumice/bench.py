import resource
import sys
import time

from pumice.decks import figure
from pumice.filter_trim import bench_filter_trim
from pumice.integer_bench import bench_integer
from pumice.loop_bench import bench_loop
from pumice.model_bench import bench_model, bench_model_slow_cold
from pumice.oscillator import bench_vco_fast_hot
from pumice.spice import Corner, SimulationError
from pumice.supply_bench import bench_supply
from pumice.vco_current_bench import bench_vco_current, bench_vco_current_cold


BENCHES = {"model": bench_model, "loop": bench_loop, "integer": bench_integer, "supply": bench_supply,
           "filter_trim": bench_filter_trim,
           "vco_current": bench_vco_current, "vco_current_cold": bench_vco_current_cold,
           "vco_fast_hot": bench_vco_fast_hot, "model_slow_cold": bench_model_slow_cold}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m pumice.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    name = argv[1]
    corner = Corner()
    started = time.monotonic()
    status = 1
    try:
        BENCHES[name](corner)
        status = 0
    except (SimulationError, ValueError) as error:
        print(f"bench {name} failed at {corner.name}: {error}", file=sys.stderr)
    finally:
        # ngspice runs are children of this process, so their CPU time is counted once they are reaped
        figure(f"{name}_cpu_s", cpu_seconds(), 6)
        figure(f"{name}_wall_s", time.monotonic() - started, 6)
        sys.stdout.flush()
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
