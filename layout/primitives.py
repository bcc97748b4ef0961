# ==============================================================================
#  primitives.py   sample layouts of the witrail primitives
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from witrail import tech as technology
from witrail.cli import write_gds
from witrail.devices import Mos
from witrail.placement import RAIL, Array, Mirror, Pair
from witrail.rings import GuardRing, around, inner_edge, layer_box
from witrail.routing import label, rect, strap, via


# ------------------------------------------------------------------------------
#  Samples
# ------------------------------------------------------------------------------

def mos_sample(tech, layout, name, dev, w, l, nf):
    """One strapped device with its ring(s); ports D G S and the ties."""
    top = layout.create_cell(name)
    mos = Mos(tech, dev, w, l, nf)
    mos.draw(layout)
    device, pins = strap(layout, tech, mos)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    label(top, tech, 1, "G", pins["G"])
    label(top, tech, 1, "S", pins["S"])
    label(top, tech, 2, "D", pins["D"])

    if mos.kind == "p":
        well = around(tech, layout, top, "ntap")
        well.draw(top)
        label(top, tech, 1, "B", band(tech, well))
    ring = around(tech, layout, top, "ptap")
    ring.draw(top)
    label(top, tech, 1, "VSS" if mos.kind == "p" else "B", band(tech, ring))
    return top


def band(tech, ring):
    """A Metal1 box on the ring's bottom side, for the port label."""
    outer, inner = ring.outer, ring.inner
    return db.Box(inner.left, outer.bottom, inner.right, inner.bottom)


def ring_sample(tech, layout, name):
    """Minimum NMOS and PMOS, each in its ring at the rule clearance."""
    top = layout.create_cell(name)
    x = 0
    for dev, prefix in (("sg13_lv_pmos", "P"), ("sg13_lv_nmos", "N")):
        mos = Mos(tech, dev, tech.min_width, tech.min_length, 1)
        mos.draw(layout)
        device, pins = strap(layout, tech, mos)
        group = layout.create_cell(f"{name}_{prefix.lower()}")
        group.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        if prefix == "P":
            well = around(tech, layout, group, "ntap")
            extent = well.draw(group)
            shift = db.Trans(-extent.left, -extent.bottom)
            label(top, tech, 1, "VDD", shift * band(tech, well))
            x = extent.width() + tech.units(tech.rule("NW_d")) + tech.units(0.3)
        else:
            shift = db.Trans(x - group.bbox().left, -group.bbox().bottom)
        top.insert(db.CellInstArray(group.cell_index(), shift))
        label(top, tech, 1, f"{prefix}G", shift * pins["G"])
        label(top, tech, 1, f"{prefix}S", shift * pins["S"])
        label(top, tech, 2, f"{prefix}D", shift * pins["D"])
    ring = around(tech, layout, top, "ptap")
    ring.draw(top)
    label(top, tech, 1, "VSS", band(tech, ring))
    return top


def placed_sample(tech, layout, name, primitive):
    """A Pair, Mirror or Array in its ring(s), each net labelled on its track.

    The dummy rail runs out on Metal2 to the inner ring, so the dummies sit
    on the bulk.
    """
    top = layout.create_cell(name)
    body = primitive.draw(layout, f"{name}_body")
    top.insert(db.CellInstArray(body.cell_index(), db.Trans()))
    for net, box in primitive.pins.items():
        if net != RAIL:
            label(top, tech, 2, net, box)

    kind = "ntap" if primitive.kind == "p" else "ptap"
    inner = inner_edge(tech, layout, top, kind)
    for metal in ("Metal2", "Metal3"):
        inner += layer_box(layout, top, tech, metal)
    ring = GuardRing(tech, kind, inner)
    ring.draw(top)
    label(top, tech, 1, "B", band(tech, ring))
    if RAIL in primitive.pins:
        tie_rail(tech, top, primitive.pins[RAIL], ring)

    if primitive.kind == "p":
        outer = around(tech, layout, top, "ptap")
        outer.draw(top)
        label(top, tech, 1, "VSS", band(tech, outer))
    return top


def tie_rail(tech, cell, track, ring):
    """Metal2 from a track to the ring's left side, and a Via1 down onto it."""
    x = (ring.outer.left + ring.inner.left) // 2
    y = track.center().y
    rect(cell, tech, "Metal2", db.Box(x, track.bottom, track.left, track.top))
    via(cell, tech, 1, x, y)


SAMPLES = {
    "sample_nmos": ("sg13_lv_nmos", 2.0, 0.13, 4),
    "sample_pmos": ("sg13_lv_pmos", 3.0, 0.13, 3),
}

PLACED = {
    "sample_pair_inter":    lambda tech: Pair(tech, "sg13_lv_nmos", 2.0, 0.13, 4, "interdigitated"),
    "sample_pair_centroid": lambda tech: Pair(tech, "sg13_lv_pmos", 2.0, 0.13, 4, "centroid"),
    "sample_mirror":        lambda tech: Mirror(tech, "sg13_lv_nmos", 1.0, 0.5, 2, "1:4"),
    "sample_array":         lambda tech: Array(tech, "sg13_lv_pmos", 1.0, 0.13, 2, rows=2, columns=4,
                                               pattern=["ABBA", "BAAB"]),
}


def build(out_dir):
    tech = technology.load()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for name, (dev, w, l, nf) in SAMPLES.items():
        layout = db.Layout()
        layout.dbu = tech.dbu
        top = mos_sample(tech, layout, name, dev, w, l, nf)
        write(tech, layout, top, out_dir)
    layout = db.Layout()
    layout.dbu = tech.dbu
    write(tech, layout, ring_sample(tech, layout, "sample_ring"), out_dir)
    for name, primitive in PLACED.items():
        layout = db.Layout()
        layout.dbu = tech.dbu
        write(tech, layout, placed_sample(tech, layout, name, primitive(tech)), out_dir)


def write(tech, layout, top, out_dir):
    write_gds(layout, out_dir / f"{top.name}.gds")
    print(f"{top.name}: {top.bbox().width() * tech.dbu:.2f} x {top.bbox().height() * tech.dbu:.2f} um")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw the primitive samples.")
    parser.add_argument("-o", "--out", default="build/gds", help="output folder")
    build(parser.parse_args().out)
