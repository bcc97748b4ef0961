# ==============================================================================
#  test_tech.py   technology reader against the kit and spoilt copies
# ==============================================================================

import json
import shutil

import pytest

from conftest import CASES
from witrail import tech as technology
from witrail.tech import TechError


def test_kit_values(tech):
    assert tech.rule("Cnt_a")       == pytest.approx(0.16)
    assert tech.layer("Activ")      == (1, 0)
    assert tech.layer("GatPoly")    == (5, 0)
    assert tech.layer("Metal1")     == (8, 0)
    assert tech.dbu                 == 0.001
    assert tech.grid                == pytest.approx(0.005)


def test_copy_loads(kit_copy):
    tech = technology.load(root=kit_copy)
    assert tech.rule("Act_a") == pytest.approx(0.15)


def test_unknown_kit():
    with pytest.raises(TechError, match="'nokit' is not installed"):
        technology.load("nokit")


# ------------------------------------------------------------------------------
#  Spoilt rule values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["garbled.json", "binary.json", "no_rules.json"])
def test_bad_rule_file(kit_copy, case):
    shutil.copyfile(CASES / "tech" / case, kit_copy / technology.RULE_FILE)
    with pytest.raises(TechError):
        technology.load(root=kit_copy)


def test_missing_rule_file(kit_copy):
    (kit_copy / technology.RULE_FILE).unlink()
    with pytest.raises(TechError, match="cannot read rule values"):
        technology.load(root=kit_copy)


@pytest.mark.parametrize("value", ['"0.16u"', "null", "true", "NaN", "[0.16]"])
def test_non_numeric_rule(kit_copy, value):
    path = kit_copy / technology.RULE_FILE
    text = path.read_text()
    assert '"Cnt_a": 0.16,' in text
    path.write_text(text.replace('"Cnt_a": 0.16,', f'"Cnt_a": {value},'))

    tech = technology.load(root=kit_copy)
    with pytest.raises(TechError, match="Cnt_a is not a number"):
        tech.rule("Cnt_a")


def test_non_numeric_grid(kit_copy):
    path = kit_copy / technology.RULE_FILE
    data = json.loads(path.read_text())
    data["drc_rules"]["grid"] = "5nm"
    path.write_text(json.dumps(data))
    with pytest.raises(TechError, match="grid is not a number"):
        technology.load(root=kit_copy)


# ------------------------------------------------------------------------------
#  Spoilt layer table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["not_xml.lyp", "no_layers.lyp"])
def test_bad_layer_file(kit_copy, case):
    shutil.copyfile(CASES / "tech" / case, kit_copy / technology.LAYER_FILE)
    with pytest.raises(TechError):
        technology.load(root=kit_copy)


def test_unknown_layer(tech):
    with pytest.raises(TechError, match="Nolayer.drawing"):
        tech.layer("Nolayer")
