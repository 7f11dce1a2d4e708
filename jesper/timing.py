import argparse
import sys
from pathlib import Path

import numpy as np

from jesper import MeasurementError

ROWS = ("clk", "fire", "m1", "m1_rec", "m2", "m3_off", "zero", "m4_set", "m4_keep", "strobe", "ref_hold")
UNITS_S = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
SCALAR = {"0": 0.0, "1": 1.0, "x": np.nan, "z": np.nan}


class Waves:
    """Value changes of a VCD, times in ns, unknown values as NaN."""

    def __init__(self, path, changes, names):
        self.path = Path(path)
        self.changes = changes
        self.names = names

    def trace(self, name):
        matches = [code for full, code in self.names.items() if full.split(".")[-1] == name]
        if len(matches) != 1:
            raise MeasurementError(f"{self.path.name}: {len(matches)} signals named '{name}', exactly one expected")
        times, values = zip(*self.changes.get(matches[0], [(0.0, np.nan)]))
        return np.array(times), np.array(values)

    def value(self, name, time):
        times, values = self.trace(name)
        index = np.searchsorted(times, time, side="right") - 1
        return values[index] if index >= 0 else np.nan

    def edges(self, name, rising=True):
        times, values = self.trace(name)
        before, after = values[:-1], values[1:]
        found = (before == 0) & (after == 1) if rising else (before == 1) & (after == 0)
        return times[1:][found]


def _vector(bits):
    bits = bits.lower()
    if any(bit in "xz" for bit in bits):
        return np.nan
    return float(int(bits, 2))


def read_vcd(path):
    path = Path(path)
    try:
        tokens = path.read_text().split()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeError:
        raise MeasurementError(f"{path.name}: not a text file, so not a VCD") from None

    # definitions
    names, scopes, scale_ns = {}, [], None
    position = 0
    while True:
        if position >= len(tokens):
            raise MeasurementError(f"{path.name}: no $enddefinitions, not a VCD or cut short")
        keyword = tokens[position]
        try:
            end = tokens.index("$end", position)
        except ValueError:
            raise MeasurementError(f"{path.name}: {keyword} has no $end") from None
        fields = tokens[position + 1:end]
        position = end + 1
        if keyword == "$enddefinitions":
            break
        if keyword == "$timescale":
            text = "".join(fields)
            number = text.rstrip("munpfs")
            unit = text[len(number):]
            if number not in ("1", "10", "100") or unit not in UNITS_S:
                raise MeasurementError(f"{path.name}: garbled timescale '{text}'")
            scale_ns = int(number) * UNITS_S[unit] * 1e9
        elif keyword == "$scope":
            if len(fields) != 2:
                raise MeasurementError(f"{path.name}: garbled scope {fields}")
            scopes.append(fields[1])
        elif keyword == "$upscope":
            scopes.pop()
        elif keyword == "$var":
            if len(fields) < 4:
                raise MeasurementError(f"{path.name}: garbled variable {fields}")
            names[".".join(scopes + [fields[3]])] = fields[2]
        elif not keyword.startswith("$"):
            raise MeasurementError(f"{path.name}: '{keyword}' found among the definitions")
    if scale_ns is None:
        raise MeasurementError(f"{path.name}: no $timescale")

    # value changes
    # Icarus dumps the parameters before the first time stamp, and they are taken at time 0
    codes = set(names.values())
    changes = {code: [] for code in codes}
    time, last_time = 0.0, 0.0
    pending, comment = None, False
    for token in tokens[position:]:
        if comment:
            comment = token != "$end"
        elif token == "$comment":
            comment = True
        elif pending is not None:
            if token not in codes:
                raise MeasurementError(f"{path.name}: value for an undeclared code '{token}'")
            changes[token].append((time, pending))
            pending = None
        elif token.startswith("#"):
            try:
                time = int(token[1:]) * scale_ns
            except ValueError:
                raise MeasurementError(f"{path.name}: garbled time stamp '{token}'") from None
            if time < last_time:
                raise MeasurementError(f"{path.name}: time runs backwards at '{token}'")
            last_time = time
        elif token.startswith("$"):
            continue
        elif token[0].lower() in SCALAR:
            if token[1:] not in codes:
                raise MeasurementError(f"{path.name}: value for an undeclared code '{token[1:]}'")
            changes[token[1:]].append((time, SCALAR[token[0].lower()]))
        elif token[0] in "bB" and set(token[1:].lower()) <= set("01xz") and len(token) > 1:
            pending = _vector(token[1:])
        elif token[0] in "rR":
            try:
                pending = float(token[1:])
            except ValueError:
                raise MeasurementError(f"{path.name}: garbled real value '{token}'") from None
        else:
            raise MeasurementError(f"{path.name}: garbled value change '{token}'")
    if pending is not None or comment:
        raise MeasurementError(f"{path.name}: file ends inside a value change or comment")
    return Waves(path, changes, names)


def _span(waves, name, after, before):
    rises = [time for time in waves.edges(name) if after <= time < before]
    falls = [time for time in waves.edges(name, rising=False) if rises and time > rises[0]]
    if not rises or not falls:
        raise MeasurementError(f"{waves.path.name}: no {name} pulse inside the drawn pulse")
    return rises[0], falls[0]


