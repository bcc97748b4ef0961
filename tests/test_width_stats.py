# ==============================================================================
#  test_width_stats.py   width error statistics over mismatch samples
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import width_stats  # noqa: E402
from conftest import CASES  # noqa: E402
from width_stats import StatsError, read_conversions, read_samples, stats  # noqa: E402

WIDTH_CASES = CASES / "width_stats"
SS_COLD     = ("layout", "ss_cold vdd=1.08 vddl=0.7")
FS_COLD     = ("schematic", "fs_cold vdd=1.32 vddl=0.7")


def spoiled(tmp_path, old, new):
    text = (WIDTH_CASES / "three.csv").read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------------------
#  Statistics
# ------------------------------------------------------------------------------

def test_mean_and_sigma_of_three_values():
    points = read_samples(WIDTH_CASES / "three.csv")
    assert list(points) == [SS_COLD]
    assert points[SS_COLD] == {1: 10.0, 2: 20.0, 3: 30.0}
    found = stats(points[SS_COLD])
    # sample sigma: sqrt((100 + 0 + 100) / 2) = 10
    assert (found.count, found.mean, found.sigma) == (3, pytest.approx(20.0), pytest.approx(10.0))
    assert (found.worst, found.worst_sample, found.over) == (30.0, 3, 0)
    # mean + 4 sigma: 20 + 4 * 10 = 60
    assert found.upper == pytest.approx(60.0)
    assert stats(points[SS_COLD], sigmas=3).upper == pytest.approx(50.0)


@pytest.mark.parametrize("name, sample", [("worst_first.csv", 7), ("worst_last.csv", 8)])
def test_worst_in_either_order(name, sample):
    found = stats(read_samples(WIDTH_CASES / name)[FS_COLD])
    assert (found.worst, found.worst_sample) == (250.5, sample)
    assert found.mean == pytest.approx(185.375)


def test_count_just_past_the_limit():
    found = stats(read_samples(WIDTH_CASES / "limit_edge.csv")[SS_COLD])
    assert (found.over, found.worst_sample) == (1, 2)
    assert stats(read_samples(WIDTH_CASES / "limit_edge.csv")[SS_COLD], limit=299.98).over == 3


# ------------------------------------------------------------------------------
#  Design target
# ------------------------------------------------------------------------------

def misses_of(capsys, arguments):
    assert width_stats.main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    return [line for line in lines if line.startswith("witrail:miss:")], lines


@pytest.mark.parametrize("target, missed", [("60", False), ("59.99", True)])
def test_target_just_past_the_score(capsys, target, missed):
    found, lines = misses_of(capsys, [str(WIDTH_CASES / "three.csv"), "--samples", "3", "--target", target])
    assert bool(found) == missed
    if missed:
        assert found[0].startswith("witrail:miss:mc_width_ss_cold_vdd1p08_vddl0p7  layout")
        assert "mean + 4 sigma 60.00 ps" in found[0] and "worst 30.00 ps at sample 3" in found[0]
    else:
        assert lines[-1] == "Every point meets the design target."


def test_miss_list_names_only_the_points_above_the_target(capsys):
    arguments = [str(WIDTH_CASES / "fresh.csv"), "--samples", "3", "--locked", "40"]
    found, lines = misses_of(capsys, arguments)
    assert found == ["witrail:miss:mc_width_ss_cold_vdd1p08_vddl0p7  layout ss_cold vdd=1.08 vddl=0.7: "
                     "mean + 4 sigma 350.00 ps (mean 230.00 ps, sigma 30.00 ps), "
                     "worst 260.00 ps at sample 12120002"]
    assert lines[2].split()[4:] == ["12120001..12120003", "3", "110.00", "10.00", "150.00", "120.00",
                                    "12120003", "0", "0"]


def test_sample_that_does_not_convert_is_counted_and_missed(capsys):
    conversions = read_conversions(WIDTH_CASES / "unconverted.csv")
    assert conversions[("layout", "fs_cold vdd=1.32 vddl=0.7")][12120002] == 0.0
    found, lines = misses_of(capsys, [str(WIDTH_CASES / "unconverted.csv"), "--samples", "3"])
    assert lines[2].split()[-8:] == ["2", "160.00", "14.14", "216.57", "170.00", "12120003", "0", "1"]
    assert found == ["witrail:miss:mc_width_fs_cold_vdd1p32_vddl0p7  layout fs_cold vdd=1.32 vddl=0.7: "
                     "1 of 3 samples do not convert (12120002)"]


