# ==============================================================================
#  test_vddl_loss.py   judging of the VDDL-loss and VDDL-ramp runs
# ==============================================================================

import re

import pytest

from benches import vddl_loss
from benches.ls_sizing import SizingError, parse_measures
from conftest import CASES

LOSS_CASES = CASES / "vddl_loss"
VDDH       = 1.32

BLOCK = """\
.subckt wake_drv IN OUT VDDL VDDH VSS
x1 IN LS VDDL VDDH VSS wake_lsb
x2 LS OUT VDDH VSS wake_chain
.ends
.subckt wake_lsb IN OUT VDDL VDDH VSS
XMPQV QB LOSTB VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends
.subckt wake_chain A Y VDDH VSS
.ends
"""


def loss(path):
    return parse_measures(path, vddl_loss.LOSS_MEASURES, vddl_loss.LOSS_OPTIONAL)


def released(**changes):
    values = {"out_set": VDDH, "reset": 0.65e-3, "release": 0.6e-3, "out_end": 0.0}
    values.update(changes)
    return values


def run(seed, **values):
    return vddl_loss.Run("loss", "ss_cold", VDDH, "", (), seed=seed, values=values)


# ------------------------------------------------------------------------------
#  VDDL-loss runs
# ------------------------------------------------------------------------------

def test_released_case_passes():
    values = loss(LOSS_CASES / "loss_released.out")
    assert values["release"] == pytest.approx(5.932757e-4)
    assert values["reset"] == pytest.approx(6.437863e-4)
    assert vddl_loss.judge_loss(values, VDDH) == []


@pytest.mark.parametrize("release, passes", [(2.499e-3, True), (2.501e-3, False)])
def test_release_limit(release, passes):
    problems = vddl_loss.judge_loss(released(release=release), VDDH)
    assert (problems == []) is passes
    if not passes:
        assert "over 2.5 ms" in problems[0]


@pytest.mark.parametrize("out_set, passes", [(1.1881, True), (1.1879, False)])
def test_pulse_must_set_out(out_set, passes):
    assert (vddl_loss.judge_loss(released(out_set=out_set), VDDH) == []) is passes


@pytest.mark.parametrize("out_end, passes", [(0.1319, True), (0.1321, False)])
def test_out_must_end_low(out_end, passes):
    assert (vddl_loss.judge_loss(released(out_end=out_end), VDDH) == []) is passes


def test_stuck_case_fails():
    values = loss(LOSS_CASES / "loss_stuck.out")
    assert "release" not in values
    problems = vddl_loss.judge_loss(values, VDDH)
    assert problems == ["OUT still 1.320 V after 5 ms"]


def test_low_end_without_crossing_fails():
    values = released()
    del values["release"]
    assert vddl_loss.judge_loss(values, VDDH) == ["OUT never crossed 0.1 VDDH falling"]


# ------------------------------------------------------------------------------
#  Broken outputs
# ------------------------------------------------------------------------------

def test_missing_output(tmp_path):
    with pytest.raises(SizingError, match="no ngspice output"):
        loss(tmp_path / "ngspice.out")


def test_garbled_release():
    with pytest.raises(SizingError, match="garbled measurement 'release"):
        loss(LOSS_CASES / "loss_garbled.out")


def test_reset_is_required(tmp_path):
    output = tmp_path / "ngspice.out"
    text = (LOSS_CASES / "loss_released.out").read_text()
    output.write_text(re.sub(r"^reset .*\n", "", text, flags=re.MULTILINE))
    with pytest.raises(SizingError, match="reset missing"):
        loss(output)


def test_stopped_run_fails(tmp_path):
    output = tmp_path / "ngspice.out"
    output.write_text((LOSS_CASES / "loss_released.out").read_text()
                      + 'doAnalyses: TRAN:  Timestep too small; time = 3.6e-05, timestep = 1.25e-18: '
                        'trouble with node "out"\n')
    with pytest.raises(SizingError, match="Timestep too small"):
        loss(output)


