import math
from dataclasses import dataclass, field, fields, replace

import numpy as np

from jesper import MeasurementError
from jesper.fire import CLOAD_F, CLOCK_S

TRANSFER_CLOCKS = 9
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

    # drivers, level shifters, reference and comparator over one pulse and its idle clocks
    drive_energy: float

    clock: float = CLOCK_S

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ModelError(f"parameter {item.name} is {value!r}, not a finite number")
        for name in ("vbat", "inductance", "inductor_r", "load_c", "lin_c", "r1", "r2", "r3", "r4",
                     "diode_low", "diode_high", "clock"):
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
    waves: dict = field(repr=False, default_factory=dict)

    @property
    def residual_pct(self):
        return abs(self.residual_current) / self.ipk * 100

    @property
    def residual_signed_pct(self):
        return self.residual_current / self.ipk * 100


def _switch_events(params, k, trim):
    T = params.clock
    start = k * T
    end = (k + TRANSFER_CLOCKS) * T
    rlen = recycle_length(k, trim)
    events = [
        (params.m1_on, "m1", True),
        (start + params.m1_off, "m1", False),
        (start + params.m2_on, "m2", True),
        (start + params.m3_off, "m3", False),
        (end + params.m2_off, "m2", False),
        (end + params.m3_on, "m3", True),
    ]
    release = None
    if rlen > 0:
        tail = 0.5 * T if not (trim >> 1) & 1 else 0.0
        fine = params.fine_step if not trim & 1 else 0.0
        release = (k + TRANSFER_CLOCKS + rlen) * T + tail + params.m1_off_recycle + fine
        events += [(end + params.m1_on_recycle, "m1", True), (release, "m1", False)]
    return sorted(events, key=lambda event: event[0]), release


def _lin_end(params, m1, m2, current):
    """Source, resistance and supply behind the inductor's lin end, or None while it floats."""
    if m1 and m2:
        raise ModelError("M1 and M2 are on together")
    if m1:
        return params.vbat, params.r1 + params.battery_r, True
    if m2:
        return 0.0, params.r2, False
    if current > 0:
        return -params.diode_low, 0.0, False
    if current < 0:
        return params.vbat + params.diode_high, params.battery_r, True
    return None


def _first(mask):
    index = np.flatnonzero(mask)
    return int(index[0]) + 1 if index.size else None


def run_pulse(params, code, trim, keep_waves=False):
    """One pulse from rest: charge, transfer and recycle, then the comparator's reading of lin."""
    k = min(max(code, 2), 6)
    T = params.clock
    L = params.inductance
    events, release = _switch_events(params, k, trim)
    end_time = max((2 * k + 10) * T, (release or 0.0) + T)

    switches = {"m1": False, "m2": False, "m3": True}
    current, vc, clamped = 0.0, 0.0, False
    battery_charge = dumped = below = 0.0
    peak = peak_time = ipk = 0.0
    transfer_end_current = None
    residual = None
    pieces = []

    now = 0.0
    index = 0
    while now < end_time:
        while index < len(events) and events[index][0] <= now:
            _, switch, on = events[index]
            if switch == "m3" and on:
                # tx still charged at the end of the transfer is dumped through M4 and M3
                transfer_end_current = current
                dumped += 0.5 * params.load_c * max(vc, 0.0) ** 2
                vc, clamped = 0.0, False
            if release is not None and switch == "m1" and not on and events[index][0] == release:
                residual = current
            switches[switch] = on
            index += 1
        until = events[index][0] if index < len(events) else end_time
        until = min(until, end_time)

        t = np.arange(0.0, until - now, STEP_S)
        t = np.append(t, until - now)
        lin = _lin_end(params, switches["m1"], switches["m2"], current)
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

        # events inside the segment: a body diode or the tx clamp stops conducting, or tx clamps
        stop, change = len(t) - 1, None
        lin_diode = lin is not None and not (switches["m1"] or switches["m2"])
        if lin_diode:
            hit = _first(np.sign(segment_i[1:]) != np.sign(current))
            if hit is not None and hit < stop:
                stop, change = hit, "diode off"
        if on_capacitor and lin is not None:
            hit = _first(segment_v[1:] < -params.diode_low)
            if hit is not None and hit < stop:
                stop, change = hit, "clamp"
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
        if change == "diode off":
            current = 0.0
        elif change == "clamp":
            vc, clamped = -params.diode_low, True
        elif change == "unclamp":
            current, clamped = 0.0, False
        now += float(t[-1])

    if transfer_end_current is None:
        raise ModelError("the transfer does not end inside the pulse")
    if release is None:
        # no recycle: the reversed current returns through M1's body diode, and the window stays shut
        residual, decision = current, 0
    else:
        decision = comparator_decision(params, residual, release, k)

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
                 decision=decision, dumped_energy=dumped, below_ground_s=below, waves=waves)


def lin_after_release(params, residual, delay):
    """lin at a time after M1's release: lin's own capacitance rings with the inductor, lout
    held by M3, clamped one body diode above the battery or below ground."""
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
                return float(segment_v[-1])
            stop = min(hits)
            clamp = top if stop == hit_top else bottom
            v = clamp
        else:
            segment_i = rl_current(current, clamp, series, L, t)
            stop = _first(np.sign(segment_i[1:]) != np.sign(current))
            if stop is None:
                return clamp
            clamp = None
        current = 0.0 if clamp is None else float(segment_i[stop])
        now += float(t[stop])
    return float(v)


def comparator_decision(params, residual, release, k):
    """1 when the comparator reads the recycle as too short. The sequencer samples it at the
    edge after clock 2k+9, and a strobe later than that leaves the comparator in reset (0)."""
    strobe = release + params.strobe_delay
    if strobe >= (2 * k + 10) * params.clock:
        return 0
    level = lin_after_release(params, residual, params.strobe_delay)
    above = level > params.threshold_v
    return int(above) if params.polarity > 0 else int(not above)


def search(params, code, pulses=5):
    """The sequencer's trim search from enable: bits from 40 ns down, one a pulse, a wide bit
    skipped where it would leave no whole clock of recycle. Returns every pulse fired."""
    k = min(max(code, 2), 6)
    trim, step = 0, 0
    fired = []
    for _ in range(pulses):
        if step >= 4:
            fired.append(run_pulse(params, k, trim))
            continue
        probe = step
        if probe == 0 and k < 4:
            probe = 1
        if probe == 1 and k < (5 if trim & 0b1000 else 3):
            probe = 2
        bit = 0b1000 >> probe
        tested = trim | bit
        pulse = run_pulse(params, k, tested)
        fired.append(pulse)
        trim = tested & ~bit if pulse.decision else tested
        step = probe + 1
    return fired, trim, step >= 4


def calibrated_pulse(params, code, pulses=5):
    """The last of five pulses from enable, as the fire bench measures it."""
    fired, trim, done = search(params, code, pulses)
    if not done:
        raise ModelError(f"the search at code {code} has not finished after {pulses} pulses")
    return fired[-1], fired, trim
