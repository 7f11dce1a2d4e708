import math
from dataclasses import dataclass, field, fields, replace

import numpy as np

from jesper import MeasurementError
from jesper.fire import CLOAD_F, CLOCK_S

TRANSFER_LIMIT_CLOCKS = 12
SPACING_CLOCKS = 25
STEP_S = 20e-12


class ModelError(MeasurementError):
    """The parameters give a circuit that the model does not describe."""


@dataclass(frozen=True)
class Parameters:
    # supply and off-chip parts
    vbat: float
    inductance: float
    inductor_r: float
    battery_r: float
    load_c: float
    lin_c: float

    # switches at their own gate drive, and the body diodes
    r1: float
    r2: float
    r3: float
    r4: float
    diode_low: float
    diode_high: float

    # driver delays from the sequencer's edge to the gate at half the battery
    m1_on: float
    m1_off: float
    m1_on_recycle: float
    m1_off_recycle: float
    fine_step: float
    m2_on: float
    m2_off: float
    m3_off: float
    m3_on: float

    # sense
    strobe_delay: float
    threshold_v: float
    polarity: int

    # end of the transfer at lout's crossing: the zero_sense threshold, its delays to M3's gate and
    # to the sequencer's input, and the damping of lin after the comparator's decision
    zero_threshold_v: float
    zero_delay: float
    cross_delay: float
    r_damp: float
    damp_delay: float

    # drivers, level shifters, reference and comparator over one pulse and its idle clocks
    drive_energy: float

    clock: float = CLOCK_S

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ModelError(f"parameter {item.name} is {value!r}, not a finite number")
        for name in ("vbat", "inductance", "inductor_r", "load_c", "lin_c", "r1", "r2", "r3", "r4",
                     "diode_low", "diode_high", "r_damp", "clock"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} is {getattr(self, name)}, it must be positive")
        if self.polarity not in (-1, 1):
            raise ModelError(f"comparator polarity is {self.polarity}, not +1 or -1")

    @classmethod
    def from_mapping(cls, values):
        names = [item.name for item in fields(cls)]
        required = [item.name for item in fields(cls) if item.name != "clock"]
        missing = [name for name in required if name not in values]
        if missing:
            raise ModelError(f"parameters missing: {', '.join(missing)}")
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise ModelError(f"unknown parameters: {', '.join(unknown)}")
        converted = {}
        for name, value in values.items():
            try:
                converted[name] = int(value) if name == "polarity" else float(value)
            except (TypeError, ValueError):
                raise ModelError(f"parameter {name} is {value!r}, not a number") from None
        return cls(**converted)

    def with_tolerance(self, inductance=1.0, load_c=1.0, vbat=None):
        """The same circuit with the inductor and the load scaled, and another battery."""
        inductor_r = self.inductor_r * math.sqrt(inductance / load_c)
        return replace(self, inductance=self.inductance * inductance, load_c=self.load_c * load_c,
                       inductor_r=inductor_r, vbat=self.vbat if vbat is None else vbat)


# closed-form segments

def rl_current(i0, source, resistance, inductance, t):
    """Series RL driven by a source: L di/dt = source - R i."""
    final = source / resistance
    return final + (i0 - final) * np.exp(-t * resistance / inductance)


def rlc_response(i0, v0, source, resistance, inductance, capacitance, t):
    """Series RLC with the capacitor charged by the current: L di/dt = source - v - R i, C dv/dt = i."""
    alpha = resistance / (2 * inductance)
    omega0_squared = 1 / (inductance * capacitance)
    if alpha ** 2 >= omega0_squared:
        raise ModelError("the resonant loop is not underdamped")
    omega = math.sqrt(omega0_squared - alpha ** 2)
    u0 = v0 - source
    du0 = i0 / capacitance
    decay = np.exp(-alpha * t)
    cosine, sine = np.cos(omega * t), np.sin(omega * t)
    v = source + decay * (u0 * cosine + (du0 + alpha * u0) / omega * sine)
    i = capacitance * decay * (du0 * cosine - (alpha * du0 + omega0_squared * u0) / omega * sine)
    return i, v


def recycle_length(k, trim):
    """Whole clocks of recycle, as the sequencer clamps them."""
    taken = 2 * ((trim >> 3) & 1) + ((trim >> 2) & 1)
    return max(k - 1 - taken, 0)


