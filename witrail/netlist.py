# ==============================================================================
#  netlist.py   flat device list from a schematic netlist
# ==============================================================================

import re
from dataclasses import dataclass

from .devices import DEVICES
from .tech import TechError


class NetlistError(TechError):
    pass


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    nf: int


UNITS = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


def microns(text, line):
    match = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", text.lower())
    if not match:
        raise NetlistError(f"unreadable size '{text}' in '{line}'")
    value = float(match.group(1)) * UNITS[match.group(2)]
    # plain numbers are metres, as the extracted netlists write them
    return value * 1e6 if not match.group(2) and value < 1e-3 else value


def logical_lines(text):
    """SPICE lines with continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    return lines


def read_subckts(text):
    """Subcircuits as name -> (ports, element lines); continuations joined."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current:
                raise NetlistError(f"subcircuit {current[0]} is not closed before '{line}'")
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            if not current:
                raise NetlistError("'.ends' without a subcircuit")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(line)
    if current:
        raise NetlistError(f"subcircuit {current[0]} is never closed")
    return subckts


def flatten(text, top):
    """Every MOSFET under top, with nets renamed into the top level.

    Inner nets of an instance become INSTANCE_NET, so that they stay apart
    from the nets of other instances.
    """
    subckts = read_subckts(text)
    if top not in subckts:
        raise NetlistError(f"no .subckt {top}")
    devices = []

    def walk(cell, mapping, prefix):
        ports, body = subckts[cell]
        for line in body:
            words = line.split()
            name = words[0]
            if name[0].lower() != "x":
                raise NetlistError(f"{cell}: '{line}' is not a subcircuit call")
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model, nets = positional[-1], positional[:-1]
            local = lambda net: mapping.get(net, f"{prefix}{net}" if prefix else net)
            if model in DEVICES:
                if len(nets) != 4:
                    raise NetlistError(f"{cell}: '{line}' needs drain, gate, source and bulk")
                try:
                    w, l = microns(parameters["w"], line), microns(parameters["l"], line)
                    nf = int(parameters.get("ng", "1"))
                except KeyError as missing:
                    raise NetlistError(f"{cell}: '{line}' has no {missing}") from None
                if int(parameters.get("m", "1")) != 1:
                    raise NetlistError(f"{cell}: '{line}' uses m, which the layout does not draw")
                devices.append(Device(f"{prefix}{name[1:]}", model, *map(local, nets), w, l, nf))
            elif model in subckts:
                inner_ports = subckts[model][0]
                if len(inner_ports) != len(nets):
                    raise NetlistError(f"{cell}: '{line}' gives {len(nets)} nets to {model}, "
                                       f"which has {len(inner_ports)} ports")
                inner = dict(zip(inner_ports, map(local, nets)))
                walk(model, inner, f"{prefix}{name[1:]}_")
            else:
                raise NetlistError(f"{cell}: '{line}' calls {model}, which is neither a kit device nor defined")

    walk(top, {port: port for port in subckts[top][0]}, "")
    if not devices:
        raise NetlistError(f"{top} holds no device")
    return subckts[top][0], devices
