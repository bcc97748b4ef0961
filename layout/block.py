# ==============================================================================
#  block.py   block layout from its netlist and floorplan
# ==============================================================================

import argparse
import importlib.util
import itertools
import random
import sys
from dataclasses import dataclass, field
from numbers import Real
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from witrail import tech as technology
from witrail.cli import write_gds
from witrail.netlist import flatten
from witrail.rings import around, mark_block
from witrail.routing import cut_fill, label, metal_pad, rect, via_fill
from witrail.stacks import Member, Stack
from witrail.tech import TechError

LAYOUT_DIR = Path(__file__).resolve().parent
GROUND = "VSS"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
PLACES = ("track", "plate", "strap", "rail")

# Metal2 tracks and lanes, Metal3 risers and the columns of the final stage
WIRE = 0.2
PITCH = 0.41
COLUMN = 0.2
DRAIN_METAL4 = 0.7
VIA_END = 0.05
PAD_LENGTH = 0.72

# other orders of the nets that the track assignment tries, with a fixed seed
TRACK_ORDERS = 200
TRACK_SEED = 1


class BlockError(TechError):
    pass


# ------------------------------------------------------------------------------
#  Floorplan
# ------------------------------------------------------------------------------

DEFAULTS = {"ALIGN": [], "FEEDS": {}, "DRIVER": [], "FINAL": [], "SPACE": 0.5, "DROP": 0.8,
            "STRAPS": (2, 3, 4, 5), "PLATE": (4,), "COLUMN_VIAS": 4, "RISERS": {}, "APART": []}
REQUIRED = ("CELL", "NMOS", "WELLS", "PINS")


def load_floorplan(path):
    """The floorplan's values from a layout/CELL.py file."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no floorplan {path}")
    spec = importlib.util.spec_from_file_location(f"floorplan_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise BlockError(f"{path}: cannot read the floorplan ({type(error).__name__}: {error})") from None
    missing = [key for key in REQUIRED if not hasattr(module, key)]
    if missing:
        raise BlockError(f"{path}: the floorplan lacks {', '.join(missing)}")
    plan = {key: getattr(module, key, value) for key, value in DEFAULTS.items()}
    plan.update({key: getattr(module, key) for key in REQUIRED})
    return plan


def row_stacks(row, where):
    """Stacks of one row: tuples of device names, with spaces (um) between."""
    if not isinstance(row, (list, tuple)):
        raise BlockError(f"{where}: a row is a list of stacks, not {row!r}")
    stacks = []
    for entry in row:
        if isinstance(entry, Real) and not isinstance(entry, bool):
            if entry < 0:
                raise BlockError(f"{where}: a space may not be negative ({entry})")
            continue
        if (not isinstance(entry, (list, tuple)) or not entry
                or not all(isinstance(name, str) for name in entry)):
            raise BlockError(f"{where}: a stack is a tuple of device names, not {entry!r}")
        stacks.append(tuple(entry))
    return stacks


def name_list(value):
    return isinstance(value, (list, tuple)) and all(isinstance(name, str) for name in value)


def metal_levels(value):
    return (isinstance(value, (list, tuple)) and value and list(value) == sorted(set(value))
            and all(isinstance(level, int) and 1 < level <= 5 for level in value))


def count(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 1


# what each value of a floorplan must be
SHAPES = {
    "CELL":        (lambda value: isinstance(value, str), "a cell name"),
    "ALIGN":       (lambda value: isinstance(value, (list, tuple))
                    and all(name_list(pair) and len(pair) == 2 for pair in value), "a list of device pairs"),
    "FEEDS":       (lambda value: isinstance(value, dict) and name_list(list(value)) and name_list(list(value.values())),
                    "a table of supply and device names"),
    "DRIVER":      (name_list, "a list of device names"),
    "FINAL":       (name_list, "a list of device names"),
    "SPACE":       (lambda value: isinstance(value, Real) and not isinstance(value, bool) and value > 0,
                    "a length in um"),
    "DROP":        (lambda value: isinstance(value, Real) and not isinstance(value, bool) and value > 0,
                    "a length in um"),
    "STRAPS":      (lambda value: metal_levels(value) and len(value) >= 2, "two or more metal levels, rising"),
    "PLATE":       (lambda value: metal_levels(value) and value[0] == 4, "metal levels from 4 up"),
    "COLUMN_VIAS": (count, "a whole number of at least 1"),
    "RISERS":      (lambda value: isinstance(value, dict) and name_list(list(value))
                    and all(count(number) for number in value.values()), "a table of net names and counts"),
    "APART":       (lambda value: isinstance(value, (list, tuple))
                    and all(name_list(pair) and len(pair) == 2 for pair in value), "a list of net pairs"),
    "PINS":        (lambda value: isinstance(value, dict) and name_list(list(value)), "a table of ports and places"),
}


def check_floorplan(plan, ports, devices):
    """Fail unless the floorplan places every device of the netlist exactly once."""
    for key, (good, shape) in SHAPES.items():
        if not good(plan[key]):
            raise BlockError(f"{key} must be {shape}, not {plan[key]!r}")
    wells = plan["WELLS"]
    if not isinstance(wells, (list, tuple)) or not all(
            isinstance(well, (list, tuple)) and len(well) == 2 and isinstance(well[0], str) for well in wells):
        raise BlockError("WELLS is a list of (supply, row) pairs")
    rows = [("NMOS", NMOS, GROUND, row_stacks(plan["NMOS"], "NMOS"))]
    rows += [(f"well {supply}", PMOS, supply, row_stacks(row, f"well {supply}")) for supply, row in wells]

    placed = {}
    for where, model, supply, stacks in rows:
        for stack in stacks:
            for name in stack:
                if name not in devices:
                    raise BlockError(f"{where}: {name} names no device of the netlist")
                if name in placed:
                    raise BlockError(f"{name} is placed twice ({placed[name]} and {where})")
                placed[name] = where
                device = devices[name]
                if device.model != model or device.bulk != supply:
                    raise BlockError(f"{where}: {name} is a {device.model} on bulk {device.bulk}")
    unplaced = sorted(set(devices) - set(placed))
    if unplaced:
        raise BlockError(f"the floorplan does not place {', '.join(unplaced)}")

    for key in ("DRIVER", "FINAL"):
        for name in plan[key]:
            if name not in devices:
                raise BlockError(f"{key}: {name} names no device of the netlist")
    final = sorted(devices[name].model for name in plan["FINAL"])
    if final and final != [NMOS, PMOS]:
        raise BlockError(f"FINAL names one NMOS and one PMOS, not {', '.join(plan['FINAL'])}")
    for pair in plan["ALIGN"]:
        if len(pair) != 2 or not all(name in devices for name in pair):
            raise BlockError(f"ALIGN: {pair!r} is not a pair of devices")
    for supply, name in plan["FEEDS"].items():
        if name not in devices or supply not in (devices[name].source, devices[name].drain):
            raise BlockError(f"FEEDS: {name} has no strip on {supply}")
    if set(plan["PINS"]) != set(ports):
        raise BlockError(f"PINS must name exactly the ports {', '.join(ports)}")
    for port, place in plan["PINS"].items():
        if place not in PLACES:
            raise BlockError(f"PINS: {port} is placed on '{place}', not one of {', '.join(PLACES)}")
    return rows


# ------------------------------------------------------------------------------
#  Placed stacks and their wiring
# ------------------------------------------------------------------------------

@dataclass
class Placed:
    """A stack in the top cell with the wiring it asks for, in its own units."""

    stack: Stack
    row: str
    supply: str
    x: int = 0
    y: int = 0
    lanes: list = field(default_factory=list)
    risers: list = field(default_factory=list)
    variants: list = field(default_factory=list)
    room: tuple = (0, 0)

    @property
    def upper(self):
        return self.row == "nmos"

    @property
    def trans(self):
        if self.upper:
            return db.Trans(self.x, self.y)
        return db.Trans(db.Trans.M0, self.x, self.y)

    def box(self, local):
        return local.transformed(self.trans)

    def point(self, x, y):
        return self.trans * db.Point(x, y)

    @property
    def names(self):
        return [member.name for member in self.stack.members]


@dataclass
class Lane:
    """Metal2 over the strips of one net inside a stack, local units."""

    net: str
    strips: list
    left: int
    right: int
    y: int = 0


@dataclass
class Riser:
    """Metal3 from a lane or gate bar to the net's track, top-cell units."""

    net: str
    x: int
    y: int
    upward: bool
    drawn: bool = True


