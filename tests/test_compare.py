# ==============================================================================
#  test_compare.py   shifter comparison, trip-point ratio and power-up runs
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "study"))

import compare  # noqa: E402
from benches import ls_ratio, ls_sizing  # noqa: E402
from benches.ls_ratio import RatioError  # noqa: E402
from compare import Point, StudyError  # noqa: E402
from conftest import CASES  # noqa: E402

COMPARE_CASES = CASES / "compare"
LIMITS = {"conversion": 1.0, "width": 300.0, "width_mc": 300.0, "delay": 3.0, "energy": 2.0,
          "idle": 20.0, "idle_hot": 400.0}


def result(label="B", width=100.0, width_seeds=150.0, **changes):
    values = dict(
        conversion=(1.0, Point("tt", 1.08, 0.7)), failed=0, points=90,
        width=width if isinstance(width, tuple) else (width, Point("ss", 1.32, 0.7)),
        width_ss_cold=(120.0, Point("ss_cold", 1.32, 0.7)),
        width_seeds=width_seeds if isinstance(width_seeds, tuple) else (width_seeds, Point("ss_cold", 1.32, 0.7, 3)),
        conversion_seeds=(1.0, Point("ss_cold", 1.08, 0.7, 1)),
        delay=(1.0, Point("ss_cold", 1.08, 0.7)), energy=(1.5, Point("tt", 1.32, 0.7)),
        idle=(7.0, Point("tt", 1.32, 1.2)), idle_hot=(316.0, Point("ff_hot", 1.32, 1.2)),
        ratios={("ss_cold", 0, False): 4.9, ("ss_cold", 1, False): 4.2, ("ss_cold", 0, True): 2.5},
        halved_converted={}, halved_seeds=(1.0, Point("ss_cold", 1.08, 0.7)), halved_width_seeds=None)
    values.update(changes)
    return compare.Result(compare.Candidate(label, label.lower(), "wake_lsb"), **values)


# ------------------------------------------------------------------------------
#  Points and values
# ------------------------------------------------------------------------------

def test_points_with_and_without_seed():
    assert compare.parse_where("ss_cold vdd=1.32 vddl=0.7") == Point("ss_cold", 1.32, 0.7)
    assert compare.parse_where("ss_cold vdd=1.32 vddl=0.7 sample 12") == Point("ss_cold", 1.32, 0.7, 12)


@pytest.mark.parametrize("text", ["ss_cold vdd=1.32", "nokit_cold vdd=1.32 vddl=0.7",
                                  "ss_cold vdd=x vddl=0.7", "ss_cold vdd=1.32 vddl=0.7 sample 0",
                                  "ss_cold vdd=1.32 vdd=1.08 vddl=0.7", ""])
def test_garbled_points_fail(text):
    with pytest.raises(StudyError, match="cannot read the point"):
        compare.parse_where(text)


def test_rows_that_disagree_fail():
    rows = [{"row": "width", "where": "ss_cold vdd=1.32 vddl=0.7", "value": 84.0},
            {"row": "width_mc", "where": "ss_cold vdd=1.32 vddl=0.7", "value": 85.0}]
    with pytest.raises(StudyError, match="given as 84 and 85"):
        compare.collect(rows)


def test_unknown_row_fails():
    with pytest.raises(StudyError, match="unknown row"):
        compare.collect([{"row": "gain", "where": "tt vdd=1.2 vddl=0.7", "value": 1.0}])


def test_seed_needs_only_its_mismatch_figures():
    seed, nominal = Point("ss_cold", 1.32, 0.7, 2), Point("ss_cold", 1.32, 0.7)
    compare.check_pulse({seed: {"converted": 1.0, "width_error_ps": 90.0}}, [seed])
    with pytest.raises(StudyError, match="gave no energy_pj"):
        compare.check_pulse({nominal: {"converted": 0.0}}, [nominal])
    with pytest.raises(StudyError, match="gave no width_error_ps"):
        compare.check_pulse({seed: {"converted": 1.0}}, [seed])


def test_halved_run_needs_conversion_only():
    point = Point("ss", 1.08, 0.7)
    compare.check_pulse({point: {"converted": 1.0, "energy_pj": 0.97}}, [point], conversion_only=True)
    with pytest.raises(StudyError, match="gave no converted"):
        compare.check_pulse({point: {"energy_pj": 0.97}}, [point], conversion_only=True)


def test_converted_must_be_zero_or_one():
    point = Point("tt", 1.08, 0.7)
    with pytest.raises(StudyError, match="not 0 or 1"):
        compare.check_pulse({point: {"converted": 0.5, "energy_pj": 1.0}}, [point])


# ------------------------------------------------------------------------------
#  Worst picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pairs", [[("a", 1.0), ("b", 2.0)], [("b", 2.0), ("a", 1.0)]])
def test_worst_and_least_in_both_orders(pairs):
    assert compare.worst(pairs) == (2.0, "b")
    assert compare.least(pairs) == (1.0, "a")


