#!/usr/bin/env python3
# ==============================================================================
#  width_stats.py   width error statistics over mismatch samples
# ==============================================================================

import argparse
import csv
import dataclasses
import itertools
import math
import re
import statistics
import sys

ROW        = "width_mc"
CONVERSION = "conversion_mc"
UNIT       = "ps"
LIMIT      = 300.0
TARGET     = 300.0
SIGMAS     = 4.0
SAMPLES    = 40
COLUMNS    = ("row", "where", "value", "unit", "netlist")
MISS       = "witrail:miss:mc_width_"

SAMPLE = re.compile(r"(.+) sample (\d+)")


class StatsError(Exception):
    pass


# ==============================================================================
#  Values
# ==============================================================================

def read_lines(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            lines = list(reader)
            header = reader.fieldnames or []
    except OSError as error:
        raise StatsError(f"cannot read {path}: {error.strerror}") from None
    except (csv.Error, UnicodeDecodeError) as error:
        raise StatsError(f"{path}: {error}") from None
    if any(column not in header for column in COLUMNS):
        raise StatsError(f"{path}: not a values file with the columns {', '.join(COLUMNS)}")
    return lines


def read_row(path, row, unit, check):
    """Sample values of one row, as {(netlist, point): {sample: value}}."""
    points = {}
    for number, line in enumerate(read_lines(path), start=2):
        if line["row"] != row:
            continue
        where = SAMPLE.fullmatch(line["where"] or "")
        if not where:
            raise StatsError(f"{path}, line {number}: {row} without a sample number ('{line['where']}')")
        if line["unit"] != unit:
            raise StatsError(f"{path}, line {number}: unit '{line['unit']}', not {unit}")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise StatsError(f"{path}, line {number}: unreadable value '{line['value']}'") from None
        problem = check(value)
        if problem:
            raise StatsError(f"{path}, line {number}: value {line['value']} is not {problem}")

        point, sample = where.group(1), int(where.group(2))
        found = points.setdefault((line["netlist"], point), {})
        if sample in found:
            raise StatsError(f"{path}, line {number}: sample {sample} of {point} given twice")
        found[sample] = value

    if not points:
        raise StatsError(f"{path} holds no {row} row")
    return points


def read_samples(path, row=ROW):
    """Width errors by point and sample."""
    return read_row(path, row, UNIT,
                    lambda value: "" if math.isfinite(value) and value >= 0 else "a width error magnitude")


def read_conversions(path, row=CONVERSION):
    """Conversion flags (0 or 1) by point and sample."""
    return read_row(path, row, "pass", lambda value: "" if value in (0.0, 1.0) else "0 or 1")


# ==============================================================================
#  Statistics
# ==============================================================================

@dataclasses.dataclass
class Stats:
    count: int
    mean: float
    sigma: float
    worst: float
    worst_sample: int
    over: int
    first_sample: int
    last_sample: int
    upper: float = math.nan
    drawn: int = 0
    failed: tuple = ()


def stats(values, limit=LIMIT, sigmas=SIGMAS):
    """Mean, sample standard deviation (n - 1), mean + sigmas sigma, greatest value and count above the limit."""
    if len(values) < 2:
        raise StatsError(f"{len(values)} sample, at least 2 are needed for a sigma")
    numbers = list(values.values())
    mean, sigma = statistics.fmean(numbers), statistics.stdev(numbers)
    worst_sample = max(values, key=lambda sample: (values[sample], -sample))
    return Stats(len(values), mean, sigma, values[worst_sample], worst_sample,
                 sum(value > limit for value in numbers), min(values), max(values), mean + sigmas * sigma)


def point_stats(key, widths, conversions, samples, limit=LIMIT, sigmas=SIGMAS, locked=0):
    """Statistics of one point; every sample must convert or say that it does not."""
    point = key[1]
    drawn = set(widths) | set(conversions)
    reused = sorted(sample for sample in drawn if sample <= locked)
    if reused:
        raise StatsError(f"{point}: sample {reused[0]} is one of the sign-off's samples 1 to {locked}")
    if len(drawn) != samples:
        raise StatsError(f"{point} holds {len(drawn)} samples, not {samples}")

    for sample in sorted(drawn):
        if sample not in conversions:
            raise StatsError(f"{point}: sample {sample} has no conversion value")
        if conversions[sample] == 1.0 and sample not in widths:
            raise StatsError(f"{point}: sample {sample} converts but has no width error")

    found = stats(widths, limit, sigmas)
    found.drawn = len(drawn)
    found.failed = tuple(sorted(sample for sample, value in conversions.items() if value == 0.0))
    found.first_sample, found.last_sample = min(drawn), max(drawn)
    return found


# ==============================================================================
#  Points
# ==============================================================================

def settings(point):
    """Corner and numeric settings of a point such as 'ss_cold vdd=1.08 vddl=0.7'."""
    if not point.split():
        raise StatsError("an empty point")
    corner, *parts = point.split()
    found = {}
    for part in parts:
        name, _, value = part.partition("=")
        try:
            found[name] = float(value)
        except ValueError:
            raise StatsError(f"cannot read the point '{point}'") from None
    return corner, found


def check_grid(results, corners, vdds, vddls):
    """Every point of the grid is present, and no other."""
    wanted = {(corner, vdd, vddl) for corner, vdd, vddl in itertools.product(corners, vdds, vddls)}
    given = set()
    for (_, point), _ in results:
        corner, found = settings(point)
        if set(found) != {"vdd", "vddl"}:
            raise StatsError(f"{point} is not a point of the asked corners, VDDH and VDDL")
        given.add((corner, found["vdd"], found["vddl"]))

    missing = sorted(wanted - given)
    if missing:
        raise StatsError("no samples at " + ", ".join(f"{corner} vdd={vdd:g} vddl={vddl:g}"
                                                      for corner, vdd, vddl in missing))
    extra = sorted(given - wanted)
    if extra:
        raise StatsError("samples at the unasked point " + ", ".join(f"{corner} vdd={vdd:g} vddl={vddl:g}"
                                                                    for corner, vdd, vddl in extra))


def miss_name(netlist, point):
    slug = re.sub(r"[^a-z0-9]+", "_", point.lower().replace("=", "").replace(".", "p")).strip("_")
    return MISS + slug + ("_schematic" if netlist == "schematic" else "")


def misses(results, target=TARGET, sigmas=SIGMAS):
    """witrail:miss: lines of the points above the target or with a sample that does not convert."""
    lines = []
    for (netlist, point), found in results:
        reasons = []
        if found.upper > target:
            reasons.append(f"mean + {sigmas:g} sigma {found.upper:.2f} ps (mean {found.mean:.2f} ps, "
                           f"sigma {found.sigma:.2f} ps), worst {found.worst:.2f} ps at sample {found.worst_sample}")
        if found.failed:
            shown = ", ".join(str(sample) for sample in found.failed[:5])
            more = ", ..." if len(found.failed) > 5 else ""
            reasons.append(f"{len(found.failed)} of {found.drawn} samples do not convert ({shown}{more})")
        if reasons:
            lines.append(f"{miss_name(netlist, point)}  {netlist} {point}: {'; '.join(reasons)}")
    return lines


# ==============================================================================
#  Report
# ==============================================================================

def header(limit=LIMIT, sigmas=SIGMAS):
    return ("netlist", "point", "samples", "n", "mean ps", "sigma ps", f"mean+{sigmas:g}sigma ps",
            "worst ps", "worst sample", f"over {limit:g} ps", "not converted")


def table(results, limit=LIMIT, sigmas=SIGMAS):
    rows = [header(limit, sigmas)]
    for (netlist, point), found in results:
        rows.append((netlist, point, f"{found.first_sample}..{found.last_sample}", str(found.count),
                     f"{found.mean:.2f}", f"{found.sigma:.2f}", f"{found.upper:.2f}", f"{found.worst:.2f}",
                     str(found.worst_sample), str(found.over), str(len(found.failed))))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(text.ljust(width) if column < 3 else text.rjust(width)
                      for column, (text, width) in enumerate(zip(row, widths))).rstrip()
            for row in rows]


