# ==============================================================================
#  test_pex.py   port order and summary of extracted netlists
# ==============================================================================

import pytest

from witrail.pex import PexError, capacitance_ff, reorder_ports, subckt_ports, summary

EXTRACTED = """* made by a test
.SUBCKT cell IN OUT VDDH
+ VDDL VSS
X$1 OUT IN VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07
+ as=3.4e-13
Cext_1 OUT VSS 1.5f
Cext_2 IN VSS 2e-15
R1 OUT OUT.1 0.24
.ENDS cell
"""


def test_ports_follow_the_schematic():
    text = reorder_ports(EXTRACTED, "cell", ["IN", "OUT", "VDDL", "VDDH", "VSS"])
    assert subckt_ports(text, "cell") == ["IN", "OUT", "VDDL", "VDDH", "VSS"]
    assert "as=3.4e-13" in text and "Cext_2 IN VSS 2e-15" in text


@pytest.mark.parametrize("order", [["VSS", "VDDL", "VDDH", "OUT", "IN"], ["IN", "OUT", "VDDH", "VDDL", "VSS"]])
def test_any_order_is_taken_by_name(order):
    assert subckt_ports(reorder_ports(EXTRACTED, "cell", order), "cell") == order


def test_labelled_inner_nets_leave_the_header():
    text = reorder_ports(EXTRACTED, "cell", ["IN", "OUT", "VDDH", "VSS"])
    assert subckt_ports(text, "cell") == ["IN", "OUT", "VDDH", "VSS"]


def test_missing_ports_fail():
    with pytest.raises(PexError, match="lacks the ports VDDX"):
        reorder_ports(EXTRACTED, "cell", ["IN", "OUT", "VDDL", "VDDH", "VSS", "VDDX"])
    with pytest.raises(PexError, match="no .subckt"):
        reorder_ports(EXTRACTED, "other", ["IN"])


def test_summary_counts_and_totals():
    counts, total = summary(EXTRACTED, "cell")
    assert counts == {"devices": 1, "resistors": 1, "capacitors": 2}
    assert total == pytest.approx(3.5)


@pytest.mark.parametrize("value, femto", [("1.5f", 1.5), ("2e-15", 2.0), ("0.3p", 300.0), ("4aF", 0.004)])
def test_capacitance_units(value, femto):
    assert capacitance_ff(value, value) == pytest.approx(femto)


@pytest.mark.parametrize("value", ["lots", "1.5q", ""])
def test_garbled_capacitance_fails(value):
    with pytest.raises(PexError):
        capacitance_ff(value, value)


def test_netlist_without_devices_fails():
    with pytest.raises(PexError, match="no device"):
        summary(".SUBCKT cell A\nC1 A 0 1f\n.ENDS\n", "cell")
