"""ngspice waveform tables."""

from pathlib import Path

import numpy as np

from measure import MeasureError


def vector_key(name):
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1].strip()
    return key


class Waves:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data
        self.time = data[:, 0]

    def find(self, name):
        key = vector_key(name)
        matches = [index for index, column in enumerate(self.names) if vector_key(column) == key]
        if len(matches) > 1:
            listed = ", ".join(self.names[index] for index in matches)
            raise MeasureError(f"{self.path}: {name} matches more than one column ({listed})")
        return matches[0] if matches else None

    def require(self, names):
        missing = [name for name in names if self.find(name) is None]
        if missing:
            raise MeasureError(
                f"{self.path}: missing column(s) {', '.join(missing)}; "
                f"the table has {', '.join(self.names)}"
            )

    def column(self, name):
        self.require([name])
        return self.data[:, self.find(name)]

    def value_at(self, name, seconds):
        if not self.time[0] <= seconds <= self.time[-1]:
            raise MeasureError(
                f"{self.path}: {name} is wanted at {seconds * 1e9:.4f} ns, outside the data "
                f"({self.time[0] * 1e9:.4f} to {self.time[-1] * 1e9:.4f} ns)"
            )
        return float(np.interp(seconds, self.time, self.column(name)))


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: waveform table not found")
    lines = path.read_text(errors="replace").splitlines()

    # check the header
    if not lines or not lines[0].split():
        raise MeasureError(f"{path}: no header line (write it with 'set wr_vecnames')")
    names = lines[0].split()
    if vector_key(names[0]) != "time":
        raise MeasureError(f"{path}: first column is {names[0]}, not time")
    if any(vector_key(name) == "time" for name in names[1:]):
        raise MeasureError(f"{path}: more than one time column (write it with 'set wr_singlescale')")

    # split the rows, allowing blank lines only at the end
    body = lines[1:]
    while body and not body[-1].strip():
        body.pop()
    rows = []
    for number, line in enumerate(body, start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} values, the header has {len(names)}"
            )
        rows.append(fields)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")

    # convert, finding the first bad value if any
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for number, fields in enumerate(rows, start=2):
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path}: line {number} holds {field!r}, not a number") from None
        raise
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(
            f"{path}: line {row + 2} holds {rows[row][column]} in column {names[column]}"
        )

    # ngspice 45 writes every time point once, so a repeat marks a joined or damaged file
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0))
        raise MeasureError(
            f"{path}: time does not increase at line {row + 3} "
            f"({rows[row][0]} then {rows[row + 1][0]})"
        )
    return Waves(path, names, data)


def crossings(time, values, level, start, stop):
    """Return (seconds, +1 rising or -1 falling) for each crossing of level between start and stop."""
    inner = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inner], [stop]))
    v = np.interp(t, time, values)

    # carry the side across samples that sit exactly on the level
    side = np.sign(v - level)
    known = np.flatnonzero(side)
    if known.size < 2:
        return []
    before, after = known[:-1], known[1:]
    changes = np.flatnonzero(side[before] != side[after])

    result = []
    for change in changes:
        first, second = before[change], after[change]
        if second == first + 1:
            when = t[first] + (level - v[first]) * (t[second] - t[first]) / (v[second] - v[first])
        else:
            when = t[first + 1]
        result.append((float(when), int(side[second])))
    return result