def pulse(waves):
    """Clock 0, clock period, window and phases of the last pulse, all in ns."""
    starts = waves.edges("ref_hold")
    if not starts.size:
        raise MeasurementError(f"{waves.path.name}: no pulse")
    start = starts[-1]
    ends = waves.edges("ref_hold", rising=False)
    ends = ends[ends > start]
    if not ends.size:
        raise MeasurementError(f"{waves.path.name}: the last pulse does not end")
    end = ends[0]
    if waves.value("calibrated", start) != 1:
        raise MeasurementError(f"{waves.path.name}: the last pulse starts before the search is done")

    clocks = waves.edges("clk")
    if clocks.size < 3:
        raise MeasurementError(f"{waves.path.name}: fewer than three clock edges")
    period = float(np.median(np.diff(clocks)))
    fires = waves.edges("fire")
    fires = fires[fires < start]
    if not fires.size:
        raise MeasurementError(f"{waves.path.name}: no fire before the last pulse")

    phases = [("charge", start, _span(waves, "m1", start, end)[1]),
              ("transfer", *_span(waves, "m2", start, end)),
              ("recycle", *_span(waves, "m1_rec", start, end)),
              ("sense", *_span(waves, "strobe", start, end))]
    window = (fires[-1] - period, end + 2 * period)
    return start, period, window, phases


def draw(waves, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    start, period, (left, right), phases = pulse(waves)
    figure, axes = plt.subplots(figsize=(9, 5), dpi=100)
    rows = list(ROWS) + ["trim"]
    heights = {name: -index for index, name in enumerate(rows)}

    # digital rows
    for name in ROWS:
        times, values = waves.trace(name)
        inside = (times > left) & (times < right)
        if np.isnan(values[inside]).any() or np.isnan(waves.value(name, left)):
            raise MeasurementError(f"{waves.path.name}: {name} is unknown inside the drawn window")
        x = np.concatenate(([left], times[inside], [right])) - start
        y = np.concatenate(([waves.value(name, left)], values[inside], [waves.value(name, right)]))
        axes.step(x, heights[name] + 0.7 * y, where="post", color="C0" if name != "clk" else "0.3", lw=1.2)

    # trim as a bus
    times, values = waves.trace("trim")
    inside = (times > left) & (times < right)
    bounds = np.concatenate(([left], times[inside], [right])) - start
    levels = np.concatenate(([waves.value("trim", left)], values[inside]))
    base = heights["trim"]
    for (begin, finish), level in zip(zip(bounds[:-1], bounds[1:]), levels):
        if np.isnan(level):
            raise MeasurementError(f"{waves.path.name}: trim is unknown inside the drawn window")
        slope = min(3.0, (finish - begin) / 4)
        axes.fill([begin, begin + slope, finish - slope, finish, finish - slope, begin + slope],
                  [base + 0.35, base + 0.7, base + 0.7, base + 0.35, base, base], fc="0.93", ec="C0", lw=1.2)
        axes.text((begin + finish) / 2, base + 0.35, f"{int(level):04b}", ha="center", va="center", fontsize=8)

    # phases
    top = 1.0
    for index, (name, begin, finish) in enumerate(phases):
        axes.axvspan(begin - start, finish - start, color=f"C{index + 1}", alpha=0.12, lw=0)
        clocks = (finish - begin) / period
        count = f"{clocks:.0f}" if clocks == round(clocks) else f"{clocks:.1f}"
        axes.text((begin + finish) / 2 - start, top + 0.45, f"{name}\n{count} clocks", ha="center", va="center",
                  fontsize=8)

    # clock numbers
    edges = waves.edges("clk")
    edges = edges[(edges >= left) & (edges <= right)]
    numbers = np.rint((edges - start) / period).astype(int)
    for edge in edges:
        axes.axvline(edge - start, color="0.85", lw=0.5, zorder=0)
    clock_axis = axes.secondary_xaxis("top")
    clock_axis.set_xticks(edges - start, [str(number) for number in numbers], fontsize=7)
    clock_axis.set_xlabel("clock", fontsize=8)

    code = waves.value("code", start)
    axes.set_title(f"One pulse at code {int(code)}, trim {int(waves.value('trim', start)):04b} after the search",
                   fontsize=9, pad=24)
    axes.set_yticks([heights[name] + 0.35 for name in rows], rows, fontsize=8)
    axes.set_ylim(heights["trim"] - 0.4, top + 1.0)
    axes.set_xlim(left - start, right - start)
    axes.set_xlabel("time from clock 0 (ns)", fontsize=8)
    axes.tick_params(axis="x", labelsize=7)
    for side in ("left", "right"):
        axes.spines[side].set_visible(False)
    axes.tick_params(axis="y", length=0)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, metadata={"Software": None, "Description": "generated by make timing"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jesper.timing",
                                     description="Draw the timing diagram of the last pulse of a sequencer VCD.")
    parser.add_argument("source", help="VCD of tests/logic/tb_timing.sv")
    parser.add_argument("target", help="PNG to write")
    arguments = parser.parse_args(argv)
    try:
        draw(read_vcd(arguments.source), arguments.target)
    except MeasurementError as error:
        print(f"jesper.timing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
