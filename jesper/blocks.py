import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from jesper import MeasurementError
from jesper.fire import CLOAD_F, CLOCK_S, ENERGY_CLOCKS
from jesper.waves import crossings, integrate, read_wrdata, window

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

RESPONSE_S = 30e-9
STROBE_S = 120e-9
DECISION_S = 8e-9

# lout's falls through ground in zero.sp, fast then slow
ZERO_SLOPES_V_S = (0.21e9, 0.07e9)

# off-chip parts of the benches
INDUCTANCE_H = 27e-6
INDUCTOR_R = 29.6
BATTERY_R = 0.1
PAD_F = 1e-12


def write_deck(name, directory, header, netlist, root=ROOT):
    """A block deck of benches/model with the corner's header and cells included after its title.
    $ROOT is replaced, and d_cosim reads the sequencer from a link in the run folder, because
    ngspice lowers the case of paths in sim_args."""
    directory = Path(directory)
    source = DECKS / f"{name}.sp"
    try:
        lines = source.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {source}: {error.strerror}") from None
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"no file {path}")

    body = "\n".join(lines[1:]).replace('"$ROOT/spice/pulser.spice"', '"pulser.spice"')
    body = body.replace("$ROOT", str(root))
    if "pulser.spice" in body:
        pulser = (Path(root) / "spice" / "pulser.spice").read_text()
        pulser = pulser.replace('"$ROOT/build/sequencer.vvp"', '"sequencer.vvp"').replace("$ROOT", str(root))
        (directory / "pulser.spice").write_text(pulser)
        link = directory / "sequencer.vvp"
        if link.is_symlink() or link.exists():
            link.unlink()
        target = Path(root) / "build" / "sequencer.vvp"
        if not target.is_file():
            raise MeasurementError(f"no {target}: run make rtl")
        link.symlink_to(target)

    deck = directory / f"{name}.cir"
    deck.write_text(f"{lines[0]}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n")
    return deck


def run_deck(deck):
    """ngspice in batch on one thread; any error voids the run."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE)]
    if status != 0 or errors:
        raise MeasurementError(f"ngspice failed on {deck.name} (exit {status}): "
                               + (errors[0].strip() if errors else "see " + log.name))
    return text


def printed_values(text, names, source):
    """Values that a deck printed as name = number, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if name in found:
                raise MeasurementError(f"{source}: {name} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{source}: {name} is '{match.group(2)}', not a number") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{source}: {name} is {value}")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{source}: {', '.join(missing)} not printed")
    return found


def _edges(record, name, level, direction, count):
    found = crossings(record.time, record.get(name), level, direction)
    if found.size != count:
        raise MeasurementError(f"{record.path.name}: {name} has {found.size} edges of that sign, {count} expected")
    return found


def _response(record, name, level, direction, after, within=RESPONSE_S):
    """Time from an edge to the first crossing of a gate after it."""
    found = crossings(record.time, record.get(name), level, direction)
    found = found[(found > after) & (found < after + within)]
    if found.size == 0:
        raise MeasurementError(f"{record.path.name}: {name} does not follow the edge at {after * 1e9:.2f} ns")
    return float(found[0] - after)


def drive_figures(path):
    """Driver delays, the delay cell's step, the strobe delay and the energy of one pulse from
    the two pulses of drive.sp: A with the half-clock tail and the 5 ns step, B with neither."""
    record = read_wrdata(path)
    vdd = float(np.median(record.get("vdd_dut")))
    vbat = float(np.median(record.get("vb")))
    half_logic, half_battery = vdd / 2, vbat / 2

    m1_rise = _edges(record, "s_m1", half_logic, +1, 4)
    m1_fall = _edges(record, "s_m1", half_logic, -1, 4)
    rec_fall = _edges(record, "s_m1_rec", half_logic, -1, 2)
    rec_rise = _edges(record, "s_m1_rec", half_logic, +1, 2)
    m2_rise = _edges(record, "s_m2", half_logic, +1, 2)
    m2_fall = _edges(record, "s_m2", half_logic, -1, 2)
    m3_rise = _edges(record, "s_m3_off", half_logic, +1, 2)
    m3_fall = _edges(record, "s_m3_off", half_logic, -1, 2)

    figures = {
        "m1_on": _response(record, "m1_gate", half_battery, -1, m1_rise[0]),
        "m1_off": _response(record, "m1_gate", half_battery, +1, m1_fall[0]),
        "m2_on": _response(record, "xsw.g2", half_battery, +1, m2_rise[0]),
        "m2_off": _response(record, "xsw.g2", half_battery, -1, m2_fall[0]),
        "m3_off": _response(record, "xsw.g3", half_battery, -1, m3_rise[0]),
        "m3_on": _response(record, "xsw.g3", half_battery, +1, m3_fall[0]),
        "m1_on_recycle": _response(record, "m1_gate", half_battery, -1, rec_rise[0]),
    }
    release_a = rec_fall[0] + _response(record, "m1_gate", half_battery, +1, rec_fall[0])
    figures["m1_off_recycle"] = _response(record, "m1_gate", half_battery, +1, rec_fall[1])
    release_b = rec_fall[1] + figures["m1_off_recycle"]
    figures["fine_step"] = (release_a - rec_fall[0]) - figures["m1_off_recycle"]
    figures["strobe_delay"] = _response(record, "cmp_clk", half_battery, +1, release_b, STROBE_S)
    strobe = release_b + figures["strobe_delay"]
    figures["damp_delay"] = _response(record, "xsw.gd", half_battery, +1, strobe)

    start = m1_rise[0]
    end = start + ENERGY_CLOCKS * CLOCK_S
    if record.time[-1] < end:
        raise MeasurementError(f"{record.path.name}: the record ends before the energy window")
    power = record.get("vb") * record.get("ibat") + record.get("vdd_dut") * record.get("idd")
    figures["drive_energy"] = integrate(*window(record.time, power, start, end))
    return figures


