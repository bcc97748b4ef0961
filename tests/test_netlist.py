# ==============================================================================
#  test_netlist.py   flat device lists from schematic netlists
# ==============================================================================

import pytest

from witrail.netlist import NetlistError, flatten, microns

NETLIST = """** sch_path: top
.subckt top A Y VDD VSS
x1 A M VDD VSS inv
x2 M Y VDD VSS inv
.ends
.subckt inv I O VDD VSS
XMP O I VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2 m=1
XMN O I VSS VSS sg13_lv_nmos w=1.0u
+ l=0.13u ng=1 m=1
.ends
"""


def test_hierarchy_is_flattened_with_top_level_nets():
    ports, devices = flatten(NETLIST, "top")
    assert ports == ["A", "Y", "VDD", "VSS"]
    assert [device.name for device in devices] == ["1_MP", "1_MN", "2_MP", "2_MN"]
    first, second = devices[0], devices[2]
    assert (first.gate, first.drain, first.source, first.bulk) == ("A", "M", "VDD", "VDD")
    assert (second.gate, second.drain) == ("M", "Y")
    assert (devices[1].w, devices[1].l, devices[1].nf) == (1.0, 0.13, 1)


def test_inner_nets_get_the_instance_prefix():
    text = NETLIST.replace("x1 A M VDD VSS inv", "x1 A M VDD VSS buf").replace(
        ".subckt inv I O", ".subckt buf I O VDD VSS\nx3 I N VDD VSS inv\nx4 N O VDD VSS inv\n.ends\n.subckt inv I O")
    _, devices = flatten(text, "top")
    assert {device.drain for device in devices if device.name.startswith("1_3_")} == {"1_N"}


@pytest.mark.parametrize("text, size", [("1.5u", 1.5), ("150n", 0.15), ("1.5e-06", 1.5), ("2", 2.0)])
def test_sizes_in_microns(text, size):
    assert microns(text, text) == pytest.approx(size)


@pytest.mark.parametrize("change, message", [
    (("top A Y", "other A Y"), "no .subckt top"),
    (("ng=2 m=1", "ng=2 m=2"), "uses m"),
    (("sg13_lv_nmos w=1.0u", "sg13_hv_nmos w=1.0u"), "neither a kit device"),
    (("x2 M Y VDD VSS inv", "x2 M Y VDD inv"), "gives 3 nets"),
    (("w=2.0u", "w=two"), "unreadable size"),
    (("XMP O I VDD VDD", "XMP O I VDD"), "needs drain, gate"),
    (("XMP O I", "RMP O I"), "not a subcircuit call"),
])
def test_garbled_netlists_fail(change, message):
    with pytest.raises(NetlistError, match=message):
        flatten(NETLIST.replace(*change, 1), "top")


def test_unclosed_subckt_fails():
    with pytest.raises(NetlistError, match="never closed"):
        flatten(NETLIST.rsplit(".ends", 1)[0], "top")
