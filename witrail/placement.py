# ==============================================================================
#  placement.py   Pair, Mirror and Array of matched devices
# ==============================================================================

import re
from collections import Counter
from dataclasses import dataclass, field

import klayout.db as db

from .devices import DEVICES, DeviceError, Mos, micron_text
from .routing import bar_height, gate_bar, metal_pad, rect, via, wire
from .tech import TechError

PATTERNS = ("interdigitated", "centroid")
DUMMY    = "dummy"
RAIL     = "DUM"

# A Via1 lands on Metal2 grown to 0.38 um square for the Metal2 minimum area,
# so tracks and spines keep a 0.6 um pitch to hold Mn_b between two landings.
TRACK_PITCH = 0.6
TRACK_CLEAR = 0.4


class PlacementError(TechError):
    pass


# ------------------------------------------------------------------------------
#  Islands
# ------------------------------------------------------------------------------

@dataclass
class Island:
    """Consecutive fingers on one Activ, drawn as one Mos.

    nets names the net of each source or drain strip (nf + 1 of them), gates
    the net of each finger's gate, and roles the device each finger belongs
    to. A gate net of None ties a dummy's gate to the outer strip beside it.
    """

    nets: list
    gates: list
    roles: list

    @property
    def nf(self):
        return len(self.gates)


def unit_island(device, nf, source, drain, gate, start="S"):
    """One device's fingers, strips alternating from a source or a drain."""
    order = (source, drain) if start == "S" else (drain, source)
    return Island([order[index % 2] for index in range(nf + 1)], [gate] * nf, [device] * nf)


def dummy_island(net):
    return Island([net, net], [None], [DUMMY])


def whole_number(value, what):
    if isinstance(value, bool) or not isinstance(value, int):
        raise PlacementError(f"{what} must be a whole number, not {value!r}")
    return value


# ------------------------------------------------------------------------------
#  Placement
# ------------------------------------------------------------------------------

