# ==============================================================================
#  test_views.py   hand-over views of wake_drv agree on ports
# ==============================================================================

import re

import pytest

from conftest import ROOT

SYMBOL  = ROOT / "xschem" / "wake_drv.sym"
MODEL   = ROOT / "verilog" / "wake_drv.v"
LEF     = ROOT / "lef" / "wake_drv.lef"
NETLIST = ROOT / "build" / "netlist" / "wake_drv.spice"


# ------------------------------------------------------------------------------
#  Readers
# ------------------------------------------------------------------------------

def read(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path.read_text()


def symbol_pins(text):
    """Pin names in the order of the symbol's pin boxes, which sets the netlist order."""
    pins = re.findall(r"^B 5 [-\d. ]+\{name=(\w+) dir=\w+\}", text, re.MULTILINE)
    if not pins:
        raise ValueError("the symbol holds no pin")
    return pins


def symbol_defaults(text):
    match = re.search(r'^template="([^"]*)"', text, re.MULTILINE)
    if not match:
        raise ValueError("the symbol holds no template")
    return dict(pair.split("=", 1) for pair in match[1].split())


def model_ports(text):
    match = re.search(r"^module\s+wake_drv\s*\(([^)]*)\)", text, re.MULTILINE)
    if not match:
        raise ValueError("no module wake_drv header")
    return [port.strip() for port in match[1].split(",")]


def model_parameters(text):
    return {name: value for name, value in re.findall(r"^\s*parameter\s+(\w+)\s*=\s*(\d+)\s*;", text, re.MULTILINE)}


def lef_pins(text):
    return re.findall(r"^\s*PIN\s+(\w+)\s*$", text, re.MULTILINE)


def subckt_ports(text):
    match = re.search(r"^\.subckt\s+wake_drv\s+(.*)$", text, re.MULTILINE)
    if not match:
        raise ValueError("no .subckt wake_drv line")
    return match[1].split()


# ------------------------------------------------------------------------------
#  Views
# ------------------------------------------------------------------------------

def test_model_ports_follow_the_symbol():
    assert model_ports(read(MODEL)) == symbol_pins(read(SYMBOL))


def test_netlist_ports_follow_the_symbol():
    assert subckt_ports(read(NETLIST)) == symbol_pins(read(SYMBOL))


def test_lef_holds_every_pin_once():
    pins = lef_pins(read(LEF))
    assert sorted(pins) == sorted(symbol_pins(read(SYMBOL)))
    assert len(pins) == len(set(pins))


def test_symbol_defaults_are_the_model_delays():
    defaults = symbol_defaults(read(SYMBOL))
    parameters = model_parameters(read(MODEL))
    assert defaults["rise_ps"] == parameters["RISE_PS"]
    assert defaults["fall_ps"] == parameters["FALL_PS"]


# ------------------------------------------------------------------------------
#  Readers on bad input
# ------------------------------------------------------------------------------

def test_symbol_without_pins_fails():
    with pytest.raises(ValueError):
        symbol_pins("K {type=subcircuit}\n")


def test_model_without_header_fails():
    with pytest.raises(ValueError):
        model_ports("module other (A);\nendmodule\n")


def test_swapped_pins_are_seen():
    text = read(SYMBOL).replace("name=IN dir=in", "name=TMP dir=in").replace(
        "name=OUT dir=out", "name=IN dir=out").replace("name=TMP dir=in", "name=OUT dir=in")
    assert symbol_pins(text) != model_ports(read(MODEL))


# ------------------------------------------------------------------------------
#  Layout picture
# ------------------------------------------------------------------------------

def test_picture_names_its_generator():
    from PIL import Image
    picture = ROOT / "doc" / "wake_drv_layout.png"
    if not picture.is_file():
        pytest.fail(f"{picture} is missing")
    assert "layout/picture.py" in Image.open(picture).info.get("Comment", "")


def test_picture_of_a_missing_gds_fails(tmp_path):
    import subprocess
    import sys
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "picture.py"), str(tmp_path / "none.gds"),
                          str(tmp_path / "none.png")], capture_output=True, text=True)
    assert run.returncode != 0
    assert "no GDS" in run.stderr
    assert not (tmp_path / "none.png").exists()
