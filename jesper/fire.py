from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jesper import MeasurementError, rails
from jesper.waves import crossings, integrate, median_level, read_wrdata, window

CLOAD_F = 120e-12
ENERGY_CLOCKS = 25
CLOCK_S = 20e-9

# good pulse
MIN_PEAK_V = 4.0
WIDTH_FRACTION = 0.1
MIN_WIDTH_S = 140e-9
MAX_WIDTH_S = 200e-9
GROUND_BAND_V = 0.5

STROBES = 5
CALIBRATED = 5


@dataclass
class Pulse:
    start: float
    end: float
    peak_v: float
    peak_time: float
    excursions: int
    width_s: float | None
    end_v: float

    @property
    def good(self):
        return (self.excursions == 1
                and self.peak_v >= MIN_PEAK_V
                and self.width_s is not None
                and MIN_WIDTH_S <= self.width_s <= MAX_WIDTH_S
                and abs(self.end_v) <= GROUND_BAND_V)


def analyse_pulse(time, tx, start, end):
    t, v = window(time, tx, start, end)
    peak_index = int(np.argmax(v))
    peak_v = float(v[peak_index])
    level = WIDTH_FRACTION * peak_v
    above = v > level
    excursions = int(above[0]) + int(np.count_nonzero(~above[:-1] & above[1:]))

    # width of the excursion that holds the peak, only when both of its edges lie in the window
    width = None
    if peak_v > 0:
        below_before = np.flatnonzero(~above[:peak_index])
        below_after = np.flatnonzero(~above[peak_index:])
        if below_before.size and below_after.size:
            rise = below_before[-1]
            fall = peak_index + below_after[0]
            rise_time = t[rise] + (level - v[rise]) * (t[rise + 1] - t[rise]) / (v[rise + 1] - v[rise])
            fall_time = t[fall - 1] + (level - v[fall - 1]) * (t[fall] - t[fall - 1]) / (v[fall] - v[fall - 1])
            width = float(fall_time - rise_time)
    return Pulse(start, end, peak_v, float(t[peak_index]), excursions, width, float(v[-1]))


def measure(directory, cload=CLOAD_F, energy_clocks=ENERGY_CLOCKS, clock=CLOCK_S):
    record = read_wrdata(Path(directory) / "fire.txt")
    time = record.time
    tx = record.get("tx")
    il = record.get("il")
    m1_gate = record.get("m1_gate")
    vdd = median_level(record, "vdd_pin")
    vbat = median_level(record, "vbat_pin")

    strobes = crossings(time, record.get("fire"), vdd / 2, +1)
    if strobes.size < STROBES:
        raise MeasurementError(f"fire.txt: {strobes.size} fire strobes found, {STROBES} expected")
    ends = np.append(strobes[1:], time[-1])
    pulses = [analyse_pulse(time, tx, start, end) for start, end in zip(strobes, ends)]
    calibrated = pulses[CALIBRATED - 1]
    figures = {"good_pulses": sum(pulse.good for pulse in pulses)}

    # peak
    if calibrated.peak_v <= 0:
        raise MeasurementError("fire.txt: tx never rises in the calibrated window")
    figures["vpk_v"] = calibrated.peak_v

    # energy from the battery and vdd pins
    energy_end = calibrated.start + energy_clocks * clock
    if time[-1] < energy_end:
        raise MeasurementError(
            f"fire.txt: record ends at {time[-1] * 1e9:.1f} ns, before the energy window ends at {energy_end * 1e9:.1f} ns")
    power = record.get("vbat_pin") * record.get("ibat") + record.get("vdd_pin") * record.get("idd")
    energy = integrate(*window(time, power, calibrated.start, energy_end))
    figures["energy_ratio"] = energy / (cload * calibrated.peak_v ** 2)
    figures["energy_nj"] = energy * 1e9

    # residual at the release of M1
    releases = crossings(time, m1_gate, vbat / 2, +1)
    releases = releases[(releases >= calibrated.start) & (releases <= calibrated.end)]
    if releases.size == 0:
        raise MeasurementError("fire.txt: m1_gate never rises in the calibrated window")
    peak_current = float(np.max(window(time, il, calibrated.start, calibrated.end)[1]))
    if peak_current <= 0:
        raise MeasurementError("fire.txt: il never goes positive in the calibrated window")
    residual = float(np.interp(releases[-1], time, il)) / peak_current * 100
    figures["residual_pct"] = abs(residual)
    figures["residual_signed_pct"] = residual

    # enable to ready
    enables = crossings(time, record.get("enable"), vdd / 2, +1)
    if enables.size == 0:
        raise MeasurementError("fire.txt: enable never rises")
    readies = crossings(time, record.get("ready"), vdd / 2, +1)
    readies = readies[readies > enables[0]]
    if readies.size == 0:
        raise MeasurementError("fire.txt: ready never rises after enable")
    figures["ready_ns"] = (readies[0] - enables[0]) * 1e9

    # current left at the start of each charge
    charge_starts = crossings(time, m1_gate, vbat / 2, -1)
    for number, pulse in enumerate(pulses[:STROBES], start=1):
        starts = charge_starts[(charge_starts >= pulse.start) & (charge_starts <= pulse.end)]
        if starts.size == 0:
            raise MeasurementError(f"fire.txt: no charge starts after strobe {number}")
        figures[f"il_start_ma_{number}"] = float(np.interp(starts[0], time, il)) * 1e3

    figures["m4_vgs_v"] = float(np.interp(calibrated.peak_time, time, record.get("m4_vgs")))
    figures.update(rails.measure(record, strobes, vbat, CALIBRATED - 1))

    for number, pulse in enumerate(pulses[:STROBES], start=1):
        figures[f"vpk_v_{number}"] = pulse.peak_v

    # a calibrated pulse with no complete edge is no good pulse, and has no width to print
    if calibrated.width_s is not None:
        figures["width_ns_5"] = calibrated.width_s * 1e9
    return figures
