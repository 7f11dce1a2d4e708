import pytest

import math

from conftest import (HALF_SINE_NS, IL_START_MA, M3_EARLY_NS, PEAKS_V, VBAT, WIDTH_NS, assert_failed, figures_of,
                      fire_columns, run_post, write_wrdata)
from jesper import MeasurementError, fire


def measure(tmp_path, **changes):
    write_wrdata(tmp_path / "fire.txt", fire_columns(**changes))
    return fire.measure(tmp_path)


def test_known_record(fire_dir):
    figures = fire.measure(fire_dir)
    assert figures["good_pulses"] == 5
    assert figures["vpk_v"] == pytest.approx(6.7, abs=1e-6)
    for number, peak in enumerate(PEAKS_V, start=1):
        assert figures[f"vpk_v_{number}"] == pytest.approx(peak, abs=1e-6)
    assert figures["width_ns_5"] == pytest.approx(WIDTH_NS, abs=0.05)

    # 0.72 nJ from the battery, 0.36 nJ back into it, 0.18 nJ from vdd
    assert figures["energy_nj"] == pytest.approx(0.54, rel=1e-4)
    assert figures["energy_ratio"] == pytest.approx(0.54e-9 / (120e-12 * 6.7 ** 2), rel=1e-4)

    assert figures["residual_pct"] == pytest.approx(4.0, abs=1e-4)
    assert figures["residual_signed_pct"] == pytest.approx(4.0, abs=1e-4)
    assert figures["ready_ns"] == pytest.approx(200.0, abs=1e-6)
    for number, current in enumerate(IL_START_MA, start=1):
        assert figures[f"il_start_ma_{number}"] == pytest.approx(current, abs=1e-6)
    assert figures["m4_vgs_v"] == pytest.approx(3.75, abs=1e-9)

    assert figures["below_ns"] == 0
    assert figures["lin_beyond_ns"] == 0
    assert figures["tx_rest_v"] == 0
    turn_on = [peak * math.sin(math.pi * (HALF_SINE_NS - early) / HALF_SINE_NS)
               for peak, early in zip(PEAKS_V, M3_EARLY_NS)]
    assert figures["lout_m3_on_min_v"] == pytest.approx(min(turn_on), abs=1e-3)
    assert figures["lout_m3_on_max_v"] == pytest.approx(max(turn_on), abs=1e-3)
    assert max(turn_on) > 0.3 > min(turn_on)


