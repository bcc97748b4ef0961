# ==============================================================================
#  test_power_states.py   judging of the power-state runs
# ==============================================================================

import pytest

from benches import power_states
from benches.power_states import StudyError
from conftest import CASES, ROOT

POWER_CASES = CASES / "power"
LIMITS      = ROOT / "signoff" / "wake_drv.limits.toml"
GRID        = ["--corners", "tt", "--vdd", "1.32", "--vddl", "0.7", "--samples", "2"]

Point   = power_states.values.Point
NOMINAL = Point("tt", 1.32, 0.7)
FIRST   = Point("tt", 1.32, 0.7, 1)
SECOND  = Point("tt", 1.32, 0.7, 2)


def judged(path):
    return power_states.main(["--values", str(path), "--limits", str(LIMITS), *GRID])


def verdicts(path):
    found = power_states.collect(power_states.read_values(path))
    points = power_states.grid(("tt",), (1.32,), (0.7,), 2)
    return {verdict.figure.name: verdict
            for verdict in power_states.judge_all(found, points, power_states.read_limits(LIMITS))}


def with_value(tmp_path, row, sample, value):
    """The inside case with one value replaced."""
    lines = (POWER_CASES / "inside.csv").read_text().splitlines()
    for index, line in enumerate(lines):
        name, where, _, unit, netlist = line.split(",")
        at_sample = where.endswith(f"sample {sample}") if sample else "sample" not in where
        if name == row and at_sample:
            lines[index] = ",".join((name, where, str(value), unit, netlist))
            break
    else:
        raise AssertionError(f"no row {row} at sample {sample} in the inside case")
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
#  Limits
# ------------------------------------------------------------------------------

def test_limits_come_from_the_locked_rows():
    limits = power_states.read_limits(LIMITS)
    assert limits["first_delay_ns"] == 3 and limits["up_width_error_ps"] == 300
    assert limits["first_converted"] == 1 and limits["off_ratio"] == 0.1
    assert limits["off_max_v"] is None


def test_limits_without_a_needed_row_fail():
    with pytest.raises(StudyError, match="width"):
        power_states.read_limits(POWER_CASES / "limits_no_width.toml")


# ------------------------------------------------------------------------------
#  Limits, just inside and just past
# ------------------------------------------------------------------------------

def test_values_just_inside_pass():
    assert judged(POWER_CASES / "inside.csv") == 0
    found = verdicts(POWER_CASES / "inside.csv")
    assert not any(verdict.failed for verdict in found.values())


PAST = [
    ("off_ratio_mc",       1, 0.1001,  "off_ratio"),
    ("off_ratio_dc_mc",    2, 0.1001,  "off_ratio_dc"),
    ("up_ratio",           0, 0.1001,  "up_max_ratio"),
    ("first_converted_mc", 2, 0.0,     "first_converted"),
    ("up_converted",       0, 0.0,     "up_converted"),
    ("first_delay_mc",     1, 3.001,   "first_delay_ns"),
    ("up_delay",           0, 3.001,   "up_delay_ns"),
    ("first_width_mc",     2, 300.1,   "first_width_error_ps"),
    ("up_width_mc",        1, 300.1,   "up_width_error_ps"),
]


@pytest.mark.parametrize("row, sample, value, figure", PAST)
def test_value_just_past_fails(tmp_path, row, sample, value, figure):
    path = with_value(tmp_path, row, sample, value)
    assert judged(path) == 1
    found = verdicts(path)
    assert [name for name, verdict in found.items() if verdict.failed] == [figure]
    assert found[figure].misses == [[NOMINAL, FIRST, SECOND][sample]]


def test_unbounded_figure_is_not_judged(tmp_path):
    assert judged(with_value(tmp_path, "off_max_v_mc", 1, 1.2)) == 0


# ------------------------------------------------------------------------------
#  Worst
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bound, expected", [("max", 0.08), ("min", 0.05)])
def test_worst_in_both_orders(bound, expected):
    pairs = [(FIRST, 0.05), (SECOND, 0.08)]
    for ordered in (pairs, pairs[::-1]):
        point, value = power_states.pick(ordered, bound)
        assert value == expected
        assert point == (SECOND if expected == 0.08 else FIRST)


def test_worst_is_found_in_the_file():
    found = verdicts(POWER_CASES / "inside.csv")
    assert (found["off_ratio"].worst, found["off_ratio"].point) == (0.0999, FIRST)
    assert (found["off_ratio_dc"].worst, found["off_ratio_dc"].point) == (0.0999, SECOND)
    assert (found["up_max_ratio"].worst, found["up_max_ratio"].point) == (0.0999, NOMINAL)


def test_least_conversion_is_the_worst(tmp_path):
    found = verdicts(with_value(tmp_path, "up_converted_mc", 2, 0.0))
    assert (found["up_converted"].worst, found["up_converted"].point) == (0.0, SECOND)


# ------------------------------------------------------------------------------
#  Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_figure_fails():
    assert judged(POWER_CASES / "missing_figure.csv") == 1
    found = verdicts(POWER_CASES / "missing_figure.csv")
    assert found["up_delay_ns"].missing == [SECOND]


def test_missing_file_fails(tmp_path):
    assert judged(tmp_path / "values.csv") == 1


def test_garbled_value_fails():
    assert judged(POWER_CASES / "garbled.csv") == 1


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_value_that_is_not_finite_fails(tmp_path, value):
    assert judged(with_value(tmp_path, "first_width_mc", 1, value)) == 1


def test_wrong_order_fails(tmp_path):
    path = tmp_path / "values.csv"
    text = (POWER_CASES / "inside.csv").read_text()
    path.write_text(text.replace("up_delay,tt vdd=1.32 vddl=0.7 vddl_first=1", "up_delay,tt vdd=1.32 vddl=0.7 vddl_first=0"))
    with pytest.raises(StudyError, match="vddl_first=1"):
        power_states.collect(power_states.read_values(path))
    assert judged(path) == 1


def test_unknown_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((POWER_CASES / "inside.csv").read_text() + "off_energy,tt vdd=1.32 vddl=0.7 vddl_first=0,1.0,pJ,layout\n")
    assert judged(path) == 1
