# ==============================================================================
#  xor_placement_run.py   Pair, Mirror and Array against SG13_dev, in klayout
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
from witrail.devices import DEVICES, micron_text
from witrail.placement import Array, Mirror, Pair
from witrail.xor import XorError, pcell, run_cases
from witrail.xor_run import PCELLS, judge, new_layout

PRIMITIVES = {
    "pair":   (Pair,   {"pattern", "units"}),
    "mirror": (Mirror, {"ratio"}),
    "array":  (Array,  {"rows", "columns", "pattern", "common_source"}),
}

COMMON_KEYS = {"primitive", "dev", "w", "l", "nf"}
EXTRA_KEYS  = {"miss", "perturb"}


# ------------------------------------------------------------------------------
#  Configurations
# ------------------------------------------------------------------------------

def config_name(config):
    primitive = config.get("primitive")
    kind = PCELLS.get(config.get("dev"), config.get("dev"))
    name = f"xor_{primitive}_{kind}_w{micron_text(config['w'])}_l{micron_text(config['l'])}_nf{config['nf']}"
    if primitive == "pair":
        name += f"_{config.get('pattern', 'interdigitated')}_u{config.get('units', 2)}"
    elif primitive == "mirror":
        name += "_" + str(config.get("ratio", "1:1")).replace(":", "to")
    elif primitive == "array":
        name += f"_{config.get('rows', 1)}x{config.get('columns', 1)}"
        if config.get("pattern"):
            name += "_" + "_".join(config["pattern"])
        if config.get("common_source"):
            name += "_cs"
    perturb = config.get("perturb") or {}
    if "shift" in perturb:
        name += "_shift{}_{}".format(*perturb["shift"])
    if "fewer" in perturb:
        name += f"_fewer{perturb['fewer']}"
    return name


def check_perturb(perturb, where):
    """One change that must make the XOR non-empty: a shift in dbu or one finger fewer."""
    if not isinstance(perturb, dict) or len(perturb) != 1:
        raise XorError(f"{where}: perturb holds one of shift or fewer, not {perturb!r}")
    (key, value), = perturb.items()
    if key == "shift":
        if (not isinstance(value, list) or len(value) != 2 or value == [0, 0]
                or any(isinstance(step, bool) or not isinstance(step, int) for step in value)):
            raise XorError(f"{where}: shift must be a non-zero [dx, dy] in dbu, not {value!r}")
    elif key == "fewer":
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise XorError(f"{where}: fewer must be an island index, not {value!r}")
    else:
        raise XorError(f"{where}: perturb holds one of shift or fewer, not {key!r}")


def read_configurations(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise XorError(f"cannot read configurations {path}: {error.strerror}") from None
    except ValueError as error:
        raise XorError(f"{path}: garbled JSON ({error})") from None

    configs = data.get("configurations") if isinstance(data, dict) else None
    if not isinstance(configs, list) or not configs:
        raise XorError(f"{path}: no configurations")

    names = set()
    for index, config in enumerate(configs):
        where = f"{path}: configuration {index + 1}"
        if not isinstance(config, dict):
            raise XorError(f"{where} is not an object")
        primitive = config.get("primitive")
        if primitive not in PRIMITIVES:
            raise XorError(f"{where}: primitive must be one of {', '.join(PRIMITIVES)}, not {primitive!r}")
        allowed = COMMON_KEYS | EXTRA_KEYS | PRIMITIVES[primitive][1]
        if set(config) - allowed or not COMMON_KEYS <= set(config):
            raise XorError(f"{where} needs {', '.join(sorted(COMMON_KEYS))} and may carry "
                           f"{', '.join(sorted(allowed - COMMON_KEYS))}, not {sorted(config)}")
        values = [config[key] for key in ("w", "l", "nf")]
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values):
            raise XorError(f"{where}: w, l and nf must be numbers")
        if config["dev"] not in PCELLS:
            raise XorError(f"{where}: no PCell is known for '{config['dev']}'")
        prefix = f"witrail:miss:xor_{primitive}_"
        miss = config.get("miss")
        if miss is not None and not (isinstance(miss, str) and miss.startswith(prefix)):
            raise XorError(f"{where}: miss must name a row {prefix}..., not {miss!r}")
        if "perturb" in config:
            check_perturb(config["perturb"], where)
        name = config_name(config)
        if name in names:
            raise XorError(f"{where} repeats {name}")
        names.add(name)
    return configs


