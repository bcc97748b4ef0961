# ==============================================================================
#  rows.py   two-row blocks with wells, rings and a channel
# ==============================================================================

import klayout.db as db

from .devices import Mos
from .rings import around, mark_block
from .routing import Channel, RoutingError, label, rect, stack, strap

SUPPLIES = {"VSS", "VDDL", "VDDH"}
WELLS = {"vddh": "VDDH", "vddl": "VDDL"}

SPACE = 1.2
WELL_SPACE_EXTRA = 0.2
RISER_ROOM = 0.7


# ------------------------------------------------------------------------------
#  Placement helpers
# ------------------------------------------------------------------------------

class Placed:
    """A strapped device and its terminals in top-cell units."""

    def __init__(self, name, nets, supply, cell, pins, trans):
        self.name = name
        self.nets = nets
        self.supply = supply
        self.cell = cell
        self.trans = trans
        self.pins = {key: trans * box for key, box in pins.items()}

    def moved(self, dx, dy):
        shift = db.Trans(dx, dy)
        self.trans = shift * self.trans
        self.pins = {key: shift * box for key, box in self.pins.items()}


def place_row(layout, tech, parent, rows, flip, space, prefix):
    """Strapped devices side by side from x = 0, bottoms at y = 0."""
    placed = []
    x = 0
    for name, dev, w, l, nf, drain, gate, source, group in rows:
        mos = Mos(tech, dev, w, l, nf)
        mos.draw(layout)
        cell, pins = strap(layout, tech, mos, f"{prefix}_{name.lower()}")
        box = cell.bbox()
        if flip:
            trans = db.Trans(db.Trans.M0, x - box.left, box.top)
        else:
            trans = db.Trans(x - box.left, -box.bottom)
        parent.insert(db.CellInstArray(cell.cell_index(), trans))
        pins = dict(pins, box=box)
        supply = own_supply(group)
        placed.append(Placed(name, {"D": drain, "G": gate, "S": source}, supply, cell, pins, trans))
        x += box.width() + space
    return placed


def own_supply(group):
    return "VSS" if group == "nmos" else WELLS[group]


def tie_to_ring(cell, tech, pin, ring, upward):
    """Metal1 from a source bus straight to its ring, on the bus's own side.

    The side follows the device's orientation and never the ring's centre,
    because a short device in a tall well has its bus below the centre.
    """
    if upward:
        box = db.Box(pin.left, pin.top, pin.right, ring.inner.top)
    else:
        box = db.Box(pin.left, ring.inner.bottom, pin.right, pin.bottom)
    if box.height() > 0:
        rect(cell, tech, "Metal1", box)


def well_group(layout, tech, name, rows, space, prefix, supply):
    """PMOS devices in one n-well with their ntap ring and supply ties."""
    cell = layout.create_cell(name)
    placed = place_row(layout, tech, cell, rows, True, space, prefix)
    ring = around(tech, layout, cell, "ntap", tech.units(RISER_ROOM))
    ring.draw(cell)
    for device in placed:
        if device.nets["S"] == supply:
            tie_to_ring(cell, tech, device.pins["S"], ring, True)
    return cell, placed, ring


# ------------------------------------------------------------------------------
#  Cell
# ------------------------------------------------------------------------------