@pytest.mark.parametrize("first, second", [(90.0, 700.0), (700.0, 90.0)])
def test_worst_over_seeds_needs_every_seed(first, second):
    points = [Point("ss_cold", 1.32, 0.7, 1), Point("ss_cold", 1.32, 0.7, 2)]
    found = {points[0]: {"width_error_ps": first}, points[1]: {"width_error_ps": second}}
    assert compare.worst_of_all(found, points, "width_error_ps")[0] == 700.0
    del found[points[1]]["width_error_ps"]
    assert compare.worst_of_all(found, points, "width_error_ps") is None


def test_worst_of_nothing_fails():
    with pytest.raises(StudyError, match="no value"):
        compare.worst([])


@pytest.mark.parametrize("first, second", [(4.2, 3.9), (3.9, 4.2)])
def test_worst_ratio_is_the_least_over_seeds(first, second):
    ratios = {("ss_cold", 1, False): first, ("sf_cold", 2, False): second, ("ss_cold", 0, True): 0.5}
    value, where = result(ratios=ratios).ratio_worst
    assert value == 3.9 and where == (("ss_cold", 1) if first == 3.9 else ("sf_cold", 2))


@pytest.mark.parametrize("first, second", [(120.0, 80.0), (80.0, 120.0)])
def test_recommendation_takes_the_least_width(first, second):
    results = [result("B", width=first, width_seeds=first), result("B with delay", width=second, width_seeds=second)]
    chosen = compare.recommend(results, LIMITS)
    assert chosen.width[0] == 80.0


def test_no_recommendation_when_every_candidate_misses():
    assert compare.recommend([result(width=301.0)], LIMITS) is None


# ------------------------------------------------------------------------------
#  Checks just past each limit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("check, field, inside, outside", [
    ("width",        "width",         300.0, 300.1),
    ("width_mc",     "width_seeds",   300.0, 300.1),
    ("width_budget", "width_ss_cold", 230.0, 230.1),
    ("delay",        "delay",         3.0,   3.001),
    ("energy",       "energy",        2.0,   2.001),
    ("idle",         "idle",          20.0,  20.01),
    ("idle_hot",     "idle_hot",      400.0, 400.1),
    ("conversion",   "conversion",    1.0,   0.0),
])
def test_checks_just_past_each_limit(check, field, inside, outside):
    where = Point("ss_cold", 1.32, 0.7)
    assert compare.checks(result(**{field: (inside, where)}), LIMITS)[check]
    assert not compare.checks(result(**{field: (outside, where)}), LIMITS)[check]


def test_failed_seed_fails_conversion():
    assert not compare.checks(result(conversion_seeds=(0.0, Point("ss_cold", 1.32, 0.7, 5))), LIMITS)["conversion"]


@pytest.mark.parametrize("value, met", [(1.25, True), (1.249, False)])
def test_ratio_floor(value, met):
    ratios = {("ss_cold", 0, False): 5.0, ("ss_cold", 7, False): value}
    assert compare.checks(result(ratios=ratios), LIMITS)["ratio"] is met


def test_ratio_table_needs_every_seed():
    measured = [ls_ratio.Ratio("ss_cold", 1.32, 0.7, seed, halved, 2e-5, 1e-5)
                for seed in (None, 1) for halved in (False, True)]
    assert compare.ratio_table(measured, ("ss_cold",), 1)[("ss_cold", 1, True)] == pytest.approx(2.0)
    with pytest.raises(StudyError, match="no r at ss_cold, seed 2"):
        compare.ratio_table(measured, ("ss_cold",), 2)
    with pytest.raises(StudyError, match="twice"):
        compare.ratio_table(measured + measured[:1], ("ss_cold",), 1)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        compare.read_limits(tmp_path / "missing.toml")
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[spec]\nname = 'width'\n")
    with pytest.raises(StudyError):
        compare.read_limits(garbled)


# ------------------------------------------------------------------------------
#  Halved pull-down
# ------------------------------------------------------------------------------

def test_halved_netlist_touches_the_shifter_only(tmp_path):
    (tmp_path / "a.spice").write_text((COMPARE_CASES / "study_a.spice").read_text())
    assert compare.halved_netlist("a", "wake_ls", tmp_path) == "a_halved"
    text = (tmp_path / "a_halved.spice").read_text()
    assert "XMN2 OUT INB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 m=1" in text
    assert "XMN2 S2 S1 VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1" in text


def test_halved_netlist_without_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="make study-netlists"):
        compare.halved_netlist("b", "wake_lsb", tmp_path)


# ------------------------------------------------------------------------------
#  Trip-point ratio
# ------------------------------------------------------------------------------

def test_header_and_point_of_a_seeded_run():
    head = ls_ratio.header((COMPARE_CASES / "run_seed.sp").read_text())
    assert head[-1] == ".include cells.spice"
    assert ls_ratio.point(head) == ("ss_cold", 1.32, 0.7, 3)


