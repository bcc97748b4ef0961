#!/usr/bin/env python3
# ==============================================================================
#  power_states.py   power-up states of wake_drv over corners and seeds
# ==============================================================================

import argparse
import dataclasses
import math
import shlex
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "study"))

import values  # noqa: E402
from values import LIMITS_FILE, StudyError, grid, read_values, table  # noqa: E402

CONFIG      = "signoff/power.toml"
BENCH       = "power"
DEFAULT_OUT = Path("build/characterise/power/runs")

CORNERS = ("tt", "ss_cold", "ff_hot")
VDDH    = (1.08, 1.32)
VDDL    = (0.7, 1.2)
SEEDS   = 40
JOBS    = 3

# OUT must stay below 0.1 VDDH while VDDH comes up, in either order
RATIO_MAX = 0.1


@dataclasses.dataclass(frozen=True)
class Figure:
    name: str
    row: str
    order: int
    bound: str = ""
    locked_row: str = ""


# A figure with no bound is shown but not judged. Its absence still fails.
FIGURES = (
    Figure("off_ratio",            "off_ratio",       0, "max"),
    Figure("off_ratio_dc",         "off_ratio_dc",    0, "max"),
    Figure("off_max_v",            "off_max_v",       0),
    Figure("release_ns",           "release",         0),
    Figure("first_converted",      "first_converted", 0, "min", "conversion"),
    Figure("first_delay_ns",       "first_delay",     0, "max", "delay"),
    Figure("first_width_error_ps", "first_width",     0, "max", "width"),
    Figure("up_max_ratio",         "up_ratio",        1, "max"),
    Figure("up_max_v",             "up_max_v",        1),
    Figure("up_converted",         "up_converted",    1, "min", "conversion"),
    Figure("up_delay_ns",          "up_delay",        1, "max", "delay"),
    Figure("up_width_error_ps",    "up_width",        1, "max", "width"),
)

BY_NAME     = {figure.name: figure for figure in FIGURES}
ROW_FIGURES = {row: figure.name for figure in FIGURES for row in (figure.row, f"{figure.row}_mc")}


@dataclasses.dataclass
class Verdict:
    figure: Figure
    limit: float | None
    worst: float | None = None
    point: values.Point | None = None
    misses: list = dataclasses.field(default_factory=list)
    missing: list = dataclasses.field(default_factory=list)
    count: int = 0

    @property
    def failed(self):
        return bool(self.misses or self.missing)


# ==============================================================================
#  Limits and figures
# ==============================================================================

def read_limits(path=LIMITS_FILE):
    """Limit of each bounded figure, from the locked rows where one exists."""
    locked = values.read_limits(sorted({figure.locked_row for figure in FIGURES if figure.locked_row}), path)
    limits = {}
    for figure in FIGURES:
        if figure.locked_row:
            limits[figure.name] = locked[figure.locked_row]
        elif figure.bound:
            limits[figure.name] = RATIO_MAX
        else:
            limits[figure.name] = None
    return limits


def split_order(where):
    """The vddl_first setting of a 'where' and the point without it."""
    parts = where.split()
    orders = [part for part in parts if part.startswith("vddl_first=")]
    if len(orders) != 1:
        raise StudyError(f"cannot read the power-up order of {where!r}")
    try:
        order = float(orders[0].partition("=")[2])
    except ValueError:
        raise StudyError(f"cannot read the power-up order of {where!r}") from None
    return order, " ".join(part for part in parts if part != orders[0])


def collect(rows):
    """Figures by point; unknown rows, a wrong order and values that are not finite fail."""
    stripped = []
    for row in rows:
        name = ROW_FIGURES.get(row["row"])
        if name is None:
            raise StudyError(f"values.csv holds the unknown row {row['row']!r}")
        if not math.isfinite(row["value"]):
            raise StudyError(f"row {row['row']} at {row['where']} has value {row['value']}")
        order, where = split_order(row["where"])
        if order != BY_NAME[name].order:
            raise StudyError(f"row {row['row']} at {row['where']} belongs to vddl_first={BY_NAME[name].order}")
        stripped.append(dict(row, where=where))
    return values.collect(stripped, ROW_FIGURES)


# ==============================================================================
#  Judging
# ==============================================================================

def pick(pairs, bound):
    """Worst (point, value): the least for a minimum, else the greatest; the first on a tie."""
    pairs = list(pairs)
    if not pairs:
        return None, None
    point, value = pairs[0]
    for other, candidate in pairs[1:]:
        if (candidate < value) if bound == "min" else (candidate > value):
            point, value = other, candidate
    return point, value


