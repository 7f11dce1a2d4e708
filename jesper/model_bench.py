import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jesper import MeasurementError, blocks
from jesper.model import ModelError, Parameters, calibrated_pulse, run_pulse

CODE = 6
FIRST_TRIM = 0b1000
TOLERANCES = (0.8, 1.0, 1.2)


def worst_sweep_point(params, code=CODE):
    """Lowest and highest calibrated peak over the inductor and load tolerances at one battery."""
    results = []
    for inductance in TOLERANCES:
        for load in TOLERANCES:
            pulse, _, _ = calibrated_pulse(params.with_tolerance(inductance, load), code)
            results.append((pulse.peak_v, inductance, load, pulse))
    return min(results, key=lambda item: item[0]), max(results, key=lambda item: item[0])


def run(directory):
    directory = Path(directory)
    header = blocks.environment_value("SIGNOFF_HEADER")
    netlist = blocks.environment_value("SIGNOFF_NETLIST")
    vbat = float(blocks.environment_value("SIGNOFF_VBAT"))

    # the block runs and the transistor pulse are independent, one ngspice run a deck
    decks = {name: blocks.write_deck(name, directory, header, netlist)
             for name in ("switches", "drive", "sense", "zero", "pulse")}

    def timed(name):
        started = time.perf_counter()
        log = blocks.run_deck(decks[name])
        return log, time.perf_counter() - started

    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = dict(zip(decks, pool.map(timed, decks)))
    transistor_seconds = runs["pulse"][1]

    drive = blocks.drive_figures(directory / "drive.txt")
    switches = blocks.switch_figures(runs["switches"][0])
    sense = blocks.sense_figures(directory / "sense.txt")
    zero = blocks.zero_figures(directory / "zero.txt")
    values = blocks.corner_parameters(drive, switches, sense, zero, vbat)
    params = Parameters.from_mapping(values)
    (directory / "parameters.json").write_text(json.dumps(values, indent=1) + "\n")
    transistor = blocks.pulse_figures(directory / "pulse.txt")

    started = time.perf_counter()
    first = run_pulse(params, CODE, FIRST_TRIM)
    model_seconds = time.perf_counter() - started
    calibrated, fired, trim = calibrated_pulse(params, CODE)
    (low, low_l, low_c, _), (high, high_l, high_c, _) = worst_sweep_point(params)

    error = (first.peak_v - transistor["peak_v"]) / transistor["peak_v"] * 100
    figures = {
        "peak_error_pct": abs(error),
        "peak_error_signed_pct": error,
        "peak_v": first.peak_v,
        "peak_transistor_v": transistor["peak_v"],
        "ipk_ma": first.ipk * 1e3,
        "ipk_transistor_ma": transistor["ipk"] * 1e3,
        "residual_pct": calibrated.residual_pct,
        "residual_signed_pct": calibrated.residual_signed_pct,
        "trim": trim,
        "energy_ratio": calibrated.energy_ratio,
        "energy_nj": calibrated.energy * 1e9,
        "peak_low_v": low,
        "peak_low_inductance_pct": (low_l - 1) * 100,
        "peak_low_load_pct": (low_c - 1) * 100,
        "peak_high_v": high,
        "peak_high_inductance_pct": (high_l - 1) * 100,
        "peak_high_load_pct": (high_c - 1) * 100,
        "r1_ohm": params.r1,
        "r2_ohm": params.r2,
        "r3_ohm": params.r3,
        "r4_ohm": params.r4,
        "lin_pf": params.lin_c * 1e12,
        "m1_on_ns": params.m1_on * 1e9,
        "m1_off_ns": params.m1_off * 1e9,
        "m1_off_recycle_ns": params.m1_off_recycle * 1e9,
        "fine_step_ns": params.fine_step * 1e9,
        "strobe_delay_ns": params.strobe_delay * 1e9,
        "zero_threshold_mv": params.zero_threshold_v * 1e3,
        "zero_delay_ns": params.zero_delay * 1e9,
        "cross_delay_ns": params.cross_delay * 1e9,
        "r_damp_ohm": params.r_damp,
        "damp_delay_ns": params.damp_delay * 1e9,
        "transfer_clocks": calibrated.transfer_clocks,
        "carried_ma": calibrated.start_current * 1e3,
        "threshold_mv": params.threshold_v * 1e3,
        "offset_mv": (params.threshold_v - sense["vref"]) * 1e3,
        "drive_energy_pj": params.drive_energy * 1e12,
        "transistor_pulse_s": transistor_seconds,
        "model_pulse_ms": model_seconds * 1e3,
    }
    notes = [f"# search: " + ", ".join(f"{pulse.trim:04b} reads {pulse.decision} at {pulse.residual_signed_pct:+.2f} %"
                                       for pulse in fired)]
    return figures, notes


def main(argv=None):
    directory = os.environ.get("SIGNOFF_DIR")
    try:
        if not directory:
            raise MeasurementError("SIGNOFF_DIR is not set: the model bench runs under signoff")
        figures, notes = run(directory)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is {value}")
    except (MeasurementError, ModelError) as error:
        print(f"jesper.model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value if isinstance(value, int) else f'{value:.6g}'}")
    print("\n".join(notes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
