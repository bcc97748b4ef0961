# ==============================================================================
#  stacks.py   devices that share one diffusion
# ==============================================================================

import math
from dataclasses import dataclass, field

import klayout.db as db

from .devices import DEVICES, DeviceError
from .routing import gate_bar, rect

# Metal1 over each strip is wide enough to land a Via1 anywhere along it.
STRIP_METAL = 0.21


class StackError(DeviceError):
    pass


@dataclass
class Member:
    """One device of a stack, as the schematic gives it."""

    name: str
    dev: str
    w: float
    l: float
    nf: int
    drain: str
    gate: str
    source: str

    @property
    def finger(self):
        return self.w / self.nf


@dataclass
class Strip:
    """One source or drain strip: its net, centre and Metal1 box (dbu)."""

    net: str
    x: int
    metal: db.Box
    top: int


@dataclass
class Bar:
    """Gate bar over a run of neighbouring gates of one net."""

    net: str
    metal: db.Box
    devices: list


# ------------------------------------------------------------------------------
#  Strip order
# ------------------------------------------------------------------------------

def strip_order(members, turned=False):
    """Net of every strip and the member of every gate, left to right.

    Each member is turned so that it meets the one before it on a strip of
    the same net; a stack whose neighbours share no net fails. The first
    member starts on its source, or on its drain when turned.
    """
    if not members:
        raise StackError("a stack needs at least one device")
    for first_flip in (turned, not turned):
        strips, gates = [], []
        for index, member in enumerate(members):
            ends = (member.source, member.drain)
            for flip in ([first_flip] if index == 0 else [False, True]):
                nets = [ends[(finger + flip) % 2] for finger in range(member.nf + 1)]
                if not strips or strips[-1] == nets[0]:
                    break
            else:
                break
            strips = strips + nets[1:] if strips else nets
            gates += [member] * member.nf
        else:
            return strips, gates
    names = ", ".join(member.name for member in members)
    raise StackError(f"stack {names}: neighbouring devices share no source or drain net")


# ------------------------------------------------------------------------------
#  Stack
# ------------------------------------------------------------------------------

