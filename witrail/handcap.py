# ==============================================================================
#  handcap.py   hand estimate of one net's wiring capacitance
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from . import tech as technology
from .netlist import logical_lines
from .pex import PexError, capacitance_ff
from .tech import TechError

EPSILON_0 = 8.854e-3   # fF/um
STACK_FILE = "libs.tech/parasitics/itf/sg13g2_typ.itf"

# conductor, GDS layer name, via below it (cut, GDS name), conductor below
WIRES = [
    ("GatPoly", "GatPoly", None, None),
    ("Metal1", "Metal1", "Cont", "GatPoly"),
    ("Metal2", "Metal2", "Via1", "Metal1"),
    ("Metal3", "Metal3", "Via2", "Metal2"),
    ("Metal4", "Metal4", "Via3", "Metal3"),
    ("Metal5", "Metal5", "Via4", "Metal4"),
]


class HandError(TechError):
    pass


# ------------------------------------------------------------------------------
#  Layer stack
# ------------------------------------------------------------------------------

def read_stack(path):
    """Height above the substrate, thickness and permittivity below each conductor.

    The stack file lists its layers from the top down. A conductor sits on
    every dielectric listed below it, and the permittivity is the thickness
    weighted mean of those dielectrics.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise HandError(f"cannot read the layer stack {path}: {error.strerror}") from None
    entries = re.findall(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{([^}]*)\}", text, re.MULTILINE)
    if not entries:
        raise HandError(f"{path}: no DIELECTRIC or CONDUCTOR entries")

    layers = []
    for kind, name, body in entries:
        values = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", body))
        if "THICKNESS" not in values or (kind == "DIELECTRIC" and "ER" not in values):
            raise HandError(f"{path}: {kind.lower()} {name} lacks its thickness or permittivity")
        layers.append((kind, name, float(values["THICKNESS"]), float(values.get("ER", 0))))

    stack = {}
    for index, (kind, name, thickness, _) in enumerate(layers):
        if kind != "CONDUCTOR":
            continue
        below = [(t, er) for k, _, t, er in layers[index + 1:] if k == "DIELECTRIC"]
        height = sum(t for t, _ in below)
        if height <= 0:
            raise HandError(f"{path}: conductor {name} has no dielectric below it")
        stack[name] = {"height": height, "thickness": thickness,
                       "er": sum(t * er for t, er in below) / height}
    return stack


def plate_and_fringe(area, perimeter, layer):
    """Capacitance (fF) of a wire of this area and perimeter (um) over the substrate.

    Line over a plane after Sakurai and Tamaru: per unit length
    eps (1.15 W/H + 2.80 (T/H)^0.222), the second term for both edges.
    """
    height, thickness, er = layer["height"], layer["thickness"], layer["er"]
    return EPSILON_0 * er * (1.15 * area / height + 1.40 * (thickness / height) ** 0.222 * perimeter)


# ------------------------------------------------------------------------------
#  Net geometry
# ------------------------------------------------------------------------------

def net_regions(layout, cell, tech, net):
    """Merged shapes of one labelled net per conductor, gates over Activ left out."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for conductor, name, cut, _ in WIRES:
        layers[conductor] = l2n.make_layer(layout.layer(*tech.layer(name)), conductor)
        if cut:
            layers[cut] = l2n.make_layer(layout.layer(*tech.layer(cut)), cut)
    for conductor, _, cut, lower in WIRES:
        l2n.connect(layers[conductor])
        if cut:
            l2n.connect(layers[cut])
            l2n.connect(layers[cut], layers[conductor])
            l2n.connect(layers[cut], layers[lower])
    for level in range(1, 6):
        text = l2n.make_text_layer(layout.layer(*tech.layer(f"Metal{level}", "text")), f"text{level}")
        l2n.connect(layers[f"Metal{level}"], text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell.name)
    found = [item for item in circuit.each_net() if item.name == net] if circuit else []
    if not found:
        raise HandError(f"{cell.name}: no net labelled {net}")
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("Activ"))))
    regions = {}
    for conductor, *_ in WIRES:
        region = l2n.shapes_of_net(found[0], layers[conductor], True).merged()
        if conductor == "GatPoly":
            region -= activ
        regions[conductor] = region
    return regions


def estimate(layout, cell, tech, net, stack):
    """Hand estimate (fF) per conductor and in all."""
    pieces = {}
    for conductor, region in net_regions(layout, cell, tech, net).items():
        if region.is_empty():
            continue
        if conductor not in stack:
            raise HandError(f"the layer stack has no conductor {conductor}")
        area = region.area() * tech.dbu ** 2
        perimeter = region.perimeter() * tech.dbu
        pieces[conductor] = plate_and_fringe(area, perimeter, stack[conductor])
    if not pieces:
        raise HandError(f"net {net} has no wiring")
    return pieces, sum(pieces.values())


# ------------------------------------------------------------------------------
#  Extracted figure
# ------------------------------------------------------------------------------

def extracted_net(text, net):
    """Capacitance (fF) from the extracted netlist between the net and everything else."""
    belongs = lambda node: node == net or node.startswith(net + ".")
    total = 0.0
    seen = False
    for line in logical_lines(text):
        words = line.split()
        if words[0][0].lower() != "c" or words[0].lower().startswith(".c"):
            continue
        if len(words) < 4:
            raise PexError(f"unreadable capacitor line '{line}'")
        first, second = belongs(words[1]), belongs(words[2])
        if first != second:
            total += capacitance_ff(words[3], line)
            seen = True
    if not seen:
        raise PexError(f"no capacitor touches net {net}")
    return total


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare one net's extracted capacitance with a hand estimate.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--net", required=True, help="net label in the top cell")
    parser.add_argument("--extracted", required=True, help="extracted netlist")
    parser.add_argument("--low", type=float, default=0.67, help="least ratio of extracted to hand")
    parser.add_argument("--high", type=float, default=1.5, help="greatest ratio of extracted to hand")
    arguments = parser.parse_args(argv)
    try:
        tech = technology.load()
        stack = read_stack(tech.root / STACK_FILE)
        layout = db.Layout()
        try:
            layout.read(arguments.gds)
        except RuntimeError as error:
            raise HandError(f"{arguments.gds}: cannot read GDS ({str(error).splitlines()[0]})") from None
        cell = layout.cell(arguments.cell)
        if cell is None:
            raise HandError(f"{arguments.gds}: no cell {arguments.cell}")
        pieces, hand = estimate(layout, cell, tech, arguments.net, stack)
        extracted = extracted_net(Path(arguments.extracted).read_text(), arguments.net)
    except (TechError, PexError, OSError) as error:
        print(f"handcap: error: {error}", file=sys.stderr)
        return 1

    for conductor, value in pieces.items():
        print(f"{conductor:10s} {value:8.3f} fF")
    ratio = extracted / hand
    print(f"hand       {hand:8.3f} fF")
    print(f"extracted  {extracted:8.3f} fF")
    print(f"ratio      {ratio:8.3f} (allowed {arguments.low} to {arguments.high})")
    if not arguments.low <= ratio <= arguments.high:
        print(f"handcap: error: net {arguments.net} extracted at {ratio:.2f} times the hand estimate",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
