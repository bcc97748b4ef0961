# ==============================================================================
#  test_study_values.py   reading back the study runs
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "study"))

from values import StudyError, read_values  # noqa: E402


def test_values_are_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nwidth,ss_cold vdd=1.32 vddl=0.7,289.73,ps,schematic\n")
    rows = read_values(path)
    assert rows[0]["row"] == "width" and rows[0]["value"] == pytest.approx(289.73)


@pytest.mark.parametrize("text", ["", "a,b\n1,2\n", "row,where,value\nwidth,tt,none\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(StudyError):
        read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        read_values(tmp_path / "missing.csv")
