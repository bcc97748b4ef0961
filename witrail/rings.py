# ==============================================================================
#  rings.py   ptap and ntap guard rings
# ==============================================================================

from dataclasses import dataclass

import klayout.db as db

from .routing import cut_fill, rect
from .tech import TechError

KINDS = ("ptap", "ntap")


class RingError(TechError):
    pass


# ------------------------------------------------------------------------------
#  Clearance from the enclosed layout
# ------------------------------------------------------------------------------

def layer_box(layout, cell, tech, name):
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return db.Box()
    return db.Region(cell.begin_shapes_rec(index)).bbox()


def gate_box(layout, cell, tech, implant):
    """Bounding box of the gates (GatPoly over Activ) of one device type."""
    activ, poly, psd = (layout.find_layer(*tech.layer(name)) for name in ("Activ", "GatPoly", "pSD"))
    if activ is None or poly is None:
        return db.Box()
    gates = db.Region(cell.begin_shapes_rec(activ)) & db.Region(cell.begin_shapes_rec(poly))
    if psd is not None:
        selected = db.Region(cell.begin_shapes_rec(psd))
        gates = gates & selected if implant == "p" else gates - selected
    elif implant == "p":
        return db.Box()
    return gates.bbox()


def inner_edge(tech, layout, cell, kind, margin=0):
    """Smallest box for the ring's inner Activ edge around the cell's layers.

    margin (dbu) keeps extra room inside the ring for wiring added later.
    """
    unit = lambda key: tech.units(tech.rule(key))
    needs = [
        (layer_box(layout, cell, tech, "Activ"), unit("Act_b")),
        (layer_box(layout, cell, tech, "GatPoly"), unit("Gat_d")),
        (layer_box(layout, cell, tech, "Metal1"), unit("M1_b")),
        (layer_box(layout, cell, tech, "Cont"), unit("Cnt_b")),
    ]
    if kind == "ptap":
        needs += [
            (layer_box(layout, cell, tech, "NWell"), unit("NW_f")),
            (layer_box(layout, cell, tech, "Activ"), unit("pSD_c1") + unit("pSD_d")),
            (gate_box(layout, cell, tech, "n"), unit("pSD_c1") + unit("pSD_j")),
        ]
    else:
        needs += [(layer_box(layout, cell, tech, "pSD"), unit("pSD_d1"))]

    inner = db.Box()
    for box, space in needs:
        if not box.empty():
            inner += box.enlarged(space, space)
    if inner.empty():
        raise RingError(f"{cell.name}: nothing to enclose")
    inner = inner.enlarged(margin, margin)
    grid = tech.units(tech.grid)
    return db.Box(
        (inner.left // grid) * grid, (inner.bottom // grid) * grid,
        -(-inner.right // grid) * grid, -(-inner.top // grid) * grid)


# ------------------------------------------------------------------------------
#  GuardRing
# ------------------------------------------------------------------------------

@dataclass
class GuardRing:
    """Closed, contacted tap ring whose Activ starts at the inner box (dbu)."""

    tech: object
    kind: str
    inner: db.Box

    def __post_init__(self):
        if self.kind not in KINDS:
            raise RingError(f"unknown ring kind '{self.kind}' (known: {', '.join(KINDS)})")
        if self.inner.empty():
            raise RingError("a ring needs a non-empty inner box")

    @property
    def width(self):
        return self.tech.units(self.tech.rule("Cnt_a") + 2 * self.tech.rule("Cnt_c"))

    @property
    def outer(self):
        return self.inner.enlarged(self.width, self.width)

    @property
    def extent(self):
        """Outer edge of everything the ring draws, implants and well included."""
        tech = self.tech
        over = tech.rule("pSD_c1") if self.kind == "ptap" else tech.rule("NW_e")
        return self.outer.enlarged(tech.units(over), tech.units(over))

    def draw(self, cell):
        tech = self.tech
        inner, outer = self.inner, self.outer
        band = db.Region(outer) - db.Region(inner)
        over = tech.units(tech.rule("Cnt_c"))
        space = tech.units(tech.rule("Cnt_b"))

        # diffusion and metal
        for name in ("Activ", "Metal1"):
            cell.shapes(cell.layout().layer(*tech.layer(name))).insert(band)

        # contacts, rows first and columns between them
        rows = [
            db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        ]
        for side in rows:
            cut_fill(cell, tech, "Cont", side.enlarged(-over, -over), "Cnt_a", "Cnt_b")
        gap = space - over
        columns = [
            db.Box(outer.left + over, inner.bottom + gap, inner.left - over, inner.top - gap),
            db.Box(inner.right + over, inner.bottom + gap, outer.right - over, inner.top - gap),
        ]
        for side in columns:
            if side.height() >= tech.units(tech.rule("Cnt_a")):
                cut_fill(cell, tech, "Cont", side, "Cnt_a", "Cnt_b")

        # implant or well
        if self.kind == "ptap":
            grow = tech.units(tech.rule("pSD_c1"))
            implant = db.Region(outer.enlarged(grow, grow)) - db.Region(inner.enlarged(-grow, -grow))
            cell.shapes(cell.layout().layer(*tech.layer("pSD"))).insert(implant)
        else:
            rect(cell, tech, "NWell", self.extent)
        return self.extent


def around(tech, layout, cell, kind, margin=0):
    """Ring of the given kind at the rule clearance around a cell's content."""
    return GuardRing(tech, kind, inner_edge(tech, layout, cell, kind, margin))


# ------------------------------------------------------------------------------
#  Block marker
# ------------------------------------------------------------------------------

BLOCK_TEXT = "witrail_block"


def mark_block(cell, tech, kind):
    """Mark a cell as a block that its ring of the given kind must enclose."""
    if kind not in KINDS:
        raise RingError(f"unknown ring kind '{kind}' (known: {', '.join(KINDS)})")
    layer = cell.layout().layer(*tech.layer("TEXT"))
    cell.shapes(layer).insert(db.Text(f"{BLOCK_TEXT} {kind}", db.Trans(0, 0)))


def block_kind(cell, tech):
    """The ring kind a cell is marked with, or None for an unmarked cell."""
    index = cell.layout().find_layer(*tech.layer("TEXT"))
    if index is None:
        return None
    kinds = set()
    for shape in cell.shapes(index).each():
        if shape.is_text() and shape.text_string.split()[:1] == [BLOCK_TEXT]:
            words = shape.text_string.split()
            if len(words) != 2 or words[1] not in KINDS:
                raise RingError(f"{cell.name}: unreadable block marker '{shape.text_string}'")
            kinds.add(words[1])
    if len(kinds) > 1:
        raise RingError(f"{cell.name}: marked with more than one ring kind")
    return kinds.pop() if kinds else None


# ------------------------------------------------------------------------------
#  Ring enclosure rule
# ------------------------------------------------------------------------------

def flat(cell, tech, name):
    index = cell.layout().find_layer(*tech.layer(name))
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def ring_candidates(cell, tech, kind):
    """Closed Activ rings of the kind, with their implant or well."""
    activ = flat(cell, tech, "Activ")
    psd = flat(cell, tech, "pSD")
    nwell = flat(cell, tech, "NWell")
    rings = []
    for polygon in activ.each():
        if polygon.holes() == 0:
            continue
        band = db.Region(polygon)
        if kind == "ptap":
            right = (band - psd).is_empty() and (band & nwell).is_empty()
        else:
            right = (band - nwell).is_empty() and (band & psd).is_empty()
        if right:
            rings.append(polygon)
    return rings


def judge_ring(cell, tech, kind, polygon):
    """Reason why one candidate ring fails its block, or None if it holds."""
    band = db.Region(polygon)
    opening = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
    if polygon.holes() > 1:
        return "the ring has more than one opening"

    # metal over the whole ring
    if not (band - flat(cell, tech, "Metal1")).is_empty():
        return "Metal1 does not cover the whole ring"

    # contacts along every side of the opening
    cuts = flat(cell, tech, "Cont") & band
    width = tech.units(tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c"))
    for edge in opening.edges().each():
        side = db.Region(edge.bbox().enlarged(width if edge.dx() == 0 else 0,
                                              width if edge.dy() == 0 else 0)) & band
        if not cuts.interacting(side).inside(side).count():
            return f"no contact along the ring side from {edge.p1} to {edge.p2}"

    # everything else inside the opening
    content = (flat(cell, tech, "Activ") - band) + flat(cell, tech, "GatPoly") + (flat(cell, tech, "Cont") - cuts)
    if kind == "ptap":
        content += flat(cell, tech, "NWell")
    content.merge()
    if content.is_empty():
        return "the ring encloses nothing"
    outside = content - opening
    if not outside.is_empty():
        return f"{outside.count()} shape(s) reach outside the ring's opening, first near {outside.bbox().center()}"
    return None


def check_block(cell, tech):
    """None when the marked cell is enclosed by its ring, else the reason."""
    kind = block_kind(cell, tech)
    candidates = ring_candidates(cell, tech, kind)
    if not candidates:
        return f"no closed {kind} ring"
    reasons = [judge_ring(cell, tech, kind, polygon) for polygon in candidates]
    if None in reasons:
        return None
    return "; ".join(reasons)


def check_layout(layout, tech):
    """Verdict for every marked cell of a layout, as (cell name, reason or None)."""
    if tech.units(tech.dbu) != 1 or abs(layout.dbu - tech.dbu) > 1e-12:
        raise RingError(f"database unit {layout.dbu} um, expected {tech.dbu} um")
    results = []
    for cell in layout.each_cell():
        if block_kind(cell, tech) is not None:
            results.append((cell.name, check_block(cell, tech)))
    if not results:
        raise RingError("no cell is marked as a block")
    return results