@pytest.mark.parametrize("order", [1, -1])
def test_m3_turn_on_in_either_order(tmp_path, order):
    early = (0, 1, 4, 2, 3)[::order]
    figures = measure(tmp_path, m3_early=early, peaks=(6.7,) * 5)
    assert figures["lout_m3_on_min_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["lout_m3_on_max_v"] == pytest.approx(6.7 * math.sin(math.pi * 176 / 180), abs=1e-3)


@pytest.mark.parametrize("excursions, below, beyond", [
    # lout 0.6 V under ground for 5 ns: under -0.3 V from half of each 1 ns ramp
    ([("lout", 400, 5, -0.6)], 6.0, 0.0),
    # tx and lout under ground apart, then overlapping, counted once where both are
    ([("lout", 400, 5, -0.6), ("tx", 420, 3, -0.6)], 10.0, 0.0),
    ([("lout", 400, 5, -0.6), ("tx", 402, 5, -0.6)], 8.0, 0.0),
    # lin 0.6 V over the battery for 5 ns, then under ground
    ([("lin", 500, 5, VBAT + 0.6)], 0.0, 5.0 + 2 * 0.6 / (VBAT + 0.6) * 0.5),
    ([("lin", 520, 5, -0.6)], 0.0, 6.0),
    # inside the 10 ns after the release at 460 ns, and running 4.5 ns past its end
    ([("lin", 462, 3, -0.6)], 0.0, 0.0),
    ([("lin", 467, 6, -0.6)], 0.0, 4.5),
], ids=["lout", "apart", "overlap", "lin_high", "lin_low", "read", "past_read"])
def test_beyond_the_rails(tmp_path, excursions, below, beyond):
    figures = measure(tmp_path, excursions=excursions)
    assert figures["below_ns"] == pytest.approx(below, abs=1e-6)
    assert figures["lin_beyond_ns"] == pytest.approx(beyond, abs=1e-6)


@pytest.mark.parametrize("offsets, rest", [((0.0, 0.08, 0.0, 0.0, 0.0), 0.08), ((0.0, 0.0, 0.0, 0.0, -0.12), 0.12),
                                           ((0.05, 0.0, 0.0, -0.07, 0.0), 0.07)])
def test_tx_between_pulses(tmp_path, offsets, rest):
    assert measure(tmp_path, settle_offsets=offsets)["tx_rest_v"] == pytest.approx(rest, abs=1e-9)


def test_reversed_residual(tmp_path):
    figures = measure(tmp_path, residual_5=-0.9)
    assert figures["residual_pct"] == pytest.approx(6.0, abs=1e-4)
    assert figures["residual_signed_pct"] == pytest.approx(-6.0, abs=1e-4)


def test_overrides_scale_energy(tmp_path):
    write_wrdata(tmp_path / "fire.txt", fire_columns())
    result = run_post("fire", "--dir", str(tmp_path), "--cload-pf", "96")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["energy_ratio"] == pytest.approx(0.54e-9 / (96e-12 * 6.7 ** 2), rel=1e-4)


@pytest.mark.parametrize("changes", [
    {"peaks": (6.0, 7.4, 3.5, 6.9, 6.7)},
    {"second_bump": 1},
    {"half_sines": (180, 180, 180, 140, 180)},
    {"half_sines": (220, 180, 180, 180, 180)},
    {"settle_offsets": (0.55, 0.0, 0.0, 0.0, 0.0)},
], ids=["low", "two_humps", "narrow", "wide", "not_settled"])
def test_one_bad_pulse(tmp_path, changes):
    assert measure(tmp_path, **changes)["good_pulses"] == 4


def test_calibrated_pulse_without_edges(tmp_path):
    columns = fire_columns(peaks=PEAKS_V[:4] + (0.05,), settle_offsets=(0.0, 0.0, 0.0, 0.0, 0.5))
    write_wrdata(tmp_path / "fire.txt", columns)
    result = run_post("fire", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["good_pulses"] == 4
    assert "width_ns_5" not in figures
    assert "# width_ns_5 not measured" in result.stdout


def test_settled_within_band(tmp_path):
    assert measure(tmp_path, settle_offsets=(0.45, 0.0, 0.0, 0.0, 0.45))["good_pulses"] == 5


def test_cli_prints_figures(fire_dir):
    result = run_post("fire", env={"SIGNOFF_DIR": str(fire_dir)})
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["good_pulses"] == 5
    assert figures["vpk_v"] == pytest.approx(6.7, abs=1e-5)
    assert {"energy_ratio", "residual_pct", "residual_signed_pct", "ready_ns", "il_start_ma_5",
            "m4_vgs_v", "vpk_v_1", "width_ns_5"} <= set(figures)


def _replace_field(path, line_number, column, text):
    lines = path.read_text().splitlines()
    fields = lines[line_number].split()
    fields[column] = text
    lines[line_number] = " " + "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage", ["missing_file", "missing_column", "garbled", "truncated", "nan",
                                    "short_record", "four_strobes", "no_ready",
                                    "no_g3", "no_transfer"])
def test_bad_input_fails(tmp_path, damage):
    columns = fire_columns(
        end_ns=2990 if damage == "short_record" else 3100,
        strobes=(500, 1000, 1500, 2000) if damage == "four_strobes" else (500, 1000, 1500, 2000, 2500),
        ready_after_enable=damage != "no_ready")
    if damage == "missing_column":
        del columns["ibat"]
    elif damage == "no_g3":
        del columns["g3"]
    elif damage == "no_transfer":
        columns["g2"] = columns["g2"] * 0
    path = tmp_path / "fire.txt"
    write_wrdata(path, columns)
    if damage == "missing_file":
        path.unlink()
    elif damage == "garbled":
        _replace_field(path, 1500, 1, "6.1x+00")
    elif damage == "truncated":
        text = path.read_text()
        path.write_text(text[:len(text) - 40])
    elif damage == "nan":
        _replace_field(path, 2750, 1, "nan")

    result = run_post("fire", "--dir", str(tmp_path))
    assert_failed(result)
    with pytest.raises(MeasurementError):
        fire.measure(tmp_path)
