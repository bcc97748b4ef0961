# ==============================================================================
#  test_rings.py   guard rings, the ring command and the ring rule
# ==============================================================================

import klayout.db as db
import pytest

from witrail import cli
from witrail import tech as technology
from witrail.devices import Mos
from witrail.rings import (GuardRing, RingError, block_kind, check_block, check_layout,
                           flat, inner_edge, mark_block)
from witrail.routing import strap


@pytest.fixture(scope="module")
def tech():
    return technology.load()


def device_block(tech, kind="ptap", dev="sg13_lv_nmos", inner=None):
    """A strapped NMOS in a ptap ring (or the given inner box), marked as a block."""
    layout = db.Layout()
    layout.dbu = tech.dbu
    mos = Mos(tech, dev, 2.0, 0.13, 2)
    mos.draw(layout)
    device, _ = strap(layout, tech, mos)
    top = layout.create_cell("block")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    ring = GuardRing(tech, kind, inner if inner is not None else inner_edge(tech, layout, top, kind))
    ring.draw(top)
    mark_block(top, tech, kind)
    return layout, top, ring


def content_box(tech):
    """Extent of the strapped device's Activ, GatPoly and Cont, without a ring."""
    layout = db.Layout()
    layout.dbu = tech.dbu
    mos = Mos(tech, "sg13_lv_nmos", 2.0, 0.13, 2)
    mos.draw(layout)
    device, _ = strap(layout, tech, mos)
    box = db.Box()
    for name in ("Activ", "GatPoly", "Cont"):
        box += flat(device, tech, name).bbox()
    return box


def erase(top, tech, name, box):
    """Cut box out of one layer of the top cell."""
    index = top.layout().layer(*tech.layer(name))
    region = db.Region(top.shapes(index)) - db.Region(box)
    top.shapes(index).clear()
    top.shapes(index).insert(region)


# ------------------------------------------------------------------------------
#  GuardRing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_is_closed_and_contacted(tech, kind):
    layout, top, ring = device_block(tech, kind)
    activ = flat(top, tech, "Activ")
    assert any(polygon.holes() == 1 for polygon in activ.each())
    assert check_block(top, tech) is None
    implant = flat(top, tech, "pSD" if kind == "ptap" else "NWell")
    assert (db.Region(ring.outer) - db.Region(ring.inner) - implant).is_empty()


def test_ring_keeps_the_kit_spacing(tech):
    layout, top, ring = device_block(tech)
    activ = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("Activ"))))
    device = activ - (db.Region(ring.outer) - db.Region(ring.inner))
    space = ring.inner.left - device.bbox().left
    assert ring.inner.contains(device.bbox().p1) and ring.inner.contains(device.bbox().p2)
    assert -space >= tech.units(tech.rule("Act_b"))


def test_unknown_kind_and_empty_box_fail(tech):
    with pytest.raises(RingError, match="unknown ring kind"):
        GuardRing(tech, "ptub", db.Box(0, 0, 1000, 1000))
    with pytest.raises(RingError, match="non-empty"):
        GuardRing(tech, "ptap", db.Box())


# ------------------------------------------------------------------------------
#  Ring rule
# ------------------------------------------------------------------------------

def test_gap_of_one_grid_step_fails(tech):
    layout, top, ring = device_block(tech)
    grid = tech.units(tech.grid)
    middle = ring.inner.center().x
    slot = db.Box(middle, ring.outer.bottom - 10, middle + grid, ring.inner.bottom)
    for name in ("Activ", "Metal1", "pSD"):
        erase(top, tech, name, slot)
    assert check_block(top, tech) == "no closed ptap ring"


def test_one_grid_step_short_of_enclosure_fails(tech):
    tech_grid = tech.units(tech.grid)
    content = content_box(tech)

    # an opening one grid step clear of the content encloses it
    clear = content.enlarged(tech_grid, tech_grid)
    exact_layout, exact, _ = device_block(tech, inner=clear)
    assert check_block(exact, tech) is None

    # one grid step short at the top, where the gate bar is
    short = db.Box(clear.left, clear.bottom, clear.right, content.top - tech_grid)
    short_layout, top_short, _ = device_block(tech, inner=short)
    reason = check_block(top_short, tech)
    assert reason is not None and "outside the ring's opening" in reason


def test_ring_without_contacts_fails(tech):
    layout, top, ring = device_block(tech)
    band = db.Region(ring.outer) - db.Region(ring.inner)
    index = layout.layer(*tech.layer("Cont"))
    kept = db.Region(top.shapes(index)) - band
    top.shapes(index).clear()
    top.shapes(index).insert(kept)
    assert "no contact" in check_block(top, tech)


