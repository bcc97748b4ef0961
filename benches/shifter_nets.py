#!/usr/bin/env python3
# ==============================================================================
#  shifter_nets.py   wiring C and R of named extracted nets
# ==============================================================================

import argparse
import dataclasses
import re
import sys
from pathlib import Path

import numpy

from witrail.netlist import logical_lines
from witrail.pex import PexError, capacitance_ff

EXTRACTED = Path("build/pex/wake_drv.spice")
CELL      = "wake_drv"
NETS      = ("1_INB", "1_DS", "1_DR", "1_QB", "LS", "1_XS", "1_XR", "1_YQ", "1_YB", "2_S1", "2_S2", "2_S3")
GROUNDS   = ("VSS", "0")

# klayout-pex names a net's pieces NET.P3.GatPoly or NET.$38.Metal4, and
# signoff renames them NET__N for ngspice; both forms are read.
SEPARATORS = (".", "__")

RESISTANCE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?(?:ohm)?", re.IGNORECASE)
PREFIXES   = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
              "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class NetError(Exception):
    pass


# ==============================================================================
#  Netlist
# ==============================================================================

@dataclasses.dataclass
class Element:
    name: str
    first: str
    second: str
    value: float


def belongs(node, net):
    return node == net or any(node.startswith(net + separator) for separator in SEPARATORS)


def resistance_ohm(value, line):
    match = RESISTANCE.fullmatch(value)
    if not match:
        raise NetError(f"unreadable resistance in '{line}'")
    number, prefix = match.groups()
    return float(number) * (PREFIXES[prefix.lower()] if prefix else 1.0)


def read_elements(text, cell):
    """Capacitors (fF) and resistors (ohm) of one subcircuit, and every node it uses."""
    capacitors, resistors, nodes = [], [], set()
    inside = found = False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                found = True
                nodes.update(word for word in words[2:] if "=" not in word)
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith("."):
            continue

        if head[0] in "cr":
            if len(words) != 4:
                raise NetError(f"unreadable element line '{line}'")
            name, first, second, value = words
            try:
                number = capacitance_ff(value, line) if head[0] == "c" else resistance_ohm(value, line)
            except PexError as error:
                raise NetError(str(error)) from None
            if not number >= 0:
                raise NetError(f"negative or undefined value in '{line}'")
            (capacitors if head[0] == "c" else resistors).append(Element(name, first, second, number))
            nodes.update((first, second))
        else:
            nodes.update(word for word in words[1:] if "=" not in word)

    if not found:
        raise NetError(f"no .subckt {cell} found")
    return capacitors, resistors, nodes


# ==============================================================================
#  Figures of one net
# ==============================================================================

@dataclasses.dataclass
class NetFigures:
    net: str
    pieces: int
    ground_ff: float
    coupling_ff: float
    within_ff: float
    resistors: int
    resistance_ohm: float
    farthest_ohm: float
    farthest_piece: str

    @property
    def total_ff(self):
        return self.ground_ff + self.coupling_ff + self.within_ff


def farthest_piece(net, resistors, pieces):
    """Greatest resistance from the node NET to any other piece, and that piece."""
    others = sorted(piece for piece in pieces if piece != net)
    if not others:
        return 0.0, net
    index = {piece: number for number, piece in enumerate([net] + others)}

    # Grounding NET leaves the reduced conductance matrix, whose inverse holds
    # each piece's resistance to NET on its diagonal.
    conductance = numpy.zeros((len(index), len(index)))
    for resistor in resistors:
        first, second = index[resistor.first], index[resistor.second]
        if first == second:
            continue
        if resistor.value == 0:
            raise NetError(f"resistor {resistor.name} of net {net} is 0 ohm")
        for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
            conductance[row, column] += sign / resistor.value

    reached, frontier = {net}, [net]
    while frontier:
        node = frontier.pop()
        for resistor in resistors:
            for near, far in ((resistor.first, resistor.second), (resistor.second, resistor.first)):
                if near == node and far not in reached:
                    reached.add(far)
                    frontier.append(far)
    stranded = [piece for piece in others if piece not in reached]
    if stranded:
        raise NetError(f"net {net}: no resistor path from {net} to {', '.join(stranded)}")

    resistance = numpy.diag(numpy.linalg.inv(conductance[1:, 1:]))
    worst = int(numpy.argmax(resistance))
    return float(resistance[worst]), others[worst]


