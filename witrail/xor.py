# ==============================================================================
#  xor.py   device-layer comparison against the kit's PCells
# ==============================================================================

import json
import sys
import traceback
from pathlib import Path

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


def run_cases(header, read, name_of, measure, expected, load, result_path, kind="points"):
    """Measure every case and write the result file; True when all went as expected.

    read() gives the cases and load() the technology; both run inside the
    guard, so that an unreadable case file or kit becomes an error in the
    result instead of a crash without one.
    """
    result = dict(header, library=PCELL_LIBRARY, layers=list(DEVICE_LAYERS), area_unit="dbu^2",
                  errors=[])
    result[kind] = []

    try:
        cases = read()
        tech = load()
        if db.Library.library_by_name(PCELL_LIBRARY) is None:
            raise XorError(f"PCell library {PCELL_LIBRARY} is not loaded (is KLAYOUT_PATH set?)")
    except Exception as error:
        cases = []
        result["errors"].append(f"{type(error).__name__}: {error}")

    for case in cases:
        try:
            record = measure(tech, case)
        except Exception as error:
            record = {"name": name_of(case), **case, "status": "error",
                      "error": f"{type(error).__name__}: {error}"}
            result["errors"].append(f"{record['name']}: {record['error']}")
            traceback.print_exc()
        result[kind].append(record)

    unexpected = [record["name"] for record in result[kind] if not expected(record)]
    result["status"] = "fail" if result["errors"] or unexpected else "pass"
    result["unexpected"] = unexpected

    Path(result_path).parent.mkdir(parents=True, exist_ok=True)
    with open(result_path, "w") as handle:
        json.dump(result, handle, indent=2)
        handle.write("\n")

    width = max([len(record["name"]) for record in result[kind]] + [20])
    for record in result[kind]:
        print(f"{record['name']:{width}s} {record['status']:8s} {record.get('miss', '')}")
    for error in result["errors"]:
        print(f"error: {error}", file=sys.stderr)
    print(f"{result['status']}: {len(result[kind])} {kind}, {len(unexpected)} unexpected, "
          f"{len(result['errors'])} errors")
    return result["status"] == "pass"
