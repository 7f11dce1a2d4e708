import mmap
from collections import Counter
from pathlib import Path

import numpy as np
from spicelib import RawRead, SpiceReadException

from jesper import MeasurementError

DATA_MARKER = b"\nBinary:\n"
DOUBLE_BYTES = 8


class RawPlot:
    """One plot of an ngspice binary raw file."""

    def __init__(self, path, name, vectors):
        self.path = Path(path)
        self.name = name
        self.vectors = vectors
        self.time = self.vectors.get("time")

    def voltage(self, node):
        if node == "0":
            return np.zeros_like(self.time)
        node = node.lower()
        for key in (f"v({node})", node):
            if key in self.vectors:
                return self.vectors[key]
        raise MeasurementError(f"{self.path.name}: node '{node}' is not in the file")


def _check_layout(blob, plots, path):
    """Fail unless the declared points and variables account for every byte of the file."""
    if not plots:
        raise MeasurementError(f"{path.name}: no plot with a 'Binary:' line")
    offset = 0
    for plot in plots:
        marker = blob.find(DATA_MARKER, offset)
        if marker < 0:
            raise MeasurementError(f"{path.name}: no 'Binary:' line where plot '{plot.get_plot_name()}' should start")
        start = marker + len(DATA_MARKER)
        size = plot.nPoints * plot.nVariables * DOUBLE_BYTES
        if len(blob) - start < size:
            raise MeasurementError(f"{path.name}: data block is {len(blob) - start} bytes, {size} expected, "
                                   "the file looks truncated")
        offset = start + size
    if blob[offset:].strip():
        raise MeasurementError(f"{path.name}: {len(blob) - offset} bytes after the last plot's declared points, "
                               "the header does not match the data")


def _vectors(plot):
    # ngspice gives every port of an XSPICE bridge a current under the bridge's one name
    # (i(a.xdut.adac)), and spicelib reads the data into a record type that refuses a repeated
    # field. The repeats are renamed in spicelib's private trace list (as laid out in spicelib 1.6.4)
    # before the data is read.
    names = plot.raw_params["Variables"]
    if len(set(names)) < len(names):
        seen = Counter()
        for info in plot._trace_info:
            seen[info.name] += 1
            if seen[info.name] > 1:
                info.name = f"{info.name}#{seen[info.name]}"
        names = plot.raw_params["Variables"] = [info.name for info in plot._trace_info]
    plot.read_trace_data(names)

    # the axis object's get_wave() returns abs(time) for an LTspice quirk, so the data is taken as stored
    return {name.lower(): np.asarray(plot.get_trace(name).data, dtype=float) for name in names}


def read_raw(path):
    """The transient plot of an ngspice binary raw file."""
    path = Path(path)
    try:
        with path.open("rb") as file:
            if file.read(6) != b"Title:":
                raise MeasurementError(f"{path.name}: no 'Title:' line at the start, not a raw file")
            blob = mmap.mmap(file.fileno(), 0, access=mmap.ACCESS_READ)
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    # spicelib reports a damaged header as its own exception, or as a KeyError or ValueError from the header fields
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        plots = raw.plots
        for plot in plots:
            if plot.raw_type == "values:":
                raise MeasurementError(f"{path.name}: ASCII raw file, set filetype=binary in the deck")
            if "complex" in plot.flags:
                raise MeasurementError(f"{path.name}: complex plot '{plot.get_plot_name()}', a transient is needed")
            listed = len(plot.raw_params["Variables"])
            if listed != plot.nVariables:
                raise MeasurementError(f"{path.name}: {listed} variables listed, {plot.nVariables} declared")
        _check_layout(blob, plots, path)
        transients = [plot for plot in plots if plot.get_plot_name().lower().startswith("transient")]
        if len(transients) != 1:
            raise MeasurementError(f"{path.name}: {len(transients)} transient plots, exactly one expected")
        plot = RawPlot(path, transients[0].get_plot_name(), _vectors(transients[0]))
    except KeyError as error:
        raise MeasurementError(f"{path.name}: header has no {error} line") from None
    except (SpiceReadException, ValueError, IndexError, UnicodeError) as error:
        raise MeasurementError(f"{path.name}: unreadable raw file ({type(error).__name__}: {error})") from None
    finally:
        blob.close()

    if plot.time is None or plot.time.size < 2:
        raise MeasurementError(f"{path.name}: no time vector with at least two points")
    if not all(np.all(np.isfinite(vector)) for vector in plot.vectors.values()):
        raise MeasurementError(f"{path.name}: NaN or infinity in the data")
    if np.any(np.diff(plot.time) < 0):
        raise MeasurementError(f"{path.name}: time runs backwards")
    return plot