@dataclass
class Pulse:
    code: int
    trim: int
    peak_v: float
    peak_time: float
    ipk: float
    transfer_end_current: float
    release_time: float | None
    residual_current: float
    battery_energy: float
    energy: float
    energy_ratio: float
    decision: int
    dumped_energy: float
    below_ground_s: float
    start_current: float
    crossing_time: float | None
    transfer_clocks: int
    damping_time: float | None
    damping_current: float | None
    waves: dict = field(repr=False, default_factory=dict)

    @property
    def residual_pct(self):
        return abs(self.residual_current) / self.ipk * 100

    @property
    def residual_signed_pct(self):
        return self.residual_current / self.ipk * 100


def transfer_end_clock(params, k, seen):
    """First clock of the recycle: the rising edge after the first falling edge that finds the
    crossing, seen by the sequencer at time seen (None for no crossing), or the 12-clock limit."""
    limit = k + TRANSFER_LIMIT_CLOCKS
    if seen is None:
        return limit
    falling = math.floor(seen / params.clock - 0.5) + 1
    return min(falling + 1, limit)


def _transfer_end_events(params, k, trim, end_clock, m3_on):
    """M3, M2 and the recycle from the clock that ends the transfer, and M1's release."""
    T = params.clock
    end = end_clock * T
    rlen = recycle_length(k, trim)
    events = [(m3_on, "m3", True), (end + params.m2_off, "m2", False)]
    release = None
    if rlen > 0:
        tail = 0.5 * T if not (trim >> 1) & 1 else 0.0
        fine = params.fine_step if not trim & 1 else 0.0
        release = (end_clock + rlen) * T + tail + params.m1_off_recycle + fine
        events += [(end + params.m1_on_recycle, "m1", True), (release, "m1", False)]
    return events, release


def _lin_end(params, m1, m2, damp, current):
    """Source, resistance and supply behind the inductor's lin end, or None while it floats."""
    if m1 and m2:
        raise ModelError("M1 and M2 are on together")
    if m1:
        return params.vbat, params.r1 + params.battery_r, True
    if m2:
        return 0.0, params.r2, False
    if damp:
        return 0.0, params.r_damp, False
    if current > 0:
        return -params.diode_low, 0.0, False
    if current < 0:
        return params.vbat + params.diode_high, params.battery_r, True
    return None


def _first(mask):
    index = np.flatnonzero(mask)
    return int(index[0]) + 1 if index.size else None


