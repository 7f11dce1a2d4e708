import numpy as np
import pytest

from conftest import pwl, write_wrdata
from jesper import MeasurementError, blocks

VDD = 1.8
VBAT = 3.6

# edges of the sequencer lines in drive.sp, ns
M1_EDGES = [(700, 820), (1000, 1080), (1200, 1320), (1500, 1580)]
REC_EDGES = [(1000, 1090), (1500, 1580)]
M2_EDGES = [(820, 1000), (1320, 1500)]
DELAYS_NS = {"m1_on": 1.7, "m1_off": 2.0, "m2_on": 3.1, "m2_off": 1.9, "m3_off": 1.4, "m3_on": 1.6,
             "m1_on_recycle": 3.4, "m1_off_recycle": 7.6}
FINE_NS = 4.7
STROBE_NS = 7.4
DAMP_NS = 2.6


def logic(t, edges, high=VDD):
    points = [(0, 0.0)]
    for rise, fall in edges:
        points += [(rise - 0.05, 0.0), (rise + 0.05, high), (fall - 0.05, high), (fall + 0.05, 0.0)]
    points.append((t[-1] + 1, 0.0))
    return pwl(t, points)


def drive_columns(delays=DELAYS_NS, fine=FINE_NS, strobe=STROBE_NS, damp=DAMP_NS):
    t = np.arange(0.0, 1720.0, 0.05)
    on = []
    for number, (rise, fall) in enumerate(M1_EDGES):
        recycle = number % 2 == 1
        start = rise + (delays["m1_on_recycle"] if recycle else delays["m1_on"])
        if recycle:
            tail_fall = REC_EDGES[number // 2][1]
            end = tail_fall + delays["m1_off_recycle"] + (fine if number == 1 else 0.0)
        else:
            end = fall + delays["m1_off"]
        on.append((start, end))
    m1_gate = VBAT - logic(t, on, VBAT)
    g2 = logic(t, [(rise + delays["m2_on"], fall + delays["m2_off"]) for rise, fall in M2_EDGES], VBAT)
    g3 = VBAT - logic(t, [(rise + delays["m3_off"], fall + delays["m3_on"]) for rise, fall in M2_EDGES], VBAT)
    releases = [on[1][1], on[3][1]]
    cmp_clk = logic(t, [(release + strobe, release + strobe + 30) for release in releases], VBAT)
    gd = logic(t, [(release + strobe + damp, next_rise) for release, next_rise in zip(releases, (1200, 1700))], VBAT)
    return {
        "time": t * 1e-9,
        "s_m1": logic(t, M1_EDGES),
        "s_m1_rec": logic(t, REC_EDGES),
        "s_m2": logic(t, M2_EDGES),
        "s_m3_off": logic(t, M2_EDGES),
        "m1_gate": m1_gate,
        "cmp_clk": cmp_clk,
        "xsw.g2": g2,
        "xsw.g3": g3,
        "xsw.gd": gd,
        "m4_vgs": np.zeros_like(t),
        "vb": np.full_like(t, VBAT),
        "vdd_dut": np.full_like(t, VDD),
        # 1 mA from the battery for 100 ns of pulse A, nothing from vdd
        "ibat": pwl(t, [(0, 0.0), (749.9, 0.0), (750, 1e-3), (850, 1e-3), (850.1, 0.0), (1720, 0.0)]),
        "idd": np.zeros_like(t),
    }


def test_drive_known_delays(tmp_path):
    write_wrdata(tmp_path / "drive.txt", drive_columns())
    figures = blocks.drive_figures(tmp_path / "drive.txt")
    for name, value in DELAYS_NS.items():
        assert figures[name] * 1e9 == pytest.approx(value, abs=0.02), name
    assert figures["fine_step"] * 1e9 == pytest.approx(FINE_NS, abs=0.03)
    assert figures["strobe_delay"] * 1e9 == pytest.approx(STROBE_NS, abs=0.03)
    assert figures["damp_delay"] * 1e9 == pytest.approx(DAMP_NS, abs=0.03)
    assert figures["drive_energy"] == pytest.approx(VBAT * 1e-3 * 100e-9, rel=1e-3)


def test_drive_late_strobe_is_measured(tmp_path):
    write_wrdata(tmp_path / "drive.txt", drive_columns(strobe=75.0))
    assert blocks.drive_figures(tmp_path / "drive.txt")["strobe_delay"] * 1e9 == pytest.approx(75.0, abs=0.03)


@pytest.mark.parametrize("gate", ["xsw.g2", "xsw.gd"])
def test_drive_gate_that_never_moves_fails(tmp_path, gate):
    columns = drive_columns()
    columns[gate] = np.zeros_like(columns["time"])
    write_wrdata(tmp_path / "drive.txt", columns)
    with pytest.raises(MeasurementError):
        blocks.drive_figures(tmp_path / "drive.txt")


def test_drive_missing_column_fails(tmp_path):
    columns = drive_columns()
    del columns["cmp_clk"]
    write_wrdata(tmp_path / "drive.txt", columns)
    with pytest.raises(MeasurementError):
        blocks.drive_figures(tmp_path / "drive.txt")


def sense_columns(threshold, polarity=1, flips=None):
    t = np.arange(0.0, 1700.0, 0.1)
    edges = [(850 + 20 * n, 860 + 20 * n) for n in range(41)]
    lin = pwl(t, [(0, 3.14), (850, 3.14), (1670, 3.34), (1700, 3.34)])
    decided = np.zeros_like(t)
    for rise, fall in edges:
        level = np.interp(rise, t, lin)
        high = (level > threshold) if polarity > 0 else (level < threshold)
        if flips is not None and rise in flips:
            high = not high
        decided[(t > rise + 1) & (t < fall + 0.5)] = VDD if high else 0.0
    return {"time": t * 1e-9, "lin": lin, "vref": np.full_like(t, 3.24), "cmp": decided,
            "cmp_clk": logic(t, edges, VBAT), "vb": np.full_like(t, VBAT), "vdd_pin": np.full_like(t, VDD)}


@pytest.mark.parametrize("polarity", [1, -1])
def test_sense_threshold_and_polarity(tmp_path, polarity):
    write_wrdata(tmp_path / "sense.txt", sense_columns(3.2525, polarity))
    figures = blocks.sense_figures(tmp_path / "sense.txt")
    # the ramp moves 5 mV a clock
    assert figures["threshold_v"] == pytest.approx(3.2525, abs=0.003)
    assert figures["polarity"] == polarity
    assert figures["vref"] == pytest.approx(3.24)


def test_sense_without_a_change_fails(tmp_path):
    write_wrdata(tmp_path / "sense.txt", sense_columns(4.0))
    with pytest.raises(MeasurementError):
        blocks.sense_figures(tmp_path / "sense.txt")


def test_sense_with_a_stray_decision_fails(tmp_path):
    write_wrdata(tmp_path / "sense.txt", sense_columns(3.2525, flips={870}))
    with pytest.raises(MeasurementError):
        blocks.sense_figures(tmp_path / "sense.txt")


SWITCHES_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
clin_pf = 3.3058858872e+00
vb1                 =  3.599008e+00
r1_ohm = 2.7361885366e+00
r2_ohm = 2.7090039639e+00
r3_ohm = 2.7084749883e+00
r4_ohm = 1.5839728577e+00
diode_low_v = 7.8990260000e-01
diode_high_v = 1.0038280000e+00
r_damp_ohm = 1.5523000000e+02
"""


def test_switches_known_values():
    figures = blocks.switch_figures(SWITCHES_LOG)
    assert figures["lin_c"] == pytest.approx(3.3058858872e-12)
    assert figures["r4"] == pytest.approx(1.5839728577)
    assert figures["diode_high"] == pytest.approx(1.003828)
    assert figures["r_damp"] == pytest.approx(155.23)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("r2_ohm = 2.7090039639e+00\n", ""),
    lambda text: text.replace("2.7090039639e+00", "nan"),
    lambda text: text.replace("2.7090039639e+00", "2.7o9"),
    lambda text: text + "r3_ohm = 1.0\n",
    lambda text: text.replace("1.5839728577e+00", "-1.58"),
], ids=["missing", "nan", "garbled", "twice", "negative"])
def test_switches_bad_log_fails(edit):
    with pytest.raises(MeasurementError):
        blocks.switch_figures(edit(SWITCHES_LOG))


ZERO_THRESHOLD_V = 0.42
ZERO_DELAY_NS = 2.3
CROSS_DELAY_NS = 3.1


def zero_columns(threshold=ZERO_THRESHOLD_V, delay=ZERO_DELAY_NS, cross_delay=CROSS_DELAY_NS):
    """lout falling through the threshold at 0.21 and then 0.07 V/ns, M3 on and the sequencer's
    input up after their delays."""
    t = np.arange(0.0, 1700.0, 0.05)
    source = pwl(t, [(0, 0), (200, 0), (250, 6), (300, 6), (300 + 6.5 / 0.21, -0.5), (600, -0.5), (700, 0),
                     (900, 0), (950, 6), (1000, 6), (1000 + 6.5 / 0.07, -0.5), (1500, -0.5), (1600, 0)])
    crossings = [300 + (6 - threshold) / 0.21, 1000 + (6 - threshold) / 0.07]
    return {"time": t * 1e-9, "lout_src": source, "lout": source,
            "g3": logic(t, [(crossing + delay, end) for crossing, end in zip(crossings, (600, 1500))], VBAT),
            "cross_b": logic(t, [(crossing + cross_delay, end) for crossing, end in zip(crossings, (605, 1505))]),
            "vb": np.full_like(t, VBAT), "vdd_pin": np.full_like(t, VDD)}


def test_zero_known_threshold_and_delays(tmp_path):
    write_wrdata(tmp_path / "zero.txt", zero_columns())
    figures = blocks.zero_figures(tmp_path / "zero.txt")
    assert figures["zero_threshold_v"] == pytest.approx(ZERO_THRESHOLD_V, abs=0.005)
    assert figures["zero_delay"] * 1e9 == pytest.approx(ZERO_DELAY_NS, abs=0.05)
    assert figures["cross_delay"] * 1e9 == pytest.approx(CROSS_DELAY_NS, abs=0.05)


def test_zero_ahead_of_lout_fails(tmp_path):
    write_wrdata(tmp_path / "zero.txt", zero_columns(delay=-1.0))
    with pytest.raises(MeasurementError):
        blocks.zero_figures(tmp_path / "zero.txt")


def test_zero_without_m3_fails(tmp_path):
    columns = zero_columns()
    columns["g3"] = np.zeros_like(columns["time"])
    write_wrdata(tmp_path / "zero.txt", columns)
    with pytest.raises(MeasurementError):
        blocks.zero_figures(tmp_path / "zero.txt")


def test_pulse_peak(tmp_path):
    t = np.arange(0.0, 1600.0, 1.0)
    tx = np.where((t > 1200) & (t < 1380), 6.6 * np.sin(np.pi * (t - 1200) / 180), 0.0)
    columns = {"time": t * 1e-9, "tx": tx, "lin": np.zeros_like(t),
               "il": np.where((t > 1080) & (t < 1200), (t - 1080) * 0.125e-3, 0.0),
               "fire": pwl(t, [(0, 0), (1006, 0), (1008, VDD), (1060, VDD), (1062, 0), (1600, 0)]),
               "m1_gate": np.full_like(t, VBAT), "vb": np.full_like(t, VBAT)}
    write_wrdata(tmp_path / "pulse.txt", columns)
    figures = blocks.pulse_figures(tmp_path / "pulse.txt")
    assert figures["peak_v"] == pytest.approx(6.6, rel=1e-3)
    assert figures["peak_time"] * 1e9 == pytest.approx(1290, abs=1)
    assert figures["ipk"] == pytest.approx(14.875e-3, rel=1e-2)

    columns["tx"] = np.zeros_like(t)
    write_wrdata(tmp_path / "pulse.txt", columns)
    with pytest.raises(MeasurementError):
        blocks.pulse_figures(tmp_path / "pulse.txt")


def test_missing_files_fail(tmp_path):
    for function, name in ((blocks.drive_figures, "drive.txt"), (blocks.sense_figures, "sense.txt"),
                           (blocks.pulse_figures, "pulse.txt"), (blocks.zero_figures, "zero.txt")):
        with pytest.raises(MeasurementError):
            function(tmp_path / name)