@dataclass
class Placement:
    """Rows of islands with their wiring, drawn into three cells.

    The device cell holds only the Mos instances, one per island, so that its
    device layers can be set against the kit's PCells at the same places. The
    wiring cell holds the gate bars with their contacts, the strip and gate
    connections, the Metal2 tracks and the Metal3 spines; it is no part of
    that comparison. The top cell places both.

    Each row has its gate tracks above and its strip tracks below, every row
    in the same orientation. A net with tracks in several channels is joined
    by a Metal3 spine beside the rows.
    """

    tech: object
    dev: str
    w: float
    l: float
    nf: int
    cell: object = field(default=None, init=False, repr=False)
    devices: object = field(default=None, init=False, repr=False)
    wiring: object = field(default=None, init=False, repr=False)
    pins: dict = field(default_factory=dict, init=False, repr=False)
    placements: list = field(default_factory=list, init=False, repr=False)

    def __post_init__(self):
        if self.dev not in DEVICES:
            known = ", ".join(sorted(DEVICES))
            raise PlacementError(f"unknown device '{self.dev}' (known: {known})")
        if isinstance(self.nf, bool) or not isinstance(self.nf, int) or self.nf < 1:
            raise PlacementError(f"nf must be a whole number of at least 1, not {self.nf!r}")
        self.check()
        try:
            Mos(self.tech, self.dev, self.finger, self.l, 1)
        except DeviceError as error:
            raise PlacementError(str(error)) from None

    @property
    def finger(self):
        return self.w / self.nf

    @property
    def kind(self):
        return DEVICES[self.dev]

    @property
    def fingers(self):
        """Finger count of each device, and of the dummies."""
        return Counter(role for row in self.plan() for island in row for role in island.roles)

    def check(self):
        pass

    def plan(self):
        raise NotImplementedError

    def device(self, island):
        return Mos(self.tech, self.dev, round(self.finger * island.nf, 6), self.l, island.nf)

    # --------------------------------------------------------------------------
    #  Drawing
    # --------------------------------------------------------------------------

    def draw(self, layout, name=None):
        """Draw the top, device and wiring cells; returns the top cell."""
        name = name or self.name
        self.pins, self.placements = {}, []
        self.cell = layout.create_cell(name)
        self.devices = layout.create_cell(f"{name}_devices")
        self.wiring = layout.create_cell(f"{name}_wiring")
        for child in (self.devices, self.wiring):
            self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans()))

        placed = self.place(layout)
        origins, tracks = self.channels(placed)
        hits = self.connect(placed, origins, tracks)
        self.join(tracks, hits)
        return self.cell

    def place(self, layout):
        """Islands along each row: (island, Mos, x) per island."""
        tech = self.tech
        activ = layout.layer(*tech.layer("Activ"))
        space = tech.units(tech.rule("Act_b"))
        placed = []
        for row in self.plan():
            x, line = 0, []
            for island in row:
                mos = self.device(island)
                mos.draw(layout)
                box = db.Region(mos.cell.begin_shapes_rec(activ)).bbox()
                line.append((island, mos, x - box.left))
                x += box.width() + space
            placed.append(line)
        return placed

    def channels(self, placed):
        """Row origins from the top down, and the y of each (row, channel, net) track."""
        tech = self.tech
        pitch = tech.units(TRACK_PITCH)
        clear = tech.units(TRACK_CLEAR)
        origins, tracks, floor = [], {}, None
        for index, line in enumerate(placed):
            sample = line[0][1]
            gate_nets = ordered(net for island, _, _ in line for net in island.gates if net is not None)
            strip_nets = ordered(net for island, _, _ in line for net in island.nets)
            gate_first = sample.gates[0].top + bar_height(tech) + clear
            gate_last = gate_first + max(len(gate_nets) - 1, 0) * pitch
            strip_first = min(strip.bottom for strip in sample.strips) - clear

            y = 0 if floor is None else floor - pitch - gate_last
            floor = y + strip_first - (len(strip_nets) - 1) * pitch
            origins.append(y)
            for step, net in enumerate(gate_nets):
                tracks[(index, "gate", net)] = y + gate_first + step * pitch
            for step, net in enumerate(strip_nets):
                tracks[(index, "strip", net)] = y + strip_first - step * pitch
        return origins, tracks

    def connect(self, placed, origins, tracks):
        """Mos instances, gate bars and the Metal1 down or up to each track."""
        tech, wiring = self.tech, self.wiring
        hits = {key: [] for key in tracks}
        for index, line in enumerate(placed):
            y = origins[index]
            for position, (island, mos, x) in enumerate(line):
                shift = db.Trans(x, y)
                self.devices.insert(db.CellInstArray(mos.cell.cell_index(), shift))
                self.placements.append({"dev": self.dev, "w": mos.w, "l": mos.l, "nf": mos.nf, "x": x, "y": y})
                gates = [shift * box for box in mos.gates]
                strips = [shift * box for box in mos.strips]

                # gates
                for first, last, net in groups(island.gates):
                    at_left, at_right = first == 0, last == island.nf - 1
                    grow = "left" if at_left and not at_right else "right" if at_right and not at_left else "both"
                    bar = gate_bar(wiring, tech, gates[first].left, gates[last].right, gates[first].top, grow)
                    if net is None:
                        side = grow if grow != "both" else "left" if position < len(line) / 2 else "right"
                        tie(wiring, tech, bar, strips[0] if side == "left" else strips[-1])
                        continue
                    key = (index, "gate", net)
                    centre = bar.center()
                    wire(wiring, tech, "Metal1", [(centre.x, centre.y), (centre.x, tracks[key])])
                    via(wiring, tech, 1, centre.x, tracks[key])
                    hits[key].append(centre.x)

                # sources and drains
                for strip, net in zip(strips, island.nets):
                    key = (index, "strip", net)
                    rect(wiring, tech, "Metal1", db.Box(strip.left, tracks[key], strip.right, strip.bottom))
                    via(wiring, tech, 1, strip.center().x, tracks[key])
                    hits[key].append(strip.center().x)
        return hits

    def join(self, tracks, hits):
        """Metal2 tracks, and Metal3 spines for nets with tracks in several channels."""
        tech, wiring = self.tech, self.wiring
        pitch = tech.units(TRACK_PITCH)
        half = track_width(tech) // 2
        boxes = {key: db.Box(min(xs) - half, tracks[key] - half, max(xs) + half, tracks[key] + half)
                 for key, xs in hits.items()}

        # spines beside the rows, alternating left and right
        nets = [net for _, _, net in tracks]
        shared = ordered(net for net in nets if nets.count(net) > 1)
        left = min(box.left for box in boxes.values())
        right = max(box.right for box in boxes.values())
        for count, net in enumerate(shared):
            step = (count // 2 + 1) * pitch
            x = left - step if count % 2 == 0 else right + step
            keys = [key for key in tracks if key[2] == net]
            for key in keys:
                boxes[key] += db.Box(x - half, tracks[key] - half, x + half, tracks[key] + half)
                via(wiring, tech, 2, x, tracks[key])
            ends = [tracks[key] for key in keys]
            wire(wiring, tech, "Metal3", [(x, min(ends)), (x, max(ends))])

        for key, box in boxes.items():
            rect(wiring, tech, "Metal2", box)
            self.pins.setdefault(key[2], box)


def track_width(tech):
    """Width (dbu) of a Metal2 track: the upper landing of one Via1, as via() draws it."""
    cut = tech.units(tech.rule("V1_a"))
    over = tech.units(tech.rule("Vn_c1"))
    return metal_pad(tech, 2, db.Box(0, 0, cut, cut).enlarged(over, over)).width()


def ordered(items):
    return list(dict.fromkeys(items))


def groups(nets):
    """Runs of equal gate nets as (first, last, net); each dummy stands alone."""
    runs, first = [], 0
    for index in range(1, len(nets) + 1):
        if index == len(nets) or nets[index] != nets[first] or nets[index] is None:
            runs.append((first, index - 1, nets[first]))
            first = index
    return runs


def tie(cell, tech, bar, strip):
    """Join a dummy's gate contact to the outer strip beside it."""
    rect(cell, tech, "Metal1", db.Box(strip.left, strip.bottom, strip.right, bar.top))
    rect(cell, tech, "Metal1", db.Box(min(strip.left, bar.left), bar.bottom, max(strip.right, bar.right), bar.top))


# ------------------------------------------------------------------------------
#  Pair
# ------------------------------------------------------------------------------

@dataclass
class Pair(Placement):
    """Two matched devices A and B of w, l and nf each, with dummies.

    Each device splits into units of nf / units fingers. The interdigitated
    pattern puts the units in one row as A B B A ..., the centroid pattern in
    two rows, A B ... over B A ... . Every unit and every dummy (one finger)
    sits on its own Activ: A and B keep separate sources, and with a break
    at every unit all units see the same Activ length and the same strip
    loading, which shared diffusion would give only to inner units. The
    dummies close each row and are tied, gate, source and drain, to the
    rail DUM, which the user connects to the bulk.

    Nets GA GB SA SB DA DB DUM.
    """

    pattern: str = "interdigitated"
    units: int = 2

    def check(self):
        if self.pattern not in PATTERNS:
            raise PlacementError(f"unknown pattern '{self.pattern}' (known: {', '.join(PATTERNS)})")
        whole_number(self.units, "units")
        if self.units < 1:
            raise PlacementError(f"units must be at least 1, not {self.units}")
        if self.nf % self.units:
            raise PlacementError(f"nf = {self.nf} does not split into {self.units} units")
        if self.pattern == "centroid" and self.units % 2:
            raise PlacementError(f"the centroid pattern needs an even number of units, not {self.units}")

    @property
    def name(self):
        return (f"pair_{self.pattern}_{self.kind}_w{micron_text(self.w)}_l{micron_text(self.l)}"
                f"_nf{self.nf}_u{self.units}")

    def sequence(self, units):
        return "".join("AB" if index % 2 == 0 else "BA" for index in range(units))

    def plan(self):
        if self.pattern == "interdigitated":
            rows = [self.sequence(self.units)]
        else:
            first = self.sequence(self.units // 2)
            rows = [first, first.translate(str.maketrans("AB", "BA"))]
        size = self.nf // self.units
        return [[dummy_island(RAIL)]
                + [unit_island(device, size, f"S{device}", f"D{device}", f"G{device}") for device in row]
                + [dummy_island(RAIL)] for row in rows]


# ------------------------------------------------------------------------------
#  Mirror
# ------------------------------------------------------------------------------

@dataclass
class Mirror(Placement):
    """A reference of w, l and nf and outputs in whole ratios to it, one Activ.

    ratio reads "1:4" (the output has four times the reference's fingers),
    "4:1" or "1:2:4"; the reference comes first. Units of two fingers share
    their drain and put the common source on both sides, so all units abut,
    ordered from the middle out for a common centroid. One dummy finger at
    each end shares the outer source strip and has its gate tied to it.

    The reference is diode-connected: its drain D0 is also the common gate,
    so the mirror's input needs no outside tie. Nets D0, D1 ... and S.
    """

    ratio: str = "1:1"

    def check(self):
        fingers = self.counts
        odd = [index for index, count in enumerate(fingers) if count % 2]
        if odd:
            raise PlacementError(
                f"ratio {self.ratio} with nf = {self.nf} gives device D{odd[0]} {fingers[odd[0]]} fingers; "
                f"every device needs an even number (units of two fingers)")

    @property
    def terms(self):
        if not isinstance(self.ratio, str) or not re.fullmatch(r"\s*\d+(\s*:\s*\d+)+\s*", self.ratio):
            raise PlacementError(f"ratio must read like '1:4', whole numbers joined by ':', not {self.ratio!r}")
        terms = [int(part) for part in self.ratio.split(":")]
        if 0 in terms:
            raise PlacementError(f"ratio {self.ratio} has a zero term")
        return terms

    @property
    def counts(self):
        """Fingers of the reference and of each output."""
        terms = self.terms
        counts = []
        for index, term in enumerate(terms):
            fingers, rest = divmod(self.nf * term, terms[0])
            if rest:
                raise PlacementError(
                    f"ratio {self.ratio} with nf = {self.nf} gives device D{index} "
                    f"{self.nf * term / terms[0]:g} fingers, not a whole number")
            counts.append(fingers)
        return counts

    @property
    def name(self):
        ratio = self.ratio.replace(":", "to").replace(" ", "")
        return f"mirror_{self.kind}_w{micron_text(self.w)}_l{micron_text(self.l)}_nf{self.nf}_{ratio}"

    def order(self):
        """Device index of each unit, placed in symmetric pairs from the middle."""
        remaining = [count // 2 for count in self.counts]
        total = sum(remaining)
        slots = [None] * total
        if total % 2:
            odd = next(index for index, count in enumerate(remaining) if count % 2)
            slots[total // 2] = odd
            remaining[odd] -= 1

        # the device with most units left takes the next pair; two lone units share one
        for step in range(total // 2):
            low, high = total // 2 - 1 - step, (total + 1) // 2 + step
            pick = max(range(len(remaining)), key=lambda index: (remaining[index], -index))
            if remaining[pick] >= 2:
                slots[low] = slots[high] = pick
                remaining[pick] -= 2
            else:
                lone = [index for index, count in enumerate(remaining) if count]
                slots[low], slots[high] = lone[0], lone[-1]
                remaining[lone[0]] -= 1
                remaining[lone[-1]] -= 1
        return slots

    def plan(self):
        nets, gates, roles = ["S", "S"], [None], [DUMMY]
        for device in self.order():
            nets += [f"D{device}", "S"]
            gates += ["D0", "D0"]
            roles += [f"D{device}", f"D{device}"]
        nets.append("S")
        gates.append(None)
        roles.append(DUMMY)
        return [[Island(nets, gates, roles)]]


# ------------------------------------------------------------------------------
#  Array
# ------------------------------------------------------------------------------

@dataclass
class Array(Placement):
    """Rows by columns of units of w, l and nf each, no dummies.

    pattern gives one string per row and one letter per unit, each letter a
    device (default: every unit is device A). Neighbours in a row abut into
    one Activ when their common strip carries one net: always for units of
    one device, and across devices on a shared source when common_source is
    set. A unit may start from its drain to make such a strip.

    With one device the nets are G, S and D; with several, GA, SA, DA, GB and
    so on, and S alone when the sources are common.
    """

    rows: int = 1
    columns: int = 1
    pattern: list = None
    common_source: bool = False

    def check(self):
        for value, what in ((self.rows, "rows"), (self.columns, "columns")):
            if whole_number(value, what) < 1:
                raise PlacementError(f"{what} must be at least 1, not {value}")
        if self.pattern is None:
            return
        if not isinstance(self.pattern, (list, tuple)) or len(self.pattern) != self.rows:
            raise PlacementError(f"pattern needs {self.rows} rows of letters, not {self.pattern!r}")
        for row in self.pattern:
            if not isinstance(row, str) or not re.fullmatch(rf"[A-Z]{{{self.columns}}}", row):
                raise PlacementError(f"pattern row {row!r} must hold {self.columns} letters A to Z")

    @property
    def letters(self):
        return self.pattern or ["A" * self.columns] * self.rows

    @property
    def name(self):
        return (f"array_{self.kind}_w{micron_text(self.w)}_l{micron_text(self.l)}_nf{self.nf}"
                f"_{self.rows}x{self.columns}")

    def nets(self, device):
        several = len(set("".join(self.letters))) > 1
        suffix = device if several else ""
        source = "S" if self.common_source else f"S{suffix}"
        return source, f"D{suffix}", f"G{suffix}"

    def joins(self, before, start, device, previous):
        if device == previous:
            return start == before
        return self.common_source and start == before == "S"

    def split(self, row):
        """Starting strip of each unit and where new Activs begin, fewest breaks first."""
        flip = {"S": "D", "D": "S"}
        end = (lambda start: start) if self.nf % 2 == 0 else (lambda start: flip[start])
        best = [{start: (0, None) for start in "SD"}]
        for index in range(1, len(row)):
            column = {}
            for start in "SD":
                choices = []
                for before in "SD":
                    cost = best[-1][before][0]
                    if not self.joins(end(before), start, row[index], row[index - 1]):
                        cost += 1
                    choices.append((cost, before))
                column[start] = min(choices, key=lambda choice: (choice[0], choice[1] != "S"))
            best.append(column)

        start = min("SD", key=lambda key: (best[-1][key][0], key != "S"))
        starts = [start]
        for index in range(len(row) - 1, 0, -1):
            start = best[index][start][1]
            starts.append(start)
        starts.reverse()
        breaks = [index == 0 or not self.joins(end(starts[index - 1]), starts[index], row[index], row[index - 1])
                  for index in range(len(row))]
        return starts, breaks

    def plan(self):
        rows = []
        for row in self.letters:
            starts, breaks = self.split(row)
            islands = []
            for device, start, fresh in zip(row, starts, breaks):
                source, drain, gate = self.nets(device)
                unit = unit_island(device, self.nf, source, drain, gate, start)
                if fresh:
                    islands.append(unit)
                    continue
                island = islands[-1]
                island.nets += unit.nets[1:]
                island.gates += unit.gates
                island.roles += unit.roles
            rows.append(islands)
        return rows
