# ==============================================================================
#  xor_run.py   Mos against SG13_dev over a grid, in klayout
# ==============================================================================

import json
import sys
from pathlib import Path

# KLayout's own Python ignores PYTHONPATH, so the script puts the repository on
# sys.path itself, from -rd root=... or else from its own place in the tree.
if __name__ == "__main__":
    ROOT = Path(globals().get("root") or Path(__file__).resolve().parents[1])
    sys.path.insert(0, str(ROOT.resolve()))

import klayout.db as db

from witrail import tech as technology
from witrail.devices import DEVICES, Mos, micron_text
from witrail.xor import DEVICE_LAYERS, XorError, compare, layer_region, pcell, run_cases

PCELLS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
}

TECHNOLOGY  = "sg13g2"
MISS_PREFIX = "witrail:miss:xor_mos_"
POINT_KEYS  = {"dev", "w", "l", "nf", "miss"}

# A PCell that fails to evaluate leaves an empty cell, so both drawings must hold
# Activ and GatPoly. The other layers of a kind may be missing on one side, which
# is a difference, but not on both, which would read as equal.
BODY  = ("Activ", "GatPoly")
DRAWN = {
    "n": ("Activ", "GatPoly", "Cont"),
    "p": ("Activ", "GatPoly", "Cont", "pSD", "NWell"),
}


# ------------------------------------------------------------------------------
#  Grid
# ------------------------------------------------------------------------------

def point_name(point):
    kind = PCELLS.get(point["dev"], point["dev"])
    return f"xor_mos_{kind}_w{micron_text(point['w'])}_l{micron_text(point['l'])}_nf{point['nf']}"


def read_grid(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise XorError(f"cannot read grid {path}: {error.strerror}") from None
    except ValueError as error:
        raise XorError(f"{path}: garbled JSON ({error})") from None

    points = data.get("points") if isinstance(data, dict) else None
    if not isinstance(points, list) or not points:
        raise XorError(f"{path}: no points")

    names = set()
    for index, point in enumerate(points):
        where = f"{path}: point {index + 1}"
        if not isinstance(point, dict):
            raise XorError(f"{where} is not an object")
        if set(point) - POINT_KEYS or not {"dev", "w", "l", "nf"} <= set(point):
            raise XorError(f"{where} needs dev, w, l and nf (and may carry miss), not {sorted(point)}")
        values = [point[key] for key in ("w", "l", "nf")]
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values):
            raise XorError(f"{where}: w, l and nf must be numbers")
        if point["dev"] not in PCELLS:
            raise XorError(f"{where}: no PCell is known for '{point['dev']}'")
        miss = point.get("miss")
        if miss is not None and not (isinstance(miss, str) and miss.startswith(MISS_PREFIX)):
            raise XorError(f"{where}: miss must name a row {MISS_PREFIX}..., not {miss!r}")
        name = point_name(point)
        if name in names:
            raise XorError(f"{where} repeats {name}")
        names.add(name)
    return points


# ------------------------------------------------------------------------------
#  One point
# ------------------------------------------------------------------------------

def new_layout(tech):
    layout = db.Layout()
    layout.dbu = tech.dbu
    layout.technology_name = TECHNOLOGY
    return layout


def areas(tech, layout, cell):
    return {name: layer_region(layout, cell, tech.layer(name)).area() for name in DEVICE_LAYERS}


def measure(tech, point):
    record = {"name": point_name(point), **point}

    own_layout = new_layout(tech)
    device = Mos(tech, point["dev"], point["w"], point["l"], point["nf"])
    own = device.draw(own_layout)

    kit_layout = new_layout(tech)
    parameters = {"w": f"{point['w']:g}u", "l": f"{point['l']:g}u", "ng": str(point["nf"])}
    kit = pcell(kit_layout, PCELLS[point["dev"]], parameters)

    return judge(tech, record, point["dev"], own_layout, own, kit_layout, kit)


def judge(tech, record, dev, own_layout, own, kit_layout, kit):
    """Fill in the areas and the XOR of one comparison; empty drawings are errors."""
    record["witrail"] = areas(tech, own_layout, own)
    record["pcell"] = areas(tech, kit_layout, kit)
    for side in ("witrail", "pcell"):
        empty = [name for name in BODY if not record[side][name]]
        if empty:
            raise XorError(f"the {side} drawing has no {', '.join(empty)}")
    empty = [name for name in DRAWN[DEVICES[dev]]
             if not record["witrail"][name] and not record["pcell"][name]]
    if empty:
        raise XorError(f"neither drawing has {', '.join(empty)}")

    record["xor"] = compare(tech, own_layout, own, kit_layout, kit)
    record["status"] = "differs" if any(record["xor"].values()) else "equal"
    return record


# ------------------------------------------------------------------------------
#  Grid run
# ------------------------------------------------------------------------------

def expected(record):
    return record["status"] == ("differs" if record.get("miss") else "equal")


def run(grid_path, result_path, kit=technology.KIT):
    """Measure every grid point and write the result; True when all went as expected."""
    header = {"grid": str(grid_path), "kit": kit}
    return run_cases(header, lambda: read_grid(grid_path), point_name, measure, expected,
                     lambda: technology.load(kit), result_path, "points")


# Run as
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \
#       -rd root=. -rd grid=tests/cases/xor_mos.json -rd result=build/xor/xor_mos.json \
#       -r witrail/xor_run.py
if __name__ == "__main__":
    settings = globals()
    if not settings.get("grid") or not settings.get("result"):
        print("xor_run: error: give -rd grid=FILE and -rd result=FILE", file=sys.stderr)
        sys.exit(2)
    sys.exit(0 if run(settings["grid"], settings["result"], settings.get("kit") or technology.KIT) else 1)