@dataclass
class Stack:
    """Fingers of one or more devices in one diffusion, gates along y.

    Neighbouring devices share the strip between them. Fingers of different
    widths stand on a common bottom edge, and the diffusion steps at the
    Activ extension rule from the wider gate. Gates of one net that stand
    side by side share one contacted poly bar above the tallest finger.
    """

    tech: object
    members: list
    turned: bool = False
    strips: list = field(default_factory=list, init=False, repr=False)
    bars: list = field(default_factory=list, init=False, repr=False)
    gates: list = field(default_factory=list, init=False, repr=False)
    activ: db.Box = field(default=None, init=False, repr=False)
    cell: object = field(default=None, init=False, repr=False)

    def __post_init__(self):
        tech = self.tech
        models = {member.dev for member in self.members}
        if len(models) != 1 or not models <= set(DEVICES):
            raise StackError(f"stack {self.names}: one kit device per stack, not {sorted(models)}")
        for member in self.members:
            if isinstance(member.nf, bool) or not isinstance(member.nf, int) or member.nf < 1:
                raise StackError(f"{member.name}: nf must be a whole number of at least 1")
            if member.l < tech.min_length - 1e-9 or not tech.on_grid(member.l):
                raise StackError(f"{member.name}: l = {member.l} um is below the minimum or off the grid")
            if member.finger < tech.min_width - 1e-9 or not tech.on_grid(member.finger):
                raise StackError(f"{member.name}: w/nf = {member.finger:g} um is below the minimum or off the grid")
        self.nets, self.owners = strip_order(self.members, self.turned)
        fingers = {member.finger for member in self.members}
        if self.narrow and len(fingers) > 1:
            raise StackError(f"stack {self.names}: a finger narrower than a contact landing stands alone")

    @property
    def names(self):
        return ", ".join(member.name for member in self.members)

    @property
    def kind(self):
        return DEVICES[self.members[0].dev]

    @property
    def landing(self):
        return 2 * self.tech.rule("Cnt_c") + self.tech.rule("Cnt_a")

    @property
    def narrow(self):
        return any(member.finger < self.landing - 1e-9 for member in self.members)

    # --------------------------------------------------------------------------
    #  Geometry
    # --------------------------------------------------------------------------

    def draw(self, layout, name):
        """Draw the stack into a new cell of layout and return the cell."""
        tech = self.tech
        unit = tech.units
        rule = lambda key: unit(tech.rule(key))
        cut, over, endcap = rule("Cnt_a"), rule("Cnt_c"), rule("Gat_c")
        extension = rule("Act_c")
        to_gate = rule("Cnt_c") + rule("Gat_d") if self.narrow else rule("Cnt_f")
        cell = layout.create_cell(name)
        self.cell = cell

        # gate places
        widths = [unit(member.finger) for member in self.owners]
        lengths = [unit(member.l) for member in self.owners]
        shift = tech.snap_down((self.landing - self.owners[0].finger) / 2) if self.narrow else 0
        cuts_x = [over]
        gates_x = []
        for length in lengths:
            left = cuts_x[-1] + cut + to_gate
            gates_x.append((left, left + length))
            cuts_x.append(left + length + to_gate)
        end = cuts_x[-1] + cut + over

        # diffusion
        activ = db.Region()
        for index, ((left, right), width) in enumerate(zip(gates_x, widths)):
            if index == 0:
                low = 0
            elif widths[index - 1] < width:
                low = left - extension
            else:
                low = gates_x[index - 1][1]
            if index == len(widths) - 1:
                high = end
            elif widths[index + 1] < width:
                high = right + extension
            else:
                high = gates_x[index + 1][0]
            activ.insert(db.Box(low, shift, high, shift + width))
        if self.narrow:
            landing = unit(self.landing)
            for x in cuts_x:
                activ.insert(db.Box(x - over, 0, x + cut + over, landing))
        activ.merge()
        activ_layer = layout.layer(*tech.layer("Activ"))
        cell.shapes(activ_layer).insert(activ)
        self.activ = activ.bbox()

        # contacts and strips
        reach = min(shift + width for width in widths)
        half = unit(STRIP_METAL) // 2
        self.strips = []
        for index, (net, x) in enumerate(zip(self.nets, cuts_x)):
            near = [widths[gate] for gate in (index - 1, index) if 0 <= gate < len(widths)]
            height = unit(self.landing) if self.narrow else min(near)
            rows = self._cut_rows(height)
            for y in rows:
                rect(cell, tech, "Cont", db.Box(x, y, x + cut, y + cut))
            low = min(rows[0] - rule("M1_c1"), shift)
            high = max(rows[-1] + cut + rule("M1_c1"), reach + unit(0.06))
            area = tech.rule("M1_d") / STRIP_METAL
            low = min(low, high - unit(math.ceil(area / tech.grid - 1e-6) * tech.grid))
            centre = x + cut // 2
            metal = rect(cell, tech, "Metal1", db.Box(centre - half, low, centre + half, high))
            self.strips.append(Strip(net, centre, metal, shift + min(near)))

        # gates and their bars
        bar_bottom = max(shift + width for width in widths) + endcap
        for (left, right) in gates_x:
            rect(cell, tech, "GatPoly", db.Box(left, shift - endcap, right, bar_bottom))
        self.gates = gates_x
        self.bars = []
        start = 0
        for index in range(1, len(gates_x) + 1):
            if index < len(gates_x) and self.owners[index].gate == self.owners[start].gate:
                continue
            left, right = gates_x[start][0], gates_x[index - 1][1]
            if start == 0:
                left = self.strips[0].x - half
            if index == len(gates_x):
                right = self.strips[-1].x + half
            metal = gate_bar(cell, tech, left, right, bar_bottom)
            # Metal1 along the whole bar, so that a via may land anywhere on it
            minimum = cut + 2 * (rule("M1_c1") + unit(0.02)) + unit(0.02)
            if right - left < minimum:
                grid = unit(tech.grid)
                left = ((left + right) // 2 - minimum // 2) // grid * grid
                right = left + minimum
            metal = rect(cell, tech, "Metal1", db.Box(left, metal.bottom, right, metal.top))
            owners = list(dict.fromkeys(member.name for member in self.owners[start:index]))
            self.bars.append(Bar(self.owners[start].gate, metal, owners))
            start = index

        # implant of the PMOS
        if self.kind == "p":
            grow_x, grow_y = rule("pSD_c"), rule("pSD_i")
            rect(cell, tech, "pSD", db.Box(self.activ.left - grow_x, self.activ.bottom - grow_y,
                                           self.activ.right + grow_x, self.activ.top + grow_y))
        return cell

    def _cut_rows(self, height):
        """Lower edges (dbu) of the contacts in a strip of the given height."""
        tech = self.tech
        cut, space, over = tech.rule("Cnt_a"), tech.rule("Cnt_b"), tech.rule("Cnt_c")
        span = height * tech.dbu
        count = int(math.floor((span - 2 * over + space) / (cut + space) + 1e-3))
        if count < 1:
            raise StackError(f"stack {self.names}: no contact fits in {span:g} um")
        if count == 1:
            return [tech.snap_down((span - cut) / 2)]
        step = cut + (span - 2 * over - count * cut) / (count - 1)
        return [tech.snap_down(over + row * step) for row in range(count)]

    @property
    def reach(self):
        """Top (dbu) of the lowest finger, under which strip vias may land."""
        return min(strip.top for strip in self.strips)

    @property
    def bar_y(self):
        """Centre (dbu) of the gate bars' Metal1."""
        return self.bars[0].metal.center().y