def build_stacks(tech, layout, cell, rows, devices):
    """A stack for every floorplan entry, in both orientations where they differ."""
    placed = []
    for where, model, supply, stacks in rows:
        row = "nmos" if model == NMOS else supply
        for names in stacks:
            members = [Member(name, devices[name].model, devices[name].w, devices[name].l, devices[name].nf,
                              devices[name].drain, devices[name].gate, devices[name].source) for name in names]
            variants = []
            for turned in (False, True):
                try:
                    stack = Stack(tech, members, turned)
                except TechError as error:
                    raise BlockError(f"{where}: {error}") from None
                if all(stack.nets != other.nets for other in variants):
                    suffix = "_turned" if turned else ""
                    stack.draw(layout, f"{cell}_{names[0].lower()}{suffix}")
                    variants.append(stack)
            placed.append(Placed(variants[0], row, supply, variants=variants))
    return placed


def place_rows(tech, plan, placed):
    """x of every stack: left to right with the floorplan's spaces, wells apart."""
    unit = tech.units
    space = unit(plan["SPACE"])
    by_name = {name: item for item in placed for name in item.names}
    well_gap = unit(tech.rule("NW_b1")) + 2 * unit(tech.rule("NW_c"))

    def walk(row, cursor):
        for entry in row:
            if isinstance(entry, Real):
                cursor += unit(entry)
                continue
            item = by_name[entry[0]]
            item.x = cursor - item.stack.activ.left
            cursor = item.x + item.stack.activ.right + space
        return cursor

    walk(plan["NMOS"], 0)
    cursor = 0
    for _, row in plan["WELLS"]:
        cursor = walk(row, cursor) - space + well_gap

    # aligned pairs: the one further left moves right with everything after it
    for first, second in plan["ALIGN"]:
        a, b = by_name[first], by_name[second]
        shift = (a.x + a.stack.activ.left) - (b.x + b.stack.activ.left)
        if shift == 0:
            continue
        mover = b if shift > 0 else a
        edge = mover.x
        for item in placed:
            if item.row == mover.row or (mover.row != "nmos" and item.row != "nmos"):
                if item.x >= edge:
                    item.x += abs(shift)
    return by_name


# ------------------------------------------------------------------------------
#  Lanes inside stacks
# ------------------------------------------------------------------------------

def net_elements(placed, plan, ports):
    """How many lanes and bars each net has over the whole block."""
    counts = {}
    for item in placed:
        for net in lane_nets(item, plan):
            counts[net] = counts.get(net, 0) + 1
        for bar in item.stack.bars:
            counts[bar.net] = counts.get(bar.net, 0) + 1
    for port in ports:
        counts[port] = counts.get(port, 0) + 1
    return counts


