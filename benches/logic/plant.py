import bisect
import csv
import math
from pathlib import Path

FREF = 250e6
BANDS = 8
TAP_VOLTS = {1: 0.20, 2: 0.30, 3: 0.40}     # force code to forced vtune
LOOP_TAU = 0.3e-6                            # closed-loop settling of vtune


class TableError(ValueError):
    pass


class OscillatorTable:
    """Ring frequency against vtune in each band, interpolated linearly between the bench's points."""

    def __init__(self, vtunes, columns, source=""):
        if len(vtunes) < 2:
            raise TableError(f"{source}: fewer than two vtune points")
        if any(b <= a for a, b in zip(vtunes, vtunes[1:])):
            raise TableError(f"{source}: vtune does not increase")
        if len(columns) != BANDS or any(len(column) != len(vtunes) for column in columns):
            raise TableError(f"{source}: expected {BANDS} bands of {len(vtunes)} points")
        for band, column in enumerate(columns):
            if any(not math.isfinite(f) or f <= 0 for f in column):
                raise TableError(f"{source}: band {band} has a frequency that is not positive")
            if any(b <= a for a, b in zip(column, column[1:])):
                raise TableError(f"{source}: band {band} does not rise with vtune")
        self.vtunes = list(vtunes)
        self.columns = [list(column) for column in columns]
        self.source = source

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no oscillator table")
        lines = path.read_text().splitlines()
        # the first line names the generator
        rows = list(csv.reader(lines[1:]))
        if not rows:
            raise TableError(f"{path}: no header")
        header = [name.strip() for name in rows[0]]
        expected = ["vtune_v"] + [f"band{band}_ghz" for band in range(BANDS)]
        if header != expected:
            raise TableError(f"{path}: header {header} is not {expected}")
        vtunes, columns = [], [[] for _ in range(BANDS)]
        for number, row in enumerate(rows[1:], start=3):
            if not row:
                continue
            if len(row) != len(expected):
                raise TableError(f"{path}:{number}: {len(row)} fields")
            try:
                values = [float(field) for field in row]
            except ValueError as error:
                raise TableError(f"{path}:{number}: {error}") from None
            vtunes.append(values[0])
            for band in range(BANDS):
                columns[band].append(values[band + 1] * 1e9)
        return cls(vtunes, columns, str(path))

    def scaled(self, factor):
        return OscillatorTable(self.vtunes, [[f * factor for f in column] for column in self.columns],
                               f"{self.source} x {factor}")

    def frequency(self, band, vtune):
        """Ring frequency in Hz; vtune is held inside the table."""
        points, column = self.vtunes, self.columns[band]
        if vtune <= points[0]:
            return column[0]
        if vtune >= points[-1]:
            return column[-1]
        k = bisect.bisect_right(points, vtune) - 1
        share = (vtune - points[k]) / (points[k + 1] - points[k])
        return column[k] + share * (column[k + 1] - column[k])

    def vtune_for(self, band, frequency):
        """vtune that gives this frequency in the band, held at the table's ends."""
        points, column = self.vtunes, self.columns[band]
        if frequency <= column[0]:
            return points[0]
        if frequency >= column[-1]:
            return points[-1]
        k = bisect.bisect_right(column, frequency) - 1
        share = (frequency - column[k]) / (column[k + 1] - column[k])
        return points[k] + share * (points[k + 1] - points[k])


class Loop:
    """vtune of the forced or closed loop, advanced over one division of the ring."""

    def __init__(self, table, error=0.0, vtune=0.30):
        self.table = table
        self.error = error               # closed loop settles at (1 + error) N fref
        self.vtune = vtune

    def division(self, band, force, modulus, ratio):
        """Length in seconds of one division by modulus; ratio is the average N the loop locks to."""
        table = self.table
        if force:
            self.vtune = TAP_VOLTS[force]
            return modulus / table.frequency(band, self.vtune)
        goal = table.vtune_for(band, ratio * FREF * (1.0 + self.error))
        start = self.vtune
        length = modulus / table.frequency(band, start)
        middle = goal + (start - goal) * math.exp(-0.5 * length / LOOP_TAU)
        length = modulus / table.frequency(band, middle)
        self.vtune = goal + (start - goal) * math.exp(-length / LOOP_TAU)
        return length
