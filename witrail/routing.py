# ==============================================================================
#  routing.py   wires, vias, contacts and labels on the grid
# ==============================================================================

import klayout.db as db

from .tech import TechError


class RoutingError(TechError):
    pass


# ------------------------------------------------------------------------------
#  Shapes
# ------------------------------------------------------------------------------

def layer_index(cell, tech, name, purpose="drawing"):
    return cell.layout().layer(*tech.layer(name, purpose))


def rect(cell, tech, name, box, purpose="drawing"):
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise RoutingError(f"{cell.name}: empty {name} box {box}")
    cell.shapes(layer_index(cell, tech, name, purpose)).insert(box)
    return box


def centered(x, y, width, height):
    return db.Box(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


def cut_fill(cell, tech, cut_name, box, size_rule, space_rule):
    """Fill box with as many cuts as fit, centred; the box is the cut area."""
    size = tech.units(tech.rule(size_rule))
    space = tech.units(tech.rule(space_rule))
    grid = tech.units(tech.grid)
    columns = (box.width() + space) // (size + space)
    rows = (box.height() + space) // (size + space)
    if columns < 1 or rows < 1:
        raise RoutingError(f"{cell.name}: no {cut_name} fits in {box}")
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    x0 = box.left + ((box.width() - span_x) // 2) // grid * grid
    y0 = box.bottom + ((box.height() - span_y) // 2) // grid * grid
    cuts = []
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (size + space)
            y = y0 + row * (size + space)
            cuts.append(rect(cell, tech, cut_name, db.Box(x, y, x + size, y + size)))
    return cuts


# ------------------------------------------------------------------------------
#  Contacts and vias
# ------------------------------------------------------------------------------

def pad_size(tech, cut_rule, enclosure_rule, area_rule=None, width_rule=None):
    """Square landing for one cut, grown to the layer's minimum area and width."""
    side = tech.rule(cut_rule) + 2 * tech.rule(enclosure_rule)
    if width_rule:
        side = max(side, tech.rule(width_rule))
    if area_rule:
        side = max(side, tech.rule(area_rule) ** 0.5)
    step = 2 * tech.units(tech.grid)
    units = int(-(-round(side / tech.dbu, 6) // 1))
    return -(-units // step) * step


def poly_contact(cell, tech, x, y):
    """GatPoly pad with one contact and its Metal1 landing, centred at x, y."""
    cut = tech.units(tech.rule("Cnt_a"))
    poly = pad_size(tech, "Cnt_a", "Cnt_d", "Gat_e")
    metal = pad_size(tech, "Cnt_a", "M1_c1", "M1_d", "M1_a")
    rect(cell, tech, "GatPoly", centered(x, y, poly, poly))
    rect(cell, tech, "Cont", centered(x, y, cut, cut))
    return rect(cell, tech, "Metal1", centered(x, y, metal, metal))


def via(cell, tech, level, x, y, columns=1, rows=1):
    """Via array between Metal(level) and Metal(level + 1), centred at x, y."""
    if level == 1:
        cut_name, size_rule, space_rule = "Via1", "V1_a", "V1_b"
        lower_end = "V1_c1"
    else:
        cut_name, size_rule, space_rule = f"Via{level}", "Vn_a", "Vn_b"
        lower_end = "Vn_c1"
    size = tech.units(tech.rule(size_rule))
    space = tech.units(tech.rule(space_rule))
    end = tech.units(tech.rule(lower_end))
    upper_end = tech.units(tech.rule("Vn_c1"))
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    cut_box = centered(x, y, width, height)
    cut_fill(cell, tech, cut_name, cut_box, size_rule, space_rule)
    lower = metal_pad(tech, level, cut_box.enlarged(end, end))
    upper = metal_pad(tech, level + 1, cut_box.enlarged(upper_end, upper_end))
    rect(cell, tech, f"Metal{level}", lower)
    rect(cell, tech, f"Metal{level + 1}", upper)
    return lower, upper


def metal_pad(tech, level, box):
    """Grow a landing box about its centre until it meets width and area."""
    prefix = "M1" if level == 1 else "Mn"
    minimum = tech.units(tech.rule(f"{prefix}_a"))
    area = round(tech.rule(f"{prefix}_d") / tech.dbu / tech.dbu)
    grid = tech.units(tech.grid)
    width, height = max(box.width(), minimum), max(box.height(), minimum)
    while width * height < area:
        width += 2 * grid
        height += 2 * grid
    return centered(box.center().x, box.center().y, width, height)


# ------------------------------------------------------------------------------
#  Wires
# ------------------------------------------------------------------------------

def wire(cell, tech, name, points, width=None):
    """Manhattan path through points (dbu) with square ends of half width."""
    if width is None:
        rule = "M1_a" if name == "Metal1" else "Mn_a" if name.startswith("Metal") else "Gat_a"
        width = tech.units(tech.rule(rule))
    half = width // 2
    boxes = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise RoutingError(f"{cell.name}: wire segment ({x0}, {y0}) to ({x1}, {y1}) is not Manhattan")
        box = db.Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
        boxes.append(rect(cell, tech, name, box))
    return boxes


def label(cell, tech, level, text, box):
    """Pin shape and port text on Metal(level), at the centre of box."""
    name = f"Metal{level}"
    rect(cell, tech, name, box)
    rect(cell, tech, name, box, "pin")
    layer = layer_index(cell, tech, name, "text")
    centre = box.center()
    cell.shapes(layer).insert(db.Text(text, db.Trans(centre.x, centre.y)))


# ------------------------------------------------------------------------------
#  Device straps
# ------------------------------------------------------------------------------

def strap(layout, tech, mos, name=None):
    """Cell holding a drawn Mos with its fingers tied together.

    The gates join in a poly bar above the channel, the sources run down to
    a Metal1 bus below it, and each drain takes a Via1 to a Metal2 bus across
    the middle of the channel. Returns the cell and its terminal boxes.
    """
    unit = lambda key: tech.units(tech.rule(key))
    cell = layout.create_cell(name or f"{mos.name}_strap")
    cell.insert(db.CellInstArray(mos.cell.cell_index(), db.Trans()))
    gates, strips = mos.gates, mos.strips
    activ = db.Region(mos.cell.begin_shapes_rec(layout.layer(*tech.layer("Activ")))).bbox()
    gate = gate_bar(cell, tech, gates[0].left, gates[-1].right, gates[0].top)

    # source bus below the channel
    bus_height = tech.units(0.3)
    bus_top = activ.bottom - unit("M1_b")
    bus_bottom = bus_top - bus_height
    for box in strips[0::2]:
        rect(cell, tech, "Metal1", db.Box(box.left, bus_bottom, box.right, box.bottom))
    source = rect(cell, tech, "Metal1", db.Box(strips[0].left, bus_bottom, strips[-1].right, bus_top))

    # drain bus on Metal2
    middle = (activ.bottom + activ.top) // 2
    pads = [via(cell, tech, 1, box.center().x, middle) for box in strips[1::2]]
    upper = db.Box()
    for _, box in pads:
        upper += box
    drain = rect(cell, tech, "Metal2", upper)
    return cell, {"G": gate, "S": source, "D": drain, "activ": activ}


def bar_height(tech):
    """Height (dbu) of the poly bar that gate_bar draws."""
    return tech.units(tech.rule("Cnt_a")) + 2 * tech.units(tech.rule("Cnt_d")) + tech.units(0.08)


def gate_bar(cell, tech, left, right, bottom, grow="both"):
    """Poly bar over the gate ends from left to right (dbu), contacted on top.

    The bar is taller than one contact so that the Metal1 over it keeps the
    Metal1 space to the strips and still lands a Via1. A bar narrower than
    one landing grows about its middle, or only towards grow ("left" or
    "right") when a neighbouring bar sits on the other side. Returns the
    Metal1 over the contacts.
    """
    unit = lambda key: tech.units(tech.rule(key))
    cut = unit("Cnt_a")
    poly_over = unit("Cnt_d")
    metal_over = unit("M1_c1") + tech.units(0.02)
    top = bottom + bar_height(tech)
    minimum = cut + 2 * metal_over + tech.units(0.02)
    if right - left < minimum:
        grid = tech.units(tech.grid)
        if grow == "left":
            left = right - minimum
        elif grow == "right":
            right = left + minimum
        elif grow == "both":
            middle = (left + right) // 2
            left = (middle - minimum // 2) // grid * grid
            right = left + minimum
        else:
            raise RoutingError(f"{cell.name}: a gate bar grows left, right or both, not {grow!r}")
    rect(cell, tech, "GatPoly", db.Box(left, bottom, right, top))
    cut_row = db.Box(left + poly_over, top - poly_over - cut, right - poly_over, top - poly_over)
    cuts = cut_fill(cell, tech, "Cont", cut_row, "Cnt_a", "Cnt_b")
    span = db.Box()
    for box in cuts:
        span += box
    return rect(cell, tech, "Metal1", span.enlarged(metal_over, metal_over))


def stack(cell, tech, x, y, low, high):
    """Vias from Metal(low) up to Metal(high), centred at x, y."""
    pads = {}
    for level in range(low, high):
        lower, upper = via(cell, tech, level, x, y)
        pads.setdefault(level, lower)
        pads[level + 1] = upper
    return pads


# ------------------------------------------------------------------------------
#  Routing channel
# ------------------------------------------------------------------------------

class Channel:
    """Horizontal Metal4 tracks, one per net, fed by vertical risers.

    Risers that come up from below run on Metal3 and risers that come down
    from above run on Metal5, so the two rows never cross. Risers of
    different nets on one layer whose spans overlap in y keep one pitch
    apart in x.
    """

    def __init__(self, cell, tech, bottom, nets, pitch=0.6):
        self.cell = cell
        self.tech = tech
        self.pitch = tech.units(pitch)
        self.tracks = {net: bottom + (index + 1) * self.pitch for index, net in enumerate(nets)}
        self.top = bottom + (len(nets) + 1) * self.pitch
        self.risers = []

    def level(self, net, y):
        return 5 if y > self.tracks[net] else 3

    def free(self, net, x, y):
        low, high = sorted((y, self.tracks[net]))
        level = self.level(net, y)
        for other, other_x, other_low, other_high, other_level in self.risers:
            if other == net or other_level != level:
                continue
            overlap = low <= other_high + self.pitch and other_low <= high + self.pitch
            if overlap and abs(other_x - x) < self.pitch:
                return False
        return True

    def pick(self, net, left, right, y):
        """First free riser x between left and right (dbu), on the grid."""
        if net not in self.tracks:
            raise RoutingError(f"{self.cell.name}: net {net} has no track")
        grid = self.tech.units(self.tech.grid) * 10
        start = -(-left // grid) * grid
        for x in range(start, right + 1, grid):
            if self.free(net, x, y):
                return x
        raise RoutingError(f"{self.cell.name}: no free riser for {net} between {left} and {right}")

    def riser(self, net, x, y):
        """Metal3 or Metal5 from (x, y) to the track; the terminal's stack is the caller's."""
        if net not in self.tracks:
            raise RoutingError(f"{self.cell.name}: net {net} has no track")
        if not self.free(net, x, y):
            raise RoutingError(f"{self.cell.name}: riser of {net} at x = {x} collides")
        track = self.tracks[net]
        level = self.level(net, y)
        wire(self.cell, self.tech, f"Metal{level}", [(x, y), (x, track)])
        stack(self.cell, self.tech, x, track, min(level, 4), max(level, 4))
        low, high = sorted((y, track))
        self.risers.append((net, x, low, high, level))
        return level

    def finish(self):
        # Tracks are as wide as the via landings on them, so that two landings
        # of one net close together leave no notch in the track.
        tech = self.tech
        cut = tech.units(tech.rule("Vn_a"))
        end = tech.units(tech.rule("Vn_c1"))
        width = metal_pad(tech, 4, db.Box(0, 0, cut + 2 * end, cut + 2 * end)).height()
        ends = {}
        for net, x, *_ in self.risers:
            ends.setdefault(net, []).append(x)
        for net, xs in ends.items():
            if len(xs) < 2:
                raise RoutingError(f"{self.cell.name}: net {net} has a single riser")
            track = self.tracks[net]
            wire(self.cell, self.tech, "Metal4", [(min(xs), track), (max(xs), track)], width)
        return ends


# ------------------------------------------------------------------------------
#  Via arrays
# ------------------------------------------------------------------------------

def via_fill(cell, tech, level, box):
    """Vias between Metal(level) and Metal(level + 1) filling box, the cut area.

    An array of more than three cuts both ways takes the wider array
    spacing. The metals that enclose the cuts are the caller's.
    """
    prefix = "V1" if level == 1 else "Vn"
    name = f"Via{level}"
    size = tech.units(tech.rule(f"{prefix}_a"))
    space = tech.units(tech.rule(f"{prefix}_b"))
    count = int(tech.rule(f"{prefix}_b1_nr"))
    columns = (box.width() + space) // (size + space)
    rows = (box.height() + space) // (size + space)
    wide = f"{prefix}_b1" if min(columns, rows) > count else f"{prefix}_b"
    return cut_fill(cell, tech, name, box, f"{prefix}_a", wide)
