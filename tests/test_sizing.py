# ==============================================================================
#  test_sizing.py   slow-input inverter model, fit and stage picker
# ==============================================================================

import dataclasses
import subprocess

import pytest

from benches.sizing import chain_sizing
from conftest import CASES
from witrail import sizing
from witrail.sizing import SizingError

SIZING_CASES = CASES / "sizing"
POINTS       = SIZING_CASES / "unit_points.txt"

# Measurement block of build/sizing/unit_tt_r100_cap10/ngspice.out
UNIT_OUTPUT = """\
  Measurements for Transient Analysis

delay_fall          =  7.038259e-11 targ=  2.203826e-10 trig=  1.500000e-10
delay_rise          =  6.537153e-11 targ=  2.315372e-09 trig=  2.250000e-09
fall_10             =   2.63117e-10
fall_20             =   2.48497e-10
fall_80             =   1.96785e-10
fall_90             =   1.86651e-10
rise_10             =   2.28207e-09
rise_20             =   2.29257e-09
rise_80             =   2.34448e-09
rise_90             =   2.36197e-09

ngspice-45 done
"""


def write_output(tmp_path, text):
    path = tmp_path / "ngspice.out"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
#  Model equations at a hand-calculated point
# ------------------------------------------------------------------------------

# vT = 0.3, CGD/CL = 0.1, tHLS = 50 ps, tau_in = 500 ps:
#   tHL      = 0.3 * 500 / 2 + 1.2 * 50        = 135 ps
#   elapsed  = 0.5 - 0.3 + 135 / 500          = 0.47, below 1 - vT = 0.7
#   tau_out  = 2 * 50 * 0.7 / 0.47            = 148.936 ps
#   k        = 1.2 / (2 * 0.7)                = 0.857143
#   tf       = 4 * 50 * (1 - k)               = 28.5714 ps
#   limit    = 4 * k * 50                     = 171.429 ps

def test_delay_at_hand_point():
    assert sizing.delay(0.3, 500.0, 50.0, 0.1) == pytest.approx(135.0, rel=1e-9)


def test_output_ramp_at_hand_point():
    assert sizing.output_ramp(0.3, 500.0, 50.0, 135.0) == pytest.approx(148.936, rel=1e-5)


def test_slope_factor_and_fixed_ramp_at_hand_point():
    assert sizing.slope_factor(0.3, 0.1) == pytest.approx(0.857143, rel=1e-5)
    assert sizing.final_ramp(0.3, 50.0, 0.1) == pytest.approx(28.5714, rel=1e-5)
    assert sizing.slow_limit(0.3, 50.0, 0.1) == pytest.approx(171.429, rel=1e-5)


def test_eliminated_form_holds():
    factor, fixed = sizing.slope_factor(0.3, 0.1), sizing.final_ramp(0.3, 50.0, 0.1)
    for tau_in in (200.0, 500.0, 2000.0):
        ramp = sizing.output_ramp(0.3, tau_in, 50.0, sizing.delay(0.3, tau_in, 50.0, 0.1))
        assert 1 / ramp - 1 / fixed == pytest.approx(factor * (1 / tau_in - 1 / fixed), rel=1e-9)


def test_stages_compound_the_factor():
    factor, fixed = sizing.slope_factor(0.3, 0.1), sizing.final_ramp(0.3, 50.0, 0.1)
    ramp = 2000.0
    for _ in range(3):
        ramp = 1 / (factor * (1 / ramp - 1 / fixed) + 1 / fixed)
    assert sizing.ramp_after(3, 2000.0, factor, fixed) == pytest.approx(ramp, rel=1e-12)


# At 150 ps the input ends first (elapsed 0.75), so the ramp is 2 tHLS; at
# 200 ps elapsed is 0.65 and the ramp 100 * 0.7 / 0.65 = 107.692 ps.
@pytest.mark.parametrize("tau_in, expected", [(150.0, 100.0), (171.42, 100.0), (171.44, 100.00333),
                                              (200.0, 107.692)])
def test_ramp_either_side_of_slow_limit(tau_in, expected):
    delay_ps = sizing.delay(0.3, tau_in, 50.0, 0.1)
    assert sizing.output_ramp(0.3, tau_in, 50.0, delay_ps) == pytest.approx(expected, rel=1e-5)


def test_step_input_ramp():
    assert sizing.output_ramp(0.3, 0.0, 50.0, 60.0) == 100.0


