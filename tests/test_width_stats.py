# ==============================================================================
#  test_width_stats.py   width error statistics over mismatch samples
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import width_stats  # noqa: E402
from conftest import CASES  # noqa: E402
from width_stats import StatsError, read_samples, stats  # noqa: E402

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
                                "20.00", "10.00", "30.00", "3", "0"]


@pytest.mark.parametrize("arguments", [
    ["missing.csv"],
    [str(WIDTH_CASES / "garbled.csv"), "--samples", "3"],
    [str(WIDTH_CASES / "three.csv")],
])
def test_command_fails_with_non_zero_exit(capsys, arguments):
    assert width_stats.main(arguments) == 1
    assert "width_stats: error:" in capsys.readouterr().err
