# ==============================================================================
#  values.py   study runs through signoff sim, read back
# ==============================================================================

import csv
import subprocess
from pathlib import Path

CONFIG = "signoff/study.toml"


class StudyError(Exception):
    pass


def simulate(variant, bench, out, corners=None, at=(), samples=0, jobs=None):
    """Run one bench of one variant and return the rows of its values.csv."""
    command = ["signoff", "sim", CONFIG, bench, "-D", f"variant={variant}", "--out", str(out),
               "--samples", str(samples)]
    if corners:
        command += ["--corner", ",".join(corners)]
    for setting in at:
        command += ["--at", setting]
    if jobs:
        command += ["-j", str(jobs)]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        raise StudyError(f"{' '.join(command)} exited {run.returncode}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return read_values(Path(out) / "spec" / "values.csv")


def read_values(path):
    """Rows of a values.csv as dicts with a float value; a missing or odd file fails."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise StudyError(f"{path}: no rows with row, where and value")
    for row in rows:
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise StudyError(f"{path}: row {row['row']} at {row['where']} has value {row['value']!r}") from None
    return rows


def check_idle(found, points):
    for point in points:
        if "current_na" not in found.get(point, {}):
            raise StudyError(f"the idle run at {point} gave no current_na")


def worst(pairs):
    """Largest (value, point) of (point, value) pairs, the first on a tie."""
    pairs = list(pairs)
    if not pairs:
        raise StudyError("no value to take the worst of")
    point, value = pairs[0]
    for other, candidate in pairs[1:]:
        if candidate > value:
            point, value = other, candidate
    return value, point
