import io
import sys
import threading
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


class HeldOutput(io.TextIOBase):
    """sys.stdout while jobs run side by side; a thread with a buffer of its own writes there."""

    def __init__(self, stream):
        self.stream = stream
        self.buffers = {}

    def write(self, text):
        return self.buffers.get(threading.get_ident(), self.stream).write(text)

    def flush(self):
        self.stream.flush()


def side_by_side(jobs):
    """Runs the callables side by side and returns their results in order.

    print() writes a line in two calls, so the lines of threads that print at once can be cut into each
    other, and a figure then loses its line end. What each job prints is held and printed whole, in the
    jobs' order, once every job has ended, so the log reads as if they had run one after another. The
    first job's exception is raised after that.
    """
    stream = sys.stdout
    held = HeldOutput(stream)
    buffers = [io.StringIO() for _ in jobs]

    def hold(job, buffer):
        held.buffers[threading.get_ident()] = buffer
        try:
            return job()
        finally:
            del held.buffers[threading.get_ident()]

    sys.stdout = held
    try:
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            futures = [pool.submit(hold, job, buffer) for job, buffer in zip(jobs, buffers)]
    finally:
        sys.stdout = stream
        for buffer in buffers:
            stream.write(buffer.getvalue())
        stream.flush()
    return [future.result() for future in futures]
