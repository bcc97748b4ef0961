# ==============================================================================
#  devices.py   thin-oxide MOSFETs drawn with klayout.db
# ==============================================================================

import math
from dataclasses import dataclass, field

import klayout.db as db

from .tech import TechError

DEVICES = {
    "sg13_lv_nmos": "n",
    "sg13_lv_pmos": "p",
}


class DeviceError(TechError):
    pass


def micron_text(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


# ------------------------------------------------------------------------------
#  Mos
# ------------------------------------------------------------------------------

@dataclass
class Mos:
    """One MOSFET of nf fingers and total width w (um), gates along y.

    The cell holds the device layers, the diffusion contacts and one Metal1
    strip on each source or drain. Gate contacts belong to the routing of the
    cell that places the device, so that the device cell stays comparable
    with the kit's PCell.
    """

    tech: object
    dev: str
    w: float
    l: float
    nf: int = 1
    cell: object = field(default=None, init=False, repr=False)
    gates: list = field(default_factory=list, init=False, repr=False)
    strips: list = field(default_factory=list, init=False, repr=False)
    contacts: list = field(default_factory=list, init=False, repr=False)

    def __post_init__(self):
        tech = self.tech
        if self.dev not in DEVICES:
            known = ", ".join(sorted(DEVICES))
            raise DeviceError(f"unknown device '{self.dev}' (known: {known})")
        if isinstance(self.nf, bool) or not isinstance(self.nf, int) or self.nf < 1:
            raise DeviceError(f"nf must be a whole number of at least 1, not {self.nf!r}")
        if not (self.l >= tech.min_length - 1e-9):
            raise DeviceError(f"l = {self.l} um is below the kit's minimum of {tech.min_length} um")
        finger = self.w / self.nf
        if not (finger >= tech.min_width - 1e-9):
            raise DeviceError(
                f"w/nf = {finger:g} um is below the kit's minimum finger width of {tech.min_width} um")
        if not tech.on_grid(finger):
            raise DeviceError(f"w/nf = {finger:g} um is not on the {tech.grid} um grid")
        if not tech.on_grid(self.l):
            raise DeviceError(f"l = {self.l} um is not on the {tech.grid} um grid")

    @property
    def kind(self):
        return DEVICES[self.dev]

    @property
    def finger_width(self):
        return self.w / self.nf

    @property
    def name(self):
        return f"{self.dev}_w{micron_text(self.w)}_l{micron_text(self.l)}_nf{self.nf}"

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]

    # --------------------------------------------------------------------------
    #  Geometry
    # --------------------------------------------------------------------------

    def draw(self, layout):
        """Draw into layout (dbu = tech.dbu) and return the device cell."""
        tech = self.tech
        unit = tech.units
        existing = layout.cell(self.name)
        if existing is not None:
            self.cell = existing
            self._measure(layout)
            return existing

        cut = tech.rule("Cnt_a")
        activ_over_cut = tech.rule("Cnt_c")
        cut_to_gate = tech.rule("Cnt_f")
        endcap = tech.rule("Gat_c")
        landing = 2 * activ_over_cut + cut
        finger = self.finger_width

        # Narrow fingers get a contact landing of full size, and the gate then
        # keeps the Activ spacing rule from the landing instead of the cut rule.
        narrow = finger < landing - 1e-9
        if narrow:
            cut_to_gate = activ_over_cut + tech.rule("Gat_d")
            shift = tech.snap_down((landing - finger) / 2)
            landing_height = unit(landing)
        else:
            shift = 0
            landing_height = unit(finger)
        width = unit(finger)
        pitch = unit(cut + 2 * cut_to_gate + self.l)

        cell = layout.create_cell(self.name)
        activ = layout.layer(*tech.layer("Activ"))
        poly = layout.layer(*tech.layer("GatPoly"))
        cont = layout.layer(*tech.layer("Cont"))
        metal = layout.layer(*tech.layer("Metal1"))

        # source and drain strips
        cut_rows = self._cut_rows(landing_height)
        x_cut = unit(activ_over_cut)
        for index in range(self.nf + 1):
            x0 = x_cut + index * pitch
            if narrow:
                cell.shapes(activ).insert(db.Box(x0 - x_cut, 0, x0 + unit(cut) + x_cut, landing_height))
            for y0 in cut_rows:
                cell.shapes(cont).insert(db.Box(x0, y0, x0 + unit(cut), y0 + unit(cut)))
            y_low = min(cut_rows[0] - unit(tech.rule("M1_c1")), shift)
            y_high = max(cut_rows[-1] + unit(cut) + unit(tech.rule("M1_c1")), shift + width)
            cell.shapes(metal).insert(db.Box(x0, y_low, x0 + unit(cut), y_high))

        # channel and gates
        x_end = x_cut + self.nf * pitch + unit(cut) + x_cut
        cell.shapes(activ).insert(db.Box(0, shift, x_end, shift + width))
        for index in range(self.nf):
            x0 = x_cut + unit(cut) + unit(cut_to_gate) + index * pitch
            cell.shapes(poly).insert(
                db.Box(x0, shift - unit(endcap), x0 + unit(self.l), shift + width + unit(endcap)))

        # implant and well of the PMOS
        if self.kind == "p":
            implant = layout.layer(*tech.layer("pSD"))
            well = layout.layer(*tech.layer("NWell"))
            over = unit(tech.rule("pSD_c"))
            over_gate = unit(tech.rule("pSD_i"))
            cell.shapes(implant).insert(
                db.Box(-over, shift - over_gate, x_end + over, shift + width + over_gate))
            activ_box = db.Region(cell.begin_shapes_rec(activ)).bbox()
            cell.shapes(well).insert(activ_box.enlarged(unit(tech.rule("NW_c"))))

        self.cell = cell
        self._measure(layout)
        return cell

    def _cut_rows(self, height):
        """Lower edges (dbu) of the contacts in one strip of the given height."""
        tech = self.tech
        cut = tech.rule("Cnt_a")
        space = tech.rule("Cnt_b")
        over = tech.rule("Cnt_c")
        span = height * tech.dbu
        count = int(math.floor((span - 2 * over + space) / (cut + space) + 1e-3))
        if count < 1:
            raise DeviceError(f"{self.name}: no contact fits in {span:g} um")
        if count == 1:
            return [tech.snap_down((span - cut) / 2)]
        step = cut + (span - 2 * over - count * cut) / (count - 1)
        return [tech.snap_down(over + row * step) for row in range(count)]

    def _measure(self, layout):
        """Collect gate, strip and contact boxes from the device cell."""
        tech = self.tech
        cell = self.cell
        poly = layout.layer(*tech.layer("GatPoly"))
        metal = layout.layer(*tech.layer("Metal1"))
        cont = layout.layer(*tech.layer("Cont"))
        self.gates = sorted((shape.box for shape in cell.shapes(poly).each()), key=lambda box: box.left)
        self.strips = sorted((shape.box for shape in cell.shapes(metal).each()), key=lambda box: box.left)
        self.contacts = [shape.box for shape in cell.shapes(cont).each()]

    @property
    def channel(self):
        """Box of the channel strip (Activ under the gates), in dbu."""
        gate = self.gates[0]
        endcap = self.tech.units(self.tech.rule("Gat_c"))
        return db.Box(self.strips[0].left, gate.bottom + endcap, self.strips[-1].right, gate.top - endcap)