# ------------------------------------------------------------------------------
#  Worst run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_release_either_order(order):
    runs = [run(1, release=0.6e-3), run(2, release=1.7e-3)]
    assert vddl_loss.worst([runs[index] for index in order], "release").seed == 2


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_run_never_released_is_worst(order):
    runs = [run(1, release=2.4e-3), run(2)]
    assert vddl_loss.worst([runs[index] for index in order], "release").seed == 2


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_reset_either_order(order):
    runs = [run(1, reset=1.92e-3, release=0.1e-3), run(2, reset=0.5e-3, release=1.6e-3)]
    picked = [runs[index] for index in order]
    assert vddl_loss.worst(picked, "reset").seed == 1
    assert vddl_loss.worst(picked, "release").seed == 2


def test_worst_of_no_runs_fails():
    with pytest.raises(SizingError, match="no runs"):
        vddl_loss.worst([], "release")


# ------------------------------------------------------------------------------
#  VDDL after VDDH and the reset threshold
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("power, before, during, after, passes", [
    (0.1319, 0.1319, 1.1881, 0.1319, True),
    (0.1321, 0.1319, 1.1881, 0.1319, False),
    (0.1319, 0.1321, 1.1881, 0.1319, False),
    (0.1319, 0.1319, 1.1879, 0.1319, False),
    (0.1319, 0.1319, 1.1881, 0.1321, False),
])
def test_ramp_thresholds(power, before, during, after, passes):
    values = {"out_power": power, "out_before": before, "out_during": during, "out_after": after}
    assert (vddl_loss.judge_ramp(values, VDDH) == []) is passes


@pytest.mark.parametrize("trip, passes", [(0.499, True), (0.501, False)])
def test_trip_limit(trip, passes):
    assert (vddl_loss.judge_trip({"trip": trip}) == []) is passes


# ------------------------------------------------------------------------------
#  Netlist and decks
# ------------------------------------------------------------------------------

def test_shifter_instance(tmp_path):
    netlist = tmp_path / "b48.spice"
    netlist.write_text(BLOCK)
    assert vddl_loss.shifter_instance(netlist) == "x1"


def test_missing_netlist(tmp_path):
    with pytest.raises(SizingError, match="no netlist"):
        vddl_loss.shifter_instance(tmp_path / "b48.spice")


@pytest.mark.parametrize("old, new, message", [
    ("wake_drv IN OUT VDDL VDDH VSS", "wake_drv OUT IN VDDL VDDH VSS", "does not hold"),
    ("x2 LS OUT VDDH VSS wake_chain", "x2 IN LS2 VDDL VDDH VSS wake_lsb", "found 2"),
    ("x1 IN LS VDDL VDDH VSS wake_lsb", "x1 IN LS VDDL VDDH VSS wake_lsx", "found 0"),
    ("XMPQV QB LOSTB VDDH", "XMPQV QB VSS VDDH", "lacks the VDDL-loss reset"),
])
def test_netlist_faults(tmp_path, old, new, message):
    netlist = tmp_path / "b48.spice"
    netlist.write_text(BLOCK.replace(old, new))
    with pytest.raises(SizingError, match=message):
        vddl_loss.shifter_instance(netlist)


def test_seeded_deck_draws_mismatch():
    seeded = vddl_loss.loss_deck("ss_cold", VDDH, 7, "x1", "b48.spice")
    nominal = vddl_loss.loss_deck("ss_cold", VDDH, 0, "x1", "b48.spice")
    assert ".option seed=7" in seeded and "mos_ss_mismatch" in seeded
    assert "seed" not in nominal and "mos_ss_mismatch" not in nominal
    assert "targ v(xdut.x1.lostb) val=0.66 fall=1" in seeded
    assert "targ v(out) val=0.132 fall=last" in seeded


def test_ramp_deck_pulse_times_increase():
    deck = vddl_loss.ramp_deck("tt", VDDH, 0.7, 10, "b48.spice")
    source = next(line for line in deck.splitlines() if line.startswith("VSET"))
    times = [float(word[:-1]) for word in re.search(r"PWL\((.*)\)", source)[1].split()[2::2]]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert times[0] == pytest.approx(vddl_loss.VDDL_START_MS * 1e6 + 10 + vddl_loss.PULSE_GAP_NS)
