# ==============================================================================
#  test_placement.py   Pair, Mirror and Array and their XOR against SG13_dev
# ==============================================================================

import json
from collections import Counter

import klayout.db as db
import pytest

from conftest import CASES, pending_rows, run_klayout
from witrail import xor_placement_run
from witrail.placement import DUMMY, RAIL, Array, Mirror, Pair, PlacementError
from witrail.xor import DEVICE_LAYERS, XorError, compare
from witrail.xor_placement_run import config_name, read_configurations

CONFIGURATIONS = CASES / "xor_placement.json"
CONFIGS        = read_configurations(CONFIGURATIONS)


# ------------------------------------------------------------------------------
#  Configurations in klayout
# ------------------------------------------------------------------------------

def run_configurations(path, result_path):
    """Run one configuration file in klayout with the kit's PCells; the result, read back."""
    return run_klayout("xor_placement_run.py", {"configurations": path}, result_path)


@pytest.fixture(scope="session")
def placement_result(tmp_path_factory):
    return run_configurations(CONFIGURATIONS, tmp_path_factory.mktemp("xor") / "xor_placement.json")


def expected_fingers(config):
    """Fingers per device and dummies, worked out from the configuration alone."""
    nf = config["nf"]
    if config["primitive"] == "pair":
        rows = 2 if config.get("pattern") == "centroid" else 1
        return {"A": nf, "B": nf, DUMMY: 2 * rows}
    if config["primitive"] == "mirror":
        terms = [int(term) for term in config["ratio"].split(":")]
        return {**{f"D{index}": nf * term // terms[0] for index, term in enumerate(terms)}, DUMMY: 2}
    rows = config.get("pattern") or ["A" * config["columns"]] * config["rows"]
    return {letter: count * nf for letter, count in Counter("".join(rows)).items()}


def test_configuration_run(placement_result):
    assert placement_result["errors"] == [], placement_result["log"]
    assert [record["name"] for record in placement_result["results"]] == [config_name(config) for config in CONFIGS]
    assert placement_result["status"] == "pass" and placement_result["returncode"] == 0, placement_result["log"]


def test_configurations_cover():
    plain = Counter(config["primitive"] for config in CONFIGS if "perturb" not in config)
    assert set(plain) == {"pair", "mirror", "array"} and min(plain.values()) >= 4
    for primitive in ("pair", "mirror", "array"):
        own = [config for config in CONFIGS if config["primitive"] == primitive]
        assert {config["dev"] for config in own} == {"sg13_lv_nmos", "sg13_lv_pmos"}
        assert {key for config in own for key in config.get("perturb", {})} == {"shift", "fewer"}
    assert {config.get("pattern") for config in CONFIGS if config["primitive"] == "pair"} >= {"interdigitated", "centroid"}
    ratios = {config["ratio"] for config in CONFIGS if config["primitive"] == "mirror"}
    assert {"1:4", "4:1"} <= ratios


# The XOR takes the primitive's device cell, which holds only the Mos
# instances, against SG13_dev PCells at the islands' places. The gate bars,
# their contacts and all other wiring live in the wiring cell and are not
# part of the comparison.
@pytest.mark.parametrize("config", CONFIGS, ids=config_name)
def test_configuration(placement_result, config):
    records = {record["name"]: record for record in placement_result["results"]}
    record = records.get(config_name(config))
    assert record is not None, f"{config_name(config)} missing from the result"
    assert "error" not in record, record["error"]
    assert set(record["xor"]) == set(DEVICE_LAYERS)
    assert record["fingers"] == expected_fingers(config)

    perturb = config.get("perturb", {})
    if "shift" in perturb:
        assert all(record["xor"][name] > 0 for name in ("Activ", "GatPoly", "Cont"))
    elif "fewer" in perturb:
        assert record["xor"]["GatPoly"] > 0 and record["xor"]["Cont"] > 0
    elif config.get("miss"):
        assert any(record["xor"].values()), f"{config['miss']} is listed but the XOR is empty"
        assert config["miss"] in pending_rows(), f"{config['miss']} is not in signoff/pending"
    else:
        assert record["xor"] == dict.fromkeys(DEVICE_LAYERS, 0)


# ------------------------------------------------------------------------------
#  Runner failures
# ------------------------------------------------------------------------------

def test_faulty_configurations(tmp_path):
    result = run_configurations(CASES / "xor_placement_faulty.json", tmp_path / "result.json")
    status = {record["name"]: record["status"] for record in result["results"]}

    assert result["returncode"] != 0 and result["status"] == "fail"
    assert status == {
        "xor_pair_nmos_w0p6_l0p13_nf2_interdigitated_u1": "equal",
        "xor_mirror_nmos_w1_l0p13_nf2_4to1":              "error",
        "xor_array_pmos_w1_l0p13_nf2_1x2":                "equal",
    }
    assert len(result["errors"]) == 1 and "not a whole number" in result["errors"][0]
    assert result["unexpected"] == ["xor_mirror_nmos_w1_l0p13_nf2_4to1", "xor_array_pmos_w1_l0p13_nf2_1x2"]


def test_library_not_loaded(tmp_path):
    # plain Python never loads the kit's PCell library
    result_path = tmp_path / "result.json"
    assert xor_placement_run.run(CONFIGURATIONS, result_path) is False

    result = json.loads(result_path.read_text())
    assert result["status"] == "fail" and result["results"] == []
    assert "SG13_dev is not loaded" in result["errors"][0]


@pytest.mark.parametrize("text", [
    '{"configurations": [',
    '{"configurations": []}',
    '{"points": [{"dev": "sg13_lv_nmos", "w": 2.0, "l": 0.13, "nf": 1}]}',
    '{"configurations": [{"primitive": "ring", "dev": "sg13_lv_nmos", "w": 2.0, "l": 0.13, "nf": 1}]}',
    '{"configurations": [{"primitive": "pair", "dev": "sg13_lv_nmos", "w": 2.0, "l": 0.13}]}',
    '{"configurations": [{"primitive": "pair", "dev": "sg13_lv_nmos", "w": 2.0, "l": 0.13, "nf": 2, "ratio": "1:4"}]}',
    '{"configurations": [{"primitive": "mirror", "dev": "sg13_hv_nmos", "w": 2.0, "l": 0.45, "nf": 2}]}',
    '{"configurations": [{"primitive": "mirror", "dev": "sg13_lv_nmos", "w": 2.0, "l": 0.13, "nf": 2,'
    ' "miss": "witrail:miss:xor_pair_x"}]}',
    '{"configurations": [{"primitive": "array", "dev": "sg13_lv_nmos", "w": 2.0, "l": 0.13, "nf": 2,'
    ' "perturb": {"shift": [0, 0]}}]}',
    '{"configurations": [{"primitive": "array", "dev": "sg13_lv_nmos", "w": 2.0, "l": 0.13, "nf": 2,'
    ' "perturb": {"fewer": 1, "shift": [1, 0]}}]}',
])
def test_bad_configurations(tmp_path, text):
    path = tmp_path / "configurations.json"
    path.write_text(text)
    with pytest.raises(XorError):
        read_configurations(path)


def test_repeated_configuration(tmp_path):
    config = {"primitive": "pair", "dev": "sg13_lv_nmos", "w": 2.0, "l": 0.13, "nf": 4}
    path = tmp_path / "configurations.json"
    path.write_text(json.dumps({"configurations": [config, dict(config, pattern="interdigitated")]}))
    with pytest.raises(XorError, match="repeats"):
        read_configurations(path)


# ------------------------------------------------------------------------------
#  Parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pattern", ["spiral", "Centroid", "", None])
def test_unknown_pattern(tech, pattern):
    with pytest.raises(PlacementError, match="unknown pattern"):
        Pair(tech, "sg13_lv_nmos", 2.0, 0.13, 4, pattern)


@pytest.mark.parametrize("nf", [0, -2, 2.0, True])
def test_pair_nf(tech, nf):
    with pytest.raises(PlacementError, match="nf must be a whole number of at least 1"):
        Pair(tech, "sg13_lv_nmos", 2.0, 0.13, nf)


@pytest.mark.parametrize("primitive", [Mirror, Array])
def test_other_nf(tech, primitive):
    with pytest.raises(PlacementError, match="nf must be a whole number of at least 1"):
        primitive(tech, "sg13_lv_nmos", 2.0, 0.13, 0)


def test_units(tech):
    with pytest.raises(PlacementError, match="does not split into 2 units"):
        Pair(tech, "sg13_lv_nmos", 1.5, 0.13, 3)
    with pytest.raises(PlacementError, match="even number of units"):
        Pair(tech, "sg13_lv_nmos", 1.5, 0.13, 3, "centroid", units=3)
    with pytest.raises(PlacementError, match="units must be a whole number"):
        Pair(tech, "sg13_lv_nmos", 2.0, 0.13, 4, units=2.0)


def test_narrow_finger(tech):
    with pytest.raises(PlacementError, match="below the kit's minimum finger width"):
        Pair(tech, "sg13_lv_nmos", 0.4, 0.13, 4)


@pytest.mark.parametrize("ratio, nf, message", [
    ("1:2.5", 2, "whole numbers joined by ':'"),
    ("4:1",   2, "0.5 fingers, not a whole number"),
    ("3:1",   2, "0.666667 fingers, not a whole number"),
    ("1:0",   2, "zero term"),
    ("4",     2, "whole numbers joined by ':'"),
    (4,       2, "whole numbers joined by ':'"),
    ("1:1",   1, "even number"),
])
def test_bad_ratio(tech, ratio, nf, message):
    with pytest.raises(PlacementError, match=message):
        Mirror(tech, "sg13_lv_nmos", 0.5 * nf, 0.13, nf, ratio)


@pytest.mark.parametrize("ratio, nf, fingers, middle", [
    ("1:4", 2, {"D0": 2, "D1": 8}, 0),
    ("4:1", 8, {"D0": 8, "D1": 2}, 1),
])
def test_ratio_orders(tech, ratio, nf, fingers, middle):
    mirror = Mirror(tech, "sg13_lv_nmos", 0.5 * nf, 0.5, nf, ratio)
    order = mirror.order()
    assert dict(mirror.fingers) == {**fingers, DUMMY: 2}
    assert order == order[::-1] and order[len(order) // 2] == middle


@pytest.mark.parametrize("pattern", [["ABBA"], ["ABBA", "BAA"], ["ABBA", "BA1B"], "ABBA/BAAB"])
def test_bad_array_pattern(tech, pattern):
    with pytest.raises(PlacementError, match="pattern"):
        Array(tech, "sg13_lv_nmos", 1.0, 0.13, 2, rows=2, columns=4, pattern=pattern)


def test_array_size(tech):
    with pytest.raises(PlacementError, match="rows must be at least 1"):
        Array(tech, "sg13_lv_nmos", 1.0, 0.13, 2, rows=0, columns=4)
    with pytest.raises(PlacementError, match="columns must be a whole number"):
        Array(tech, "sg13_lv_nmos", 1.0, 0.13, 2, rows=2, columns=4.0)


# ------------------------------------------------------------------------------
#  Plans
# ------------------------------------------------------------------------------

def strip_pairs(island):
    """Each finger's device with the two nets on its sides."""
    return [(role, island.nets[index], island.nets[index + 1]) for index, role in enumerate(island.roles)]


@pytest.mark.parametrize("common_source, nf, islands", [
    (False, 2, [3, 3]),
    (False, 1, [3, 3]),
    (True,  2, [1, 1]),
    (True,  1, [1, 1]),
])
def test_array_abutment(tech, common_source, nf, islands):
    array = Array(tech, "sg13_lv_nmos", 0.5 * nf, 0.13, nf, rows=2, columns=4,
                  pattern=["ABBA", "BAAB"], common_source=common_source)
    plan = array.plan()
    assert [len(row) for row in plan] == islands
    source = {"A": "S" if common_source else "SA", "B": "S" if common_source else "SB"}
    for row in plan:
        for island in row:
            for role, left, right in strip_pairs(island):
                assert {left, right} == {source[role], f"D{role}"}
            assert island.gates == [f"G{role}" for role in island.roles]


def test_single_device_array_is_one_activ_per_row(tech):
    array = Array(tech, "sg13_lv_pmos", 1.5, 0.13, 3, rows=2, columns=4)
    assert [len(row) for row in array.plan()] == [1, 1]
    assert array.plan()[0][0].nf == 12


def test_pair_plan(tech):
    rows = Pair(tech, "sg13_lv_nmos", 2.0, 0.13, 4, "centroid").plan()
    assert [[island.roles[0] for island in row] for row in rows] == [
        [DUMMY, "A", "B", DUMMY], [DUMMY, "B", "A", DUMMY]]
    for row in rows:
        for island in row:
            if island.roles == [DUMMY]:
                assert island.nets == [RAIL, RAIL] and island.gates == [None]
            else:
                assert island.nf == 2
    sequence = Pair(tech, "sg13_lv_nmos", 2.0, 0.13, 4).plan()[0]
    assert [island.roles[0] for island in sequence] == [DUMMY, "A", "B", "B", "A", DUMMY]


def test_mirror_plan(tech):
    (island,), = Mirror(tech, "sg13_lv_nmos", 1.0, 0.5, 2, "1:4").plan()
    assert island.roles[0] == island.roles[-1] == DUMMY
    assert island.nets[:2] == island.nets[-2:] == ["S", "S"]
    assert island.gates == [None] + ["D0"] * 10 + [None]
    assert island.nets[1::2] == ["S"] * 6


# ------------------------------------------------------------------------------
#  Drawing
# ------------------------------------------------------------------------------

def drawn(tech, primitive):
    layout = db.Layout()
    layout.dbu = tech.dbu
    top = primitive.draw(layout, "placed")
    return layout, top


@pytest.mark.parametrize("primitive, nets", [
    (lambda tech: Pair(tech, "sg13_lv_nmos", 2.0, 0.13, 4, "centroid"),
     {"GA", "GB", "SA", "SB", "DA", "DB", RAIL}),
    (lambda tech: Mirror(tech, "sg13_lv_pmos", 1.0, 0.13, 2, "1:2:4"), {"D0", "D1", "D2", "S"}),
    (lambda tech: Array(tech, "sg13_lv_nmos", 1.0, 0.13, 2, rows=2, columns=4), {"G", "S", "D"}),
    (lambda tech: Array(tech, "sg13_lv_nmos", 1.0, 0.13, 2, rows=2, columns=2, pattern=["AB", "BA"],
                        common_source=True), {"GA", "GB", "S", "DA", "DB"}),
])
def test_pins(tech, primitive, nets):
    made = primitive(tech)
    drawn(tech, made)
    assert set(made.pins) == nets
    for box in made.pins.values():
        assert box.width() > 0 and box.height() > 0


def test_device_cell_holds_only_devices(tech):
    pair = Pair(tech, "sg13_lv_pmos", 2.0, 0.13, 4, "centroid")
    layout, _ = drawn(tech, pair)
    assert all(pair.devices.shapes(index).is_empty() for index in layout.layer_indexes())
    assert pair.devices.child_instances() == len(pair.placements) == 8


def test_wiring_not_compared(tech):
    # the gate bars and their contacts sit in the wiring cell, outside the XOR
    mirror = Mirror(tech, "sg13_lv_nmos", 1.0, 0.5, 2, "1:4")
    layout, top = drawn(tech, mirror)
    result = compare(tech, layout, mirror.devices, layout, top)
    assert result["GatPoly"] > 0 and result["Cont"] > 0
    assert result["Activ"] == 0 and result["pSD"] == 0 and result["NWell"] == 0


def test_moved_primitive(tech):
    layout, _ = drawn(tech, Array(tech, "sg13_lv_pmos", 1.0, 0.13, 2, rows=2, columns=4))
    other, _ = drawn(tech, Array(tech, "sg13_lv_pmos", 1.0, 0.13, 2, rows=2, columns=4))
    devices = [target.cell("placed_devices") for target in (layout, other)]
    assert compare(tech, layout, devices[0], other, devices[1]) == dict.fromkeys(DEVICE_LAYERS, 0)

    moved = other.create_cell("moved")
    moved.insert(db.CellInstArray(devices[1].cell_index(), db.Trans(0, 1)))
    result = compare(tech, layout, devices[0], other, moved)
    assert all(result[name] > 0 for name in ("Activ", "GatPoly", "Cont", "pSD", "NWell"))
