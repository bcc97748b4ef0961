# ==============================================================================
#  test_shifter_nets.py   wiring C and R of named extracted nets
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import shifter_nets  # noqa: E402
from conftest import CASES  # noqa: E402
from shifter_nets import NetError, read_nets  # noqa: E402
from witrail.handcap import extracted_net  # noqa: E402

SMALL = CASES / "shifter_nets" / "small.spice"


def spoiled(tmp_path, old, new):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "spoiled.spice"
    path.write_text(text.replace(old, new))
    return path


def figures_of(path, nets=("A", "B"), grounds=("VSS", "0")):
    return {item.net: item for item in read_nets(path, nets, "top", grounds)}


# ------------------------------------------------------------------------------
#  Capacitance
# ------------------------------------------------------------------------------

def test_capacitance_sums():
    found = figures_of(SMALL)
    a, b = found["A"], found["B"]
    assert (a.ground_ff, a.coupling_ff, a.within_ff) == pytest.approx((1.5, 0.25, 0.125))
    assert a.total_ff == pytest.approx(1.875)
    assert (b.ground_ff, b.coupling_ff, b.within_ff) == pytest.approx((2.0, 0.3125, 0.0))
    assert b.total_ff == pytest.approx(2.3125)


def test_capacitor_inside_a_net_counts_once(tmp_path):
    path = spoiled(tmp_path, "Cred_4 A A.$7.Metal4 0.125f", "Cred_4 A A.$7.Metal4 0.5f")
    a = figures_of(path, ("A",))["A"]
    assert (a.within_ff, a.total_ff) == pytest.approx((0.5, 2.25))


def test_leaving_capacitance_matches_the_hand_check():
    text = SMALL.read_text()
    for net, item in figures_of(SMALL).items():
        assert item.ground_ff + item.coupling_ff == pytest.approx(extracted_net(text, net))


def test_ground_nets_can_be_narrowed():
    b = figures_of(SMALL, ("B",), ("VSS",))["B"]
    assert (b.ground_ff, b.coupling_ff) == pytest.approx((0.0, 2.3125))


def test_signoff_piece_names_are_read(tmp_path):
    path = tmp_path / "renamed.spice"
    path.write_text(SMALL.read_text().replace("A.$7.Metal4", "A__1").replace("A.P1.GatPoly", "A__2"))
    a = figures_of(path, ("A",))["A"]
    assert (a.pieces, a.total_ff, a.resistance_ohm) == pytest.approx((3, 1.875, 600.0))


# ------------------------------------------------------------------------------
#  Resistance
# ------------------------------------------------------------------------------

def test_resistance_sum_and_farthest_piece():
    a, b = figures_of(SMALL).values()
    assert (a.resistors, a.resistance_ohm) == (3, pytest.approx(600.0))
    # 300 in parallel with 100 + 200 to A.P1, 100 in parallel with 500 to A.$7
    assert (a.farthest_piece, a.farthest_ohm) == ("A.P1.GatPoly", pytest.approx(150.0))
    assert (b.resistors, b.farthest_piece, b.farthest_ohm) == (1, "B.P1.GatPoly", pytest.approx(50.0))


def test_farthest_piece_in_the_other_order(tmp_path):
    path = spoiled(tmp_path, "Rred_1 A A.$7.Metal4 100", "Rred_1 A A.$7.Metal4 300")
    path.write_text(path.read_text().replace("Rred_3 A A.P1.GatPoly 300", "Rred_3 A A.P1.GatPoly 100"))
    a = figures_of(path, ("A",))["A"]
    assert (a.farthest_piece, a.farthest_ohm) == ("A.$7.Metal4", pytest.approx(150.0))


def test_resistance_prefix_is_read(tmp_path):
    path = spoiled(tmp_path, "Rred_4 B B.P1.GatPoly 50", "Rred_4 B B.P1.GatPoly 0.05k")
    assert figures_of(path, ("B",))["B"].resistance_ohm == pytest.approx(50.0)


# ------------------------------------------------------------------------------
#  Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, net, message", [
    ("Cred_1 A VSS 1f",           "Cred_1 A VSS lots",            "A",    "unreadable capacitance"),
    ("Rred_1 A A.$7.Metal4 100",  "Rred_1 A A.$7.Metal4 10x0",    "A",    "unreadable resistance"),
    ("Cred_7 IN OUT 4f",          "Cred_7 IN OUT",                "A",    "unreadable element line"),
    ("Cred_1 A VSS 1f",           "Cred_1 A VSS -1f",             "A",    "negative"),
    ("Rred_4 B B.P1.GatPoly 50",  "Rred_4 B A.P1.GatPoly 50",     "B",    "joins net B"),
    ("Rred_3 A A.P1.GatPoly 300", "Rred_3 A.P1.GatPoly VSS 300",  "A",    "joins net A"),
    ("Rred_4 B B.P1.GatPoly 50",  "Rred_4 B B.P1.GatPoly 0",      "B",    "0 ohm"),
])
def test_garbled_netlist_fails(tmp_path, old, new, net, message):
    with pytest.raises(NetError, match=message):
        read_nets(spoiled(tmp_path, old, new), (net,), "top")


def test_stranded_piece_fails(tmp_path):
    path = spoiled(tmp_path, "Rred_2 A.$7.Metal4 A.P1.GatPoly 200\n", "")
    path.write_text(path.read_text().replace("Rred_3 A A.P1.GatPoly 300\n", ""))
    with pytest.raises(NetError, match="no resistor path from A to A.P1.GatPoly"):
        read_nets(path, ("A",), "top")


@pytest.mark.parametrize("net, message", [
    ("C",    "not in the netlist"),
    ("VDDH", "no capacitor touches"),
])
def test_net_not_extracted_fails(net, message):
    with pytest.raises(NetError, match=message):
        read_nets(SMALL, ("A", net), "top")


def test_missing_cell_fails():
    with pytest.raises(NetError, match="no .subckt other"):
        read_nets(SMALL, ("A",), "other")


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetError, match="cannot read"):
        read_nets(tmp_path / "missing.spice", ("A",), "top")


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def test_command_prints_every_net(capsys):
    assert shifter_nets.main([str(SMALL), "--cell", "top", "--nets", "A,B"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split()[0] == "net"
    assert [line.split()[0] for line in lines[2:]] == ["A", "B"]
    assert lines[2].split()[5] == "1.875"


@pytest.mark.parametrize("arguments", [
    ["missing.spice", "--cell", "top", "--nets", "A"],
    [str(SMALL), "--cell", "top", "--nets", "A,C"],
    [str(SMALL), "--cell", "top", "--nets", ","],
])
def test_command_fails_with_non_zero_exit(capsys, arguments):
    assert shifter_nets.main(arguments) == 1
    assert "shifter_nets: error:" in capsys.readouterr().err