def misses(value, bound, limit):
    if bound == "max":
        return value > limit
    if bound == "min":
        return value < limit
    return False


def judge(found, points, figure, limit):
    verdict = Verdict(figure, limit, count=len(points))
    present = []
    for point in points:
        value = found.get(point, {}).get(figure.name)
        if value is None:
            verdict.missing.append(point)
            continue
        present.append((point, value))
        if misses(value, figure.bound, limit):
            verdict.misses.append(point)
    verdict.point, verdict.worst = pick(present, figure.bound)
    return verdict


def judge_all(found, points, limits):
    return [judge(found, points, figure, limits[figure.name]) for figure in FIGURES]


# ==============================================================================
#  Report
# ==============================================================================

def number(value):
    return "none" if value is None else f"{value:.4g}"


def place(point):
    if point is None:
        return "none"
    return str(point) if point.sample else f"{point} nominal"


def limit_text(verdict):
    if verdict.limit is None:
        return "none"
    return f"{verdict.limit:g} {verdict.figure.bound}"


def miss_text(verdict):
    if verdict.limit is None:
        return "not judged"
    return f"{len(verdict.misses)} of {verdict.count}"


def report(found, points, limits, corners):
    verdicts = judge_all(found, points, limits)
    table("Worst over every corner, supply and seed", ("Figure", "Worst", "Where", "Limit", "Misses"),
          [(verdict.figure.name, number(verdict.worst), place(verdict.point), limit_text(verdict),
            miss_text(verdict)) for verdict in verdicts])

    rows = []
    for figure in FIGURES:
        for corner in corners:
            verdict = judge(found, [point for point in points if point.corner == corner], figure, limits[figure.name])
            rows.append((figure.name, corner, number(verdict.worst), place(verdict.point),
                         miss_text(verdict)))
    table("Worst by corner", ("Figure", "Corner", "Worst", "Where", "Misses"), rows)

    missing = [(verdict.figure.name, point) for verdict in verdicts for point in verdict.missing]
    if missing:
        print(f"\n{len(missing)} figures missing, the first at:")
        for name, point in missing[:10]:
            print(f"  {name} at {point}")

    failed = [verdict for verdict in verdicts if verdict.failed]
    if failed:
        print(f"\nMissed or missing: {', '.join(verdict.figure.name for verdict in failed)}")
    else:
        print("\nEvery figure is present and every bounded figure is met")
    return not failed


# ==============================================================================
#  Runs
# ==============================================================================

def values_text(numbers):
    return ",".join(f"{value:g}" for value in numbers)


def simulate(out, corners, vdds, vddls, samples, jobs):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(corners), "--samples", str(samples),
               "--at", f"vdd={values_text(vdds)}", "--at", f"vddl={values_text(vddls)}",
               "-j", str(jobs), "--out", str(out)]
    print(f"Run\n  {shlex.join(command)}", flush=True)
    try:
        run = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise StudyError(f"cannot start signoff: {error.strerror}") from None

    # Exit 1 can mean a voided run, which then shows as missing figures
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "sim.log").write_text(run.stdout + run.stderr)
    if run.returncode not in (0, 1):
        raise StudyError(f"signoff sim exited {run.returncode}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return Path(out) / "spec" / "values.csv"


def numbers(text):
    try:
        return tuple(float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake_drv power-up states and first pulse over corners and seeds")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--vdd", type=numbers, default=VDDH)
    parser.add_argument("--vddl", type=numbers, default=VDDL)
    parser.add_argument("--samples", type=int, default=SEEDS)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--values", type=Path, help="judge this values.csv and run nothing")
    parser.add_argument("--limits", type=Path, default=LIMITS_FILE)
    args = parser.parse_args(argv)
    if args.samples == 1 or args.samples < 0:
        parser.error("signoff takes --samples 0, or 2 or more")
    corners = tuple(args.corners.split(","))

    try:
        limits = read_limits(args.limits)
        path = args.values or simulate(args.out, corners, args.vdd, args.vddl, args.samples, args.jobs)
        found = collect(read_values(path))
        points = grid(corners, args.vdd, args.vddl, args.samples)
        print(f"\nFigures read from {path}, {len(points)} points")
        met = report(found, points, limits, corners)
    except StudyError as error:
        print(f"power_states: {error}", file=sys.stderr)
        return 1
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
