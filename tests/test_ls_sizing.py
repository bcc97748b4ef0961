# ==============================================================================
#  test_ls_sizing.py   parsing and judging of the level-shifter runs
# ==============================================================================

import pytest

from benches import ls_sizing
from benches.ls_sizing import SizingError
from conftest import CASES

LS_CASES = CASES / "ls_sizing"
VDDH     = 1.32


def pulse(name):
    return ls_sizing.parse_measures(LS_CASES / name, ls_sizing.PULSE_MEASURES, ls_sizing.DELAY_MEASURES)


# ------------------------------------------------------------------------------
#  Conversion thresholds
# ------------------------------------------------------------------------------

def test_values_just_inside_convert():
    values = pulse("pulse_pass.out")
    assert values["out_during"] == pytest.approx(1.1881)
    assert ls_sizing.judge_pulse(values, VDDH) == []


@pytest.mark.parametrize("name", ["pulse_during_low.out", "pulse_before_high.out", "pulse_after_high.out"])
def test_values_just_outside_fail(name):
    problems = ls_sizing.judge_pulse(pulse(name), VDDH)
    assert len(problems) == 1 and "does not convert" in problems[0]


@pytest.mark.parametrize("before, during, after, expected", [
    (0.1319, 1.1881, 0.1319, True),
    (0.1321, 1.1881, 0.1319, False),
    (0.1319, 1.1879, 0.1319, False),
    (0.1319, 1.1881, 0.1321, False),
])
def test_converted_thresholds(before, during, after, expected):
    assert ls_sizing.converted(before, during, after, VDDH) is expected


# ------------------------------------------------------------------------------
#  Broken and failed outputs
# ------------------------------------------------------------------------------

def test_missing_output(tmp_path):
    with pytest.raises(SizingError, match="no ngspice output"):
        pulse(tmp_path / "ngspice.out")


def test_garbled_line():
    with pytest.raises(SizingError, match="garbled measurement 'out_during"):
        pulse("pulse_garbled.out")


def test_stuck_output_reads_as_no_conversion():
    values = pulse("pulse_stuck_high.out")
    assert "delay_fall" not in values
    assert "does not convert" in ls_sizing.judge_pulse(values, VDDH)[0]


def test_failed_required_measure():
    names = ls_sizing.PULSE_MEASURES + ls_sizing.DELAY_MEASURES
    with pytest.raises(SizingError, match="delay_fall missing .*delay_fall failed"):
        ls_sizing.parse_measures(LS_CASES / "pulse_stuck_high.out", names)


def test_converting_run_without_delay_fails():
    values = pulse("pulse_pass.out")
    del values["delay_rise"]
    assert "delay_rise failed" in ls_sizing.judge_pulse(values, VDDH)[0]


def test_ngspice_error(tmp_path):
    output = tmp_path / "ngspice.out"
    output.write_text((LS_CASES / "pulse_pass.out").read_text()
                      + "Error: unknown subckt: xloadn load out 0 0 sg13_lv_nmoz\n")
    with pytest.raises(SizingError, match="unknown subckt"):
        pulse(output)


# ------------------------------------------------------------------------------
#  Trip-point ratio and idle budgets
# ------------------------------------------------------------------------------

def test_trip_ratio():
    values = ls_sizing.parse_measures(LS_CASES / "ratio.out", ls_sizing.RATIO_MEASURES)
    assert ls_sizing.trip_ratio(values) == pytest.approx(42.44030 / 24.35197)


def test_trip_ratio_wrong_sign():
    with pytest.raises(SizingError, match="not both positive"):
        ls_sizing.trip_ratio({"pull_down": 4e-5, "pull_up": 2e-5})


def test_idle_case_within_budget():
    values = ls_sizing.parse_measures(LS_CASES / "idle.out", ls_sizing.IDLE_MEASURES)
    assert ls_sizing.judge_idle(values, "ff_hot", VDDH) == []


@pytest.mark.parametrize("low, high, over", [
    (24.9e-9, 25.1e-9, True),
    (25.1e-9, 24.9e-9, True),
    (24.9e-9, 24.8e-9, False),
])
def test_idle_budget_either_state(low, high, over):
    values = {"vddh_low": -low, "vddh_high": -high, "vddl_low": -1e-9, "vddl_high": -1e-9,
              "out_low": 0.0, "out_high": VDDH}
    problems = ls_sizing.judge_idle(values, "ff_hot", VDDH)
    assert bool(problems) is over


# ------------------------------------------------------------------------------
#  Netlist and rule R7
# ------------------------------------------------------------------------------

def test_netlist_roles():
    shifter = ls_sizing.read_netlist(LS_CASES / "wake_ls.spice")
    assert (shifter.pull_down.name, shifter.output.name, shifter.diode.name, shifter.in_device.name) == \
        ("MN2", "MP2", "MP1", "MN1")
    assert shifter.gain == pytest.approx(0.5)
    assert ls_sizing.judge_sizes(shifter) == []


