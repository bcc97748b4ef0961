# ==============================================================================
#  test_tradeoff.py   final-stage sweep and baseline comparison script
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tradeoff"

sys.path.insert(0, str(ROOT / "benches" / "study"))

import tradeoff  # noqa: E402
from tradeoff import Point, StudyError, SweepPoint  # noqa: E402

LIMITS = {"conversion": 1.0, "delay": 3.0, "width": 300.0, "energy": 2.0, "idle": 20.0,
          "idle_hot": 400.0, "edge": 100.0}

EDGE = Point("ss_cold", 1.08, 0.7)
DOWN = Point("ss_cold", 1.32, 0.7)


def sweep_point(final_pmos=48.0, idle_hot=200.0, idle=4.0, energy=1.3):
    return SweepPoint("d", final_pmos / 2, final_pmos, (idle_hot, EDGE), (idle, EDGE), (energy, EDGE),
                      120.0, 1.0, (130.0, EDGE), (1.1, EDGE))


# ------------------------------------------------------------------------------
#  Points
# ------------------------------------------------------------------------------

def test_point_is_read():
    assert tradeoff.parse_where("ss_cold vdd=1.08 vddl=0.7") == EDGE


@pytest.mark.parametrize("text", ["", "ss_cold", "ss_cold vdd=1.08", "hot vdd=1.08 vddl=0.7",
                                  "ss_cold vdd=x vddl=0.7", "ss_cold vdd=1.08 vddl=0.7 sample 3",
                                  "ss_cold vdd=1.08 vdd=1.32 vddl=0.7", "ss_cold vdd 1.08 vddl=0.7"])
def test_garbled_point_fails(text):
    with pytest.raises(StudyError, match="cannot read the point"):
        tradeoff.parse_where(text)


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def read_case(name):
    return tradeoff.collect(tradeoff.read_values(CASES / name))


def test_figures_are_collected():
    found = read_case("pulse_values.csv")
    assert found[EDGE]["edge_ps"] == pytest.approx(123.355)
    assert found[DOWN] == {"converted": 0.0, "energy_pj": pytest.approx(0.0085)}
    tradeoff.check_pulse(found, [EDGE, DOWN])


def test_rows_that_disagree_fail():
    with pytest.raises(StudyError, match="converted at ss_cold vdd=1.08 vddl=0.7 is given as 1 and 0"):
        read_case("pulse_conflict.csv")


def test_unknown_row_fails():
    with pytest.raises(StudyError, match="unknown row 'ripple'"):
        tradeoff.collect([{"row": "ripple", "where": "tt vdd=1.2 vddl=0.7", "value": 1.0}])


def test_converted_run_without_edge_fails():
    found = read_case("pulse_values.csv")
    del found[EDGE]["edge_ps"]
    with pytest.raises(StudyError, match="gave no edge_ps"):
        tradeoff.check_pulse(found, [EDGE, DOWN])


@pytest.mark.parametrize("figure", ["converted", "energy_pj"])
def test_run_without_conversion_or_energy_fails(figure):
    found = read_case("pulse_values.csv")
    del found[DOWN][figure]
    with pytest.raises(StudyError, match=f"gave no {figure}"):
        tradeoff.check_pulse(found, [EDGE, DOWN])


def test_half_conversion_fails():
    found = read_case("pulse_values.csv")
    found[DOWN]["converted"] = 0.5
    with pytest.raises(StudyError, match="not 0 or 1"):
        tradeoff.check_pulse(found, [EDGE, DOWN])


def test_missing_point_fails():
    found = read_case("pulse_values.csv")
    with pytest.raises(StudyError, match="tt 1.32/0.7"):
        tradeoff.check_pulse(found, [EDGE, Point("tt", 1.32, 0.7)])
    with pytest.raises(StudyError, match="gave no current_na"):
        tradeoff.check_idle(found, [EDGE])


# ------------------------------------------------------------------------------
#  Worst case
# ------------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert tradeoff.worst([(EDGE, 1.0), (DOWN, 2.0)]) == (2.0, DOWN)
    assert tradeoff.worst([(DOWN, 2.0), (EDGE, 1.0)]) == (2.0, DOWN)
    assert tradeoff.worst([(EDGE, 1.0), (DOWN, 1.0)]) == (1.0, EDGE)


def test_worst_of_nothing_fails():
    with pytest.raises(StudyError, match="no value"):
        tradeoff.worst([])


def test_worst_text_without_values():
    found = read_case("pulse_values.csv")
    assert tradeoff.worst_text(found, [DOWN], "delay_ns", 3) == "none"
    assert tradeoff.worst_text(found, [EDGE, DOWN], "delay_ns", 3) == "1.045 at ss_cold 1.08/0.7"


@pytest.mark.parametrize("value, counted", [(300.0, 0), (300.01, 1), (None, 1)])
def test_width_miss_just_past_the_limit(value, counted):
    figures = {} if value is None else {"width_error_ps": value}
    assert tradeoff.misses({EDGE: figures}, [EDGE], "width_error_ps", 300.0) == counted


@pytest.mark.parametrize("value, counted", [(1.0, 0), (0.0, 1)])
def test_conversion_miss(value, counted):
    assert tradeoff.misses({EDGE: {"converted": value}}, [EDGE], "converted", 1.0, lower=True) == counted


# ------------------------------------------------------------------------------
#  Budgets
# ------------------------------------------------------------------------------

LOAD = tradeoff.LOAD_PF * tradeoff.ENERGY_VDD ** 2


