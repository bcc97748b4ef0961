# ==============================================================================
#  test_width_sweep.py   width error against the input pulse width
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import width_sweep  # noqa: E402
from conftest import CASES  # noqa: E402
from values import Point, StudyError  # noqa: E402
from width_sweep import Run, misses, read_width, summary  # noqa: E402

# The measure lines come from schematic runs at VDDH 1.08 V and VDDL 0.7 V.
# lost_1n.meas is a 0.52 ns run at ss_cold whose first pulse is lost, with its IN crossings
# moved to those of a 1 ns pulse.
SWEEP_CASES = CASES / "width_sweep"
TT          = Point("tt", 1.08, 0.7)
SS_COLD     = Point("ss_cold", 1.08, 0.7)
LIMIT       = 300.0


# ------------------------------------------------------------------------------
#  Sweep folders
# ------------------------------------------------------------------------------

def with_widths(text, first, second):
    """A run log with its two width errors replaced."""
    for pulse, value in (("first", first), ("second", second)):
        text, count = re.subn(rf"^width_{pulse}_ps = .*$", f"width_{pulse}_ps = {value}", text, flags=re.M)
        assert count == 1
    return text


def sweep(out, width, runs, values=None):
    """One width's signoff sim folder: values.csv from a case and a run log per point.

    runs maps each point to (log case, first ps, second ps); None keeps the log's own widths.
    """
    spec = out / f"width_{width}" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values if values is not None else
                                     (SWEEP_CASES / f"values_{width}.csv").read_text())
    for point, (log, first, second) in runs.items():
        folder = spec / "pulse" / f"{point.corner}_vdd_{point.vdd:g}_vddl_{point.vddl:g}_width_{width}"
        folder.mkdir(parents=True)
        text = (SWEEP_CASES / log).read_text()
        (folder / "run.log").write_text(text if first is None else with_widths(text, first, second))
    return out


def read(out, width, corners=("tt", "ss_cold")):
    return read_width(out, width, corners, (1.08,), (0.7,), "layout")


def main(out, widths, *extra):
    return width_sweep.main(["--read-only", "--out", str(out), "--widths", widths, "--corners", "tt,ss_cold",
                             "--vdd", "1.08", "--vddl", "0.7", *extra])


# ------------------------------------------------------------------------------
#  Targets
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("second, missed", [("299.99", False), ("300.01", True)])
def test_width_error_at_2_5_ns_just_past_the_limit(tmp_path, capsys, second, missed):
    sweep(tmp_path, "2.5n", {TT: ("converted_2.5n.meas", "120.5", second),
                             SS_COLD: ("converted_2.5n.meas", "80.0", "95.0")})
    runs = read(tmp_path, 2.5)
    assert runs[0].error_ps == {"first": 120.5, "second": float(second)}
    found = misses(runs, LIMIT)
    assert found == ([f"witrail:miss:width_sweep_w2p5_tt_vdd1p08_vddl0p7_second  2.5 ns at tt 1.08/0.7: "
                      f"second pulse width error {second} ps (at most 300 ps)"] if missed else [])
    assert main(tmp_path, "2.5") == (1 if missed else 0)
    assert ("witrail:miss:width_sweep_w2p5" in capsys.readouterr().out) == missed


def test_320_ps_at_5_ns_is_outside_the_width_range(tmp_path):
    sweep(tmp_path, "5n", {TT: ("converted_5n.meas", "320.0", "319.0"),
                           SS_COLD: ("converted_5n.meas", "318.0", "320.0")})
    assert misses(read(tmp_path, 5.0), LIMIT) == []
    assert main(tmp_path, "5") == 0


@pytest.mark.parametrize("width, missed", [(1.0, False), (1.5, True), (3.5, True), (3.6, False)])
def test_width_range_holds_both_ends(width, missed):
    run = Run(TT, width, {"first": True, "second": True}, {"first": 10.0, "second": 300.5})
    assert bool(misses([run], LIMIT)) == missed


def test_first_pulse_lost_at_1_ns_fails(tmp_path, capsys):
    sweep(tmp_path, "1n", {TT: ("converted_1n.meas", None, None), SS_COLD: ("lost_1n.meas", None, None)})
    runs = read(tmp_path, 1.0)
    assert runs[1].converted == {"first": False, "second": True}
    assert runs[1].error_ps == {"first": None, "second": None}
    assert misses(runs, LIMIT) == ["witrail:miss:width_sweep_w1_ss_cold_vdd1p08_vddl0p7_first  1 ns at "
                                   "ss_cold 1.08/0.7: the first pulse does not convert"]
    assert summary(runs, 1.0) == ["1", "2", "1 of 2", "1.96", "tt 1.08/0.7", "2 of 2", "1.30", "tt 1.08/0.7"]
    assert main(tmp_path, "1") == 1
    assert "the first pulse does not convert" in capsys.readouterr().out


