import re
from pathlib import Path

import numpy as np

from jesper import MeasurementError


class RawPlot:
    """One plot of an ngspice binary raw file."""

    def __init__(self, path, name, variables, data):
        self.path = Path(path)
        self.name = name
        self.vectors = {variable: data[:, index] for index, variable in enumerate(variables)}
        self.time = self.vectors.get("time")

    def voltage(self, node):
        if node == "0":
            return np.zeros_like(self.time)
        for key in (f"v({node})", node):
            if key in self.vectors:
                return self.vectors[key]
        raise MeasurementError(f"{self.path.name}: node '{node}' is not in the file")


def _read_plot(blob, offset, path):
    header = {}
    variables = []
    while True:
        end = blob.find(b"\n", offset)
        if end < 0:
            raise MeasurementError(f"{path.name}: header ends before 'Binary:'")
        line = blob[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        if line.startswith("Binary:"):
            break
        if line.startswith("Values:"):
            raise MeasurementError(f"{path.name}: ASCII raw file, set filetype=binary in the deck")
        if "count" in header and len(variables) < header["count"] and line.startswith(("\t", " ")):
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(len(variables)):
                raise MeasurementError(f"{path.name}: garbled variable line '{line.strip()}'")
            variables.append(fields[1].lower())
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            header["flags"] = value.split()
        elif key == "plotname":
            header["plotname"] = value.strip()
        elif key in ("no. variables", "no. points"):
            if not re.fullmatch(r"\s*\d+\s*", value):
                raise MeasurementError(f"{path.name}: garbled line '{line}'")
            header["variables" if "variables" in key else "points"] = int(value)
        elif key == "variables":
            if "variables" not in header:
                raise MeasurementError(f"{path.name}: variable list before its count")
            header["count"] = header["variables"]

    for needed in ("flags", "plotname", "variables", "points"):
        if needed not in header:
            raise MeasurementError(f"{path.name}: header has no '{needed}' line")
    if len(variables) != header["variables"]:
        raise MeasurementError(f"{path.name}: {len(variables)} variables listed, {header['variables']} declared")
    if "complex" in header["flags"]:
        raise MeasurementError(f"{path.name}: complex plot '{header['plotname']}', a transient is needed")

    size = header["points"] * header["variables"] * 8
    if len(blob) - offset < size:
        raise MeasurementError(f"{path.name}: data block is {len(blob) - offset} bytes, {size} expected, the file looks truncated")
    data = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=offset)
    data = data.reshape(header["points"], header["variables"])
    return RawPlot(path, header["plotname"], variables, data), offset + size


def read_raw(path):
    """The transient plot of an ngspice binary raw file."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    plots = []
    offset = 0
    while offset < len(blob):
        if blob[offset:offset + 1].isspace():
            offset += 1
            continue
        if not blob.startswith(b"Title:", offset):
            raise MeasurementError(f"{path.name}: unexpected bytes at offset {offset}, not a raw file")
        plot, offset = _read_plot(blob, offset, path)
        plots.append(plot)

    transients = [plot for plot in plots if plot.name.lower().startswith("transient")]
    if len(transients) != 1:
        raise MeasurementError(f"{path.name}: {len(transients)} transient plots, exactly one expected")
    plot = transients[0]
    if plot.time is None or plot.time.size < 2:
        raise MeasurementError(f"{path.name}: no time vector with at least two points")
    if not all(np.all(np.isfinite(vector)) for vector in plot.vectors.values()):
        raise MeasurementError(f"{path.name}: NaN or infinity in the data")
    if np.any(np.diff(plot.time) < 0):
        raise MeasurementError(f"{path.name}: time runs backwards")
    return plot