def run_pulse(params, code, trim, current=0.0, keep_waves=False):
    """One pulse from its charge: the transfer ends at lout's sensed crossing, then recycle, the
    comparator's reading of lin and the damping of lin after it. current is the inductor's current
    at the start, left by the pulse before."""
    k = min(max(code, 2), 6)
    T = params.clock
    L = params.inductance
    start_current = current
    limit = (k + TRANSFER_LIMIT_CLOCKS) * T
    events = [(params.m1_on, "m1", True), (k * T + params.m1_off, "m1", False),
              (k * T + params.m2_on, "m2", True), (k * T + params.m3_off, "m3", False), (limit, "limit", True)]
    events.sort(key=lambda event: event[0])

    switches = {"m1": False, "m2": False, "m3": True, "damp": current != 0.0}
    vc, clamped, armed = 0.0, False, False
    crossing = end_clock = release = None
    battery_charge = dumped = below = 0.0
    peak = peak_time = ipk = 0.0
    transfer_end_current = None
    residual = None
    end_time = limit + (k + 2) * T
    pieces = []

    def end_transfer(clock, m3_on):
        nonlocal end_clock, release, end_time
        end_clock = clock
        added, release = _transfer_end_events(params, k, trim, clock, m3_on)
        events.extend(added)
        events.sort(key=lambda event: event[0])
        end_time = release + STEP_S if release is not None else (clock + 2) * T

    now = 0.0
    index = 0
    while now < end_time:
        while index < len(events) and events[index][0] <= now:
            when, switch, on = events[index]
            index += 1
            if switch == "limit":
                if end_clock is None:
                    end_transfer(k + TRANSFER_LIMIT_CLOCKS, limit + params.m3_on)
                continue
            if switch == "m3" and on and not switches["m3"]:
                # tx still charged when M3 turns on is dumped through M4 and M3
                transfer_end_current = current
                dumped += 0.5 * params.load_c * vc ** 2
                vc, clamped = 0.0, False
            if switch == "m1" and on:
                switches["damp"] = False
            if release is not None and switch == "m1" and not on and when == release:
                residual = current
            switches[switch] = on
        until = events[index][0] if index < len(events) else end_time
        until = min(until, end_time)
        if until <= now:
            continue

        t = np.arange(0.0, until - now, STEP_S)
        t = np.append(t, until - now)
        lin = _lin_end(params, switches["m1"], switches["m2"], switches["damp"], current)
        on_capacitor = not switches["m3"] and not clamped
        if lin is None:
            segment_i, segment_v = np.zeros_like(t), np.full_like(t, vc)
        elif on_capacitor:
            source, resistance, _ = lin
            series = resistance + params.inductor_r + params.r4
            segment_i, segment_v = rlc_response(current, vc, source, series, L, params.load_c, t)
        else:
            source, resistance, _ = lin
            lout = -params.diode_low if clamped else 0.0
            series = resistance + params.inductor_r + (0.0 if clamped else params.r3)
            segment_i = rl_current(current, source - lout, series, L, t)
            segment_v = np.full_like(t, lout if clamped else vc)

        # events inside the segment: a body diode or the tx clamp stops conducting, tx clamps, or
        # lout falls back through the zero_sense threshold once it has risen above it
        stop, change = len(t) - 1, None
        lin_diode = lin is not None and not (switches["m1"] or switches["m2"] or switches["damp"])
        if lin_diode:
            hit = _first(np.sign(segment_i[1:]) != np.sign(current))
            if hit is not None and hit < stop:
                stop, change = hit, "diode off"
        if on_capacitor and lin is not None:
            hit = _first(segment_v[1:] < -params.diode_low)
            if hit is not None and hit < stop:
                stop, change = hit, "clamp"
            if crossing is None and switches["m2"]:
                above = segment_v > params.zero_threshold_v
                rise = 0 if armed else _first(above[1:])
                if rise is not None:
                    armed = True
                    hit = _first(~above[rise + 1:])
                    if hit is not None and rise + hit < stop:
                        stop, change = rise + hit, "crossing"
        if clamped:
            hit = _first(segment_i[1:] >= 0)
            if hit is not None and hit < stop:
                stop, change = hit, "unclamp"
        t, segment_i, segment_v = t[:stop + 1], segment_i[:stop + 1], segment_v[:stop + 1]

        if lin is not None and lin[2]:
            battery_charge += float(np.trapezoid(segment_i, t))
        if on_capacitor and float(np.max(segment_v)) > peak:
            best = int(np.argmax(segment_v))
            peak, peak_time = float(segment_v[best]), now + float(t[best])
        ipk = max(ipk, float(np.max(segment_i)))
        if clamped:
            below += float(t[-1])
        if keep_waves:
            pieces.append((now + t, segment_i, segment_v))

        current, vc = float(segment_i[-1]), float(segment_v[-1])
        now += float(t[-1])
        if change == "diode off":
            current = 0.0
        elif change == "clamp":
            vc, clamped = -params.diode_low, True
        elif change == "unclamp":
            current, clamped = 0.0, False
        elif change == "crossing":
            crossing = now
            end_transfer(transfer_end_clock(params, k, now + params.cross_delay), now + params.zero_delay)

    if transfer_end_current is None:
        raise ModelError("the transfer does not end inside the pulse")
    damping_time = damping_current = None
    if release is None:
        # no recycle: the reversed current returns through M1's body diode, and the window stays shut
        residual, decision = current, 0
    else:
        # the window closes, and the answer is taken, on the falling edge after the sense clock
        closing = (end_clock + recycle_length(k, trim) + 2.5) * T
        decision = comparator_decision(params, residual, release, closing)
        if release + params.strobe_delay < closing:
            damping_time = release + params.strobe_delay + params.damp_delay
            damping_current = lin_after_release(params, residual, params.strobe_delay + params.damp_delay)[1]

    battery_energy = params.vbat * battery_charge
    energy = battery_energy + params.drive_energy
    waves = {}
    if keep_waves:
        waves = {name: np.concatenate([piece[column] for piece in pieces])
                 for column, name in enumerate(("time", "il", "tx"))}
    return Pulse(code=k, trim=trim, peak_v=peak, peak_time=peak_time, ipk=ipk,
                 transfer_end_current=transfer_end_current, release_time=release,
                 residual_current=residual, battery_energy=battery_energy, energy=energy,
                 energy_ratio=energy / (CLOAD_F * peak ** 2) if peak > 0 else math.inf,
                 decision=decision, dumped_energy=dumped, below_ground_s=below,
                 start_current=start_current,
                 crossing_time=crossing, transfer_clocks=end_clock - k,
                 damping_time=damping_time, damping_current=damping_current, waves=waves)


