#!/usr/bin/env python3
# ==============================================================================
#  width_sweep.py   width error against the input pulse width
# ==============================================================================

import argparse
import dataclasses
import math
import re
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "study"))

import values  # noqa: E402
from pulse_post import PostError, read_measures  # noqa: E402
from values import LIMITS_FILE, StudyError, read_values, table, worst  # noqa: E402

CONFIG      = "signoff/wake_drv.toml"
BENCH       = "pulse"
EXTRACTED   = Path("build/pex/wake_drv.spice")
DEFAULT_OUT = Path("build/characterise/width_sweep")

WIDTHS = (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 5.0)
VDDH   = (1.08, 1.32)
VDDL   = (0.7, 1.2)
JOBS   = 2

# Targets, by input width in ns
CONVERT_FROM = 1.0
WIDTH_FROM   = 1.5
WIDTH_TO     = 3.5

PULSES = ("first", "second")

# The deck's window measures, as in benches/pulse.sp
LOW  = 0.1
HIGH = 0.9
WINDOWS = ("out_start", "out_first", "out_before", "out_during", "out_after", "converted",
           "conditioning_rise", "conditioning_fall", "in_rise", "in_fall")

# The IN crossings sit on the 20 ps time step, so the measured input width
# must match the asked one to well within a step.
WIDTH_TOLERANCE = 1e-12


# ==============================================================================
#  Runs
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class Run:
    point: values.Point
    width: float
    converted: dict
    error_ps: dict


def setting(width):
    return f"{width:g}n"


def width_folder(out, width):
    return Path(out) / f"width_{setting(width)}"


