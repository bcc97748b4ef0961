# ==============================================================================
#  test_crossings.py   crossing runs, limits and wiring scale
# ==============================================================================

import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import crossings  # noqa: E402
from conftest import CASES, ROOT  # noqa: E402
from crossings import Crossing, StudyError  # noqa: E402

CROSSING_CASES = CASES / "crossings"
LIMITS         = ROOT / "signoff" / "wake_drv.limits.toml"

INSIDE = {"converted": 1.0, "delay_ns": 1.2, "width_error_ps": 150.0, "energy_pj": 1.5}


@pytest.fixture(scope="module")
def bounds():
    return crossings.read_bounds(LIMITS)


def faults(bounds, corner="tt", vdd=1.08, vddl=0.7, **changes):
    figures = {**INSIDE, **changes}
    return crossings.judge({name: value for name, value in figures.items() if value is not None},
                           corner, vdd, vddl, bounds)


# ------------------------------------------------------------------------------
#  Limits
# ------------------------------------------------------------------------------

def test_limits_are_read(bounds):
    found = {bound.row: bound for bound in bounds}
    assert found["conversion"].least == 1 and found["conversion"].most is None
    assert (found["delay"].most, found["width"].most, found["energy"].most) == (3, 300, 2)
    assert found["delay"].vddls == (0.7,) and found["energy"].corners == ("tt",)


def test_missing_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace('name   = "delay"', 'name   = "delay_old"'))
    with pytest.raises(StudyError, match="no row delay"):
        crossings.read_bounds(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        crossings.read_bounds(tmp_path / "missing.toml")


# ------------------------------------------------------------------------------
#  Judging
# ------------------------------------------------------------------------------

def test_figures_inside_pass(bounds):
    assert faults(bounds) == []


@pytest.mark.parametrize("figure, inside, past", [
    ("converted",      1.0,    0.0),
    ("delay_ns",       2.999,  3.001),
    ("width_error_ps", 299.99, 300.01),
    ("energy_pj",      1.999,  2.001),
])
def test_limit_edges(bounds, figure, inside, past):
    assert faults(bounds, **{figure: inside}) == []
    assert len(faults(bounds, **{figure: past})) == 1


def test_limits_bind_where_their_rows_apply(bounds):
    assert faults(bounds, corner="ss_cold", energy_pj=2.5) == []
    assert faults(bounds, vddl=1.2, delay_ns=3.5) == []
    assert faults(bounds, corner="tt", vddl=1.2, energy_pj=2.5) == ["energy 2.5"]


@pytest.mark.parametrize("figure", ["converted", "delay_ns", "width_error_ps", "energy_pj"])
def test_missing_figure_fails(bounds, figure):
    assert faults(bounds, **{figure: None}) == [f"no {figure}"]


# ------------------------------------------------------------------------------
#  Values read back
# ------------------------------------------------------------------------------

TT = Crossing("reference", "tt", "tt", (1.08, 1.32), 0.7)


def test_values_are_read(bounds):
    found = crossings.point_figures(crossings.read_values(CROSSING_CASES / "values_met.csv"), TT)
    assert found[1.08]["delay_ns"] == pytest.approx(1.0213) and found[1.32]["edge_ps"] == pytest.approx(121.8)
    assert crossings.judge(found[1.32], "tt", 1.32, 0.7, bounds) == []


def test_missing_value_fails(bounds):
    found = crossings.point_figures(crossings.read_values(CROSSING_CASES / "values_no_delay.csv"), TT)
    assert crossings.judge(found[1.08], "tt", 1.08, 0.7, bounds) == ["no delay_ns"]


def test_garbled_value_fails():
    with pytest.raises(StudyError, match="n/a"):
        crossings.read_values(CROSSING_CASES / "values_garbled.csv")


def test_odd_conversion_fails():
    rows = crossings.read_values(CROSSING_CASES / "values_met.csv")
    for row in rows:
        if row["row"].startswith("conversion") and row["where"].startswith("tt vdd=1.08"):
            row["value"] = 0.5
    with pytest.raises(StudyError, match="not 0 or 1"):
        crossings.point_figures(rows, TT)


def test_point_not_asked_for_fails():
    with pytest.raises(StudyError, match="gives the points"):
        crossings.point_figures(crossings.read_values(CROSSING_CASES / "values_met.csv"),
                                Crossing("reference", "tt", "tt", (1.08,), 0.7))


def test_passive_corner_is_read():
    crossing = Crossing("passives wcs", "ss_cold_rwcs", "ss_cold", (1.08,), 0.7)
    found = crossings.point_figures(crossings.read_values(CROSSING_CASES / "values_passive.csv"), crossing)
    assert found[1.08]["width_error_ps"] == pytest.approx(171.9)


def test_report_lists_misses_and_failed_runs(bounds):
    slow = Crossing("slow cold", "ss_cold", "ss_cold", (1.32,), 0.7)
    results = [(TT, {1.08: dict(INSIDE), 1.32: {**INSIDE, "width_error_ps": 300.01}}, None),
               (slow, None, "signoff sim exited 2")]
    rows, found = crossings.report(results, bounds)
    assert [row[-1] for row in rows] == ["met", "width 300.01", "not run"]
    assert len(found) == 2 and "signoff sim exited 2" in found[1]


# ------------------------------------------------------------------------------
#  Wiring scale
# ------------------------------------------------------------------------------

def test_scale_touches_only_wiring():
    text = (CROSSING_CASES / "three_line.spice").read_text()
    lines = crossings.scale_wiring(text, 1.2).splitlines()
    assert lines[0] == text.splitlines()[0]
    assert lines[1].split()[:3] == ["R1", "OUT", "OUT.P0.nSD"] and float(lines[1].split()[3]) == pytest.approx(300.6)
    assert lines[2].split()[3] == "3f"


def test_scale_down():
    lines = crossings.scale_wiring((CROSSING_CASES / "three_line.spice").read_text(), 0.8).splitlines()
    assert float(lines[1].split()[3]) == pytest.approx(200.4) and lines[2].split()[3] == "2f"


@pytest.mark.parametrize("line", ["C1 OUT VSS 2.5.1f", "C1 OUT VSS", "R1 OUT VSS 100 tc1=0.1", "R1 OUT VSS {rw}",
                                  "C1 OUT VSS -1f"])
def test_garbled_wiring_line_fails(line):
    with pytest.raises(StudyError, match="cannot read the value"):
        crossings.scale_wiring(f"X1 OUT IN VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07\n{line}\n", 1.2)


def test_garbled_case_fails():
    with pytest.raises(StudyError, match=":3: cannot read"):
        crossings.scale_wiring((CROSSING_CASES / "garbled_value.spice").read_text(), 0.8)


def test_continued_wiring_line_fails():
    with pytest.raises(StudyError, match="continuation"):
        crossings.scale_wiring("R1 OUT VSS 100\n+ tc1=0.1\n", 1.2)


# ------------------------------------------------------------------------------
#  Configuration
# ------------------------------------------------------------------------------

def test_every_crossing_corner_is_configured():
    names = {corner["name"] for path in (LIMITS, ROOT / "signoff" / "crossings.toml")
             for corner in tomllib.loads(path.read_text()).get("corner", [])}
    assert {crossing.corner for crossing in crossings.crossings()} <= names