def carried_current(params, pulse, spacing=SPACING_CLOCKS):
    """Inductor current at the next pulse's charge, spacing clocks after this one's: lin held at
    ground through the damping switch from the comparator's decision, lout through M3."""
    if pulse.damping_time is None:
        return 0.0
    elapsed = spacing * params.clock + params.m1_on - pulse.damping_time
    if elapsed < 0:
        raise ModelError("the next charge starts before the damping of lin")
    resistance = params.r_damp + params.inductor_r + params.r3
    return pulse.damping_current * math.exp(-elapsed * resistance / params.inductance)


def lin_after_release(params, residual, delay):
    """lin and the inductor current at a time after M1's release: lin's own capacitance rings
    with the inductor, lout held by M3, clamped one body diode above the battery or below ground."""
    L = params.inductance
    series = params.inductor_r + params.r3
    top, bottom = params.vbat + params.diode_high, -params.diode_low
    v = params.vbat - residual * (params.r1 + params.battery_r)
    current = residual
    clamp = None
    now = 0.0
    while now < delay:
        t = np.append(np.arange(0.0, delay - now, STEP_S), delay - now)
        if clamp is None:
            # the charge-direction current leaves lin, so the capacitor's own current is its negative
            into_lin, segment_v = rlc_response(-current, v, 0.0, series, L, params.lin_c, t)
            segment_i = -into_lin
            hit_top = _first(segment_v[1:] > top)
            hit_bottom = _first(segment_v[1:] < bottom)
            hits = [hit for hit in (hit_top, hit_bottom) if hit is not None]
            if not hits:
                return float(segment_v[-1]), float(segment_i[-1])
            stop = min(hits)
            clamp = top if stop == hit_top else bottom
            v = clamp
        else:
            segment_i = rl_current(current, clamp, series, L, t)
            stop = _first(np.sign(segment_i[1:]) != np.sign(current))
            if stop is None:
                return clamp, float(segment_i[-1])
            clamp = None
        current = 0.0 if clamp is None else float(segment_i[stop])
        now += float(t[stop])
    return float(v), current


def comparator_decision(params, residual, release, closing):
    """1 when the comparator reads the recycle as too short. The sequencer takes its answer when
    the strobe window closes, and a strobe later than that leaves the comparator in reset (0)."""
    strobe = release + params.strobe_delay
    if strobe >= closing:
        return 0
    level = lin_after_release(params, residual, params.strobe_delay)[0]
    above = level > params.threshold_v
    return int(above) if params.polarity > 0 else int(not above)


def search(params, code, pulses=5, spacing=SPACING_CLOCKS):
    """The sequencer's trim search from enable: bits from 40 ns down, one a pulse, a wide bit
    skipped where it would leave no whole clock of recycle, with the current left by each pulse
    carried into the next. Returns every pulse fired."""
    k = min(max(code, 2), 6)
    trim, step = 0, 0
    current = 0.0
    fired = []
    for _ in range(pulses):
        if step >= 4:
            pulse = run_pulse(params, k, trim, current)
        else:
            probe = step
            if probe == 0 and k < 4:
                probe = 1
            if probe == 1 and k < (5 if trim & 0b1000 else 3):
                probe = 2
            bit = 0b1000 >> probe
            tested = trim | bit
            pulse = run_pulse(params, k, tested, current)
            trim = tested & ~bit if pulse.decision else tested
            step = probe + 1
        fired.append(pulse)
        current = carried_current(params, pulse, spacing)
    return fired, trim, step >= 4


def calibrated_pulse(params, code, pulses=5, spacing=SPACING_CLOCKS):
    """The last of five pulses from enable, as the fire bench measures it."""
    fired, trim, done = search(params, code, pulses, spacing)
    if not done:
        raise ModelError(f"the search at code {code} has not finished after {pulses} pulses")
    return fired[-1], fired, trim