def test_one_side_without_contacts_fails(tech):
    layout, top, ring = device_block(tech)
    erase(top, tech, "Cont", db.Box(ring.inner.right, ring.inner.bottom + 1, ring.outer.right, ring.inner.top - 1))
    assert "no contact along the ring side" in check_block(top, tech)


def test_ring_of_the_wrong_kind_fails(tech):
    layout, top, ring = device_block(tech, "ntap")
    top.shapes(layout.layer(*tech.layer("TEXT"))).clear()
    mark_block(top, tech, "ptap")
    assert check_block(top, tech) == "no closed ptap ring"


@pytest.mark.parametrize("bad_outside", [True, False])
def test_one_good_ring_of_two_is_enough_in_either_order(tech, bad_outside):
    layout, top, ring = device_block(tech)
    space = tech.units(1.0)
    outer = GuardRing(tech, "ptap", ring.extent.enlarged(space, space))
    outer.draw(top)
    spoiled = outer if bad_outside else ring
    band = db.Region(spoiled.outer) - db.Region(spoiled.inner)
    index = layout.layer(*tech.layer("Cont"))
    kept = db.Region(top.shapes(index)) - band
    top.shapes(index).clear()
    top.shapes(index).insert(kept)
    reason = check_block(top, tech)
    if bad_outside:
        assert reason is not None and "no contact" in reason
    else:
        assert reason is None


def test_unmarked_layout_fails(tech):
    layout = db.Layout()
    layout.dbu = tech.dbu
    layout.create_cell("plain")
    with pytest.raises(RingError, match="no cell is marked"):
        check_layout(layout, tech)


def test_garbled_marker_fails(tech):
    layout, top, _ = device_block(tech)
    top.shapes(layout.layer(*tech.layer("TEXT"))).insert(db.Text("witrail_block ptub", db.Trans()))
    with pytest.raises(RingError, match="unreadable block marker"):
        block_kind(top, tech)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def write(layout, path):
    layout.write(str(path))
    return path


def plain_device(tech, tmp_path):
    layout = db.Layout()
    layout.dbu = tech.dbu
    mos = Mos(tech, "sg13_lv_nmos", 1.0, 0.13, 1)
    mos.draw(layout)
    device, _ = strap(layout, tech, mos)
    return write(layout, tmp_path / "device.gds")


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_command_writes_a_marked_block(tech, tmp_path, capsys, kind):
    source = plain_device(tech, tmp_path)
    assert cli.main(["ring", "--kind", kind, "--around", str(source)]) == 0
    output = tmp_path / f"device_{kind}_ring.gds"
    assert output.is_file()
    assert cli.main(["check-rings", str(output)]) == 0
    assert "enclosed by its ring" in capsys.readouterr().out


def test_ring_command_failures_leave_no_file(tech, tmp_path, capsys):
    source = plain_device(tech, tmp_path)
    before = sorted(tmp_path.iterdir())
    assert cli.main(["ring", "--kind", "ptub", "--around", str(source)]) == 1
    assert cli.main(["ring", "--kind", "ptap", "--around", str(tmp_path / "missing.gds")]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is not a GDS stream\x00\x01")
    assert cli.main(["ring", "--kind", "ptap", "--around", str(garbled)]) == 1
    empty = db.Layout()
    write(empty, tmp_path / "empty.gds")
    assert cli.main(["ring", "--kind", "ptap", "--around", str(tmp_path / "empty.gds")]) == 1
    errors = capsys.readouterr().err
    assert "unknown ring kind" in errors and "no such file" in errors
    assert "cannot read GDS" in errors and "no top cell" in errors
    assert sorted(tmp_path.iterdir()) == sorted(before + [garbled, tmp_path / "empty.gds"])


def test_check_rings_reports_a_deleted_ring(tech, tmp_path, capsys):
    layout, top, ring = device_block(tech)
    for name in ("Activ", "Metal1", "Cont", "pSD"):
        erase(top, tech, name, db.Box(ring.outer.left - 100, ring.outer.bottom - 100,
                                      ring.outer.right + 100, ring.inner.bottom))
    path = write(layout, tmp_path / "broken.gds")
    assert cli.main(["check-rings", str(path)]) == 1
    out = capsys.readouterr()
    assert "block: not enclosed by its ring: no closed ptap ring" in out.out
    assert "1 block(s) not enclosed" in out.err


def test_check_rings_on_missing_and_garbled_gds_fails(tmp_path, capsys):
    assert cli.main(["check-rings", str(tmp_path / "missing.gds")]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage")
    assert cli.main(["check-rings", str(garbled)]) == 1
    errors = capsys.readouterr().err
    assert "no such file" in errors and "cannot read GDS" in errors
