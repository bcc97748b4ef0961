# ==============================================================================
#  test_lef.py   LEF abstract writer and python -m witrail lef
# ==============================================================================

import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from witrail import lef
from witrail.routing import label, rect

TIMEOUT = 60
SYMBOL  = CASES / "lef" / "two_ports.sym"
PORTS   = [lef.Port("A", "INPUT", "SIGNAL"), lef.Port("B", "OUTPUT", "SIGNAL")]


# ------------------------------------------------------------------------------
#  Test cell
# ------------------------------------------------------------------------------

def draw(tech, labels=True):
    """Port A on Metal1, port B on an L of Metal2, one loose Metal1 bar."""
    layout = db.Layout()
    layout.dbu = tech.dbu
    cell = layout.create_cell("two_ports")
    rect(cell, tech, "Activ", db.Box(-500, -300, 3200, 2500))
    rect(cell, tech, "Metal1", db.Box(0, 1000, 1000, 1400))
    rect(cell, tech, "Metal2", db.Box(2000, 1600, 3000, 2000))
    if labels:
        label(cell, tech, 1, "A", db.Box(0, 0, 1000, 400))
        label(cell, tech, 2, "B", db.Box(2000, 0, 2400, 2000))
    else:
        rect(cell, tech, "Metal1", db.Box(0, 0, 1000, 400))
        rect(cell, tech, "Metal2", db.Box(2000, 0, 2400, 2000))
    return layout, cell


def add_text(layout, cell, tech, metal, text, x, y):
    cell.shapes(layout.layer(*tech.layer(metal, "text"))).insert(db.Text(text, db.Trans(x, y)))


def save(layout, path):
    layout.write(str(path))
    return path


def witrail(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "witrail", "lef", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=TIMEOUT)


# ------------------------------------------------------------------------------
#  Good abstracts
# ------------------------------------------------------------------------------

def test_expected_text(tech):
    layout, cell = draw(tech)
    text = lef.abstract(tech, layout, cell, PORTS)
    assert text == (CASES / "lef" / "two_ports.lef").read_text()


def test_size_and_origin(tech):
    # Activ spans -0.5 to 3.2 um in x and -0.3 to 2.5 um in y
    layout, cell = draw(tech)
    lines = lef.abstract(tech, layout, cell, PORTS).splitlines()
    assert "  SIZE 3.700 BY 2.800 ;" in lines
    assert "  ORIGIN 0.500 0.300 ;" in lines


def test_command_twice_same_bytes(tech, tmp_path):
    gds = save(draw(tech)[0], tmp_path / "two_ports.gds")
    outputs = [tmp_path / "first.lef", tmp_path / "second.lef"]
    for output in outputs:
        run = witrail(str(gds), "--cell", "two_ports", "--symbol", str(SYMBOL), "-o", str(output))
        assert run.returncode == 0, run.stderr
    first, second = (output.read_bytes() for output in outputs)
    assert first == second
    assert first.startswith(b"# Generated file, do not edit.")


def test_label_on_metal_edge(tech):
    layout, cell = draw(tech)
    add_text(layout, cell, tech, "Metal1", "A", 1000, 1200)
    text = lef.abstract(tech, layout, cell, PORTS)
    pin = text[text.index("PIN A"):text.index("END A")]
    assert "RECT 0.000 1.000 1.000 1.400 ;" in pin
    assert "OBS" not in text


def test_supply_uses():
    ports = lef.read_ports(SYMBOL, power=["A"], ground=["B"])
    assert ports == [lef.Port("A", "INPUT", "POWER"), lef.Port("B", "OUTPUT", "GROUND")]


@pytest.mark.parametrize("units, text", [(0, "0.000"), (1005, "1.005"), (-390, "-0.390"), (-1000, "-1.000")])
def test_number(units, text):
    assert lef.number(units) == text


# ------------------------------------------------------------------------------
#  Refused layouts
# ------------------------------------------------------------------------------

def test_no_labels(tech):
    layout, cell = draw(tech, labels=False)
    with pytest.raises(lef.LefError, match="no labels"):
        lef.abstract(tech, layout, cell, PORTS)


def test_port_without_label(tech):
    layout, cell = draw(tech)
    with pytest.raises(lef.LefError, match="port C has no label"):
        lef.abstract(tech, layout, cell, PORTS + [lef.Port("C", "INPUT", "SIGNAL")])


def test_label_without_metal(tech):
    layout, cell = draw(tech)
    add_text(layout, cell, tech, "Metal3", "A", 500, 200)
    with pytest.raises(lef.LefError, match="no Metal3 under it"):
        lef.abstract(tech, layout, cell, PORTS)


def test_label_just_off_metal(tech):
    layout, cell = draw(tech)
    add_text(layout, cell, tech, "Metal1", "A", 1001, 1200)
    with pytest.raises(lef.LefError, match="no Metal1 under it"):
        lef.abstract(tech, layout, cell, PORTS)


def test_two_ports_on_one_shape(tech):
    layout, cell = draw(tech)
    add_text(layout, cell, tech, "Metal1", "B", 500, 200)
    with pytest.raises(lef.LefError, match="labels A and B are on one Metal1 shape"):
        lef.abstract(tech, layout, cell, PORTS)


# ------------------------------------------------------------------------------
#  Refused inputs
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(lef.LefError, match="no such file"):
        lef.read_cell(tmp_path / "none.gds", "two_ports")


def test_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03not a stream")
    with pytest.raises(lef.LefError, match="cannot read GDS"):
        lef.read_cell(garbled, "two_ports")


def test_wrong_cell(tech, tmp_path):
    gds = save(draw(tech)[0], tmp_path / "two_ports.gds")
    with pytest.raises(lef.LefError, match="no cell three_ports"):
        lef.read_cell(gds, "three_ports")


@pytest.mark.parametrize("body, message", [
    ("B 5 0 0 1 1 {name=A dir=sideways}\n", "dir 'sideways'"),
    ("B 5 0 0 1 1 {name=A dir=in}\nB 5 2 0 3 1 {name=A dir=out}\n", "appears twice"),
    ("L 4 0 0 1 1 {}\n", "no pins"),
])
def test_bad_symbol(tmp_path, body, message):
    symbol = tmp_path / "bad.sym"
    symbol.write_text(body)
    with pytest.raises(lef.LefError, match=message):
        lef.read_ports(symbol)


@pytest.mark.parametrize("power, ground, message", [
    (["A"], ["A"], "both power and ground"),
    (["VDD"], [], "no pin VDD"),
])
def test_bad_supplies(power, ground, message):
    with pytest.raises(lef.LefError, match=message):
        lef.read_ports(SYMBOL, power, ground)


def test_missing_symbol(tmp_path):
    with pytest.raises(lef.LefError, match="cannot read symbol"):
        lef.read_ports(tmp_path / "none.sym")


@pytest.mark.parametrize("case", ["missing", "garbled", "cell", "unlabelled"])
def test_command_fails(tech, tmp_path, case):
    gds = tmp_path / "two_ports.gds"
    cell = "two_ports"
    if case == "garbled":
        gds.write_bytes(b"garbled")
    elif case == "cell":
        save(draw(tech)[0], gds)
        cell = "three_ports"
    elif case == "unlabelled":
        save(draw(tech, labels=False)[0], gds)
    output = tmp_path / "two_ports.lef"
    run = witrail(str(gds), "--cell", cell, "--symbol", str(SYMBOL), "-o", str(output))
    assert run.returncode != 0
    assert "witrail lef: error:" in run.stderr
    assert not output.exists()
