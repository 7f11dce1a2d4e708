"""Turn Magic's flat extraction of a drawn cell into the netlist that sign-off simulates."""

import argparse
import math
import re
import shlex
import sys
from collections import OrderedDict
from pathlib import Path

# width of the generator's source and drain stripes, in um
STRIPE = 0.29


class ExtractionError(Exception):
    pass


# the diodes whose internal series resistance the schematic removes
NO_RS_INT = ("sky130_fd_pr__diode_pd2nw_11v0",)


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def schematic_ports(text, name):
    """The ports of .subckt name in a SPICE file (xschem comments its .subckt line out)."""
    for line in _logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".subckt", "**.subckt") and words[1] == name:
            return words[2:]
    raise ExtractionError(f"no .subckt {name} in the schematic")


def schematic_fets(text):
    """{(model, l, sorted source and drain, gate, body): [(name, w, nf, m, drain)]} of the transistors in a schematic netlist."""
    found = {}
    for line in _logical_lines(text):
        if not line or line[0] not in "Xx":
            continue
        words = shlex.split(line)
        at = next((n for n, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
        if at is None or "fet_" not in words[at] or at != 5:
            continue
        values = {key.lower(): value for key, _, value in (word.partition("=") for word in words[at + 1:])}
        try:
            w, l = _number(values["w"]), _number(values["l"])
            nf, m = _number(values.get("nf", "1")), _number(values.get("m", "1"))
        except (KeyError, ExtractionError):
            raise ExtractionError(f"the schematic's {words[0]} has no plain W, L, nf and m") from None
        d, g, s, b = (node.lower() for node in words[1:5])
        found.setdefault((words[at], l, tuple(sorted((d, s))), g, b), []).append((words[0], w, int(nf), int(m), d))
    return found


def _number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", text)
    if not match:
        raise ExtractionError(f"cannot read the number {text!r}")
    return float(match.group(1))


def _format(value):
    return f"{value:.6g}"


def _device(line):
    """(nodes, model, {key: value}) of a Magic device line."""
    words = line.split()
    for at, word in enumerate(words[1:], 1):
        if word.startswith("sky130_fd_pr__"):
            nodes, model, rest = words[1:at], word, words[at + 1:]
            break
    else:
        raise ExtractionError(f"no kit model in: {line[:80]}")
    values = OrderedDict()
    for word in rest:
        key, sign, value = word.partition("=")
        if not sign or not value:
            raise ExtractionError(f"unreadable parameter {word!r} in: {line[:80]}")
        values[key.lower()] = value
    if not nodes:
        raise ExtractionError(f"a device without nodes: {line[:80]}")
    return nodes, model, values


def _with_diode_units(model, values):
    """Magic writes a diode's area in pm2 and perimeter in pm; the kit's models take um."""
    if "__diode_" not in model:
        return values
    values = OrderedDict(values)
    if "area" in values and _number(values["area"]) > 1e7:
        values["area"] = _format(_number(values["area"]) / 1e12)
    if "perim" in values and _number(values["perim"]) > 1e4:
        values["perim"] = _format(_number(values["perim"]) / 1e6)
    if model in NO_RS_INT:
        values["rs_int"] = "0"
    return values


def _key(nodes, model, values):
    """Devices that are the same in every way but their name, whatever way round a transistor's drain and source lie."""
    nodes = list(nodes)
    if re.search(r"fet_", model) and len(nodes) == 4 and nodes[2] < nodes[0]:
        nodes[0], nodes[2] = nodes[2], nodes[0]
    return model, tuple(nodes), tuple((key, value) for key, value in values.items() if key != "m")


# Magic writes a merged transistor as one finger with m, but the kit's models are
# binned on the width of the whole instance. 250 fingers of 10 um then fall in
# another bin than the schematic's W=500 nf=50 m=5, with 40 times the off current
# of the pfet and an on-resistance 5 to 8 % lower. So each transistor is written
# as the schematic groups its fingers, found by its nets, which the layout labels
# with the schematic's names. The drawn finger width, length, count and diffusion
# areas are kept, and the drain and source squares are those of the generator's
# 0.29 um stripes, as the schematic gives them.
def _regrouped(nodes, model, values, fingers, fets):
    """A merged transistor as the schematic groups its fingers: (values, m, the schematic's drain)."""
    d, g, s, b = (node.lower() for node in nodes)
    key = (model, _number(values["l"]), tuple(sorted((d, s))), g, b)
    if key not in fets:
        raise ExtractionError(f"no {model} on {' '.join(nodes)} with l={values['l']} in the schematic; are its nets labelled?")
    if len(fets[key]) > 1:
        raise ExtractionError(f"the schematic has parallel transistors on {' '.join(nodes)}: {', '.join(one[0] for one in fets[key])}")
    (name, w, nf, m, drain), = fets[key]
    finger = _number(values["w"])
    if not math.isclose(finger, w / nf, rel_tol=1e-6) or fingers != nf * m:
        raise ExtractionError(f"{name} is W={w:g} nf={nf} m={m} in the schematic, and {fingers} fingers of {finger:g} um in the layout")
    values = OrderedDict((key, value) for key, value in values.items() if key not in ("w", "l", "nf", "m"))
    for area in ("ad", "as", "pd", "ps"):
        if area in values:
            values[area] = _format(_number(values[area]) * nf)
    grouped = OrderedDict([("w", _format(w)), ("l", _format(key[1])), ("nf", str(nf))])
    grouped.update(values)
    grouped["nrd"] = grouped["nrs"] = _format(STRIPE / w)
    return grouped, m, drain


def convert(text, ports, name, fets=None):
    """The netlist to simulate, and a summary {devices_in, devices, capacitors, farads}.
    Where the schematic's transistors are given (schematic_fets), each one is grouped as they are."""
    lines = _logical_lines(text)
    heads = [at for at, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    if len(heads) != 1:
        raise ExtractionError(f"expected one .subckt in Magic's netlist, found {len(heads)}")
    head = heads[0]
    ends = next((at for at in range(head + 1, len(lines)) if lines[at].lower().startswith(".ends")), None)
    if ends is None:
        raise ExtractionError("the .subckt has no .ends")
    found = lines[head].split()[2:]
    if sorted(found) != sorted(ports):
        raise ExtractionError(f"Magic's ports {' '.join(found)} are not the schematic's {' '.join(ports)}")

    devices = OrderedDict()
    others = []
    count = 0
    farads = 0.0
    for line in lines[head + 1:ends]:
        if not line.strip() or line.startswith("*"):
            continue
        letter = line[0].upper()
        if letter == "X":
            nodes, model, values = _device(line)
            values = _with_diode_units(model, values)
            times = _number(values.get("m", "1"))
            if times != int(times) or times < 1:
                raise ExtractionError(f"m={values['m']} in: {line[:80]}")
            key = _key(nodes, model, values)
            if key in devices:
                devices[key][3] += int(times)
            else:
                devices[key] = [nodes, model, values, int(times)]
            count += 1
        elif letter == "C":
            words = line.split()
            if len(words) < 4:
                raise ExtractionError(f"unreadable capacitor: {line[:80]}")
            value = words[3].lower()
            scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12}.get(value[-1:], 1.0)
            farads += _number(value.rstrip("fap")) * scale
            others.append(line)
        else:
            raise ExtractionError(f"unexpected element in a capacitance-only extraction: {line[:80]}")
    if not devices:
        raise ExtractionError("Magic's netlist holds no device")

    # Magic names either diffusion the drain, and the stress measurement holds a drain-extended
    # device's drain and source to different ratings, so each transistor takes the schematic's way round
    if fets is not None:
        for entry in devices.values():
            nodes, model, values, times = entry
            if "fet_" in model:
                entry[2], entry[3], drain = _regrouped(nodes, model, values, times, fets)
                if nodes[0].lower() != drain:
                    entry[0] = [nodes[2], nodes[1], nodes[0], nodes[3]]
                    for first, second in (("ad", "as"), ("pd", "ps")):
                        if first in entry[2] and second in entry[2]:
                            entry[2][first], entry[2][second] = entry[2][second], entry[2][first]

    out = [f"* {name}, extracted by Magic from its layout, capacitance only.",
           "* One line a device, its fingers grouped as in the schematic; the bootstrap diode has rs_int=0 as there.",
           f".subckt {name} {' '.join(ports)}"]
    for n, (nodes, model, values, times) in enumerate(devices.values()):
        words = [f"X{n}", *nodes, model, *(f"{key}={value}" for key, value in values.items() if key != "m")]
        if times > 1:
            words.append(f"m={times}")
        out.append(" ".join(words))
    # Magic writes the coupling capacitors in an order that changes from run to run, and the
    # order of a netlist's elements moves the solver's pivots, so they are written sorted
    others = [f"C{n} " + " ".join(line.split()[1:]) for n, line in
              enumerate(sorted(others, key=lambda line: tuple(line.split()[1:4])))]
    out += others
    out += [f".ends {name}", ""]
    summary = {"devices_in": count, "devices": len(devices), "capacitors": len(others), "farads": farads}
    return "\n".join(out), summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.pex", description=__doc__.splitlines()[0])
    parser.add_argument("magic", type=Path, help="Magic's flat netlist (ext2spice)")
    parser.add_argument("schematic", type=Path, help="the schematic netlist, for the name and order of ports")
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", default="switch_core")
    args = parser.parse_args(argv)
    try:
        for path in (args.magic, args.schematic):
            if not path.is_file():
                raise ExtractionError(f"no file {path}")
        schematic = args.schematic.read_text()
        ports = schematic_ports(schematic, args.cell)
        text, summary = convert(args.magic.read_text(), ports, args.cell, schematic_fets(schematic))
    except ExtractionError as error:
        print(f"layout.pex: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    print(f"{args.output}: {summary['devices']} devices from Magic's {summary['devices_in']}, "
          f"{summary['capacitors']} capacitors, {summary['farads'] * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