# ------------------------------------------------------------------------------
#  Fit on the stored points
# ------------------------------------------------------------------------------

EXPECTED = {
    ("ff_hot", "fall"):  (0.27942, 2.9277, 2.7092, 0.031638, 2.6131, 1.1723),
    ("ff_hot", "rise"):  (0.20181, 2.5937, 3.0850, 0.014533, 2.6718, 1.1880),
    ("ss_cold", "fall"): (0.56765, 5.7578, 1.7924, 0.28134, 2.0532, 1.1203),
    ("ss_cold", "rise"): (0.53666, 5.1871, 2.0170, 0.084216, 2.1634, 1.1996),
    ("tt", "fall"):      (0.40803, 3.7068, 2.3482, 0.089424, 2.2851, 1.1566),
    ("tt", "rise"):      (0.34058, 3.5838, 2.5403, 0.0, 2.4424, 1.1951),
}


@pytest.fixture(scope="module")
def fits():
    return sizing.fit_all(sizing.read_points(POINTS))


def test_fit_on_stored_points(fits):
    assert set(fits) == set(EXPECTED)
    for key, expected in EXPECTED.items():
        fit = fits[key]
        found = (fit.vt, fit.resistance, fit.self_cap, fit.coupling, fit.gate_cap, fit.shape)
        assert found == pytest.approx(expected, rel=2e-3, abs=1e-4), key
        assert fit.rms <= sizing.FIT_RMS_LIMIT
        assert fit.count == 30


def test_fit_predicts_a_stored_point(fits):
    point = next(point for point in sizing.read_points(POINTS)
                 if (point.corner, point.kind, point.ramp, point.load_kind, point.load)
                 == ("tt", "fall", 100.0, "cap", 10.0))
    delay_ps, ramp_ps = fits[("tt", "fall")].predict(point.ramp, point.load)
    assert delay_ps == pytest.approx(point.delay, rel=0.1)
    assert ramp_ps == pytest.approx(point.out_ramp, rel=0.15)


def points_of(corner, kind):
    return [point for point in sizing.read_points(POINTS) if (point.corner, point.kind) == (corner, kind)]


def test_fit_rejects_scrambled_points():
    points = points_of("tt", "fall")
    delays = [point.delay for point in points][::-1]
    scrambled = [dataclasses.replace(point, delay=value) for point, value in zip(points, delays)]
    with pytest.raises(SizingError, match="over the limit"):
        sizing.fit_inverter(scrambled)


def test_fit_needs_both_load_kinds():
    points = [point for point in points_of("tt", "fall") if point.load_kind == "cap"]
    with pytest.raises(SizingError, match="both cap and gate"):
        sizing.fit_inverter(points)


def test_fit_needs_enough_points():
    points = points_of("tt", "fall")
    few = [point for point in points if point.load_kind == "cap"][:2] + \
          [point for point in points if point.load_kind == "gate"][:2]
    with pytest.raises(SizingError, match="too few"):
        sizing.fit_inverter(few)


def test_fit_takes_one_group():
    with pytest.raises(SizingError, match="one corner and kind"):
        sizing.fit_inverter(points_of("tt", "fall") + points_of("tt", "rise"))


@pytest.mark.parametrize("starts", [(0.2, 0.4, 0.6), (0.6, 0.4, 0.2)])
def test_least_cost_start_wins_in_either_order(monkeypatch, starts):
    points = points_of("ss_cold", "rise")
    best, cost = sizing._solve(points, 0.4)

    def solve(points, start):
        if start == 0.4:
            return best, cost
        return best + [0.3, 0, 0, 0, 0], cost + 1.0

    monkeypatch.setattr(sizing, "_solve", solve)
    monkeypatch.setattr(sizing, "FIT_STARTS", starts)
    assert sizing.fit_inverter(points).vt == pytest.approx(EXPECTED[("ss_cold", "rise")][0], rel=2e-3)


def test_fit_that_does_not_converge(monkeypatch):
    monkeypatch.setattr(sizing, "FIT_ITERATIONS", 1)
    with pytest.raises(SizingError, match="did not converge"):
        sizing.fit_inverter(points_of("tt", "fall"))


# ------------------------------------------------------------------------------
#  Points file
# ------------------------------------------------------------------------------

def test_points_round_trip(tmp_path):
    points = sizing.read_points(POINTS)
    copy = tmp_path / "points.txt"
    sizing.write_points(copy, points, "test")
    assert sizing.read_points(copy) == points