def lane_nets(item, plan):
    """Nets whose strips in this stack are joined on a lane."""
    fed = {supply for supply, name in plan["FEEDS"].items() if name in item.names}
    nets = []
    for strip in item.stack.strips:
        if strip.net == item.supply and strip.net not in fed:
            continue
        if strip.net not in nets:
            nets.append(strip.net)
    return nets


def plan_lanes(tech, item, plan, counts):
    """Lanes of one stack, packed into slots below the lowest finger top.

    A lane shorter than the Metal2 area rule grows to the side where it
    fits, and may reach past the diffusion into its half of the space to
    the next stack.
    """
    unit = tech.units
    stack = item.stack
    half_via = unit(tech.rule("Vn_a")) // 2
    end = half_via + unit(VIA_END)
    length = unit(PAD_LENGTH)
    pitch = unit(PITCH)
    gap = unit(tech.rule("Mn_b"))
    spill = [max(0, (room - gap) // 2) for room in item.room]
    bound_left, bound_right = stack.activ.left - spill[0], stack.activ.right + spill[1]
    lanes = []
    for net in lane_nets(item, plan):
        strips = [strip for strip in stack.strips if strip.net == net]
        if len(strips) == 1 and counts[net] == 1:
            continue
        low, high = strips[0].x - end, strips[-1].x + end
        if high - low >= length:
            options = [(low, high)]
        else:
            # end strips reach outwards first, to leave the middle to the risers
            centred = (low + high - length) // 2
            leftmost, rightmost = max(bound_left, high - length), min(bound_right - length, low)
            if strips[0] is stack.strips[0]:
                starts = [leftmost, centred, rightmost]
            elif strips[-1] is stack.strips[-1]:
                starts = [rightmost, centred, leftmost]
            else:
                starts = [centred, leftmost, rightmost]
            options = [(left, left + length) for left in dict.fromkeys(starts)
                       if bound_left <= left <= low and high <= left + length <= bound_right]

        # a lane that reaches under a bar of its own net can share its riser
        for bar in stack.bars:
            if bar.net == net:
                reach = [(min(left, bar.metal.left), max(right, bar.metal.right)) for left, right in options]
                options = [span for span in reach if span[1] - span[0] >= length] + options
        lanes.append((Lane(net, strips, 0, 0), options))

    # slots from the finger tops down, left edge first
    done = []
    for lane, options in sorted(lanes, key=lambda entry: entry[0].strips[0].x):
        top = min(strip.top for strip in lane.strips) - unit(0.09)
        lowest = min(strip.metal.bottom for strip in lane.strips) - unit(0.1)
        slot = 0
        while all(lane is not other for other in done):
            y = top - slot * pitch
            if y - half_via - unit(tech.rule("V1_c1")) < lowest:
                raise BlockError(f"stack {stack.names}: no room for a lane of {lane.net}")
            for left, right in options:
                clash = any(abs(y - other.y) < pitch and left < other.right + gap and other.left < right + gap
                            for other in done)
                if not clash:
                    lane.left, lane.right, lane.y = left, right, y
                    done.append(lane)
                    break
            slot += 1
    item.lanes = [lane for lane, _ in lanes]


def draw_lanes(tech, top, item):
    unit = tech.units
    half_via = unit(tech.rule("V1_a")) // 2
    half = unit(WIRE) // 2
    metal_end = half_via + unit(tech.rule("V1_c1"))
    for lane in item.lanes:
        rect(top, tech, "Metal2", item.box(db.Box(lane.left, lane.y - half, lane.right, lane.y + half)))
        for strip in lane.strips:
            cut = db.Box(strip.x - half_via, lane.y - half_via, strip.x + half_via, lane.y + half_via)
            rect(top, tech, "Via1", item.box(cut))
            reach = db.Box(strip.metal.left, lane.y - metal_end, strip.metal.right, lane.y + metal_end)
            if not strip.metal.contains(reach.p1) or not strip.metal.contains(reach.p2):
                rect(top, tech, "Metal1", item.box(reach + strip.metal))


# ------------------------------------------------------------------------------
#  Risers
# ------------------------------------------------------------------------------

def riser_windows(tech, item, counts, repeats, final):
    """(net, kind, local y, lowest x, highest x, element) of every riser a stack needs.

    A lane of a net listed in repeats takes that many risers, which halves
    or thirds the resistance of its via stacks. The gate bar of a final
    stage is fed from its gate spine instead.
    """
    unit = tech.units
    end = unit(tech.rule("Vn_a")) // 2 + unit(VIA_END)
    windows = []
    if not final:
        for index, bar in enumerate(item.stack.bars):
            if counts[bar.net] > 1:
                edge = unit(tech.rule("V1_a")) // 2 + unit(tech.rule("V1_c"))
                windows.append((bar.net, "bar", bar.metal.center().y, bar.metal.left + edge,
                                bar.metal.right - edge, ("bar", index)))
    for index, lane in enumerate(item.lanes):
        if counts[lane.net] > 1:
            for _ in range(repeats.get(lane.net, 1)):
                windows.append((lane.net, "lane", lane.y, lane.left + end, lane.right - end, ("lane", index)))
    return windows


def pick_risers(tech, placed, counts, blocked, repeats, final, prepare):
    """x of every riser, one pitch from every other riser of its row.

    NMOS stacks come first. The risers of a stack are tried in every order
    and orientation, each at the first free place of its window, and risers
    of one net from different lanes or bars may share a place. A PMOS riser
    that comes down within a pitch of an NMOS riser of another net forces
    the two nets onto tracks apart, so among the orders that fit the one
    with the fewest such crossings is kept.
    """
    unit = tech.units
    grid = unit(tech.grid)
    half = unit(WIRE) // 2
    pitch = unit(PITCH)
    space = unit(tech.rule("Mn_b"))
    taken = {"nmos": [], "pmos": []}
    for row, items in blocked.items():
        taken[row] += [(x, width, net, None) for x, width, net in items]

    # nets rising from below that a net coming down from above must clear
    under = {}

    def reaches(start, goal, extra):
        seen, stack = set(), [start]
        while stack:
            net = stack.pop()
            if net == goal:
                return True
            if net not in seen:
                seen.add(net)
                stack.extend(under.get(net, ()))
                stack.extend(other for above, other in extra if above == net)
        return False

    def fit(order, upper):
        """Places for the risers in this order and the crossings they add, or None."""
        chosen, added = [], set()
        row = taken["nmos" if upper else "pmos"]
        for net, kind, y, low, high, element in order:
            start, stop = -(-low // grid) * grid, high // grid * grid
            others = row + [(x, half, owner, part) for x, owner, part in chosen]
            shared = [other for other, _, owner, part in others
                      if owner == net and part != element and start <= other <= stop]
            best = None
            for x in shared + list(range(start, stop + 1, grid)):
                if not all(abs(x - other) >= half + space + other_half
                           or (owner == net and part != element and other == x)
                           for other, other_half, owner, part in others):
                    continue
                if upper:
                    best = (x, set())
                    break
                near = [(other, owner) for other, _, owner, _ in taken["nmos"] if abs(x - other) < pitch]
                if any(owner == net and other != x for other, owner in near):
                    continue
                lower = {owner for _, owner in near if owner != net}
                if any(reaches(other, net, added) for other in lower):
                    continue
                if best is None or not lower:
                    best = (x, lower)
                if not lower:
                    break
            if best is None:
                return None
            chosen.append((best[0], net, element))
            added |= {(net, other) for other in best[1]}
        return chosen, added

    for item in sorted(placed, key=lambda item: (not item.upper, item.x)):
        own = any(item is other for other in final)
        found = None
        for variant in item.variants:
            item.stack = variant
            prepare(item)
            windows = [(net, kind, y, low + item.x, high + item.x, (id(item), element))
                       for net, kind, y, low, high, element in riser_windows(tech, item, counts, repeats, own)]
            for order in itertools.permutations(windows):
                result = fit(order, item.upper)
                if result is not None and (found is None or len(result[1]) < len(found[2])):
                    found = (variant, order, *result)
                    if not result[1]:
                        break
            if found is not None and (item.upper or not found[3]):
                break
        if found is None:
            nets = ", ".join(window[0] for window in windows)
            raise BlockError(f"stack {item.stack.names}: no room for the risers of {nets}")
        variant, order, chosen, added = found
        if item.stack is not variant:
            item.stack = variant
            prepare(item)
        for above, other in added:
            under.setdefault(above, set()).add(other)
        row = taken["nmos" if item.upper else "pmos"]
        for (net, kind, y, *_), (x, _, element) in zip(order, chosen):
            row.append((x, half, net, element))
            point = item.point(x - item.x, y)
            item.risers.append((Riser(net, point.x, point.y, item.upper), kind))


# ------------------------------------------------------------------------------
#  Channel
# ------------------------------------------------------------------------------

def assign_tracks(tech, risers, apart=(), cost=None):
    """Track index of every net, bottom up, by the left edge rule.

    A riser from below and a riser from above closer than one pitch would
    overlap on Metal3, so the net rising from below takes a track at least
    two pitches lower, which leaves room for both via landings. Nets listed
    together in apart never take neighbouring tracks where their spans
    overlap.

    With a cost (tracks, spans -> number), the nets of each level are also
    tried in right edge order and in TRACK_ORDERS draws with a fixed seed.
    The cheapest result is kept, and the left edge rule wins a tie.
    """
    unit = tech.units
    pitch = unit(PITCH)
    reach = unit(tech.rule("Vn_a")) // 2 + unit(VIA_END)
    spans = {}
    for riser in risers:
        low, high = spans.get(riser.net, (riser.x, riser.x))
        spans[riser.net] = (min(low, riser.x), max(high, riser.x))
    below = {net: set() for net in spans}
    for up in (riser for riser in risers if riser.upward):
        for down in (riser for riser in risers if not riser.upward):
            if up.net != down.net and abs(up.x - down.x) < pitch:
                below[down.net].add(up.net)

    partners = {net: set() for net in spans}
    for first, second in apart:
        if first in spans and second in spans:
            partners[first].add(second)
            partners[second].add(first)
    gap = unit(tech.rule("Mn_b")) + 2 * reach
    reach_right = lambda net: max(spans[net][1], spans[net][0] + unit(PAD_LENGTH) - 2 * reach)
    orders = [sorted(spans, key=lambda net: (spans[net][0], net))]
    if cost is not None:
        orders.append(sorted(spans, key=lambda net: (-spans[net][1], net)))
        draw = random.Random(TRACK_SEED)
        for _ in range(TRACK_ORDERS):
            order = sorted(spans)
            draw.shuffle(order)
            orders.append(order)
    best = None
    for order in orders:
        tracks = _pack_tracks(order, spans, below, partners, gap, reach_right)
        score = cost(tracks, spans) if cost is not None else 0
        if best is None or score < best[0]:
            best = (score, tracks)
    return best[1], spans


def _pack_tracks(order, spans, below, partners, gap, reach_right):
    """Levels bottom up; each level takes, in the given order, every net that fits beside the others."""
    overlap = lambda one, other: spans[one][0] <= spans[other][1] and spans[other][0] <= spans[one][1]
    tracks = {}
    remaining = list(order)
    level = 0
    while remaining:
        chosen = []
        for net in remaining:
            ready = all(tracks.get(other, level) < level - 1 for other in below[net])
            ready = ready and not any(tracks.get(other) == level - 1 and overlap(net, other)
                                      for other in partners[net])
            clear = all(spans[net][0] - reach_right(other) >= gap or spans[other][0] - reach_right(net) >= gap
                        for other in chosen)
            if ready and clear:
                chosen.append(net)
        if not chosen and any(all(other in tracks for other in below[net]) for net in remaining):
            level += 1
            continue
        if not chosen:
            waits = "; ".join(f"{net} above {', '.join(sorted(below[net] & set(remaining)))}"
                              for net in remaining if below[net] & set(remaining))
            raise BlockError(f"tracks: risers from above and below collide ({waits})")
        for net in chosen:
            tracks[net] = level
        remaining = [net for net in remaining if net not in chosen]
        level += 1
    return tracks


def draw_channel(tech, top, risers, tracks, spans, first):
    unit = tech.units
    pitch = unit(PITCH)
    half = unit(WIRE) // 2
    half_via = unit(tech.rule("Vn_a")) // 2
    reach = half_via + unit(VIA_END)
    length = unit(PAD_LENGTH)
    heights = {net: first + level * pitch for net, level in tracks.items()}
    for net, (low, high) in spans.items():
        left, right = low - reach, max(high + reach, low - reach + length)
        rect(top, tech, "Metal2", db.Box(left, heights[net] - half, right, heights[net] + half))
    for riser in risers:
        if not riser.drawn:
            continue
        track = heights[riser.net]
        low, high = sorted((riser.y, track))
        low, high = low - reach, high + reach
        if high - low < length:
            if riser.upward:
                low = high - length
            else:
                high = low + length
        rect(top, tech, "Metal3", db.Box(riser.x - half, low, riser.x + half, high))
        for y in (riser.y, track):
            rect(top, tech, "Via2", db.Box(riser.x - half_via, y - half_via, riser.x + half_via, y + half_via))
    return heights


def draw_bar_pads(tech, top, item):
    """Via1 and Metal2 on a gate bar under each bar riser."""
    unit = tech.units
    half_via = unit(tech.rule("V1_a")) // 2
    half = unit(WIRE) // 2
    for riser, kind in item.risers:
        if kind != "bar":
            continue
        rect(top, tech, "Via1", db.Box(riser.x - half_via, riser.y - half_via, riser.x + half_via, riser.y + half_via))
        toward = 1 if riser.upward else -1
        near = riser.y - toward * (half_via + unit(VIA_END))
        far = near + toward * unit(PAD_LENGTH)
        rect(top, tech, "Metal2", db.Box(riser.x - half, min(near, far), riser.x + half, max(near, far)))


# ------------------------------------------------------------------------------
#  Wells
# ------------------------------------------------------------------------------

def draw_wells(tech, top, placed, rail_bottom):
    """NWell and ntap rail of every well, and the rail Metal1 by supply."""
    unit = tech.units
    rule = lambda key: unit(tech.rule(key))
    rails = {}
    for supply in dict.fromkeys(item.row for item in placed if not item.upper):
        items = sorted((item for item in placed if item.row == supply), key=lambda item: item.x)
        boxes = [item.box(item.stack.activ) for item in items]
        left, right = boxes[0].left - rule("NW_c"), boxes[-1].right + rule("NW_c")
        rail = db.Box(left + rule("NW_e"), rail_bottom, right - rule("NW_e"), rail_bottom + unit(0.3))
        well = db.Region(rail.enlarged(rule("NW_e"), rule("NW_e")))
        for box in boxes:
            well.insert(db.Box(box.left - rule("NW_c"), box.bottom - rule("NW_c"),
                               box.right + rule("NW_c"), rail.top))
        for before, after in zip(boxes, boxes[1:]):
            well.insert(db.Box(before.right, max(before.bottom, after.bottom) - rule("NW_c"), after.left, rail.top))
        well.merge()
        top.shapes(top.layout().layer(*tech.layer("NWell"))).insert(well)

        # implants of neighbouring stacks closer than the pSD space are joined
        implants = [item.box(db.Box(item.stack.activ.left - rule("pSD_c"), item.stack.activ.bottom - rule("pSD_i"),
                                    item.stack.activ.right + rule("pSD_c"), item.stack.activ.top + rule("pSD_i")))
                    for item in items]
        for before, after in zip(implants, implants[1:]):
            if after.left - before.right < rule("pSD_b"):
                rect(top, tech, "pSD", db.Box(before.right, max(before.bottom, after.bottom),
                                              after.left, min(before.top, after.top)))
        rect(top, tech, "Activ", rail)
        rect(top, tech, "Metal1", rail)
        cut_fill(top, tech, "Cont", rail.enlarged(-rule("Cnt_c"), -rule("Cnt_c")), "Cnt_a", "Cnt_b")
        rails[supply] = rail

        # sources up to the rail
        for item in items:
            for strip in item.stack.strips:
                if strip.net == supply:
                    metal = item.box(strip.metal)
                    rect(top, tech, "Metal1", db.Box(metal.left, metal.top, metal.right, rail.bottom))
    return rails


# ------------------------------------------------------------------------------
#  Final stage
# ------------------------------------------------------------------------------

def draw_columns(tech, top, item, strap, count):
    """Via columns and Metal2/Metal3 over every strip of a final-stage stack.

    Each strip takes count vias per level, spread along it, so that the
    Metal1 between two vias carries little current. Sources run on into the
    supply strap; drains stay over their strips and rise to the output plate.
    """
    unit = tech.units
    grid = unit(tech.grid)
    half_via = unit(tech.rule("V1_a")) // 2
    inset = unit(VIA_END) + unit(0.01)
    side = unit(COLUMN) // 2
    drains = []
    for strip in item.stack.strips:
        metal = item.box(strip.metal)
        activ = item.box(item.stack.activ)
        low, high = max(metal.bottom, activ.bottom), min(metal.top, activ.top)
        x = strip.x + item.x
        first, last = low + inset + half_via, high - inset - half_via
        number = max(1, min(count, (last - first) // unit(PITCH) + 1))
        step = (last - first) // (number - 1) // grid * grid if number > 1 else 0
        levels = [1, 2] + ([3] if strip.net != item.supply else [])
        for index in range(number):
            y = first + index * step
            for level in levels:
                rect(top, tech, f"Via{level}", db.Box(x - half_via, y - half_via, x + half_via, y + half_via))
        column = db.Box(x - side, low, x + side, high)
        if strip.net == item.supply:
            column += db.Box(column.left, strap.bottom, column.right, strap.top)
            rect(top, tech, "Metal2", column)
            rect(top, tech, "Metal3", column)
            continue

        # Drain current rises through each via stack, so the drain needs
        # only landings on Metal2 and Metal3, and separate landings couple
        # less to the source columns beside them than whole columns.
        drains.append(column)
        landing = metal_pad(tech, 2, db.Box(0, 0, 2 * half_via, 2 * half_via)).width()
        if step >= landing + unit(tech.rule("Mn_b")):
            for index in range(number):
                pad = db.Box(x - landing // 2, first + index * step - landing // 2,
                             x + landing // 2, first + index * step + landing // 2)
                rect(top, tech, "Metal2", pad)
                rect(top, tech, "Metal3", pad)
        else:
            rect(top, tech, "Metal2", column)
            rect(top, tech, "Metal3", column)
    return drains


def draw_spine(tech, top, final, x):
    """Metal1 strap and Metal2 spine from the lowest to the highest final gate bar."""
    unit = tech.units
    grid = unit(tech.grid)
    half_via = unit(tech.rule("V1_a")) // 2
    bars = [item.box(item.stack.bars[0].metal) for item in final]
    low, high = min(bar.center().y for bar in bars), max(bar.center().y for bar in bars)
    left = min(bar.left for bar in bars)
    rect(top, tech, "Metal1", db.Box(left, min(bar.bottom for bar in bars),
                                     left + unit(COLUMN) + unit(0.1), max(bar.top for bar in bars)))
    end = half_via + unit(VIA_END)
    rect(top, tech, "Metal2", db.Box(x - unit(WIRE) // 2, low - end, x + unit(WIRE) // 2, high + end))
    count = (high - low) // unit(PITCH) + 1
    step = (high - low) // (count - 1) // grid * grid if count > 1 else 0
    for index in range(count):
        y = low + index * step
        rect(top, tech, "Via1", db.Box(x - half_via, y - half_via, x + half_via, y + half_via))


def draw_strap(tech, top, box, levels, clear=0):
    """Metals of the given levels over box, with via arrays between them.

    The vias keep clear (dbu) of the box's right edge, where another strap
    with vias of its own may abut.
    """
    unit = tech.units
    for level in levels:
        rect(top, tech, f"Metal{level}", box)
    inner = box.enlarged(-unit(VIA_END) - unit(0.01), -unit(VIA_END) - unit(0.01))
    inner = db.Box(inner.left, inner.bottom, inner.right - clear, inner.top)

    # Two rows of vias carry the peak, and more would only add extracted nodes.
    rows = 2 * unit(tech.rule("Vn_a")) + unit(tech.rule("Vn_b"))
    if inner.height() > rows and inner.width() > inner.height():
        middle = inner.center().y // unit(tech.grid) * unit(tech.grid)
        inner = db.Box(inner.left, middle - rows // 2, inner.right, middle - rows // 2 + rows)
    for level in range(min(levels), max(levels)):
        via_fill(top, tech, level, inner)


# ------------------------------------------------------------------------------
#  Block
# ------------------------------------------------------------------------------

def draw(tech, layout, plan, ports, devices):
    """Top cell of the block: stacks, channel, wells, ring, final stage and pins."""
    rows = check_floorplan(plan, ports, devices)
    top = layout.create_cell(plan["CELL"])
    placed = build_stacks(tech, layout, plan["CELL"], rows, devices)
    by_name = place_rows(tech, plan, placed)
    final = [by_name[device] for device in plan["FINAL"]]
    driver = [by_name[device] for device in plan["DRIVER"]]

    risers, tracks, spans, spine = route(tech, layout, plan, ports, placed, final)
    first, rail_side = heights(tech, placed, tracks, spans)
    for item in placed:
        if not item.upper:
            item.y = rail_side
            item.risers = [(Riser(riser.net, riser.x, riser.y + rail_side, riser.upward), kind)
                           for riser, kind in item.risers]
    risers = [riser for item in placed for riser, _ in item.risers] + ([spine] if spine else [])

    # stacks, lanes, pads and channel
    for item in placed:
        top.insert(db.CellInstArray(item.stack.cell.cell_index(), item.trans))
        draw_lanes(tech, top, item)
        draw_bar_pads(tech, top, item)
    levels = draw_channel(tech, top, risers, tracks, spans, first)
    if spine:
        draw_spine(tech, top, final, spine.x)

    # wells, driver ground, substrate ring and the final stage
    rail_bottom = rail_side + tech.units(tech.rule("pSD_i")) + tech.units(tech.rule("pSD_d1"))
    rails = draw_wells(tech, top, placed, rail_bottom)
    ground = draw_ground(tech, top, driver, tech.units(plan["DROP"]))
    ring = around(tech, layout, top, "ptap")
    ring.draw(top)
    mark_block(top, tech, "ptap")
    for item in placed:
        if item.upper and all(item is not other for other in driver):
            for strip in item.stack.strips:
                if strip.net == GROUND:
                    metal = item.box(strip.metal)
                    rect(top, tech, "Metal1", db.Box(metal.left, ring.inner.bottom, metal.right, metal.bottom))
    straps, plate = draw_final(tech, top, plan, placed, final, driver, ring)
    if ground and GROUND not in straps:
        xs, y = ground
        half = tech.units(COLUMN) // 2
        rect(top, tech, "Metal2", db.Box(min(xs) - half, y - half, max(xs) + half, y + half))

    draw_pins(tech, top, plan, ports, risers, levels, rails, straps, plate, ring)
    draw_names(tech, top, placed, ports, spans, levels)
    return top


def draw_names(tech, top, placed, ports, spans, levels):
    """Every inner net labelled: on its track, else on a lane or a strip."""
    layout = top.layout()
    metal1 = layout.layer(*tech.layer("Metal1", "text"))
    metal2 = layout.layer(*tech.layer("Metal2", "text"))
    named = set(ports)
    for net, (low, _) in sorted(spans.items()):
        if net not in named:
            top.shapes(metal2).insert(db.Text(net, db.Trans(low, levels[net])))
            named.add(net)
    for item in placed:
        for lane in item.lanes:
            if lane.net not in named:
                centre = item.point(lane.strips[0].x, lane.y)
                top.shapes(metal2).insert(db.Text(lane.net, db.Trans(centre.x, centre.y)))
                named.add(lane.net)
        for strip in item.stack.strips:
            if strip.net not in named:
                centre = item.box(strip.metal).center()
                top.shapes(metal1).insert(db.Text(strip.net, db.Trans(centre.x, centre.y)))
                named.add(strip.net)


def route(tech, layout, plan, ports, placed, final):
    """Lanes, risers and tracks of every net, and the spine of the final stage."""
    unit = tech.units
    counts = net_elements(placed, plan, ports)
    drawn = [stack for item in placed for stack in item.variants]
    for item in final:
        item.variants = item.variants[:1]

    # room to the next stack on either side, half of which a lane may use
    for item in placed:
        item.room = (unit(plan["SPACE"]), unit(plan["SPACE"]))
    for upper in (True, False):
        items = sorted((item for item in placed if item.upper == upper), key=lambda item: item.x)
        for before, after in zip(items, items[1:]):
            room = after.box(after.stack.activ).left - before.box(before.stack.activ).right
            before.room = (before.room[0], room)
            after.room = (room, after.room[1])

    def prepare(item):
        if all(item is not other for other in final):
            plan_lanes(tech, item, plan, counts)

    # the drains of the final stage keep their columns clear of risers
    blocked = {"nmos": [], "pmos": []}
    for item in final:
        for strip in item.stack.strips:
            if strip.net != item.supply:
                blocked["nmos" if item.upper else "pmos"].append((strip.x + item.x, unit(COLUMN) // 2, strip.net))
    pick_risers(tech, placed, counts, blocked, plan["RISERS"], final, prepare)
    for stack in drawn:
        if all(stack is not item.stack for item in placed):
            layout.delete_cell(stack.cell.cell_index())

    # The gate bars of the final stage meet on a Metal1 strap with a Metal2
    # spine over it, which the track of their net joins without a riser.
    risers = [riser for item in placed for riser, _ in item.risers]
    spine = None
    if final:
        nets = {bar.net for item in final for bar in item.stack.bars}
        if len(nets) != 1:
            raise BlockError(f"FINAL: the gates of {', '.join(plan['FINAL'])} are not on one net")
        left = max(item.box(item.stack.bars[0].metal).left for item in final)
        spine = Riser(nets.pop(), left + unit(COLUMN) // 2 + unit(0.05), 0, True, False)
        risers.append(spine)
    cost = lambda tracks, spans: heights(tech, placed, tracks, spans)[1]
    tracks, spans = assign_tracks(tech, risers, plan["APART"], cost)
    if spine:
        for net, (low, high) in spans.items():
            if net != spine.net and low <= spine.x + unit(PITCH) and high >= spine.x - unit(PITCH):
                raise BlockError(f"the track of {net} crosses the gate spine of the final stage")
    return risers, tracks, spans, spine


def heights(tech, placed, tracks, spans):
    """First track over the NMOS pads, and the PMOS rail side over the tracks below each stack."""
    unit = tech.units
    pad = lambda item: item.stack.bar_y + unit(PAD_LENGTH) - unit(WIRE) // 2
    clear = unit(tech.rule("Mn_b")) + unit(WIRE) // 2
    first = max(pad(item) for item in placed if item.upper) + clear

    def highest(item):
        box = item.box(item.stack.activ)
        over = [level for net, level in tracks.items()
                if spans[net][0] <= box.right + unit(PITCH) and spans[net][1] >= box.left - unit(PITCH)]
        return first + max(over, default=0) * unit(PITCH)

    return first, max(highest(item) + clear + pad(item) for item in placed if not item.upper)


def draw_ground(tech, top, driver, drop):
    """Driver sources down past the row, each with a Via1 to the driver's ground.

    Returns the x of every via and their height, or None without a driver.
    """
    unit = tech.units
    half_via = unit(tech.rule("V1_a")) // 2
    y = -drop + half_via + unit(VIA_END)
    xs = []
    for item in driver:
        for strip in item.stack.strips:
            if strip.net == GROUND and item.upper:
                metal = item.box(strip.metal)
                x = strip.x + item.x
                rect(top, tech, "Metal1", db.Box(metal.left, -drop, metal.right, metal.bottom))
                rect(top, tech, "Via1", db.Box(x - half_via, y - half_via, x + half_via, y + half_via))
                xs.append(x)
    return (xs, y) if xs else None


def draw_final(tech, top, plan, placed, final, driver, ring):
    """Supply straps, via columns and output plate of the final stage.

    Each strap takes every level of STRAPS over its final device, where the
    whole peak flows, and its two lowest levels over the rest of the driver
    in the same row. Returns the straps by supply and the plate.
    """
    unit = tech.units
    straps = {}
    columns = []
    for item in final:
        activ = item.box(item.stack.activ)
        reach = db.Box(activ)
        for other in driver:
            if other.row == item.row:
                reach += other.box(other.stack.activ)
        if item.upper:
            low, high = ring.outer.bottom, activ.bottom - unit(0.25)
        else:
            low, high = activ.top + unit(0.25), ring.outer.top
        strap = db.Box(activ.left, low, activ.right, high)
        straps[item.supply] = strap
        draw_strap(tech, top, strap, plan["STRAPS"])
        if reach.left < activ.left:
            draw_strap(tech, top, db.Box(reach.left, low, activ.left, high), plan["STRAPS"][:2], unit(0.3))
        columns += draw_columns(tech, top, item, strap, plan["COLUMN_VIAS"])
    if not final:
        return straps, db.Box()

    # Output plate between the two devices, reached by Metal4 over the drains.
    # The Metal4 over a drain carries the whole current of its strip to the
    # plate, so it is as wide as the space between two drains allows.
    span = db.Box()
    grow = unit(DRAIN_METAL4 - COLUMN) // 2
    for column in columns:
        span += column
        rect(top, tech, "Metal4", column.enlarged(grow, 0))
    activs = [item.box(item.stack.activ) for item in final]
    low = max(box.top for box in activs if box.bottom < span.center().y)
    high = min(box.bottom for box in activs if box.top > span.center().y)
    plate = db.Box(span.left, low, span.right, high)
    draw_strap(tech, top, plate, plan["PLATE"])
    return straps, plate


def draw_pins(tech, top, plan, ports, risers, levels, rails, straps, plate, ring):
    """Every port labelled at its place, and the supply joins under the pins."""
    unit = tech.units
    for port, place in plan["PINS"].items():
        if place == "track":
            xs = [riser.x for riser in risers if riser.net == port]
            if port not in levels or not xs:
                raise BlockError(f"PINS: {port} has no track")
            y = levels[port]
            label(top, tech, 2, port, db.Box(min(xs) - unit(0.2), y - unit(WIRE) // 2,
                                             min(xs) + unit(0.2), y + unit(WIRE) // 2))
        elif place == "plate":
            if plate.empty():
                raise BlockError(f"PINS: {port} is on a plate but FINAL names no device")
            label(top, tech, 4, port, plate)
        elif place == "strap":
            if port not in straps:
                raise BlockError(f"PINS: {port} has no strap")
            label(top, tech, 3, port, straps[port])
        else:
            if port not in rails:
                raise BlockError(f"PINS: {port} has no well rail")
            label(top, tech, 1, port, rails[port])

    # The ring meets the driver's ground only under the far end of the ground
    # strap, and a well supply with a strap meets its rail there too. A join
    # along the whole strap would add many nodes to the extracted netlist.
    for supply, strap in straps.items():
        end = db.Box(strap.right - unit(1.0), strap.bottom, strap.right, strap.top)
        if supply == GROUND:
            join = end & db.Box(ring.outer.left, ring.outer.bottom, ring.outer.right, ring.inner.bottom)
            via_fill(top, tech, 1, join.enlarged(-unit(VIA_END) - unit(0.01), -unit(VIA_END)))
        elif supply in rails:
            join = rails[supply] & end
            if join.empty():
                raise BlockError(f"the strap of {supply} does not cover its rail")
            via_fill(top, tech, 1, join.enlarged(-unit(0.1), -unit(VIA_END)))


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Draw a block from its schematic netlist and its floorplan.")
    parser.add_argument("cell", help="cell name; the floorplan is layout/CELL.py")
    parser.add_argument("--netlist", required=True, help="schematic netlist")
    parser.add_argument("-o", "--out", required=True, help="output GDS")
    arguments = parser.parse_args()
    try:
        tech = technology.load()
        plan = load_floorplan(LAYOUT_DIR / f"{arguments.cell}.py")
        if plan["CELL"] != arguments.cell:
            raise BlockError(f"layout/{arguments.cell}.py draws {plan['CELL']}, not {arguments.cell}")
        ports, found = flatten(Path(arguments.netlist).read_text(), arguments.cell)
        devices = {device.name: device for device in found}
        layout = db.Layout()
        layout.dbu = tech.dbu
        top = draw(tech, layout, plan, ports, devices)
    except (TechError, OSError) as error:
        print(f"block: error: {error}", file=sys.stderr)
        sys.exit(1)
    write_gds(layout, Path(arguments.out))
    box = top.bbox()
    width, height = box.width() * tech.dbu, box.height() * tech.dbu
    print(f"{arguments.cell}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")


if __name__ == "__main__":
    main()