def numbers(text):
    try:
        return [float(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of numbers") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Width error statistics over the mismatch samples of "
                                                 "signoff sim values files.")
    parser.add_argument("values", nargs="+", help="spec/values.csv of a signoff sim run")
    parser.add_argument("--row", default=ROW)
    parser.add_argument("--conversion-row", default=CONVERSION)
    parser.add_argument("--limit", type=float, default=LIMIT, help="count the samples above this (ps)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="samples expected at every point")
    parser.add_argument("--sigmas", type=float, default=SIGMAS, help="score each point by mean + this many sigma")
    parser.add_argument("--target", type=float, default=TARGET, help="design target of the score (ps)")
    parser.add_argument("--locked", type=int, default=0,
                        help="fail on a sample numbered 1 to this, which the sign-off draws")
    parser.add_argument("--corners", type=lambda text: text.split(","), help="expect exactly these corners")
    parser.add_argument("--vdd", type=numbers, help="and these VDDH levels")
    parser.add_argument("--vddl", type=numbers, help="and these VDDL levels")
    arguments = parser.parse_args(argv)
    grid = (arguments.corners, arguments.vdd, arguments.vddl)
    if any(grid) and not all(grid):
        parser.error("--corners, --vdd and --vddl go together")

    results = []
    try:
        for path in arguments.values:
            widths = read_samples(path, arguments.row)
            conversions = read_conversions(path, arguments.conversion_row)
            for key in list(widths) + [key for key in conversions if key not in widths]:
                try:
                    found = point_stats(key, widths.get(key, {}), conversions.get(key, {}), arguments.samples,
                                        arguments.limit, arguments.sigmas, arguments.locked)
                except StatsError as error:
                    raise StatsError(f"{path}: {error}") from None
                results.append((key, found))
        if all(grid):
            check_grid(results, *grid)
    except StatsError as error:
        print(f"width_stats: error: {error}", file=sys.stderr)
        return 1

    # The score is a design target and never gates, so misses leave the exit at 0.
    print(f"{arguments.row}, sigma is the sample standard deviation (n - 1)")
    print("\n".join(table(results, arguments.limit, arguments.sigmas)))
    missed = misses(results, arguments.target, arguments.sigmas)
    print(f"\nDesign target: mean + {arguments.sigmas:g} sigma at most {arguments.target:g} ps, "
          f"every sample converting")
    print("\n".join(missed) if missed else "Every point meets the design target.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