def test_missing_points_file(tmp_path):
    with pytest.raises(SizingError, match="no points file"):
        sizing.read_points(tmp_path / "points.txt")


@pytest.mark.parametrize("line, message", [
    ("tt fall 100 cap 10 70.4 86.2", "expected 8 fields"),
    ("tt fall 100 cap 10 70.4 86.2x 77.0", "not a number"),
    ("tt fall 100 cap 10 -70.4 86.2 77.0", "not a positive number"),
    ("tt fall 100 cap 10 nan 86.2 77.0", "not a positive number"),
    ("tt sink 100 cap 10 70.4 86.2 77.0", "neither fall nor rise"),
    ("tt fall 100 wire 10 70.4 86.2 77.0", "neither cap nor gate"),
])
def test_garbled_points_line(tmp_path, line, message):
    path = tmp_path / "points.txt"
    path.write_text("# header\n" + line + "\n")
    with pytest.raises(SizingError, match=message):
        sizing.read_points(path)


def test_empty_points_file(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("# header only\n")
    with pytest.raises(SizingError, match="holds no points"):
        sizing.read_points(path)


# ------------------------------------------------------------------------------
#  ngspice output
# ------------------------------------------------------------------------------

def test_unit_output_gives_both_edges(tmp_path):
    values = sizing.parse_measures(write_output(tmp_path, UNIT_OUTPUT), chain_sizing.UNIT_MEASURES)
    delay_ps, ramp_ps, edge_ps = sizing.transition(values, "fall")
    assert delay_ps == pytest.approx(70.38259, rel=1e-6)
    assert ramp_ps == pytest.approx((248.497 - 196.785) / 0.6, rel=1e-6)
    assert edge_ps == pytest.approx(263.117 - 186.651, rel=1e-6)
    delay_ps, ramp_ps, edge_ps = sizing.transition(values, "rise")
    assert (delay_ps, ramp_ps) == pytest.approx((65.37153, (2344.48 - 2292.57) / 0.6), rel=1e-6)


def test_missing_output(tmp_path):
    with pytest.raises(SizingError, match="no ngspice output"):
        sizing.parse_measures(tmp_path / "ngspice.out", chain_sizing.UNIT_MEASURES)


def test_empty_output(tmp_path):
    with pytest.raises(SizingError, match="is empty"):
        sizing.parse_measures(write_output(tmp_path, "\n"), chain_sizing.UNIT_MEASURES)


def test_garbled_measurement(tmp_path):
    text = UNIT_OUTPUT.replace("2.48497e-10", "2.48497e-1O")
    with pytest.raises(SizingError, match="garbled measurement 'fall_20"):
        sizing.parse_measures(write_output(tmp_path, text), chain_sizing.UNIT_MEASURES)


def test_failed_measurement(tmp_path):
    text = UNIT_OUTPUT.replace("rise_90             =   2.36197e-09\n",
                               " .meas tran rise_90 when v(out)=1.08 rise=1 failed!\n")
    with pytest.raises(SizingError, match="rise_90 failed"):
        sizing.parse_measures(write_output(tmp_path, text), chain_sizing.UNIT_MEASURES)


def test_missing_measurement(tmp_path):
    text = UNIT_OUTPUT.replace("fall_80             =   1.96785e-10\n", "")
    with pytest.raises(SizingError, match="fall_80 missing"):
        sizing.parse_measures(write_output(tmp_path, text), chain_sizing.UNIT_MEASURES)


def test_ngspice_error(tmp_path):
    text = "Error: unknown subckt: xn1 out in 0 0 sg13_lv_nmoz\n" + UNIT_OUTPUT
    with pytest.raises(SizingError, match="ngspice reports"):
        sizing.parse_measures(write_output(tmp_path, text), chain_sizing.UNIT_MEASURES)


def test_crossings_out_of_order(tmp_path):
    values = sizing.parse_measures(write_output(tmp_path, UNIT_OUTPUT), chain_sizing.UNIT_MEASURES)
    values["rise_80"], values["rise_20"] = values["rise_20"], values["rise_80"]
    with pytest.raises(SizingError, match="out of order"):
        sizing.transition(values, "rise")


@pytest.mark.parametrize("text, message", [("", "is empty"), (UNIT_OUTPUT.replace("6.537153e-11", "six"),
                                                              "garbled measurement 'delay_rise")])
def test_study_exits_nonzero_on_bad_output(monkeypatch, tmp_path, capsys, text, message):
    def fake_ngspice(command, cwd, stdout, **options):
        stdout.write(text)
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(chain_sizing.subprocess, "run", fake_ngspice)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    spiceinit = tmp_path / chain_sizing.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("* test\n")
    monkeypatch.setattr(chain_sizing.shutil, "which", lambda name: "/bin/true")

    status = chain_sizing.main(["--study", "slow-edge", "--out", str(tmp_path / "runs"), "--jobs", "2"])
    assert status == 1
    assert message in capsys.readouterr().err


# ------------------------------------------------------------------------------
#  Stages
# ------------------------------------------------------------------------------

def test_devices_on_the_finger_grid():
    assert sizing.device_for(64.0) == sizing.Device(64.0, 32)
    assert sizing.device_for(0.5) == sizing.Device(0.5, 1)
    device = sizing.device_for(23.04)
    assert device.fingers == 12 and device.finger == pytest.approx(1.92)
    with pytest.raises(SizingError, match="fingers under 0.15"):
        sizing.device_for(0.14)


def test_tapered_chain_starts_at_the_unit_inverter():
    chain = sizing.tapered_chain(4, 64.0)
    assert [(stage.nmos.width, stage.pmos.width) for stage in chain] == [(0.5, 1.0), (2.0, 4.0), (8.0, 16.0),
                                                                          (32.0, 64.0)]
    assert sizing.taper(chain) == pytest.approx(4.0)


@pytest.mark.parametrize("scales", [(1.0, 4.0, 8.0), (1.0, 2.0, 8.0)])
def test_taper_is_the_largest_ratio_in_either_order(scales):
    assert sizing.taper([sizing.stage_for(scale) for scale in scales]) == pytest.approx(4.0)


# ------------------------------------------------------------------------------
#  Stage picker
# ------------------------------------------------------------------------------

def synthetic_models(hot=None):
    fits = {}
    for corner in sizing.CORNERS:
        fits[(corner, "fall")] = sizing.Fit(corner, "fall", 0.55, 5.8, 1.8, 0.2, 2.0, 1.12)
        fits[(corner, "rise")] = sizing.Fit(corner, "rise", 0.54, 5.2, 2.0, 0.1, 2.2, 1.2)
    hot = hot or sizing.UnitLeakage("ff_hot", {"low": 1.2, "high": 3.8}, {"low": -0.1, "high": 0.2})
    typical = sizing.UnitLeakage("tt", {"low": 0.04, "high": 0.05}, {"low": -0.02, "high": 0.03})
    return sizing.Models(fits, hot, typical, sizing.UnitCharge(1.32, 1.8, 3.3))


def loose(**limits):
    values = dict(final_pmos=1000.0, idle_hot=1e6, idle_tt=1e6, energy=1e6, edge=0.0)
    values.update(limits)
    return sizing.Budgets(**values)


def chosen_width(budgets, models=None):
    models = models or synthetic_models()
    return sizing.pick(sizing.candidates(models, budgets), budgets).final_pmos


@pytest.mark.parametrize("cap, expected", [(56.01, 56.0), (55.99, 54.0)])
def test_final_pmos_cap(cap, expected):
    assert chosen_width(loose(final_pmos=cap)) == expected


def figure_of(count, width, name):
    models = synthetic_models()
    return getattr(sizing.evaluate(sizing.tapered_chain(count, width), models, loose()), name)


@pytest.mark.parametrize("offset, expected", [(+1e-6, 56.0), (-1e-6, 54.0)])
def test_idle_budget(offset, expected):
    assert chosen_width(loose(idle_hot=figure_of(4, 56.0, "idle_hot") + offset)) == expected


@pytest.mark.parametrize("offset, expected", [(+1e-6, 56.0), (-1e-6, 54.0)])
def test_idle_tt_budget(offset, expected):
    assert chosen_width(loose(idle_tt=figure_of(4, 56.0, "idle_tt") + offset)) == expected


@pytest.mark.parametrize("offset, expected", [(+1e-6, 56.0), (-1e-6, 54.0)])
def test_energy_budget(offset, expected):
    assert chosen_width(loose(energy=figure_of(4, 56.0, "energy") + offset)) == expected


@pytest.mark.parametrize("limit, fails", [(4.0, True), (4.001, False)])
def test_taper_limit(limit, fails):
    candidate = sizing.evaluate(sizing.tapered_chain(2, 4.0), synthetic_models(), loose(taper=limit))
    assert any("taper" in problem for problem in candidate.problems) is fails


def test_odd_chain_is_refused():
    candidate = sizing.evaluate(sizing.tapered_chain(3, 16.0), synthetic_models(), loose())
    assert any("invert OUT" in problem for problem in candidate.problems)


@pytest.mark.parametrize("offset, expected", [(0.0, 48.0), (-1e-6, 50.0)])
def test_narrowest_final_that_meets_the_edge(offset, expected):
    edge = figure_of(4, 48.0, "edge")
    assert figure_of(4, 46.0, "edge") > edge > figure_of(4, 50.0, "edge")
    assert chosen_width(loose(edge=edge + offset, final_pmos=64.0)) == expected


def test_no_chain_meets_the_budgets():
    with pytest.raises(SizingError, match="no chain meets every budget"):
        chosen_width(loose(final_pmos=1.0))


def candidate(delay, final_pmos=56.0, edge=120.0):
    chain = sizing.tapered_chain(4, final_pmos)
    return sizing.Candidate(chain, delay, "rise", edge, "rise", 4.0, 0.0, 0.0, 0.0, [])


@pytest.mark.parametrize("order", [1, -1])
def test_least_delay_wins_in_either_order(order):
    found = [candidate(350.0), candidate(340.0)][::order]
    assert sizing.pick(found, loose(edge=100.0)).delay == 340.0


@pytest.mark.parametrize("order", [1, -1])
def test_widest_final_wins_in_either_order(order):
    found = [candidate(340.0, 54.0), candidate(350.0, 56.0)][::order]
    assert sizing.pick(found, loose(edge=100.0)).final_pmos == 56.0


@pytest.mark.parametrize("order", [1, -1])
def test_narrowest_meeting_final_wins_in_either_order(order):
    found = [candidate(340.0, 54.0, 99.0), candidate(350.0, 56.0, 95.0), candidate(330.0, 52.0, 101.0)][::order]
    assert sizing.pick(found, loose(edge=100.0)).final_pmos == 54.0


@pytest.mark.parametrize("values, expected", [({"rise": 2.0, "fall": 1.0}, ("rise", 2.0)),
                                              ({"fall": 1.0, "rise": 2.0}, ("rise", 2.0)),
                                              ({"rise": 1.0, "fall": 2.0}, ("fall", 2.0)),
                                              ({"fall": 2.0, "rise": 1.0}, ("fall", 2.0))])
def test_slower_edge(values, expected):
    assert sizing.slower(values) == expected


@pytest.mark.parametrize("supply, level, worst", [({"low": 1.0, "high": 4.0}, "low", 17.0),
                                                  ({"low": 4.0, "high": 1.0}, "high", 17.0)])
def test_worse_idle_state(supply, level, worst):
    leakage = sizing.UnitLeakage("ff_hot", supply, {"low": 0.0, "high": 0.0})
    chain = sizing.tapered_chain(2, 4.0)
    assert sizing.slower(sizing.chain_idle(chain, leakage)) == (level, pytest.approx(worst))
    candidate = sizing.evaluate(chain, synthetic_models(hot=leakage), loose())
    assert candidate.idle_hot == pytest.approx(worst)


def test_idle_counts_each_stage_in_its_state():
    leakage = sizing.UnitLeakage("ff_hot", {"low": 1.0, "high": 4.0}, {"low": -0.5, "high": 0.25})
    chain = sizing.tapered_chain(2, 4.0)
    currents = sizing.chain_idle(chain, leakage)
    assert currents["low"] == pytest.approx(1 * 1.0 + 4 * (4.0 + 0.25))
    assert currents["high"] == pytest.approx(1 * (4.0 + 0.25) + 4 * 1.0)


def test_energy_leaves_out_the_first_gate():
    chain = sizing.tapered_chain(2, 4.0)
    energy = sizing.chain_energy(chain, sizing.UnitCharge(1.32, 2.0, 3.0))
    assert energy == pytest.approx(1.32 * ((1 + 4) * 2.0 + 4 * 3.0) * 1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_slower_chain_delay_and_edge_in_either_order(order):
    results = {"rise": [sizing.StageResult("fall", 100, 50, 80, 78, False)],
               "fall": [sizing.StageResult("rise", 100, 60, 90, 75, False)]}
    results = dict(list(results.items())[::order])
    assert sizing.chain_totals(results) == (("fall", 60), ("rise", 78))