# ------------------------------------------------------------------------------
#  One configuration
# ------------------------------------------------------------------------------

def build(tech, config):
    """The primitive of a configuration, drawn into a layout of its own."""
    kind, _ = PRIMITIVES[config["primitive"]]
    parameters = {key: value for key, value in config.items() if key not in {"primitive"} | EXTRA_KEYS}
    primitive = kind(tech, **parameters)
    layout = new_layout(tech)
    primitive.draw(layout, "placed")
    return primitive, layout


def device_cell(layout, primitive):
    """The cell of Mos instances; shapes of its own or other children fail."""
    cell = primitive.devices
    own = [layout.get_info(index) for index in layout.layer_indexes() if not cell.shapes(index).is_empty()]
    if own:
        raise XorError(f"the device cell holds shapes of its own on {', '.join(map(str, own))}")
    children = [instance.cell.name for instance in cell.each_inst()]
    strangers = [name for name in children if not name.startswith(tuple(DEVICES))]
    if strangers:
        raise XorError(f"the device cell holds cells that are no Mos: {', '.join(sorted(set(strangers)))}")
    if len(children) != len(primitive.placements):
        raise XorError(f"the device cell holds {len(children)} instances for {len(primitive.placements)} islands")
    return cell


def reference(tech, primitive, fewer=None):
    """SG13_dev PCells holding each island's fingers at the island's place."""
    layout = new_layout(tech)
    top = layout.create_cell("reference")
    for index, place in enumerate(primitive.placements):
        nf = place["nf"] - (1 if index == fewer else 0)
        if nf < 1:
            continue
        width = round(place["w"] / place["nf"] * nf, 6)
        parameters = {"w": f"{width:g}u", "l": f"{place['l']:g}u", "ng": str(nf)}
        kit = pcell(layout, PCELLS[place["dev"]], parameters)
        top.insert(db.CellInstArray(kit.cell_index(), db.Trans(place["x"], place["y"])))
    return layout, top


def measure(tech, config):
    record = {"name": config_name(config), **config}
    perturb = config.get("perturb") or {}
    primitive, own_layout = build(tech, config)
    if perturb.get("fewer", 0) >= len(primitive.placements):
        raise XorError(f"fewer names island {perturb['fewer']} of {len(primitive.placements)}")

    # gate bars, contacts and wiring stay out; only the device cell is compared
    devices = device_cell(own_layout, primitive)
    dx, dy = perturb.get("shift", [0, 0])
    own = own_layout.create_cell("witrail")
    own.insert(db.CellInstArray(devices.cell_index(), db.Trans(dx, dy)))
    kit_layout, kit = reference(tech, primitive, perturb.get("fewer"))

    record["islands"] = len(primitive.placements)
    record["fingers"] = dict(sorted(primitive.fingers.items()))
    return judge(tech, record, config["dev"], own_layout, own, kit_layout, kit)


# ------------------------------------------------------------------------------
#  Run
# ------------------------------------------------------------------------------

def expected(record):
    """Listed misses and perturbed configurations must differ, all others match."""
    differ = bool(record.get("miss") or record.get("perturb"))
    return record["status"] == ("differs" if differ else "equal")


def run(config_path, result_path, kit=technology.KIT):
    """Measure every configuration and write the result; True when all went as expected."""
    header = {"configurations": str(config_path), "kit": kit}
    return run_cases(header, lambda: read_configurations(config_path), config_name, measure, expected,
                     lambda: technology.load(kit), result_path, "results")


# Run as
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \
#       -rd root=. -rd configurations=tests/cases/xor_placement.json \
#       -rd result=build/xor/xor_placement.json -r witrail/xor_placement_run.py
if __name__ == "__main__":
    settings = globals()
    if not settings.get("configurations") or not settings.get("result"):
        print("xor_placement_run: error: give -rd configurations=FILE and -rd result=FILE", file=sys.stderr)
        sys.exit(2)
    sys.exit(0 if run(settings["configurations"], settings["result"], settings.get("kit") or technology.KIT)
             else 1)
