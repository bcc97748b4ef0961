# ==============================================================================
#  test_handcap.py   hand estimate of a net's wiring capacitance
# ==============================================================================

import klayout.db as db
import pytest

from witrail import handcap
from witrail.handcap import HandError, estimate, extracted_net, plate_and_fringe, read_stack
from witrail.pex import PexError

LINE_FF = 0.8608   # 10 x 1 um Metal4 line, from the hand calculation below


@pytest.fixture(scope="module")
def stack(tech):
    return read_stack(tech.root / handcap.STACK_FILE)


def test_metal4_sits_on_seven_dielectrics(stack):
    # ox3, ox2, ox1, dummyOx, nitride, fox and Trench below Metal4
    assert stack["Metal4"]["height"] == pytest.approx(1.03 + 1.03 + 0.92 + 0.64 + 0.04 + 0.4 + 0.4)
    assert stack["Metal4"]["thickness"] == pytest.approx(0.49)
    assert stack["Metal1"]["height"] < stack["Metal2"]["height"] < stack["Metal5"]["height"]


def test_line_against_hand_calculation(stack):
    # er = 20.222 / 4.46 = 4.534; 1.15 * 10 / 4.46 = 2.578;
    # 1.40 * (0.49 / 4.46)^0.222 * 22 = 18.865; 8.854e-3 * 4.534 * 21.443 = 0.861 fF
    assert plate_and_fringe(10.0, 22.0, stack["Metal4"]) == pytest.approx(LINE_FF, rel=0.01)


def line_layout(tech, label="N"):
    layout = db.Layout()
    layout.dbu = tech.dbu
    top = layout.create_cell("line")
    top.shapes(layout.layer(*tech.layer("Metal4"))).insert(db.Box(0, 0, 10000, 1000))
    top.shapes(layout.layer(*tech.layer("Metal4", "text"))).insert(db.Text(label, db.Trans(500, 500)))
    return layout, top


def test_estimate_of_a_drawn_line(tech, stack):
    layout, top = line_layout(tech)
    pieces, total = estimate(layout, top, tech, "N", stack)
    assert list(pieces) == ["Metal4"]
    assert total == pytest.approx(LINE_FF, rel=0.01)


def test_unlabelled_net_fails(tech, stack):
    layout, top = line_layout(tech, "OTHER")
    with pytest.raises(HandError, match="no net labelled N"):
        estimate(layout, top, tech, "N", stack)


EXTRACTED = """.SUBCKT line A B
C1 N A 2f
C2 N.$1.Metal4 0 1e-15
C3 N N.$1.Metal4 5f
C4 A B 7f
.ENDS
"""


def test_extracted_net_sums_only_caps_that_leave_the_net():
    assert extracted_net(EXTRACTED, "N") == pytest.approx(3.0)


@pytest.mark.parametrize("text, message", [
    (".SUBCKT line A\nC4 A B 7f\n.ENDS\n", "no capacitor touches"),
    (".SUBCKT line A\nC1 N A lots\n.ENDS\n", "unreadable capacitance"),
    (".SUBCKT line A\nC1 N A\n.ENDS\n", "unreadable capacitor"),
])
def test_garbled_or_missing_extraction_fails(text, message):
    with pytest.raises(PexError, match=message):
        extracted_net(text, "N")


def test_garbled_stack_fails(tmp_path):
    path = tmp_path / "stack.itf"
    path.write_text("CONDUCTOR Metal1 {WMIN=0.16}\n")
    with pytest.raises(HandError, match="lacks its thickness"):
        read_stack(path)
    path.write_text("nothing here\n")
    with pytest.raises(HandError, match="no DIELECTRIC"):
        read_stack(path)
    with pytest.raises(HandError, match="cannot read"):
        read_stack(tmp_path / "missing.itf")


@pytest.mark.parametrize("ratio, status", [(1.49, 0), (1.51, 1), (0.68, 0), (0.66, 1)])
def test_ratio_just_inside_and_past_each_limit(tech, tmp_path, ratio, status):
    layout, _ = line_layout(tech)
    gds = tmp_path / "line.gds"
    layout.write(str(gds))
    hand = plate_and_fringe(10.0, 22.0, read_stack(tech.root / handcap.STACK_FILE)["Metal4"])
    netlist = tmp_path / "line.spice"
    netlist.write_text(f".SUBCKT line A\nC1 N 0 {ratio * hand:.6f}f\n.ENDS\n")
    arguments = ["--gds", str(gds), "--cell", "line", "--net", "N", "--extracted", str(netlist)]
    assert handcap.main(arguments) == status


def test_missing_gds_fails(tmp_path, capsys):
    netlist = tmp_path / "line.spice"
    netlist.write_text(EXTRACTED)
    arguments = ["--gds", str(tmp_path / "none.gds"), "--cell", "line", "--net", "N", "--extracted", str(netlist)]
    assert handcap.main(arguments) == 1
    assert "cannot read GDS" in capsys.readouterr().err
