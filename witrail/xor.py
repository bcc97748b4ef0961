# ==============================================================================
#  xor.py   device-layer comparison against the kit's PCells
# ==============================================================================

import json
import sys

import klayout.db as db

from .tech import TechError

DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "pSD", "nSD", "NWell", "ThickGateOx")
PCELL_LIBRARY = "SG13_dev"


class XorError(TechError):
    pass


def layer_region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def compare(tech, layout_a, cell_a, layout_b, cell_b, layers=DEVICE_LAYERS):
    """Area (dbu^2) of the XOR per device layer; all zero means equal."""
    if layout_a.dbu != layout_b.dbu:
        raise XorError(f"database units differ ({layout_a.dbu} against {layout_b.dbu})")
    result = {}
    for name in layers:
        spec = tech.layer(name)
        difference = layer_region(layout_a, cell_a, spec) ^ layer_region(layout_b, cell_b, spec)
        result[name] = difference.area()
    return result


def pcell(layout, device, parameters):
    """Instantiate an SG13_dev PCell; only works inside KLayout with the kit loaded."""
    library = db.Library.library_by_name(PCELL_LIBRARY)
    if library is None:
        raise XorError(f"PCell library {PCELL_LIBRARY} is not loaded (run in klayout with KLAYOUT_PATH set)")
    cell = layout.create_cell(device, PCELL_LIBRARY, parameters)
    if cell is None:
        raise XorError(f"{PCELL_LIBRARY} has no PCell '{device}'")
    return cell