@pytest.mark.parametrize("tt, ss_cold, where", [
    (("250.5", "120.25"), ("120.25", "250.5"), ("tt 1.08/0.7", "ss_cold 1.08/0.7")),
    (("120.25", "250.5"), ("250.5", "120.25"), ("ss_cold 1.08/0.7", "tt 1.08/0.7")),
])
def test_worst_of_each_pulse_in_either_order(tmp_path, tt, ss_cold, where):
    sweep(tmp_path, "2.5n", {TT: ("converted_2.5n.meas", *tt), SS_COLD: ("converted_2.5n.meas", *ss_cold)})
    found = summary(read(tmp_path, 2.5), 2.5)
    assert (found[3], found[4], found[6], found[7]) == ("250.50", where[0], "250.50", where[1])


# ------------------------------------------------------------------------------
#  Failures
# ------------------------------------------------------------------------------

def test_missing_values_file_fails(tmp_path, capsys):
    with pytest.raises(StudyError, match="cannot read"):
        read(tmp_path, 2.5)
    assert main(tmp_path, "2.5") == 1
    assert "not read: 2.5 ns" in capsys.readouterr().out


@pytest.mark.parametrize("old, new, message", [
    ("width=2.5n,1.0,pass", "width=2.5n,n/a,pass", "has value 'n/a'"),
    ("ss_cold vdd=1.08 vddl=0.7 width=2.5n,1.0", "ss_cold vdd=1.08 vddl=0.7 width=3n,1.0", "not at width=2.5n"),
    ("conversion,ss_cold", "delay_old,ss_cold", r"no conversion at ss_cold 1\.08/0\.7"),
    ("1.0,pass,layout\nconversion,ss_cold", "1.0,pass,schematic\nconversion,ss_cold", "not layout"),
    ("ss_cold vdd=1.08 vddl=0.7 width=2.5n,1.0", "ss_cold vdd=1.08 vddl=0.7 width=2.5n,0.0",
     "values.csv gives conversion 0"),
])
def test_garbled_or_incomplete_values_fail(tmp_path, old, new, message):
    text = (SWEEP_CASES / "values_2.5n.csv").read_text()
    assert old in text
    runs = {TT: ("converted_2.5n.meas", None, None), SS_COLD: ("converted_2.5n.meas", None, None)}
    sweep(tmp_path, "2.5n", runs, text.replace(old, new))
    with pytest.raises(StudyError, match=message):
        read(tmp_path, 2.5)


def test_unasked_point_fails(tmp_path):
    sweep(tmp_path, "2.5n", {TT: ("converted_2.5n.meas", None, None), SS_COLD: ("converted_2.5n.meas", None, None)})
    with pytest.raises(StudyError, match="unasked points ss_cold"):
        read(tmp_path, 2.5, corners=("tt",))


@pytest.mark.parametrize("old, new, message", [
    ("width_second_ps = 1.6400000000e+00", "width_second_ps = n/a", "gives no width_second_ps"),
    ("width_first_ps = 2.2610000000e+00", "", "gives no width_first_ps"),
    ("out_after           =", "out_later           =", "gives no out_after"),
    ("out_first           =  1.103437e+00", "out_first           =  5.0e-01", "the window measures give 0"),
    ("in_fall             =  1.360000e-08", "in_fall             =  1.370000e-08", "IN is 2.6 ns wide"),
    ("width_first_ps = 2.2610000000e+00", "width_first_ps = -2.261", "not a width error magnitude"),
])
def test_garbled_run_log_fails(tmp_path, old, new, message):
    text = (SWEEP_CASES / "converted_2.5n.meas").read_text()
    assert old in text
    (tmp_path / "spoiled.log").write_text(text.replace(old, new))
    spoiled = sweep(tmp_path / "out", "2.5n", {TT: ("converted_2.5n.meas", None, None),
                                               SS_COLD: ("converted_2.5n.meas", None, None)})
    log = spoiled / "width_2.5n" / "spec" / "pulse" / "ss_cold_vdd_1.08_vddl_0.7_width_2.5n" / "run.log"
    log.write_text((tmp_path / "spoiled.log").read_text())
    with pytest.raises(StudyError, match=message):
        read(spoiled, 2.5)


def test_missing_run_log_fails(tmp_path):
    sweep(tmp_path, "2.5n", {TT: ("converted_2.5n.meas", None, None)})
    with pytest.raises(StudyError, match="cannot read the deck's log"):
        read(tmp_path, 2.5)


def test_missing_extracted_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(width_sweep, "EXTRACTED", tmp_path / "wake_drv.spice")
    assert width_sweep.main(["--out", str(tmp_path), "--widths", "2.5", "--corners", "tt"]) == 1
    assert "wake_drv.spice does not exist" in capsys.readouterr().err
