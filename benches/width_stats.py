#!/usr/bin/env python3
# ==============================================================================
#  width_stats.py   width error statistics over mismatch samples
# ==============================================================================

import argparse
import csv
import dataclasses
import math
import re
import statistics
import sys

ROW     = "width_mc"
UNIT    = "ps"
LIMIT   = 300.0
SAMPLES = 40
COLUMNS = ("row", "where", "value", "unit", "netlist")

SAMPLE = re.compile(r"(.+) sample (\d+)")


class StatsError(Exception):
    pass


# ==============================================================================
#  Values
# ==============================================================================

def read_samples(path, row=ROW):
    """Sample values of one row, as {(netlist, point): {sample: value}}."""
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

    points = {}
    for number, line in enumerate(lines, start=2):
        if line["row"] != row:
            continue
        where = SAMPLE.fullmatch(line["where"] or "")
        if not where:
            raise StatsError(f"{path}, line {number}: {row} without a sample number ('{line['where']}')")
        if line["unit"] != UNIT:
            raise StatsError(f"{path}, line {number}: unit '{line['unit']}', not {UNIT}")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise StatsError(f"{path}, line {number}: unreadable value '{line['value']}'") from None
        if not math.isfinite(value) or value < 0:
            raise StatsError(f"{path}, line {number}: value {line['value']} is not a width error magnitude")

        point, sample = where.group(1), int(where.group(2))
        found = points.setdefault((line["netlist"], point), {})
        if sample in found:
            raise StatsError(f"{path}, line {number}: sample {sample} of {point} given twice")
        found[sample] = value

    if not points:
        raise StatsError(f"{path} holds no {row} row")
    return points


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


def stats(values, limit=LIMIT):
    """Mean, sample standard deviation (n - 1), greatest value and count above the limit."""
    if len(values) < 2:
        raise StatsError(f"{len(values)} sample, at least 2 are needed for a sigma")
    numbers = list(values.values())
    worst_sample = max(values, key=lambda sample: (values[sample], -sample))
    return Stats(len(values), statistics.fmean(numbers), statistics.stdev(numbers), values[worst_sample],
                 worst_sample, sum(value > limit for value in numbers), min(values), max(values))


# ==============================================================================
#  Report
# ==============================================================================

HEADER = ("netlist", "point", "samples", "n", "mean ps", "sigma ps", "worst ps", "worst sample", "over")


def table(results, limit=LIMIT):
    rows = [HEADER[:-1] + (f"over {limit:g} ps",)]
    for (netlist, point), found in results:
        rows.append((netlist, point, f"{found.first_sample}..{found.last_sample}", str(found.count),
                     f"{found.mean:.2f}", f"{found.sigma:.2f}", f"{found.worst:.2f}",
                     str(found.worst_sample), str(found.over)))
    widths = [max(len(row[column]) for row in rows) for column in range(len(HEADER))]
    return ["  ".join(text.ljust(width) if column < 3 else text.rjust(width)
                      for column, (text, width) in enumerate(zip(row, widths))).rstrip()
            for row in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Width error statistics over the mismatch samples of "
                                                 "signoff sim values files.")
    parser.add_argument("values", nargs="+", help="spec/values.csv of a signoff sim run")
    parser.add_argument("--row", default=ROW)
    parser.add_argument("--limit", type=float, default=LIMIT, help="count the samples above this (ps)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="samples expected at every point")
    arguments = parser.parse_args(argv)

    results = []
    try:
        for path in arguments.values:
            for key, values in read_samples(path, arguments.row).items():
                if len(values) != arguments.samples:
                    raise StatsError(f"{path}: {key[1]} holds {len(values)} samples, not {arguments.samples}")
                results.append((key, stats(values, arguments.limit)))
    except StatsError as error:
        print(f"width_stats: error: {error}", file=sys.stderr)
        return 1

    print(f"{arguments.row}, sigma is the sample standard deviation (n - 1)")
    print("\n".join(table(results, arguments.limit)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
