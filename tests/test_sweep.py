import json

import pytest

from jesper import MeasurementError
from jesper.model import ModelError, Pulse
from jesper.sweep import load_parameters, misses


def pulse(peak_v=6.6, residual_pct=1.0, energy_ratio=0.27):
    ipk = 0.015
    return Pulse(code=6, trim=0, peak_v=peak_v, peak_time=0.0, ipk=ipk, transfer_end_current=-0.013,
                 release_time=4e-7, residual_current=residual_pct / 100 * ipk, battery_energy=0.0,
                 energy=0.0, energy_ratio=energy_ratio, decision=0, dumped_energy=0.0, below_ground_s=0.0,
                 start_current=0.0, crossing_time=3e-7, transfer_clocks=10, damping_time=4.2e-7,
                 damping_current=1e-3)


def test_nominal_point_misses_nothing():
    assert misses(6, 120, pulse()) == []


@pytest.mark.parametrize("code, load, point, expected", [
    (6, 120, pulse(peak_v=8.7), ["peak"]),
    (6, 96, pulse(peak_v=8.7), []),
    (6, 96, pulse(peak_v=10.2), ["peak above the drain-source limit"]),
    (6, 144, pulse(peak_v=3.9), ["peak below a good pulse"]),
    (6, 120, pulse(residual_pct=8.5), ["residual"]),
    (6, 120, pulse(residual_pct=-8.5), ["residual"]),
    (6, 120, pulse(energy_ratio=0.46), ["energy"]),
    (2, 120, pulse(peak_v=2.3, energy_ratio=0.6), []),
    (2, 120, pulse(peak_v=2.3, residual_pct=9.0), ["residual"]),
])
def test_rows_of_a_sweep_point(code, load, point, expected):
    assert misses(code, load, point) == expected


def test_missing_or_garbled_parameters_fail(tmp_path):
    with pytest.raises(MeasurementError):
        load_parameters(tmp_path, "tt")
    folder = tmp_path / "tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "parameters.json").write_text("{not json")
    with pytest.raises(MeasurementError):
        load_parameters(tmp_path, "tt")
    (folder / "parameters.json").write_text(json.dumps({"vbat": 3.6}))
    with pytest.raises(ModelError):
        load_parameters(tmp_path, "tt")