def switch_figures(text):
    names = ("clin_pf", "r1_ohm", "r2_ohm", "r3_ohm", "r4_ohm", "diode_low_v", "diode_high_v", "r_damp_ohm")
    values = printed_values(text, names, "switches.log")
    figures = {
        "lin_c": values["clin_pf"] * 1e-12,
        "r1": values["r1_ohm"],
        "r2": values["r2_ohm"],
        "r3": values["r3_ohm"],
        "r4": values["r4_ohm"],
        "diode_low": values["diode_low_v"],
        "diode_high": values["diode_high_v"],
        "r_damp": values["r_damp_ohm"],
    }
    for name, value in figures.items():
        if value <= 0:
            raise MeasurementError(f"switches.log: {name} is {value}, it must be positive")
    return figures


def sense_figures(path):
    """Where the comparator's decision changes as lin ramps through the reference, one decision a
    clock, and which way it changes."""
    record = read_wrdata(path)
    vdd = float(np.median(record.get("vdd_pin")))
    vbat = float(np.median(record.get("vb")))
    clocks = crossings(record.time, record.get("cmp_clk"), vbat / 2, +1)
    if clocks.size < 3:
        raise MeasurementError(f"{record.path.name}: {clocks.size} comparator clocks found")
    decisions = np.interp(clocks + DECISION_S, record.time, record.get("cmp")) > vdd / 2
    lin = np.interp(clocks, record.time, record.get("lin"))
    changes = np.flatnonzero(decisions[1:] != decisions[:-1])
    if changes.size != 1:
        raise MeasurementError(f"{record.path.name}: the decision changes {changes.size} times over the ramp, once expected")
    change = int(changes[0])
    return {
        "threshold_v": float(0.5 * (lin[change] + lin[change + 1])),
        "polarity": 1 if decisions[change + 1] else -1,
        "vref": float(np.interp(clocks[change], record.time, record.get("vref"))),
    }


def zero_figures(path):
    """zero_sense's threshold on lout and its delays to M3's gate and to the sequencer's input,
    from where lout stands as M3 turns on at two slopes of its fall."""
    record = read_wrdata(path)
    vbat = float(np.median(record.get("vb")))
    vdd = float(np.median(record.get("vdd_pin")))
    source = record.get("lout_src")
    m3_on = _edges(record, "g3", vbat / 2, +1, 2)
    seen = _edges(record, "cross_b", vdd / 2, +1, 2)
    fast, slow = ZERO_SLOPES_V_S
    at_m3 = np.interp(m3_on, record.time, source)
    at_seen = np.interp(seen, record.time, source)
    delay = float(at_m3[1] - at_m3[0]) / (fast - slow)
    threshold = float(at_m3[0]) + fast * delay
    cross_delay = float(threshold - at_seen[0]) / fast
    if delay <= 0 or cross_delay <= 0:
        raise MeasurementError(f"{record.path.name}: zero_sense reads ahead of lout "
                               f"({delay * 1e9:.2f} and {cross_delay * 1e9:.2f} ns)")
    return {"zero_threshold_v": threshold, "zero_delay": delay, "cross_delay": cross_delay}


def pulse_figures(path):
    """Peak and peak current of the one transistor pulse of pulse.sp."""
    record = read_wrdata(path)
    strobes = crossings(record.time, record.get("fire"), 0.9, +1)
    if strobes.size != 1:
        raise MeasurementError(f"{record.path.name}: {strobes.size} fire strobes, one expected")
    t, tx = window(record.time, record.get("tx"), strobes[0], record.time[-1])
    peak = float(np.max(tx))
    if peak <= 1.0:
        raise MeasurementError(f"{record.path.name}: tx peaks at {peak:.3g} V, no pulse")
    return {"peak_v": peak, "peak_time": float(t[int(np.argmax(tx))]),
            "ipk": float(np.max(window(record.time, record.get("il"), strobes[0], record.time[-1])[1]))}


def corner_parameters(drive, switches, sense, zero, vbat):
    """The model's parameters from the four block runs at one corner."""
    values = {"vbat": vbat, "inductance": INDUCTANCE_H, "inductor_r": INDUCTOR_R, "battery_r": BATTERY_R,
              "load_c": CLOAD_F + PAD_F}
    values.update(switches)
    values.update(drive)
    values["threshold_v"] = sense["threshold_v"]
    values["polarity"] = sense["polarity"]
    values.update(zero)
    return values


def environment_value(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasurementError(f"{name} is not set: the model bench runs under signoff")
    return value
