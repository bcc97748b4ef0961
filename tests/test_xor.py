# ==============================================================================
#  test_xor.py   device-layer XOR of Mos against SG13_dev
# ==============================================================================

import json

import klayout.db as db
import pytest

from conftest import CASES, pending_rows, run_klayout
from witrail import xor_run
from witrail.devices import Mos
from witrail.tech import Tech, TechError
from witrail.xor import DEVICE_LAYERS, XorError, compare
from witrail.xor_run import point_name, read_grid

GRID    = CASES / "xor_mos.json"
POINTS  = read_grid(GRID)


# ------------------------------------------------------------------------------
#  Grid in klayout
# ------------------------------------------------------------------------------

def run_grid(grid, result_path):
    """Run one grid in klayout with the kit's PCells; the result, read back."""
    return run_klayout("xor_run.py", {"grid": grid}, result_path)


@pytest.fixture(scope="session")
def grid_result(tmp_path_factory):
    return run_grid(GRID, tmp_path_factory.mktemp("xor") / "xor_mos.json")


def test_grid_run(grid_result):
    assert grid_result["errors"] == [], grid_result["log"]
    assert [record["name"] for record in grid_result["points"]] == [point_name(point) for point in POINTS]
    assert grid_result["status"] == "pass" and grid_result["returncode"] == 0, grid_result["log"]


def test_grid_covers():
    fingers = [(point["w"] / point["nf"], point["nf"]) for point in POINTS]
    assert len(POINTS) >= 16
    assert {point["dev"] for point in POINTS} == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert {1, 2, 3, 8} <= {point["nf"] for point in POINTS}
    assert {0.13, 0.5, 1.0} <= {point["l"] for point in POINTS}
    assert any(finger == pytest.approx(0.15) and nf > 1 for finger, nf in fingers)
    assert any(finger >= 2.0 for finger, nf in fingers)


@pytest.mark.parametrize("point", POINTS, ids=point_name)
def test_grid_point(grid_result, point):
    records = {record["name"]: record for record in grid_result["points"]}
    record = records.get(point_name(point))
    assert record is not None, f"{point_name(point)} missing from the result"
    assert "error" not in record, record["error"]
    assert set(record["xor"]) == set(DEVICE_LAYERS)

    if point.get("miss"):
        assert any(record["xor"].values()), f"{point['miss']} is listed but the XOR is empty"
        assert point["miss"] in pending_rows(), f"{point['miss']} is not in signoff/pending"
    else:
        assert record["xor"] == dict.fromkeys(DEVICE_LAYERS, 0)


# ------------------------------------------------------------------------------
#  Runner failures
# ------------------------------------------------------------------------------

def test_faulty_grid(tmp_path):
    result = run_grid(CASES / "xor_faulty.json", tmp_path / "result.json")
    status = {record["name"]: record["status"] for record in result["points"]}

    assert result["returncode"] != 0 and result["status"] == "fail"
    assert status == {
        "xor_mos_nmos_w0p3_l0p13_nf2": "equal",
        "xor_mos_nmos_w0p1_l0p13_nf1": "error",
        "xor_mos_pmos_w2_l0p13_nf4":   "equal",
    }
    assert len(result["errors"]) == 1 and "below the kit's minimum" in result["errors"][0]
    assert result["unexpected"] == ["xor_mos_nmos_w0p1_l0p13_nf1", "xor_mos_pmos_w2_l0p13_nf4"]


def test_library_not_loaded(tmp_path):
    # plain Python never loads the kit's PCell library
    result_path = tmp_path / "result.json"
    assert xor_run.run(GRID, result_path) is False

    result = json.loads(result_path.read_text())
    assert result["status"] == "fail" and result["points"] == []
    assert "SG13_dev is not loaded" in result["errors"][0]


@pytest.mark.parametrize("text", ['{"points": [', '{"points": []}',
                                  '{"points": [{"dev": "sg13_lv_nmos", "w": 2.0, "l": 0.13}]}',
                                  '{"points": [{"dev": "sg13_hv_nmos", "w": 2.0, "l": 0.45, "nf": 1}]}'])
def test_bad_grid(tmp_path, text):
    path = tmp_path / "grid.json"
    path.write_text(text)
    with pytest.raises(XorError):
        read_grid(path)


# ------------------------------------------------------------------------------
#  Compare in plain Python
# ------------------------------------------------------------------------------

def drawn(tech, dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    return layout, Mos(tech, "sg13_lv_pmos", 2.0, 0.13, 2).draw(layout)


def test_same_drawing_is_equal(tech):
    assert compare(tech, *drawn(tech), *drawn(tech)) == dict.fromkeys(DEVICE_LAYERS, 0)


def test_moved_by_one_dbu(tech):
    layout, device = drawn(tech)
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans(1, 0)))

    result = compare(tech, *drawn(tech), layout, top)
    assert all(result[name] > 0 for name in ("Activ", "GatPoly", "Cont", "pSD", "NWell"))


def test_contact_removed(tech):
    layout, device = drawn(tech)
    contacts = device.shapes(layout.layer(*tech.layer("Cont")))
    contacts.erase(next(iter(contacts.each())))

    result = compare(tech, *drawn(tech), layout, device)
    assert result["Cont"] == 160 * 160
    assert sum(result.values()) == result["Cont"]


def test_missing_layer(tech):
    layers = {key: value for key, value in tech.layers.items() if key != "Cont.drawing"}
    partial = Tech(tech.kit, tech.root, layers, tech.rules)
    with pytest.raises(TechError, match="Cont.drawing"):
        compare(partial, *drawn(tech), *drawn(tech))


def test_different_dbu(tech):
    with pytest.raises(XorError, match="database units differ"):
        compare(tech, *drawn(tech), *drawn(tech, dbu=0.0005))
