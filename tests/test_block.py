# ==============================================================================
#  test_block.py   stacks, via arrays and the block generator
# ==============================================================================

import sys

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from witrail import rings
from witrail.netlist import flatten
from witrail.routing import RoutingError, via_fill
from witrail.stacks import Member, Stack, StackError, strip_order

sys.path.insert(0, str(ROOT / "layout"))
import block  # noqa: E402

BLOCK = CASES / "block"

METALS = [("poly", "GatPoly"), ("cont", "Cont"), ("m1", "Metal1"), ("v1", "Via1"), ("m2", "Metal2"),
          ("v2", "Via2"), ("m3", "Metal3"), ("v3", "Via3"), ("m4", "Metal4"), ("v4", "Via4"), ("m5", "Metal5")]


def nmos(name, w, nf, drain, gate, source, l=0.13):
    return Member(name, "sg13_lv_nmos", w, l, nf, drain, gate, source)


def region(layout, cell, tech, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()


# ------------------------------------------------------------------------------
#  Stacks
# ------------------------------------------------------------------------------

def test_series_pair_meets_on_its_inner_net():
    members = [nmos("MC", 1.0, 1, "Y", "A", "X"), nmos("MS", 2.0, 2, "X", "B", "VSS")]
    strips, gates = strip_order(members)
    assert strips == ["Y", "X", "VSS", "X"]
    assert [member.name for member in gates] == ["MC", "MS", "MS"]


def test_turned_stack_starts_on_the_drain():
    strips, _ = strip_order([nmos("MN", 0.5, 1, "Y", "A", "VSS")], turned=True)
    assert strips == ["Y", "VSS"]


def test_neighbours_without_a_shared_net_fail():
    with pytest.raises(StackError, match="share no source or drain net"):
        strip_order([nmos("MA", 1.0, 1, "Y", "A", "VSS"), nmos("MB", 1.0, 1, "Z", "B", "W")])


def test_narrow_finger_beside_another_device_fails(tech):
    with pytest.raises(StackError, match="stands alone"):
        Stack(tech, [nmos("MW", 0.15, 1, "Y", "A", "X"), nmos("MS", 1.0, 1, "X", "B", "VSS")])


def test_unequal_fingers_share_one_diffusion(tech):
    layout = db.Layout()
    layout.dbu = tech.dbu
    stack = Stack(tech, [nmos("MC", 1.5, 1, "Y", "A", "X"), nmos("MS", 2.0, 2, "X", "B", "VSS", l=0.25)])
    cell = stack.draw(layout, "pair")
    activ = region(layout, cell, tech, "Activ")
    assert activ.count() == 1
    assert [strip.net for strip in stack.strips] == ["Y", "X", "VSS", "X"]
    assert [bar.net for bar in stack.bars] == ["A", "B"]

    # the wide first gate keeps the Activ extension rule before the step down
    first_gate = stack.gates[0]
    wide_part = activ & db.Region(db.Box(first_gate[1], tech.units(1.05), first_gate[1] + tech.units(1.0),
                                         tech.units(1.5)))
    assert wide_part.bbox().width() == tech.units(tech.rule("Act_c"))


def test_bars_of_one_net_join(tech):
    layout = db.Layout()
    layout.dbu = tech.dbu
    stack = Stack(tech, [Member("MA", "sg13_lv_pmos", 0.6, 0.13, 1, "Y", "D", "VDDH"),
                         Member("MB", "sg13_lv_pmos", 0.3, 0.13, 1, "D", "D", "VDDH")])
    stack.draw(layout, "diode")
    assert [(bar.net, bar.devices) for bar in stack.bars] == [("D", ["MA", "MB"])]


# ------------------------------------------------------------------------------
#  Via arrays
# ------------------------------------------------------------------------------

def cut_gap(cuts):
    xs = sorted({cut.left for cut in cuts})
    return xs[1] - xs[0] - (cuts[0].right - cuts[0].left)


def test_via_array_of_four_rows_takes_the_wider_spacing(tech):
    layout = db.Layout()
    layout.dbu = tech.dbu
    cell = layout.create_cell("top")
    cuts = via_fill(cell, tech, 2, db.Box(0, 0, 2000, 1420))
    assert cut_gap(cuts) == tech.units(tech.rule("Vn_b1"))


def test_via_array_of_three_rows_keeps_the_plain_spacing(tech):
    layout = db.Layout()
    layout.dbu = tech.dbu
    cell = layout.create_cell("top")
    cuts = via_fill(cell, tech, 1, db.Box(0, 0, 2000, 1010))
    assert len({cut.bottom for cut in cuts}) == 3
    assert cut_gap(cuts) == tech.units(tech.rule("V1_b"))


def test_via_array_in_too_small_a_box_fails(tech):
    layout = db.Layout()
    layout.dbu = tech.dbu
    cell = layout.create_cell("top")
    with pytest.raises(RoutingError, match="no Via3 fits"):
        via_fill(cell, tech, 3, db.Box(0, 0, 150, 150))


# ------------------------------------------------------------------------------
#  Floorplan reader
# ------------------------------------------------------------------------------

def chain_devices():
    ports, found = flatten((BLOCK / "chain.spice").read_text(), "chain")
    return ports, {device.name: device for device in found}


def check(name):
    ports, devices = chain_devices()
    return block.check_floorplan(block.load_floorplan(BLOCK / name), ports, devices)


def test_floorplan_places_every_device():
    rows = check("chain.py")
    assert [(where, stacks) for where, _, _, stacks in rows] == [
        ("NMOS", [("MN1",), ("MN2",)]), ("well VDDH", [("MP1",), ("MP2",)])]


def test_floorplan_naming_a_missing_device_fails():
    with pytest.raises(block.BlockError, match="MN3 names no device"):
        check("missing.py")


def test_device_left_out_of_the_floorplan_fails():
    with pytest.raises(block.BlockError, match="does not place MP1"):
        check("unplaced.py")


def test_garbled_floorplan_fails():
    with pytest.raises(block.BlockError, match="a row is a list of stacks"):
        check("garbled.py")


def test_floorplan_that_is_not_python_fails():
    with pytest.raises(block.BlockError, match="cannot read the floorplan"):
        block.load_floorplan(BLOCK / "broken.py")


def test_missing_floorplan_fails(tmp_path):
    with pytest.raises(block.BlockError, match="no floorplan"):
        block.load_floorplan(tmp_path / "nothing.py")


def test_device_placed_twice_fails():
    ports, devices = chain_devices()
    plan = block.load_floorplan(BLOCK / "chain.py")
    plan["NMOS"] = [("MN1",), ("MN2", "MN1")]
    with pytest.raises(block.BlockError, match="MN1 is placed twice"):
        block.check_floorplan(plan, ports, devices)


def test_pmos_in_the_nmos_row_fails():
    ports, devices = chain_devices()
    plan = block.load_floorplan(BLOCK / "chain.py")
    plan["NMOS"] = [("MN1",), ("MN2",), ("MP1",)]
    plan["WELLS"] = [("VDDH", [("MP2",)])]
    with pytest.raises(block.BlockError, match="MP1 is a sg13_lv_pmos"):
        block.check_floorplan(plan, ports, devices)


# ------------------------------------------------------------------------------
#  Drawn block
# ------------------------------------------------------------------------------

def traced(layout, top, tech):
    """Nets of the drawn block from poly to Metal5, named by their labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {key: l2n.make_layer(layout.layer(*tech.layer(name)), key) for key, name in METALS}
    order = [key for key, _ in METALS]
    for key in order:
        l2n.connect(layers[key])
    for lower, upper in zip(order, order[1:]):
        l2n.connect(layers[lower], layers[upper])
    for level in range(1, 6):
        text = l2n.make_text_layer(layout.layer(*tech.layer(f"Metal{level}", "text")), f"text{level}")
        l2n.connect(layers[f"m{level}"], text)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    return l2n, layers, circuit


def test_chain_is_drawn_whole_and_ringed(tech):
    ports, devices = chain_devices()
    layout = db.Layout()
    layout.dbu = tech.dbu
    top = block.draw(tech, layout, block.load_floorplan(BLOCK / "chain.py"), ports, devices)
    assert rings.check_layout(layout, tech) == [("chain", None)]
    assert [cell.name for cell in layout.top_cells()] == ["chain"]

    l2n, layers, circuit = traced(layout, top, tech)
    names = {net.name for net in circuit.each_net() if net.name}
    assert {"A", "Y", "VDDH", "VSS"} <= names
    gate = circuit.net_by_name("A")
    assert not l2n.shapes_of_net(gate, layers["poly"], True).is_empty()
    assert l2n.shapes_of_net(circuit.net_by_name("Y"), layers["poly"], True).is_empty()


@pytest.mark.parametrize("key, value, message", [
    ("ALIGN", [("MN2",)], "ALIGN must be a list of device pairs"),
    ("SPACE", -0.5, "SPACE must be a length"),
    ("PLATE", (3, 4), "PLATE must be metal levels from 4 up"),
    ("STRAPS", (3, 2), "STRAPS must be two or more metal levels"),
    ("PINS", {"A": "track"}, "PINS must name exactly the ports"),
    ("PINS", {"A": "pad", "Y": "plate", "VDDH": "strap", "VSS": "strap"}, "not one of track"),
])
def test_garbled_floorplan_value_fails(key, value, message):
    ports, devices = chain_devices()
    plan = block.load_floorplan(BLOCK / "chain.py")
    plan[key] = value
    with pytest.raises(block.BlockError, match=message):
        block.check_floorplan(plan, ports, devices)


# ------------------------------------------------------------------------------
#  Tracks
# ------------------------------------------------------------------------------

def overlapping_risers():
    """Net A spans 0 to 10 um and net B 5 to 15 um, so they need two tracks."""
    return [block.Riser("A", 0, 0, True), block.Riser("A", 10000, 0, True),
            block.Riser("B", 5000, 0, True), block.Riser("B", 15000, 0, True)]


def test_left_edge_rule_puts_the_leftmost_net_lowest(tech):
    tracks, _ = block.assign_tracks(tech, overlapping_risers())
    assert tracks == {"A": 0, "B": 1}


def test_cost_keeps_the_left_edge_rule_on_a_tie(tech):
    tracks, _ = block.assign_tracks(tech, overlapping_risers(), cost=lambda tracks, spans: 0)
    assert tracks == {"A": 0, "B": 1}


def test_cost_picks_the_cheaper_order_in_both_senses(tech):
    low_b, _ = block.assign_tracks(tech, overlapping_risers(), cost=lambda tracks, spans: tracks["B"])
    low_a, _ = block.assign_tracks(tech, overlapping_risers(), cost=lambda tracks, spans: tracks["A"])
    assert low_b == {"A": 1, "B": 0}
    assert low_a == {"A": 0, "B": 1}


def test_failing_cost_fails_the_assignment(tech):
    with pytest.raises(KeyError):
        block.assign_tracks(tech, overlapping_risers(), cost=lambda tracks, spans: tracks["C"])