def draw(tech, layout, name, devices, signals, ports):
    """Two-row block: NMOS row, routing channel, then one PMOS well per supply.

    devices rows are (name, device, w, l, nf, drain, gate, source, group),
    where group is nmos or the well (vddl, vddh) that holds a PMOS. Signal
    nets get one channel track each, in the order of signals. The input and
    output ports are labelled on their tracks, the supplies on their rings.
    """
    unit = tech.units
    space = unit(SPACE)
    top = layout.create_cell(name)

    # NMOS row at the bottom
    nmos_rows = [row for row in devices if row[8] == "nmos"]
    nmos = place_row(layout, tech, top, nmos_rows, False, space, name)
    nmos_top = max(device.pins["G"].top for device in nmos)

    # PMOS wells above the routing channel
    groups = []
    for group, supply in WELLS.items():
        members = [row for row in devices if row[8] == group]
        if members:
            groups.append((well_group(layout, tech, f"{name}_{group}", members, space, name, supply), supply))

    # A well supply on a gate or a drain gets a channel track of its own,
    # fed from the bottom side of its well's ring.
    tapped = sorted({net for row in devices for key, net in zip("DGS", row[5:8])
                     if net in WELLS.values() and not (key == "S" and net == own_supply(row[8]))})
    channel_bottom = nmos_top + unit(0.4)
    channel = Channel(top, tech, channel_bottom, list(signals) + tapped)
    well_bottom = channel.top + unit(tech.rule("NW_d")) + unit(0.4)
    well_gap = unit(tech.rule("NW_b1")) + unit(WELL_SPACE_EXTRA)

    pmos = []
    rings = {}
    x = 0
    for (cell, placed, ring), supply in groups:
        well = ring.extent
        dx, dy = x - well.left, well_bottom - well.bottom
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(dx, dy)))
        for device in placed:
            device.moved(dx, dy)
        pmos += placed
        rings[supply] = (ring.outer.moved(dx, dy), ring.inner.moved(dx, dy))
        x += well.width() + well_gap

    # signal risers into the channel
    for device in nmos + pmos:
        below = device in pmos
        for key in ("G", "D", "S"):
            net = device.nets[key]
            tied = key == "S" and net == device.supply
            if net not in SUPPLIES or (net in tapped and not tied):
                riser(channel, tech, top, net, key, device.pins[key], device.pins["box"], below)
            elif not tied:
                raise RoutingError(f"{name}: {device.name} has {net} on {key}; a supply may only be "
                                   f"the source of a device in its own row or well, or a well supply")

    # taps of the well supplies that have tracks
    for supply in tapped:
        if supply not in rings:
            raise RoutingError(f"{name}: {supply} is used on a terminal but no device sits in its well")
        outer, inner = rings[supply]
        y = (outer.bottom + inner.bottom) // 2
        x = channel.pick(supply, inner.left, inner.right, y)
        stack(top, tech, x, y, 1, channel.level(supply, y))
        channel.riser(supply, x, y)
    channel.finish()

    # substrate ring around the whole cell
    ring = around(tech, layout, top, "ptap")
    ring.draw(top)
    mark_block(top, tech, "ptap")
    for device in nmos:
        if device.nets["S"] == "VSS":
            tie_to_ring(top, tech, device.pins["S"], ring, False)

    # ports
    side = lambda outer, inner: db.Box(inner.left, inner.top, inner.right, outer.top)
    label(top, tech, 1, "VSS", side(ring.outer, ring.inner))
    for supply, (outer, inner) in rings.items():
        label(top, tech, 1, supply, side(outer, inner))
    for port in (port for port in ports if port not in SUPPLIES):
        track = channel.tracks[port]
        xs = [riser[1] for riser in channel.risers if riser[0] == port]
        half = unit(0.15)
        label(top, tech, 4, port, db.Box(min(xs), track - half, min(xs) + unit(0.4), track + half))
    text = layout.layer(*tech.layer("Metal4", "text"))
    for net in signals:
        if net not in ports:
            xs = [riser[1] for riser in channel.risers if riser[0] == net]
            top.shapes(text).insert(db.Text(net, db.Trans(min(xs), channel.tracks[net])))
    return top


def riser(channel, tech, cell, net, key, pin, box, below):
    """Via stack on a terminal and its Metal3 riser to the net's track.

    The riser may sit anywhere across the device, so the gate bar (Metal1)
    or the drain bus (Metal2) is stretched along its own band to reach it.
    """
    unit = tech.units
    half = unit(0.2)
    if key == "D":
        y = pin.center().y
        low = 2
    elif key == "G":
        # gate bar faces the channel; the pad sits just past its outer edge
        y = pin.bottom - unit(0.1) if below else pin.top + unit(0.1)
        low = 1
    else:
        # the source pad sits just past the bus's outer edge, clear of the drain bus
        y = pin.center().y + (unit(0.15) if below else -unit(0.15))
        low = 1
    x = channel.pick(net, box.left - half, box.right + half, y)
    reach = unit(0.2)
    stretched = db.Box(min(pin.left, x - reach), pin.bottom, max(pin.right, x + reach), pin.top)
    rect(cell, tech, "Metal2" if key == "D" else "Metal1", stretched)
    stack(cell, tech, x, y, low, channel.level(net, y))
    channel.riser(net, x, y)


