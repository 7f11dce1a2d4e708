import math
import subprocess
from pathlib import Path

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


def _set_value(blob, index, value):
    start = blob.index(b"Binary:\n") + len(b"Binary:\n")
    blob[start + 8 * index:start + 8 * (index + 1)] = np.array([value]).tobytes()
    return blob


def _one_point_short(blob):
    points = int(blob.split(b"No. Points: ")[1].split(b"\n")[0])
    return blob.replace(b"No. Points: %d" % points, b"No. Points: %d" % (points - 1))


@pytest.mark.parametrize("edit", [
    lambda blob: blob[:-100],
    lambda blob: blob.replace(b"No. Points:", b"No. Pints:"),
    lambda blob: blob.replace(b"No. Variables: 5", b"No. Variables: x"),
    lambda blob: b"garbage" + blob,
    lambda blob: _set_value(blob, 7, np.nan),
    lambda blob: blob.replace(b"No. Variables: 5", b"No. Variables: 4"),
    _one_point_short,
    lambda blob: blob + bytes(16),
    lambda blob: blob[:blob.index(b"Binary:")],
    lambda blob: blob + blob,
    lambda blob: _set_value(blob, 3 * 5, -1e-9),
    lambda blob: b"",
], ids=["truncated", "no_points", "garbled_count", "not_raw", "nan", "count_mismatch", "points_short",
        "trailing_bytes", "no_data", "two_transients", "time_backwards", "empty"])
def test_bad_raw_fails(raw_cases, tmp_path, edit):
    with pytest.raises(MeasurementError):
        read_raw(_damaged(raw_cases, tmp_path, edit))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "none.raw")


def _run_deck(folder, deck):
    (folder / "case.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "case.cir"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


def test_ascii_raw_fails(tmp_path):
    deck = (Path(__file__).parent / "cases" / "rc.cir").read_text()
    _run_deck(tmp_path, deck.replace("filetype=binary", "filetype=ascii"))
    with pytest.raises(MeasurementError, match="ASCII"):
        read_raw(tmp_path / "rc.raw")


BRIDGE_DECK = """bridge case for the raw reader tests
* ngspice names the current of every port of the dac bridge i(adac)
va a 0 pwl(0 0 1u 1)
vb b 0 pwl(0 1 1u 0)
aadc [a b] [da db] adc
adac [da db] [x y] dac
.model adc adc_bridge(in_low=0.3 in_high=0.7)
.model dac dac_bridge(out_low=0 out_high=1.8)
rx x 0 1k
ry y 0 1k

.control
set num_threads=1
set filetype=binary
tran 10n 2u
write bridge.raw
.endc
.end
"""


def test_repeated_names(tmp_path):
    _run_deck(tmp_path, BRIDGE_DECK)
    plot = read_raw(tmp_path / "bridge.raw")
    assert {"i(adac)", "i(adac)#2"} <= set(plot.vectors)
    assert plot.voltage("x")[0] == pytest.approx(0, abs=1e-6)
    assert plot.voltage("x")[-1] == pytest.approx(1.8, abs=1e-3)
    assert plot.voltage("y")[0] == pytest.approx(1.8, abs=1e-3)
    assert plot.voltage("y")[-1] == pytest.approx(0, abs=1e-6)
