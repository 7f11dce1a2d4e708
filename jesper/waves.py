import math
from pathlib import Path

import numpy as np

from jesper import MeasurementError


class Record:
    """Columns of one ngspice wrdata file, keyed by the names in its header."""

    def __init__(self, path, columns):
        self.path = Path(path)
        self.columns = columns
        self.time = self.get("time")

    def get(self, name):
        if name not in self.columns:
            raise MeasurementError(f"{self.path.name}: column '{name}' is missing")
        return self.columns[name]


def read_wrdata(path):
    path = Path(path)
    try:
        raw_bytes = path.read_bytes()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    try:
        text = raw_bytes.decode("ascii")
    except UnicodeDecodeError:
        raise MeasurementError(f"{path.name}: not a text file") from None

    # ngspice ends every row with a newline, so a missing one means the file was cut
    if not text.endswith("\n"):
        raise MeasurementError(f"{path.name}: last line is not terminated, the file looks truncated")

    lines = text.rstrip("\n").split("\n")
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or not lines[0].strip():
        raise MeasurementError(f"{path.name}: no header line")

    names = lines[0].split()
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path.name}: repeated column names in the header")
    if "time" not in names:
        raise MeasurementError(f"{path.name}: no 'time' column")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path.name}: line {number} has {len(fields)} fields, the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path.name}: line {number} holds a field that is not a number") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path.name}: fewer than two rows of data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        bad_row = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        raise MeasurementError(f"{path.name}: NaN or infinity at line {bad_row}")
    record = Record(path, {name: data[:, index] for index, name in enumerate(names)})
    if np.any(np.diff(record.time) < 0):
        raise MeasurementError(f"{path.name}: time runs backwards")
    return record


def crossings(time, values, level, direction):
    """Interpolated times where values pass level, direction +1 rising or -1 falling."""
    above = values > level
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(time, values, start, end):
    """Samples between start and end, with the two ends interpolated in."""
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return t, v


def integrate(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def split_at_level(time, level_values, level, *others):
    """Insert a sample wherever level_values passes level, so segments lie wholly on one side."""
    above = level_values > level
    index = np.flatnonzero(above[:-1] != above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = level_values[index], level_values[index + 1]
    fraction = (level - v0) / (v1 - v0)
    new_time = t0 + fraction * (t1 - t0)

    def merged(values, inserted):
        return np.insert(values, index + 1, inserted)

    result = [merged(time, new_time), merged(level_values, np.full(index.size, level))]
    for other in others:
        result.append(merged(other, other[index] + fraction * (other[index + 1] - other[index])))
    return result


def time_and_charge_below(time, voltage, current, level):
    """Total time with voltage below level, and the integral of current over that time."""
    t, v, i = split_at_level(time, voltage, level, current)
    middle = 0.5 * (v[1:] + v[:-1])
    below = middle < level
    dt = np.diff(t)
    charge = 0.5 * (i[1:] + i[:-1]) * dt
    return float(np.sum(dt[below])), float(np.sum(charge[below]))


def median_level(record, name):
    level = float(np.median(record.get(name)))
    if not math.isfinite(level) or level <= 0:
        raise MeasurementError(f"{record.path.name}: median of '{name}' is {level}, not a supply")
    return level