@pytest.mark.parametrize("check, inside, outside", [
    ("idle_hot",       dict(idle_hot=400.0),         dict(idle_hot=400.01)),
    ("idle",           dict(idle=20.0),              dict(idle=20.01)),
    ("energy",         dict(energy=2.0),             dict(energy=2.001)),
    ("chain_idle_hot", dict(idle_hot=261.0),         dict(idle_hot=261.01)),
    ("chain_idle",     dict(idle=7.2),               dict(idle=7.21)),
    ("chain_energy",   dict(energy=LOAD + 0.513),    dict(energy=LOAD + 0.5131)),
])
def test_each_check_just_past_its_limit(check, inside, outside):
    assert tradeoff.judge(sweep_point(**inside), LIMITS)[check]
    assert not tradeoff.judge(sweep_point(**outside), LIMITS)[check]


def test_recommendation_is_the_widest_that_meets_every_check():
    narrow = sweep_point(final_pmos=40.0)
    wide = sweep_point(final_pmos=56.0)
    too_wide = sweep_point(final_pmos=64.0, idle_hot=290.0)
    assert tradeoff.recommend([narrow, wide, too_wide], LIMITS) is wide
    assert tradeoff.recommend([too_wide, wide, narrow], LIMITS) is wide
    assert tradeoff.recommend([too_wide], LIMITS) is None


IDLE   = {Point("ff_hot", 1.32, 0.7): {"current_na": 200.0}, Point("tt", 1.32, 0.7): {"current_na": 4.0}}
ENERGY = {Point("tt", 1.32, 0.7): {"energy_pj": 1.3}}


def test_sweep_point_is_taken_at_the_edge_point():
    found = read_case("pulse_values.csv")
    del found[DOWN]
    point = tradeoff.sweep_point("d48", (24.0, 48.0), IDLE, ENERGY, found)
    assert point.edge == pytest.approx(123.355) and point.idle_hot == (200.0, Point("ff_hot", 1.32, 0.7))


def test_sweep_point_that_does_not_convert_fails():
    with pytest.raises(StudyError, match="does not convert at ss_cold 1.32/0.7"):
        tradeoff.sweep_point("d48", (24.0, 48.0), IDLE, ENERGY, read_case("pulse_values.csv"))


def test_sweep_point_without_its_runs_fails():
    found = read_case("pulse_values.csv")
    del found[DOWN]
    with pytest.raises(StudyError, match="lack ff_hot or tt"):
        tradeoff.sweep_point("d48", (24.0, 48.0), {}, ENERGY, found)
    with pytest.raises(StudyError, match="no pulse run at ss_cold 1.08/0.7"):
        tradeoff.sweep_point("d48", (24.0, 48.0), IDLE, ENERGY, {DOWN: found.get(DOWN, {})})


# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

def test_final_stage_is_read():
    assert tradeoff.final_stage((CASES / "chain.spice").read_text()) == (24.0, 48.0)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".subckt wake_chain", ".subckt other_chain"), "holds no wake_chain"),
    (lambda text: text.replace("XMN4 Y", "XMN4 S4"), "no NMOS and PMOS on Y"),
    (lambda text: text.replace("w=48.0u", "w=wide"), "no width"),
])
def test_garbled_chain_fails(edit, message):
    with pytest.raises(StudyError, match=message):
        tradeoff.final_stage(edit((CASES / "chain.spice").read_text()))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        tradeoff.read_final_stage("d48", tmp_path)


def test_locked_limits_are_read():
    limits = tradeoff.read_limits(ROOT / "signoff" / "wake_drv.limits.toml")
    assert limits["idle_hot"] == 400.0 and limits["energy"] == 2.0 and limits["edge"] == 100.0


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "idle"\nmax = 20\n', "sets no limit for"),
    ("[[spec]\nname =", "limits.toml"),
])
def test_garbled_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(StudyError, match=message):
        tradeoff.read_limits(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        tradeoff.read_limits(tmp_path / "limits.toml")


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def fake_run(monkeypatch, code, csv=None):
    def run(command, **options):
        if csv is not None:
            out = Path(command[command.index("--out") + 1]) / "spec"
            out.mkdir(parents=True, exist_ok=True)
            (out / "values.csv").write_text(csv)
        return subprocess.CompletedProcess(command, code, "", "")
    monkeypatch.setattr(tradeoff.subprocess, "run", run)


def test_run_with_a_missed_row_is_read(monkeypatch, tmp_path):
    fake_run(monkeypatch, 1, (CASES / "pulse_values.csv").read_text())
    log = []
    found = tradeoff.simulate("d48", "pulse", [EDGE, DOWN], tmp_path, 4, log)
    assert found[DOWN]["converted"] == 0.0
    assert log and "--corner ss_cold --at vdd=1.08,1.32 --at vddl=0.7" in log[0]


def test_run_that_errs_fails(monkeypatch, tmp_path):
    fake_run(monkeypatch, 2, (CASES / "pulse_values.csv").read_text())
    with pytest.raises(StudyError, match="exited 2"):
        tradeoff.simulate("d48", "pulse", [EDGE, DOWN], tmp_path, 4, [])


def test_run_without_values_fails(monkeypatch, tmp_path):
    fake_run(monkeypatch, 1)
    with pytest.raises(StudyError, match="cannot read"):
        tradeoff.simulate("d48", "pulse", [EDGE, DOWN], tmp_path, 4, [])


def test_run_with_points_not_asked_for_fails(monkeypatch, tmp_path):
    fake_run(monkeypatch, 0, (CASES / "pulse_values.csv").read_text())
    with pytest.raises(StudyError, match="not asked for"):
        tradeoff.simulate("d48", "pulse", [EDGE], tmp_path, 4, [])
