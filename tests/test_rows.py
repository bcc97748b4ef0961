# ==============================================================================
#  test_rows.py   two-row blocks keep their nets apart
# ==============================================================================

import klayout.db as db
import pytest

from witrail import rows
from witrail.routing import RoutingError

METALS = [("poly", 5), ("cont", 6), ("m1", 8), ("v1", 19), ("m2", 10), ("v2", 29), ("m3", 30),
          ("v3", 49), ("m4", 50), ("v4", 66), ("m5", 67)]


def trace(layout, top):
    """Nets of a block traced through poly, contacts, metals and vias."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(number, 0), name) for name, number in METALS}
    order = [name for name, _ in METALS]
    for name in order:
        l2n.connect(layers[name])
    for lower, upper in zip(order, order[1:]):
        l2n.connect(layers[lower], layers[upper])
    for number, name in ((8, "m1"), (50, "m4")):
        text = l2n.make_text_layer(layout.layer(number, 25), f"text{number}")
        l2n.connect(layers[name], text)
    l2n.extract_netlist()
    return l2n, layers, l2n.netlist().circuit_by_name(top.name)


def gate_nets(layout, top):
    """Net of every gate poly shape."""
    l2n, layers, circuit = trace(layout, top)
    return {net.expanded_name() for net in circuit.each_net()
            if not l2n.shapes_of_net(net, layers["poly"], True).is_empty()}


def supply_layers(layout, top, supply):
    """Layers that carry a supply net; supplies run on Metal1 only."""
    l2n, layers, circuit = trace(layout, top)
    net = circuit.net_by_name(supply)
    assert net is not None, f"no net {supply}"
    return {name for name, layer in layers.items() if not l2n.shapes_of_net(net, layer, True).is_empty()}


def test_short_device_in_a_tall_well_keeps_its_gate(tech):
    # a short PMOS beside a tall one puts its source bus below the well's
    # centre; its tie must still run up to the ring and not across its gate
    devices = [
        ("MN", "sg13_lv_nmos", 0.5, 0.13, 1, "Y", "A", "VSS", "nmos"),
        ("MS", "sg13_lv_pmos", 0.3, 0.13, 1, "Y", "A", "VDDH", "vddh"),
        ("MT", "sg13_lv_pmos", 8.0, 0.13, 4, "Z", "Y", "VDDH", "vddh"),
        ("MZ", "sg13_lv_nmos", 4.0, 0.13, 2, "Z", "Y", "VSS", "nmos"),
    ]
    layout = db.Layout()
    layout.dbu = tech.dbu
    top = rows.draw(tech, layout, "tall_well", devices, ["A", "Y", "Z"], ["A", "Z", "VDDH", "VSS"])
    nets = gate_nets(layout, top)
    assert not any("VDDH" in net or "VSS" in net for net in nets), nets


def test_stacked_sources_stay_off_the_supplies(tech):
    # MA and MP2 have sources on inner nets of a stack; only a source on the
    # row's own supply may be tied to its ring
    devices = [
        ("MB", "sg13_lv_nmos", 1.0, 0.13, 1, "X", "B", "VSS", "nmos"),
        ("MA", "sg13_lv_nmos", 1.0, 0.13, 1, "Y", "A", "X", "nmos"),
        ("MP1", "sg13_lv_pmos", 1.0, 0.13, 1, "W", "A", "VDDH", "vddh"),
        ("MP2", "sg13_lv_pmos", 1.0, 0.13, 1, "Y", "B", "W", "vddh"),
    ]
    layout = db.Layout()
    layout.dbu = tech.dbu
    top = rows.draw(tech, layout, "stacks", devices, ["A", "B", "X", "Y", "W"], ["A", "B", "Y", "VDDH", "VSS"])
    for supply in ("VSS", "VDDH"):
        assert supply_layers(layout, top, supply) <= {"m1", "cont"}, supply


def test_supply_on_a_gate_fails(tech):
    devices = [("MN", "sg13_lv_nmos", 1.0, 0.13, 1, "Y", "VSS", "VSS", "nmos"),
               ("MP", "sg13_lv_pmos", 1.0, 0.13, 1, "Y", "A", "VDDH", "vddh")]
    layout = db.Layout()
    layout.dbu = tech.dbu
    with pytest.raises(RoutingError, match="VSS on G"):
        rows.draw(tech, layout, "tied", devices, ["A", "Y"], ["A", "Y", "VDDH", "VSS"])


def test_well_supply_on_a_gate_gets_a_track(tech):
    # MS senses VDDL from the VDDH side, as a VDDL-presence detector does
    devices = [
        ("MS", "sg13_lv_nmos", 0.5, 0.13, 1, "Z", "VDDL", "VSS", "nmos"),
        ("MZ", "sg13_lv_pmos", 0.5, 0.13, 1, "Z", "VDDH", "VDDH", "vddh"),
        ("MI", "sg13_lv_pmos", 1.0, 0.13, 1, "Y", "A", "VDDL", "vddl"),
        ("MN", "sg13_lv_nmos", 0.5, 0.13, 1, "Y", "A", "VSS", "nmos"),
    ]
    layout = db.Layout()
    layout.dbu = tech.dbu
    top = rows.draw(tech, layout, "sense", devices, ["A", "Y", "Z"], ["A", "Y", "VDDL", "VDDH", "VSS"])
    l2n, layers, circuit = trace(layout, top)
    vddl = circuit.net_by_name("VDDL")
    assert not l2n.shapes_of_net(vddl, layers["poly"], True).is_empty()
    assert not l2n.shapes_of_net(vddl, layers["m4"], True).is_empty()
    assert supply_layers(layout, top, "VSS") <= {"m1", "cont"}
