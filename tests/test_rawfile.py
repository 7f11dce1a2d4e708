import math

import numpy as np
import pytest

from jesper import MeasurementError
from jesper.rawfile import read_raw


def test_rc_case(raw_cases):
    plot = read_raw(raw_cases / "rc.raw")
    assert plot.name == "Transient Analysis"
    time = plot.time
    out = plot.voltage("out")
    # tau = 2 kohm x 1 nF; the step starts 0.5 ns late on average
    assert np.interp(2e-6 + 0.5e-9, time, out) == pytest.approx(1 - 1 / math.e, abs=2e-3)
    assert np.interp(6e-6, time, out) == pytest.approx(1 - math.exp(-3), abs=2e-3)
    assert np.allclose(plot.voltage("xrc.mid"), (plot.voltage("step") + out) / 2, atol=1e-9)
    assert not np.any(plot.voltage("0"))
    with pytest.raises(MeasurementError):
        plot.voltage("xrc.nothing")


def _damaged(raw_cases, tmp_path, edit):
    blob = bytearray((raw_cases / "rc.raw").read_bytes())
    path = tmp_path / "damaged.raw"
    path.write_bytes(edit(blob))
    return path


def _nan_in_data(blob):
    start = blob.index(b"Binary:\n") + len(b"Binary:\n")
    blob[start + 8 * 7:start + 8 * 8] = np.array([np.nan]).tobytes()
    return blob


@pytest.mark.parametrize("edit", [
    lambda blob: blob[:-100],
    lambda blob: blob.replace(b"No. Points:", b"No. Pints:"),
    lambda blob: blob.replace(b"No. Variables: 5", b"No. Variables: x"),
    lambda blob: b"garbage" + blob,
    _nan_in_data,
], ids=["truncated", "no_points", "garbled_count", "not_raw", "nan"])
def test_bad_raw_fails(raw_cases, tmp_path, edit):
    with pytest.raises(MeasurementError):
        read_raw(_damaged(raw_cases, tmp_path, edit))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "none.raw")
