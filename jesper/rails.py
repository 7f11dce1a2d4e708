import numpy as np

from jesper import MeasurementError
from jesper.waves import crossings

BEYOND_V = 0.3
READ_WINDOW_S = 10e-9
REST_DELAY_S = 100e-9


def _zero_crossings(time, difference):
    index = np.flatnonzero(np.sign(difference[:-1]) * np.sign(difference[1:]) < 0)
    t0, t1 = time[index], time[index + 1]
    d0, d1 = difference[index], difference[index + 1]
    return t0 - d0 * (t1 - t0) / (d1 - d0)


def time_beyond(time, limits, start, end, excluded=()):
    """Time between start and end in which any waveform of limits, a list of (values, low, high),
    lies below its low or above its high, outside the excluded (start, end) spans. low and high
    are numbers, waveforms on the same time axis or None, and every waveform is taken as straight
    between its samples."""
    if end <= start:
        raise MeasurementError(f"empty window from {start * 1e9:.3f} to {end * 1e9:.3f} ns")
    differences = []
    for values, low, high in limits:
        if low is not None:
            differences.append((values - low, -1))
        if high is not None:
            differences.append((values - high, +1))
    marks = [time, [start, end]] + [_zero_crossings(time, difference) for difference, _ in differences]
    marks += [list(span) for span in excluded]
    grid = np.unique(np.concatenate([np.asarray(mark, dtype=float) for mark in marks]))
    grid = grid[(grid >= start) & (grid <= end)]
    middle = 0.5 * (grid[1:] + grid[:-1])
    outside = np.zeros(middle.size, dtype=bool)
    for difference, side in differences:
        outside |= side * np.interp(middle, time, difference) > 0
    for first, last in excluded:
        outside &= ~((middle > first) & (middle < last))
    return float(np.sum(np.diff(grid)[outside]))


def _first_after(times, instant):
    later = times[times > instant]
    return float(later[0]) if later.size else None


def transfers(time, g2, g3, level, start, end):
    """M2's rise and fall, and M3's next rise, of the first transfer between start and end."""
    rises = crossings(time, g2, level, +1)
    rise = _first_after(rises[rises < end], start)
    if rise is None:
        return None
    falls = crossings(time, g2, level, -1)
    fall = _first_after(falls[falls < end], rise)
    m3_ons = crossings(time, g3, level, +1)
    m3_on = _first_after(m3_ons[m3_ons < end], rise)
    return rise, fall, m3_on


def measure(record, strobes, vbat, calibrated):
    """Time of lin, lout and tx beyond the rails in the calibrated pulse, tx between pulses, and
    lout where M3 turns on at the end of every transfer. strobes are the fire edges, calibrated
    the index of the pulse that the rows judge."""
    time = record.time
    tx, lout, lin = record.get("tx"), record.get("lout"), record.get("lin")
    g2, g3, m1_gate = record.get("g2"), record.get("g3"), record.get("m1_gate")
    rail = record.get("vbat_pin")
    ends = np.append(strobes[1:], time[-1])

    rest, turn_on = [], []
    for start, end in zip(strobes, ends):
        found = transfers(time, g2, g3, vbat / 2, start, end)
        if found is None:
            continue
        _, fall, m3_on = found
        if fall is not None and fall + REST_DELAY_S < end:
            inside = (time > fall + REST_DELAY_S) & (time < end)
            rest.append(max(abs(float(np.interp(fall + REST_DELAY_S, time, tx))),
                            float(np.max(np.abs(tx[inside]), initial=0.0))))
        if m3_on is not None:
            turn_on.append(float(np.interp(m3_on, time, lout)))
    if not rest:
        raise MeasurementError(f"{record.path.name}: no transfer ends 100 ns before its next strobe")
    if not turn_on:
        raise MeasurementError(f"{record.path.name}: M3 never turns on after a transfer starts")

    start, end = strobes[calibrated], ends[calibrated]
    releases = crossings(time, m1_gate, vbat / 2, +1)
    releases = releases[(releases > start) & (releases < end)]
    if releases.size == 0:
        raise MeasurementError(f"{record.path.name}: m1_gate never rises in the calibrated pulse")
    release = float(releases[-1])
    return {
        "below_ns": time_beyond(time, [(lout, -BEYOND_V, None), (tx, -BEYOND_V, None)], start, end) * 1e9,
        "lin_beyond_ns": time_beyond(time, [(lin, -BEYOND_V, rail + BEYOND_V)], start, end,
                                     [(release, release + READ_WINDOW_S)]) * 1e9,
        "tx_rest_v": max(rest),
        "lout_m3_on_min_v": min(turn_on),
        "lout_m3_on_max_v": max(turn_on),
    }