@pytest.mark.parametrize("width, passes", [("1.0u", True), ("0.99u", False)])
def test_rule_r7_limit(tmp_path, width, passes):
    netlist = tmp_path / "wake_ls.spice"
    text = (LS_CASES / "wake_ls.spice").read_text()
    netlist.write_text(text.replace("OUT INB VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2",
                                    f"OUT INB VSS VSS sg13_lv_nmos w={width} l=0.13u ng=1"))
    assert (ls_sizing.judge_sizes(ls_sizing.read_netlist(netlist)) == []) is passes


@pytest.mark.parametrize("sizes, passes", [
    ("w=0.3u l=0.13u ng=2", True),
    ("w=0.29u l=0.13u ng=2", False),
    ("w=0.305u l=0.13u ng=1", False),
    ("w=1.0u l=0.12u ng=1", False),
])
def test_finger_and_length_rules(tmp_path, sizes, passes):
    netlist = tmp_path / "wake_ls.spice"
    text = (LS_CASES / "wake_ls.spice").read_text()
    netlist.write_text(text.replace("INB IN VDDL VDDL sg13_lv_pmos w=1.0u l=0.13u ng=1",
                                    f"INB IN VDDL VDDL sg13_lv_pmos {sizes}"))
    assert (ls_sizing.judge_sizes(ls_sizing.read_netlist(netlist)) == []) is passes


def test_netlist_wrong_ports(tmp_path):
    netlist = tmp_path / "wake_ls.spice"
    text = (LS_CASES / "wake_ls.spice").read_text()
    netlist.write_text(text.replace("IN OUT VDDL VDDH VSS", "OUT IN VDDL VDDH VSS"))
    with pytest.raises(SizingError, match="does not hold"):
        ls_sizing.read_netlist(netlist)


def test_halved_netlist_keeps_fingers():
    path = LS_CASES / "wake_ls.spice"
    halved = ls_sizing.halved_netlist(path.read_text(), ls_sizing.read_netlist(path))
    assert "XMN2 OUT INB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 m=1" in halved
    assert "XMN1 DIO IN VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1" in halved


# ------------------------------------------------------------------------------
#  VDDL off with IN driven or open
# ------------------------------------------------------------------------------

def input_values(name):
    return ls_sizing.parse_measures(LS_CASES / name, ls_sizing.INPUT_MEASURES)


def test_input_run_with_out_low_passes():
    values = input_values("input_low.out")
    assert values["input_fraction"] == pytest.approx(9.09248e-08)
    assert ls_sizing.judge_input(values) == []


@pytest.mark.parametrize("fraction, failing", [(0.0999, False), (0.1001, True)])
def test_input_limit(fraction, failing):
    assert bool(ls_sizing.judge_input({"input_fraction": fraction})) is failing


def test_input_run_just_past_the_limit_fails():
    problems = ls_sizing.judge_input(input_values("input_high.out"))
    assert len(problems) == 1 and "0.100 VDDH" in problems[0]


def test_garbled_input_fraction_fails():
    with pytest.raises(SizingError, match="garbled measurement 'input_fraction"):
        input_values("input_garbled.out")


def test_missing_input_fraction_fails():
    with pytest.raises(SizingError, match="input_fraction missing"):
        ls_sizing.parse_measures(LS_CASES / "idle.out", ls_sizing.INPUT_MEASURES)


@pytest.mark.parametrize("state, source", [("0.5", "VIN in 0 0.5"), ("open", "RIN in 0 1G")])
def test_input_deck_drives_or_opens_in(state, source):
    deck = ls_sizing.input_deck("ff_hot", 1.08, state, "high", "cell.spice", "wake_lsb", latched=True)
    assert source in deck and "VDDL vddl 0 0" in deck and "VDDH vddh 0 1.08" in deck
    assert ".nodeset v(out)=1.08" in deck and ".nodeset v(xdut.qb)=0" in deck
    assert "VIN" not in deck if state == "open" else "RIN" not in deck


def test_input_deck_presets_qb_only_in_a_latch():
    low = ls_sizing.input_deck("tt", 1.32, "0", "low", "cell.spice", "wake_lsb", latched=True)
    assert ".nodeset v(out)=0" in low and ".nodeset v(xdut.qb)=1.32" in low
    assert "v(xdut.qb)" not in ls_sizing.input_deck("tt", 1.32, "0", "low", "cell.spice", "wake_ls")


def test_power_plan_holds_every_input_state():
    lines = (LS_CASES / "wake_ls.spice").read_text().splitlines()
    runs = ls_sizing.plan(None, LS_CASES / "wake_ls.spice", "power", "wake_ls", lines)
    inputs = [run for run in runs if run.kind == "input"]
    assert len(inputs) == 3 * 2 * 5 * 2
    assert {run.start.split("_")[1] for run in inputs} == {"0", "0.3", "0.5", "0.7", "open"}
    assert not ls_sizing.latched(lines)
    assert ls_sizing.latched((CASES / "compare" / "cells_b.spice").read_text().splitlines())