def net_figures(capacitors, resistors, nodes, net, grounds=GROUNDS):
    pieces = {node for node in nodes if belongs(node, net)}
    if not pieces:
        raise NetError(f"net {net} is not in the netlist")
    if net not in pieces:
        raise NetError(f"net {net} has pieces but no node named {net}")

    ground = coupling = within = 0.0
    touched = False
    for capacitor in capacitors:
        ends = (belongs(capacitor.first, net), belongs(capacitor.second, net))
        if not any(ends):
            continue
        touched = True
        if all(ends):
            within += capacitor.value
            continue
        other = capacitor.second if ends[0] else capacitor.first
        if any(belongs(other, name) for name in grounds):
            ground += capacitor.value
        else:
            coupling += capacitor.value
    if not touched:
        raise NetError(f"no capacitor touches net {net}")

    own = []
    for resistor in resistors:
        ends = (belongs(resistor.first, net), belongs(resistor.second, net))
        if all(ends):
            own.append(resistor)
        elif any(ends):
            raise NetError(f"resistor {resistor.name} joins net {net} to {resistor.first if ends[1] else resistor.second}")

    farthest, piece = farthest_piece(net, own, pieces)
    return NetFigures(net, len(pieces), ground, coupling, within, len(own),
                      sum(resistor.value for resistor in own), farthest, piece)


def read_nets(path, nets=NETS, cell=CELL, grounds=GROUNDS):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetError(f"cannot read {path}: {error.strerror}") from None
    capacitors, resistors, nodes = read_elements(text, cell)
    return [net_figures(capacitors, resistors, nodes, net, grounds) for net in nets]


# ==============================================================================
#  Report
# ==============================================================================

HEADER = ("net", "pieces", "ground fF", "coupling fF", "within fF", "total fF",
          "resistors", "R sum ohm", "R farthest ohm", "farthest piece")


def table(figures):
    rows = [HEADER]
    for item in figures:
        rows.append((item.net, str(item.pieces), f"{item.ground_ff:.3f}", f"{item.coupling_ff:.3f}",
                     f"{item.within_ff:.3f}", f"{item.total_ff:.3f}", str(item.resistors),
                     f"{item.resistance_ohm:.1f}", f"{item.farthest_ohm:.1f}", item.farthest_piece))
    widths = [max(len(row[column]) for row in rows) for column in range(len(HEADER))]
    lines = []
    for row in rows:
        cells = [text.ljust(width) if column in (0, len(HEADER) - 1) else text.rjust(width)
                 for column, (text, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(cells).rstrip())
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance and resistance of named nets of an "
                                                 "extracted netlist.")
    parser.add_argument("netlist", nargs="?", default=str(EXTRACTED), help=f"extracted netlist (default {EXTRACTED})")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--nets", default=",".join(NETS), help="nets, with commas between them")
    parser.add_argument("--ground", default=",".join(GROUNDS), help="ground nets, with commas between them")
    arguments = parser.parse_args(argv)

    nets = [net for net in arguments.nets.split(",") if net]
    grounds = [net for net in arguments.ground.split(",") if net]
    try:
        if not nets:
            raise NetError("no net asked for")
        figures = read_nets(arguments.netlist, nets, arguments.cell, grounds)
    except NetError as error:
        print(f"shifter_nets: error: {error}", file=sys.stderr)
        return 1

    print(f"netlist {arguments.netlist}, cell {arguments.cell}, ground {', '.join(grounds)}")
    print("\n".join(table(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