def simulate(out, width, corners, vdds, vddls, jobs, schematic):
    """One signoff sim over every corner and supply at one input width, and its command."""
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(corners), "--samples", "0",
               "--at", f"width={setting(width)}",
               "--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in vdds),
               "--at", "vddl=" + ",".join(f"{vddl:g}" for vddl in vddls),
               "-j", str(jobs), "--out", str(width_folder(out, width))]
    if schematic:
        command.append("--schematic")
    try:
        run = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise StudyError(f"cannot start signoff: {error.strerror}") from None

    # A missed row ends signoff sim with status 1, which is a result here, and
    # a voided run shows as a missing point when the figures are read.
    Path(out).mkdir(parents=True, exist_ok=True)
    Path(f"{width_folder(out, width)}.log").write_text(run.stdout + run.stderr)
    if run.returncode not in (0, 1):
        raise StudyError(f"{shlex.join(command)} exited {run.returncode}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return command


# ==============================================================================
#  Figures
# ==============================================================================

def parse_point(where, width):
    """Point of a 'where' such as 'tt vdd=1.08 vddl=0.7 width=2.5n', which must hold this width."""
    parts = where.split()
    widths = [part for part in parts if part.startswith("width=")]
    if widths != [f"width={setting(width)}"]:
        raise StudyError(f"the point '{where}' is not at width={setting(width)}")
    return values.parse_where(" ".join(part for part in parts if part not in widths), samples=False)


def run_log(spec, where):
    return Path(spec) / BENCH / re.sub(r"[ =]", "_", where) / "run.log"


def pulses(measures, vdd, width, path):
    """Conversion of each pulse from the deck's window measures; their product must be the deck's own."""
    missing = [name for name in WINDOWS if name not in measures]
    if missing:
        raise StudyError(f"{path} gives no {', '.join(missing)}")
    for rise, fall in (("conditioning_rise", "conditioning_fall"), ("in_rise", "in_fall")):
        if abs(measures[fall] - measures[rise] - width * 1e-9) > WIDTH_TOLERANCE:
            raise StudyError(f"{path}: IN is {1e9 * (measures[fall] - measures[rise]):.4g} ns wide "
                             f"from {rise}, not {width:g} ns")

    low, high = LOW * vdd, HIGH * vdd
    converted = {
        "first":  (measures["out_start"] < low and measures["out_first"] > high
                   and measures["out_before"] < low and "first_again" not in measures),
        "second": (measures["out_during"] > high and measures["out_after"] < low
                   and "second_again" not in measures),
    }
    if measures["converted"] not in (0.0, 1.0) or bool(measures["converted"]) != all(converted.values()):
        raise StudyError(f"{path}: converted = {measures['converted']:g}, but the window measures give "
                         f"{int(converted['first'])} for the first pulse and {int(converted['second'])} "
                         f"for the second")
    return converted


def read_run(spec, where, point, width, conversion):
    """Conversion and width error of both pulses of one run."""
    path = run_log(spec, where)
    try:
        measures = read_measures(path)
    except PostError as error:
        raise StudyError(str(error)) from None
    converted = pulses(measures, point.vdd, width, path)
    if bool(conversion) != all(converted.values()):
        raise StudyError(f"{path}: values.csv gives conversion {conversion:g} at {where}, the log "
                         f"{int(all(converted.values()))}")

    # The deck prints the two widths only when OUT crossed VDDH/2 in both
    # pulses, so they are needed only when both converted.
    error_ps = {}
    for pulse in PULSES:
        value = measures.get(f"width_{pulse}_ps")
        if value is None and all(converted.values()):
            raise StudyError(f"{path} gives no width_{pulse}_ps, although both pulses converted")
        if value is not None and (not math.isfinite(value) or value < 0):
            raise StudyError(f"{path}: width_{pulse}_ps = {value:g} is not a width error magnitude")
        error_ps[pulse] = value if converted[pulse] else None
    return Run(point, width, converted, error_ps)


def read_width(out, width, corners, vdds, vddls, netlist):
    """Every run at one input width; each asked point must be there, and no other."""
    spec = width_folder(out, width) / "spec"
    conversions = {}
    for row in read_values(spec / "values.csv"):
        if row["row"] != "conversion":
            continue
        if row.get("netlist") != netlist:
            raise StudyError(f"{spec / 'values.csv'}: conversion at {row['where']} is on the "
                             f"{row.get('netlist')} netlist, not {netlist}")
        point = parse_point(row["where"], width)
        if point in conversions:
            raise StudyError(f"{spec / 'values.csv'}: conversion at {row['where']} is given twice")
        conversions[point] = (row["where"], row["value"])

    asked = values.grid(corners, vdds, vddls)
    missing = [str(point) for point in asked if point not in conversions]
    if missing:
        raise StudyError(f"{spec / 'values.csv'} holds no conversion at {', '.join(missing)} "
                         f"(width {width:g} ns)")
    extra = [str(point) for point in conversions if point not in asked]
    if extra:
        raise StudyError(f"{spec / 'values.csv'} holds the unasked points {', '.join(extra)}")
    return [read_run(spec, conversions[point][0], point, width, conversions[point][1]) for point in asked]


# ==============================================================================
#  Judging
# ==============================================================================

def slug(text):
    return re.sub(r"[^a-z0-9]+", "_", text.lower().replace(".", "p")).strip("_")


def miss_name(run, pulse):
    point = run.point
    return (f"witrail:miss:width_sweep_w{slug(f'{run.width:g}')}_{point.corner}_"
            f"vdd{slug(f'{point.vdd:g}')}_vddl{slug(f'{point.vddl:g}')}_{pulse}")


def misses(runs, limit):
    """witrail:miss: lines of every pulse that misses a target."""
    lines = []
    for run in runs:
        for pulse in PULSES:
            error = run.error_ps[pulse]
            if run.width >= CONVERT_FROM and not run.converted[pulse]:
                lines.append(f"{miss_name(run, pulse)}  {run.width:g} ns at {run.point}: "
                             f"the {pulse} pulse does not convert")
            elif WIDTH_FROM <= run.width <= WIDTH_TO and error is not None and error > limit:
                lines.append(f"{miss_name(run, pulse)}  {run.width:g} ns at {run.point}: "
                             f"{pulse} pulse width error {error:.2f} ps (at most {limit:g} ps)")
    return lines


def summary(runs, width):
    """Table row of one input width: per pulse, the conversion count and the worst width error."""
    mine = [run for run in runs if run.width == width]
    cells = [f"{width:g}", str(len(mine))]
    for pulse in PULSES:
        converted = sum(run.converted[pulse] for run in mine)
        measured = [(run.point, run.error_ps[pulse]) for run in mine if run.error_ps[pulse] is not None]
        cells.append(f"{converted} of {len(mine)}")
        if measured:
            value, point = worst(measured)
            cells += [f"{value:.2f}", str(point)]
        else:
            cells += ["none", "-"]
    return cells


# ==============================================================================
#  Command line
# ==============================================================================

def numbers(text):
    try:
        return tuple(float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Width error and conversion of both pulses of the pulse "
                                                 "bench against the input pulse width.")
    parser.add_argument("--widths", type=numbers, default=WIDTHS, help="input widths in ns")
    parser.add_argument("--corners", default=",".join(values.CORNERS))
    parser.add_argument("--vdd", type=numbers, default=VDDH)
    parser.add_argument("--vddl", type=numbers, default=VDDL)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--schematic", action="store_true", help="run on the schematic netlist")
    parser.add_argument("--read-only", action="store_true", help="read the runs in --out and run nothing")
    parser.add_argument("--limits", type=Path, default=LIMITS_FILE)
    args = parser.parse_args(argv)
    corners = tuple(args.corners.split(","))
    netlist = "schematic" if args.schematic else "layout"

    try:
        limit = values.read_limits(("width",), args.limits)["width"]
        unknown = [corner for corner in corners if corner not in values.CORNERS]
        if unknown:
            raise StudyError(f"unknown corner {', '.join(unknown)}")
        if not (args.schematic or args.read_only or EXTRACTED.is_file()):
            raise StudyError(f"{EXTRACTED} does not exist; it is read as it stands, so run 'make extract' first")
    except StudyError as error:
        print(f"width_sweep: {error}", file=sys.stderr)
        return 1

    runs, faults = [], []
    for width in args.widths:
        try:
            if not args.read_only:
                command = simulate(args.out, width, corners, args.vdd, args.vddl, args.jobs, args.schematic)
                print(shlex.join(command), flush=True)
            runs += read_width(args.out, width, corners, args.vdd, args.vddl, netlist)
        except StudyError as error:
            where = "" if args.read_only else f" (signoff sim output in {width_folder(args.out, width)}.log)"
            faults.append(f"{width:g} ns: {str(error).splitlines()[0]}{where}")
            print(f"width_sweep: {error}", file=sys.stderr, flush=True)

    table(f"Both pulses against the input width, {len(corners)} of {len(values.CORNERS)} corners, VDDH "
          f"{', '.join(f'{vdd:g}' for vdd in args.vdd)} V, VDDL {', '.join(f'{vddl:g}' for vddl in args.vddl)} V, "
          f"{'schematic' if args.schematic else 'extracted'} netlist",
          ("width ns", "runs", "first converts", "first worst ps", "at", "second converts", "second worst ps", "at"),
          [summary(runs, width) for width in args.widths if any(run.width == width for run in runs)])

    missed = misses(runs, limit)
    print(f"\nTargets: every pulse converts from {CONVERT_FROM:g} ns, and the width error is at most "
          f"{limit:g} ps from {WIDTH_FROM:g} to {WIDTH_TO:g} ns.")
    for line in missed:
        print(line)
    for fault in faults:
        print(f"not read: {fault}")
    if missed or faults:
        print(f"\n{len(missed)} pulses miss a target, and {len(faults)} of {len(args.widths)} input widths "
              f"were not read.")
        return 1
    print(f"\nEvery pulse of {len(runs)} runs meets the targets.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