def test_grid_of_points(capsys):
    arguments = [str(WIDTH_CASES / "fresh.csv"), "--samples", "3"]
    assert width_stats.main(arguments + ["--corners", "tt,ss_cold", "--vdd", "1.08", "--vddl", "0.70"]) == 0
    assert width_stats.main(arguments + ["--corners", "tt,ss_cold,fs_cold", "--vdd", "1.08", "--vddl", "0.7"]) == 1
    assert "no samples at fs_cold vdd=1.08 vddl=0.7" in capsys.readouterr().err
    assert width_stats.main(arguments + ["--corners", "tt", "--vdd", "1.08", "--vddl", "0.7"]) == 1
    assert "unasked point ss_cold vdd=1.08 vddl=0.7" in capsys.readouterr().err


# ------------------------------------------------------------------------------
#  Failures
# ------------------------------------------------------------------------------

def test_garbled_value_fails():
    with pytest.raises(StatsError, match="unreadable value 'n/a'"):
        read_samples(WIDTH_CASES / "garbled.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(StatsError, match="cannot read"):
        read_samples(tmp_path / "values.csv")


@pytest.mark.parametrize("old, new, message", [
    ("sample 2,20.0,ps",        "sample 2,-20.0,ps",      "not a width error magnitude"),
    ("sample 2,20.0,ps",        "sample 2,nan,ps",        "not a width error magnitude"),
    ("sample 2,20.0,ps",        "sample 2,20.0,ns",       "unit 'ns'"),
    ("sample 2,20.0,ps",        "sample 1,20.0,ps",       "sample 1 of .* given twice"),
    ("vddl=0.7 sample 3,30.0",  "vddl=0.7,30.0",          "without a sample number"),
    ("row,where,value",         "row,place,value",        "not a values file"),
    ("width_mc,",               "width_old,",             "holds no width_mc row"),
])
def test_spoiled_values_fail(tmp_path, old, new, message):
    with pytest.raises(StatsError, match=message):
        read_samples(spoiled(tmp_path, old, new))


@pytest.mark.parametrize("name, old, new, message", [
    ("unconverted.csv", "sample 12120002,0.0,pass", "sample 12120002,1.0,pass",
     "sample 12120002 converts but has no width error"),
    ("unconverted.csv", "sample 12120002,0.0,pass", "sample 12120002,0.5,pass", "is not 0 or 1"),
    ("unconverted.csv", "conversion_mc,fs_cold vdd=1.32 vddl=0.7 sample 12120003", "conversion_old,x",
     "sample 12120003 has no conversion value"),
    ("fresh.csv", "conversion_mc,", "conversion_old,", "holds no conversion_mc row"),
    ("fresh.csv", "vddl=0.7 sample 12120003,230.0,ps", "vddl=0.7 sample 12,230.0,ps",
     "sample 12 is one of the sign-off's samples 1 to 40"),
])
def test_missing_conversion_or_locked_sample_fails(tmp_path, capsys, name, old, new, message):
    text = (WIDTH_CASES / name).read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new))
    assert width_stats.main([str(path), "--samples", "3", "--locked", "40"]) == 1
    assert message in capsys.readouterr().err


def test_single_sample_fails():
    with pytest.raises(StatsError, match="at least 2"):
        stats({1: 10.0})


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def test_command_prints_each_file(capsys):
    files = [str(WIDTH_CASES / name) for name in ("three.csv", "worst_last.csv")]
    assert width_stats.main(files + ["--samples", "3"]) == 1
    assert "holds 2 samples, not 3" in capsys.readouterr().err
    assert width_stats.main([files[0], "--samples", "3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].split() == ["layout", "ss_cold", "vdd=1.08", "vddl=0.7", "1..3", "3",
                                "20.00", "10.00", "60.00", "30.00", "3", "0", "0"]


@pytest.mark.parametrize("arguments", [
    ["missing.csv"],
    [str(WIDTH_CASES / "garbled.csv"), "--samples", "3"],
    [str(WIDTH_CASES / "three.csv")],
])
def test_command_fails_with_non_zero_exit(capsys, arguments):
    assert width_stats.main(arguments) == 1
    assert "width_stats: error:" in capsys.readouterr().err
