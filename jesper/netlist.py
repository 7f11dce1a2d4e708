import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from jesper import MeasurementError
from jesper.ratings import KIT_PREFIX, WELLS, terminals

GROUND = {"0", "gnd"}


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Device:
    path: str
    kind: str
    nodes: dict


@dataclass
class Netlist:
    top: list = field(default_factory=list)
    subckts: dict = field(default_factory=dict)
    globals: set = field(default_factory=set)


def _strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    line = line.split(";", 1)[0]
    match = re.search(r"\$(\s|$)", line)
    if match:
        line = line[:match.start()]
    return line


def _tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s{'\"])+", line)


def _logical_lines(path, seen, deck=False):
    """Lines of path with continuations joined and .include files read in place."""
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"cannot read netlist {path}: {error.strerror}") from None

    physical_lines = text.splitlines()
    # a deck opens with its title, which ngspice never reads as a device (cells.spice has none)
    if deck and physical_lines and physical_lines[0].strip() and not physical_lines[0].lstrip().startswith((".", "*")):
        physical_lines = physical_lines[1:]

    joined = []
    for physical in physical_lines:
        line = _strip_comment(physical).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasurementError(f"{path.name}: continuation line with nothing to continue")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    lines = []
    in_control = False
    for line in joined:
        keyword = line.split()[0].lower()
        if in_control:
            in_control = keyword != ".endc"
        elif keyword == ".control":
            in_control = True
        elif keyword == ".end":
            break
        elif keyword in (".include", ".inc"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            target = Path(os.path.expandvars(target))
            if not target.is_absolute():
                target = path.parent / target
            lines.extend(_logical_lines(target, seen))
        else:
            lines.append(line.lower())
    return lines


def parse(paths):
    netlist = Netlist()
    seen = set()
    current = None
    for path in paths:
        for line in _logical_lines(path, seen, deck=True):
            tokens = _tokens(line)
            keyword = tokens[0]
            if keyword == ".subckt":
                if current is not None:
                    raise MeasurementError(f"nested .subckt {tokens[1]} inside {current.name}")
                ports = []
                for token in tokens[2:]:
                    if "=" in token or token == "params:":
                        break
                    ports.append(token)
                current = Subckt(tokens[1], ports)
                netlist.subckts[current.name] = current
            elif keyword == ".ends":
                if current is None:
                    raise MeasurementError(".ends without .subckt")
                current = None
            elif keyword == ".global":
                netlist.globals.update(tokens[1:])
            elif keyword[0] in "xd":
                (netlist.top if current is None else current.elements).append(tokens)
        if current is not None:
            raise MeasurementError(f"{path}: .subckt {current.name} has no .ends")
    return netlist


def _instance(tokens):
    """Name, nodes and subcircuit of an X line."""
    words = [token for token in tokens if token != "params:"]
    first_parameter = next((index for index, token in enumerate(words) if "=" in token), len(words))
    if first_parameter < 2:
        raise MeasurementError(f"instance {words[0]} names no subcircuit")
    return words[0], words[1:first_parameter - 1], words[first_parameter - 1]


def _diode(tokens):
    if len(tokens) < 4:
        raise MeasurementError(f"diode {tokens[0]} has too few fields")
    return tokens[0], tokens[1:3], tokens[3]


def _device(path, model, nodes):
    kind = model[len(KIT_PREFIX):]
    names = terminals(kind)
    if len(names) != len(nodes):
        raise MeasurementError(f"{path}: {model} takes {len(names)} terminals, {len(nodes)} given")
    return Device(path, kind, dict(zip(names, nodes)))


def _wells(subckt, path, mapping, full_name):
    """The well junctions of a drawn cell, as devices named after their well nets."""
    nets = set(subckt.ports)
    for tokens in subckt.elements:
        nets.update(token for token in tokens[1:] if "=" not in token)
    junctions = []
    for well, cathode, anode, kind in WELLS.get(subckt.name, ()):
        for net in (cathode, anode):
            if net not in nets:
                raise MeasurementError(f"{path}: {subckt.name} has no net {net} for its well junctions")
        nodes = {"c": full_name(cathode, path, mapping), "a": full_name(anode, path, mapping)}
        junctions.append(Device(f"{path}:{well}", kind, nodes))
    return junctions


def flatten(paths):
    """Every kit device below the top-level instances, with ngspice's full node names."""
    netlist = parse(paths)
    devices = []

    def full_name(node, prefix, mapping):
        if node in GROUND:
            return "0"
        if node in mapping:
            return mapping[node]
        if node in netlist.globals or not prefix:
            return node
        return f"{prefix}.{node}"

    def expand(elements, prefix, mapping, stack):
        for tokens in elements:
            if tokens[0][0] == "d":
                name, nodes, model = _diode(tokens)
            else:
                name, nodes, model = _instance(tokens)
            path = f"{prefix}.{name}" if prefix else name
            nodes = [full_name(node, prefix, mapping) for node in nodes]
            if model.startswith(KIT_PREFIX):
                devices.append(_device(path, model, nodes))
            elif tokens[0][0] == "x":
                if model not in netlist.subckts:
                    raise MeasurementError(f"{path}: subcircuit {model} is not defined")
                if model in stack:
                    raise MeasurementError(f"{path}: subcircuit {model} instantiates itself")
                subckt = netlist.subckts[model]
                if len(subckt.ports) != len(nodes):
                    raise MeasurementError(
                        f"{path}: {model} has {len(subckt.ports)} ports, {len(nodes)} connected")
                ports = dict(zip(subckt.ports, nodes))
                devices.extend(_wells(subckt, path, ports, full_name))
                expand(subckt.elements, path, ports, stack | {model})

    expand(netlist.top, "", {}, frozenset())
    return devices