@pytest.mark.parametrize("drop", [".option seed", ".temp", ".param vddl", ".lib"])
def test_header_without_a_setting_fails(drop):
    lines = (COMPARE_CASES / "run_seed.sp").read_text().splitlines()
    with pytest.raises(RatioError, match="sets no"):
        ls_ratio.header("\n".join(line for line in lines if not line.startswith(drop)))


def test_header_without_cells_fails():
    text = (COMPARE_CASES / "run_seed.sp").read_text().replace(".include cells.spice", "")
    with pytest.raises(RatioError, match="cells.spice"):
        ls_ratio.header(text)


def test_probe_of_candidate_a():
    text = ls_ratio.probe_cells((COMPARE_CASES / "cells_a.spice").read_text(), ls_ratio.PROBES["wake_ls"])
    assert "XMN2 MN2_PROBE INB VSS VSS" in text and "VR_MN2 OUT MN2_PROBE 0" in text
    assert "XMP2 MP2_PROBE DIO VDDH VDDH" in text and "VR_MP2 MP2_PROBE OUT 0" in text
    assert "VRFORCE_OUT OUT VSS {vdd/2}" in text and "VRFORCE_DIO DIO VSS {0}" in text
    assert "XMN2 S2 S1 VSS VSS" in text


def test_probe_of_candidate_b_halved():
    text = ls_ratio.probe_cells((COMPARE_CASES / "cells_b.spice").read_text(), ls_ratio.PROBES["wake_lsb"],
                                halved=True)
    assert "XMNS XS IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 m=1" in text
    assert "XMNR XR INB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 m=1" in text
    assert "VR_MPS2 MPS2_PROBE OUT 0" in text and "VR_MNLW OUT MNLW_PROBE 0" in text


def test_probe_without_its_device_fails():
    text = (COMPARE_CASES / "cells_b.spice").read_text().replace("XMNLW ", "XMNLX ")
    with pytest.raises(RatioError, match="lacks XMNLW"):
        ls_ratio.probe_cells(text, ls_ratio.PROBES["wake_lsb"])


def test_currents_and_ratio_of_candidate_b():
    probe = ls_ratio.PROBES["wake_lsb"]
    _, names = ls_ratio.deck(["* run"], probe, "x1")
    currents = ls_ratio.parse_currents((COMPARE_CASES / "ratio_b.out").read_text(), names)
    drive = [currents["v.xdut.x1.vr_mps2"]]
    oppose = [currents["v.xdut.x1.vr_mnlq"], currents["v.xdut.x1.vr_mnlw"]]
    assert ls_ratio.trip_ratio(drive, oppose) == pytest.approx(6.012724e-05 / (1.234097e-05 - 3.06294e-14))


@pytest.mark.parametrize("change, message", [
    (("= 6.012724e-05", "= 6.0127x4e-05"), "garbled current"),
    (("i(v.xdut.x1.vr_mnlw) = 1.234097e-05\n", ""), "no current"),
    (("ngspice-45 done", "Error: singular matrix"), "ngspice reports"),
    (("ngspice-45 done", "i(v.xdut.x1.vr_mps2) = 1e-05"), "printed twice"),
])
def test_garbled_currents_fail(change, message):
    _, names = ls_ratio.deck(["* run"], ls_ratio.PROBES["wake_lsb"], "x1")
    text = (COMPARE_CASES / "ratio_b.out").read_text().replace(*change)
    with pytest.raises(RatioError, match=message):
        ls_ratio.parse_currents(text, names)


@pytest.mark.parametrize("drive, oppose", [([0.0], [1e-5]), ([1e-5], [-1e-9])])
def test_ratio_of_a_non_positive_current_fails(drive, oppose):
    with pytest.raises(RatioError, match="not both positive"):
        ls_ratio.trip_ratio(drive, oppose)


# ------------------------------------------------------------------------------
#  Power-up runs of other cells
# ------------------------------------------------------------------------------

def test_other_cell_is_read_by_its_name(tmp_path):
    netlist = tmp_path / "wake_lsb.spice"
    netlist.write_text(".subckt wake_lsb IN OUT VDDL VDDH VSS\n.ends\n")
    assert ls_sizing.read_lines(netlist, "wake_lsb")
    with pytest.raises(ls_sizing.SizingError, match="does not hold"):
        ls_sizing.read_lines(netlist)


def test_ramp_deck_names_the_cell():
    deck = ls_sizing.ramp_deck("ss_cold", 1000, "wake_lsb.spice", "wake_lsb")
    assert "XDUT in out vddl vddh 0 wake_lsb" in deck and "PWL(0 0 1000n 1.32)" in deck


@pytest.mark.parametrize("fraction, problems", [(0.0999, 0), (0.1001, 1)])
def test_ramp_limit(fraction, problems):
    assert len(ls_sizing.judge_ramp({"ramp_fraction": fraction, "end_fraction": 0.0})) == problems
