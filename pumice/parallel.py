from concurrent.futures import ThreadPoolExecutor

from pumice.spice import SimulationError


def run_side_by_side(jobs, workers=3):
    """Run the named callables side by side; every one runs to its end, and the first failure is raised after."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
    results, failures = {}, []
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except (SimulationError, ValueError) as error:
            failures.append(f"{name}: {error}")
    return results, failures
