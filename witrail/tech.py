# ==============================================================================
#  tech.py   layer numbers and rule values from the kit
# ==============================================================================

import json
import math
import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT = "ihp-sg13g2"
DBU = 0.001

LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class TechError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Readers
# ------------------------------------------------------------------------------

def read_layers(path):
    """Map 'Name.purpose' to (layer, datatype) from a KLayout .lyp file."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise TechError(f"cannot read layer properties {path}: {error}") from None

    layers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        spec = source.split("@")[0].strip()
        try:
            layer, datatype = (int(part) for part in spec.split("/"))
        except ValueError:
            raise TechError(f"{path}: layer {name} has an unreadable source '{source}'") from None
        layers[name.strip()] = (layer, datatype)
    if not layers:
        raise TechError(f"{path}: no layers found")
    return layers


def read_rules(path):
    """Rule values in um from the DRC deck's JSON (key drc_rules)."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise TechError(f"cannot read rule values {path}: {error}") from None
    except ValueError as error:
        raise TechError(f"{path}: garbled JSON ({error})") from None

    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict) or not rules:
        raise TechError(f"{path}: no drc_rules table")
    return dict(rules)


# ------------------------------------------------------------------------------
#  Technology
# ------------------------------------------------------------------------------

class Tech:
    """Layer numbers, rule values and device limits of one kit."""

    def __init__(self, kit, root, layers, rules):
        self.kit = kit
        self.root = Path(root)
        self.layers = layers
        self.rules = rules
        self.dbu = DBU
        self.grid = self.rule("grid")

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise TechError(f"{self.kit}: layer {key} is not in the layer properties")
        return self.layers[key]

    def rule(self, key):
        if key not in self.rules:
            raise TechError(f"{self.kit}: rule {key} is not in the DRC rule values")
        value = self.rules[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TechError(f"{self.kit}: rule {key} is not a number ({value!r})")
        return float(value)

    def units(self, microns):
        """Microns to database units, which must fall on the layout grid."""
        value = round(microns / self.dbu)
        if abs(value * self.dbu - microns) > 1e-9:
            raise TechError(f"{microns} um is not on the {self.dbu} um database grid")
        return value

    def on_grid(self, microns):
        steps = microns / self.grid
        return abs(steps - round(steps)) < 1e-6

    def snap_down(self, microns):
        """Largest grid multiple not above microns, in dbu."""
        grid = self.units(self.grid)
        return int(math.floor(microns / self.dbu / grid + 1e-3)) * grid

    # device limits of the thin-oxide MOSFETs
    @property
    def min_width(self):
        return self.rule("Act_a")

    @property
    def min_length(self):
        return self.rule("Gat_a")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set")
    return Path(root)


def load(kit=KIT, root=None):
    """Read the kit's layer and rule files; a kit that is not installed fails."""
    base = Path(root) if root else pdk_root() / kit
    if not base.is_dir():
        raise TechError(f"kit '{kit}' is not installed (no folder {base})")
    if kit != KIT:
        raise TechError(f"kit '{kit}' is not supported (witrail draws for {KIT})")
    return Tech(kit, base, read_layers(base / LAYER_FILE), read_rules(base / RULE_FILE))
