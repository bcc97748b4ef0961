# ==============================================================================
#  lef.py   LEF abstract of one GDS cell
# ==============================================================================

import re
from collections import namedtuple
from pathlib import Path

import klayout.db as db

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}

Port = namedtuple("Port", "name direction use")


class LefError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

def read_cell(path, name):
    """Layout of a GDS and its cell called name."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: cannot read GDS ({str(error).splitlines()[0]})") from None
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{path}: no cell {name}")
    return layout, cell


def read_ports(symbol, power=(), ground=()):
    """Ports of an xschem symbol in its pin order, with LEF direction and use."""
    symbol = Path(symbol)
    try:
        text = symbol.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"cannot read symbol {symbol}: {getattr(error, 'strerror', None) or error}") from None

    power, ground = set(power), set(ground)
    if power & ground:
        raise LefError(f"{', '.join(sorted(power & ground))} named as both power and ground")

    ports = []
    for body in re.findall(r"^B 5 [^{\n]*\{([^}]*)\}", text, re.MULTILINE):
        attributes = dict(re.findall(r'(\w+)=("[^"]*"|\S+)', body))
        name = attributes.get("name", "").strip('"')
        direction = attributes.get("dir", "").strip('"')
        if not name:
            raise LefError(f"{symbol}: a pin has no name")
        if direction not in DIRECTIONS:
            raise LefError(f"{symbol}: pin {name} has dir '{direction}', not one of {', '.join(DIRECTIONS)}")
        if name in (port.name for port in ports):
            raise LefError(f"{symbol}: pin {name} appears twice")
        use = "POWER" if name in power else "GROUND" if name in ground else "SIGNAL"
        ports.append(Port(name, DIRECTIONS[direction], use))
    if not ports:
        raise LefError(f"{symbol}: no pins")

    unknown = (power | ground) - {port.name for port in ports}
    if unknown:
        raise LefError(f"{symbol}: no pin {', '.join(sorted(unknown))}")
    return ports


# ------------------------------------------------------------------------------
#  Geometry
# ------------------------------------------------------------------------------

def labels(tech, layout, cell):
    """(text, metal, point) of every label on a metal text layer of the cell itself."""
    found = []
    for metal in METALS:
        index = layout.find_layer(*tech.layer(metal, "text"))
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            found.append((text.string, metal, db.Point(text.x, text.y)))
    return sorted(found, key=lambda entry: (entry[0], METALS.index(entry[1]), entry[2].x, entry[2].y))


def metal_shapes(tech, layout, cell):
    """Merged drawn metal of the cell and everything below it, by layer."""
    shapes = {}
    for metal in METALS:
        index = layout.find_layer(*tech.layer(metal))
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        shapes[metal] = list(region.merged().each())
    return shapes


def pieces(polygons):
    """Rectangles (left, bottom, right, top) and other pieces as point lists, sorted."""
    boxes, others = [], []
    for polygon in polygons:
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if piece.is_box():
                box = piece.bbox()
                boxes.append((box.left, box.bottom, box.right, box.top))
            else:
                others.append(tuple((point.x, point.y) for point in piece.each_point()))
    return sorted(boxes), sorted(others)


# ------------------------------------------------------------------------------
#  Writer
# ------------------------------------------------------------------------------

def number(units):
    """Database units (1 nm) as um with three decimals, without float rounding."""
    whole, part = divmod(abs(units), 1000)
    return f"{'-' if units < 0 else ''}{whole}.{part:03d}"


def geometry(layers, indent):
    lines = []
    for metal in METALS:
        if not layers.get(metal):
            continue
        boxes, others = pieces(layers[metal])
        lines.append(f"{indent}LAYER {metal} ;")
        for box in boxes:
            lines.append(f"{indent}  RECT {' '.join(number(value) for value in box)} ;")
        for points in others:
            coordinates = " ".join(f"{number(x)} {number(y)}" for x, y in points)
            lines.append(f"{indent}  POLYGON {coordinates} ;")
    return lines


def abstract(tech, layout, cell, ports, header=()):
    """LEF 5.8 text of cell as a CLASS BLOCK macro, in the cell's own coordinates.

    ORIGIN moves the bounding box's lower left corner to the placement point,
    so the GDS cell is placed by FOREIGN without an offset.
    """
    if abs(layout.dbu - tech.dbu) > 1e-12:
        raise LefError(f"{cell.name}: database unit {layout.dbu} um, expected {tech.dbu} um")
    box = cell.bbox()
    if box.empty():
        raise LefError(f"{cell.name}: the cell is empty")

    # labels to metal
    found = labels(tech, layout, cell)
    if not found:
        raise LefError(f"{cell.name}: no labels on metal")
    metal = metal_shapes(tech, layout, cell)
    owner = {}
    pins = {}
    for port in ports:
        pins[port.name] = {}
        placed = [(metal_name, point) for text, metal_name, point in found if text == port.name]
        if not placed:
            raise LefError(f"{cell.name}: port {port.name} has no label on metal")
        for metal_name, point in placed:
            hits = [polygon for polygon in metal[metal_name] if polygon.inside(point)]
            if not hits:
                raise LefError(f"{cell.name}: label {port.name} at ({number(point.x)}, {number(point.y)}) "
                               f"has no {metal_name} under it")
            for polygon in hits:
                key = (metal_name, polygon)
                if owner.setdefault(key, port.name) != port.name:
                    raise LefError(f"{cell.name}: labels {owner[key]} and {port.name} are on one {metal_name} shape")
                chosen = pins[port.name].setdefault(metal_name, [])
                if polygon not in chosen:
                    chosen.append(polygon)
    blocked = {name: [polygon for polygon in polygons if (name, polygon) not in owner]
               for name, polygons in metal.items()}

    # macro
    lines = [f"# {line}".rstrip() for line in header]
    lines += ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    lines += [
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {number(-box.left)} {number(-box.bottom)} ;",
        f"  FOREIGN {cell.name} 0.000 0.000 ;",
        f"  SIZE {number(box.width())} BY {number(box.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    for port in ports:
        lines += [
            f"  PIN {port.name}",
            f"    DIRECTION {port.direction} ;",
            f"    USE {port.use} ;",
            "    PORT",
            *geometry(pins[port.name], "      "),
            "    END",
            f"  END {port.name}",
        ]
    if any(blocked.values()):
        lines += ["  OBS", *geometry(blocked, "    "), "  END"]
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
