# ==============================================================================
#  values.py   study runs through signoff sim, read back
# ==============================================================================

import csv
import dataclasses
import subprocess
import tomllib
from pathlib import Path

CONFIG      = "signoff/study.toml"
LIMITS_FILE = Path("signoff/wake_drv.limits.toml")
NETLIST_DIR = Path("build/netlist/study")

CORNERS = tuple(f"{process}{suffix}" for process in ("tt", "ss", "ff", "sf", "fs")
                for suffix in ("_cold", "", "_hot"))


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


# ------------------------------------------------------------------------------
#  Points and figures
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True, order=True)
class Point:
    corner: str
    vdd: float
    vddl: float
    sample: int = 0

    def __str__(self):
        text = f"{self.corner} {self.vdd:g}/{self.vddl:g}"
        return f"{text} seed {self.sample}" if self.sample else text


def grid(corners, vdds, vddls, samples=0):
    return [Point(corner, vdd, vddl, sample) for corner in corners for vdd in vdds for vddl in vddls
            for sample in range(samples + 1)]


def parse_where(text, samples=True, corners=CORNERS):
    """Point of a values.csv 'where' such as 'ss_cold vdd=1.08 vddl=0.7 sample 3'."""
    parts = text.split()
    sample = 0
    if samples and len(parts) >= 2 and parts[-2] == "sample":
        if not parts[-1].isdigit() or int(parts[-1]) < 1:
            raise StudyError(f"cannot read the point {text!r}")
        sample = int(parts[-1])
        parts = parts[:-2]
    settings = {}
    for part in parts[1:]:
        name, equals, value = part.partition("=")
        if not equals or name in settings:
            raise StudyError(f"cannot read the point {text!r}")
        settings[name] = value
    if not parts or parts[0] not in corners or set(settings) != {"vdd", "vddl"}:
        raise StudyError(f"cannot read the point {text!r}")
    try:
        return Point(parts[0], float(settings["vdd"]), float(settings["vddl"]), sample)
    except ValueError:
        raise StudyError(f"cannot read the point {text!r}") from None


def collect(rows, row_figures, samples=True, corners=CORNERS):
    """Figures by point from values.csv rows; two rows of one figure must agree."""
    found = {}
    for row in rows:
        if row["row"] not in row_figures:
            raise StudyError(f"values.csv holds the unknown row {row['row']!r}")
        figure = row_figures[row["row"]]
        figures = found.setdefault(parse_where(row["where"], samples, corners), {})
        if figure in figures and figures[figure] != row["value"]:
            raise StudyError(f"{figure} at {row['where']} is given as {figures[figure]:g} "
                             f"and {row['value']:g}")
        figures[figure] = row["value"]
    return found


def read_limits(needed, path=LIMITS_FILE):
    """Maximum or minimum of each locked row, by row name; every needed row must have one."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None

    limits = {}
    for spec in data.get("spec", []):
        bound = spec.get("max", spec.get("min"))
        if isinstance(bound, (int, float)):
            limits[spec.get("name")] = float(bound)
    missing = [name for name in needed if name not in limits]
    if missing:
        raise StudyError(f"{path} sets no limit for {', '.join(missing)}")
    return limits


def table(title, columns, rows):
    widths = [max(len(column), *(len(row[index]) for row in rows)) if rows else len(column)
              for index, column in enumerate(columns)]
    print(f"\n{title}")
    print("  ".join(column.ljust(width) for column, width in zip(columns, widths)).rstrip())
    print("  ".join("=" * width for width in widths))
    for row in rows:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
