#!/usr/bin/env python3
# ==============================================================================
#  compare.py   shifter candidates A, B and B with delay
# ==============================================================================

import argparse
import dataclasses
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT))

import values  # noqa: E402
from values import (CONFIG, CORNERS, LIMITS_FILE, NETLIST_DIR, Point, StudyError, check_idle,  # noqa: E402
                    grid, parse_where, read_values, table, worst)
from benches import ls_ratio  # noqa: E402

DEFAULT_OUT = Path("build/study/compare")


@dataclasses.dataclass(frozen=True)
class Candidate:
    label: str
    variant: str
    cell: str


CANDIDATES = (
    Candidate("A", "a", "wake_ls"),
    Candidate("B", "b", "wake_lsb"),
    Candidate("B with delay", "bd", "wake_lsbd"),
)

VDDH   = (1.08, 1.32)
VDDL   = (0.7, 0.95, 1.2)
SEEDS  = 40

# The width of the nominal run at ss_cold is held below this so that the
# mismatch seeds, which shift the mean delay, stay within the 300 ps row.
WIDTH_BUDGET_PS = 230.0
RATIO_MIN       = ls_ratio.RATIO_MIN

RATIO_CORNERS  = ("ss_cold", "ss", "ss_hot", "sf_cold")
RATIO_POINT    = (1.32, 0.7)
HALVED_CORNERS = ("ss_cold", "ss", "ss_hot", "sf_cold")
ENERGY_VDD     = 1.32

ROW_FIGURES = {
    "conversion":     "converted",
    "conversion_mc":  "converted",
    "conversion_low": "converted",
    "delay":          "delay_ns",
    "width":          "width_error_ps",
    "width_mc":       "width_error_ps",
    "edge":           "edge_ps",
    "energy":         "energy_pj",
    "delay_agree":    "delay_agree_ps",
    "width_agree":    "width_agree_ps",
    "idle":           "current_na",
    "idle_hot":       "current_na",
}

ALWAYS    = ("converted", "energy_pj")
CONVERTED = ("delay_ns", "width_error_ps")


# ==============================================================================
#  Points and figures
# ==============================================================================

def collect(rows):
    return values.collect(rows, ROW_FIGURES)


def read_limits(path=LIMITS_FILE):
    return values.read_limits(("conversion", "delay", "width", "width_mc", "energy", "idle", "idle_hot"), path)


def check_pulse(found, points, conversion_only=False):
    """Every point has its figures; a seed is judged by the mismatch rows alone."""
    for point in points:
        figures = found.get(point, {})
        always, converted = (("converted",), ("width_error_ps",)) if point.sample else (ALWAYS, CONVERTED)
        if conversion_only:
            converted = ()
        missing = [name for name in always if name not in figures]
        if not missing and figures["converted"] not in (0.0, 1.0):
            raise StudyError(f"converted at {point} is {figures['converted']:g}, not 0 or 1")
        if not missing and figures["converted"] == 1.0:
            missing = [name for name in converted if name not in figures]
        if missing:
            raise StudyError(f"the pulse run at {point} gave no {', '.join(missing)}")


def least(pairs):
    """Smallest (value, point) of (point, value) pairs, the first on a tie."""
    value, point = worst((point, -value) for point, value in pairs)
    return -value, point


def pick(found, points, figure):
    return [(point, found[point][figure]) for point in points if figure in found[point]]


def worst_of_all(found, points, figure):
    """Worst figure over the points, or None when one of them lacks it."""
    if not points or any(figure not in found[point] for point in points):
        return None
    return worst(pick(found, points, figure))


# ==============================================================================
#  Runs
# ==============================================================================

def simulate(variant, bench, points, out, jobs, log, conversion_only=False):
    """Figures of one bench over a grid of points and seeds, through signoff sim."""
    corners = sorted({point.corner for point in points}, key=CORNERS.index)
    vdds = sorted({point.vdd for point in points})
    vddls = sorted({point.vddl for point in points})
    samples = max(point.sample for point in points)
    if set(points) != set(grid(corners, vdds, vddls, samples)):
        raise StudyError("the points of one run must form a full grid")

    command = ["signoff", "sim", CONFIG, bench, "-D", f"variant={variant}",
               "--corner", ",".join(corners),
               "--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in vdds),
               "--at", "vddl=" + ",".join(f"{vddl:g}" for vddl in vddls),
               "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
    log.append(shlex.join(command))

    # A missed row ends signoff sim with status 1, which is a result here, so
    # the run is judged by the figures that it left instead.
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode not in (0, 1):
        raise StudyError(f"{shlex.join(command)} exited {run.returncode}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")

    found = collect(read_values(Path(out) / "spec" / "values.csv"))
    extra = set(found) - set(points)
    if extra:
        raise StudyError(f"{shlex.join(command)} reported points not asked for: "
                         f"{', '.join(map(str, sorted(extra)))}")
    if bench == "pulse":
        check_pulse(found, points, conversion_only)
    else:
        check_idle(found, points)
    return found


def halved_netlist(variant, cell, netlists=NETLIST_DIR):
    """A study netlist with the shifter's pull-down at half width, as variant NAME_halved."""
    source = Path(netlists) / f"{variant}.spice"
    try:
        lines = source.read_text().splitlines()
    except OSError as error:
        raise StudyError(f"cannot read {source}: {error.strerror}, run 'make study-netlists'") from None
    try:
        first, last = ls_ratio.block(lines, cell)
        probe = ls_ratio.PROBES[cell]
        names = {line.split()[0][1:].upper(): first + 1 + index
                 for index, line in enumerate(lines[first + 1:last]) if line[:1] in ("x", "X")}
        for name in probe.pull_down:
            if name not in names:
                raise StudyError(f"{source}: {cell} has no X{name}")
            lines[names[name]] = ls_ratio.halve(lines[names[name]])
    except ls_ratio.RatioError as error:
        raise StudyError(f"{source}: {error}") from None
    target = Path(netlists) / f"{variant}_halved.spice"
    target.write_text("\n".join(lines) + "\n")
    return f"{variant}_halved"


def ratio_folders(pulse_root, corners, vdd, vddl):
    """Pulse run folders at the r point, by (corner, seed), read from each deck's header."""
    folders = {}
    for run in sorted(Path(pulse_root).glob("*/run.sp")):
        try:
            head = ls_ratio.header(run.read_text(), str(run))
            corner, run_vdd, run_vddl, seed = ls_ratio.point(head, str(run))
        except ls_ratio.RatioError as error:
            raise StudyError(str(error)) from None
        if corner in corners and run_vdd == vdd and run_vddl == vddl:
            folders[(corner, seed or 0)] = run.parent
    return folders


# ==============================================================================
#  Results
# ==============================================================================

@dataclasses.dataclass
class Result:
    candidate: Candidate
    conversion: tuple
    failed: int
    points: int
    width: tuple
    width_ss_cold: tuple
    width_seeds: tuple
    conversion_seeds: tuple
    delay: tuple
    energy: tuple
    idle: tuple
    idle_hot: tuple
    ratios: dict
    halved_converted: dict
    halved_seeds: tuple
    halved_width_seeds: tuple

    @property
    def ratio_worst(self):
        """Least r of the nominal pull-down over every corner and seed."""
        return least(((corner, seed), value) for (corner, seed, halved), value in self.ratios.items()
                     if not halved)


def summarize(candidate, nominal, idle, seeds, ratios, halved, halved_seeds):
    nominal_points = sorted(nominal)
    delay_points = [point for point in nominal_points if point.vddl == 0.7]
    ss_cold = [point for point in nominal_points if point.corner == "ss_cold"]
    energy_points = [point for point in nominal_points
                     if point.corner == "tt" and point.vdd == ENERGY_VDD and point.vddl in (0.7, 1.2)]
    seed_points = [point for point in sorted(seeds) if point.sample]
    if not energy_points or not seed_points:
        raise StudyError(f"{candidate.label}: the runs lack the energy points or the seeds")

    converted = pick(nominal, nominal_points, "converted")
    return Result(
        candidate,
        conversion=least(converted),
        failed=sum(1 for _, value in converted if value != 1.0),
        points=len(converted),
        width=worst(pick(nominal, nominal_points, "width_error_ps")),
        width_ss_cold=worst(pick(nominal, ss_cold, "width_error_ps")),
        width_seeds=worst(pick(seeds, seed_points, "width_error_ps")),
        conversion_seeds=least(pick(seeds, seed_points, "converted")),
        delay=worst(pick(nominal, delay_points, "delay_ns")),
        energy=worst(pick(nominal, energy_points, "energy_pj")),
        idle=worst(pick(idle, [point for point in sorted(idle) if point.corner == "tt"], "current_na")),
        idle_hot=worst(pick(idle, [point for point in sorted(idle) if point.corner == "ff_hot"], "current_na")),
        ratios=ratios,
        halved_converted={point: figures["converted"] for point, figures in sorted(halved.items())},
        halved_seeds=least(pick(halved_seeds, sorted(halved_seeds), "converted")),
        halved_width_seeds=worst_of_all(halved_seeds, [point for point in sorted(halved_seeds) if point.sample],
                                        "width_error_ps"),
    )


def ratio_table(measured, corners, samples):
    """r by (corner, seed, halved); every corner needs the nominal run and each seed."""
    ratios = {}
    for ratio in measured:
        key = (ratio.corner, ratio.seed or 0, ratio.halved)
        if key in ratios:
            raise StudyError(f"r measured twice at {ratio.corner}, seed {ratio.seed or 0}")
        ratios[key] = ratio.value
    wanted = [(corner, seed, halved) for corner in corners for seed in range(samples + 1) for halved in (False, True)]
    missing = [key for key in wanted if key not in ratios]
    if missing:
        corner, seed, halved = missing[0]
        raise StudyError(f"no r at {corner}, seed {seed}, {'halved' if halved else 'nominal'} pull-down "
                         f"({len(missing)} missing)")
    return ratios


def checks(result, limits):
    """Each check of one candidate by name, True when met."""
    return {
        "conversion":   result.conversion[0] >= limits["conversion"]
                        and result.conversion_seeds[0] >= limits["conversion"],
        "width":        result.width[0] <= limits["width"],
        "width_mc":     result.width_seeds[0] <= limits["width_mc"],
        "width_budget": result.width_ss_cold[0] <= WIDTH_BUDGET_PS,
        "delay":        result.delay[0] <= limits["delay"],
        "energy":       result.energy[0] <= limits["energy"],
        "idle":         result.idle[0] <= limits["idle"],
        "idle_hot":     result.idle_hot[0] <= limits["idle_hot"],
        "ratio":        result.ratio_worst[0] >= RATIO_MIN,
    }


def recommend(results, limits):
    """The candidate that meets every check with the least width error, or None."""
    passing = [result for result in results if all(checks(result, limits).values())]
    if not passing:
        return None
    return least((result, max(result.width[0], result.width_seeds[0])) for result in passing)[1]


# ==============================================================================
#  Comparison
# ==============================================================================

def run_candidate(candidate, out, samples, jobs, log):
    folder = Path(out) / candidate.variant
    nominal = simulate(candidate.variant, "pulse", grid(CORNERS, VDDH, VDDL), folder / "pulse", jobs, log)
    idle = simulate(candidate.variant, "idle", grid(CORNERS, VDDH, (0.7, 1.2)), folder / "idle", jobs, log)
    seeds = simulate(candidate.variant, "pulse", grid(("ss_cold",), VDDH, (0.7,), samples),
                     folder / "seeds", jobs, log)
    others = [corner for corner in RATIO_CORNERS if corner != "ss_cold"]
    simulate(candidate.variant, "pulse", grid(others, (RATIO_POINT[0],), (RATIO_POINT[1],), samples),
             folder / "ratio", jobs, log)

    halved_variant = halved_netlist(candidate.variant, candidate.cell)
    # Sign-off leaves the delay and width rows out when one run lacks them,
    # which a halved pull-down that stalls does, so only conversion is required.
    halved = simulate(halved_variant, "pulse", grid(HALVED_CORNERS, VDDH, (0.7,)), folder / "halved", jobs, log,
                      conversion_only=True)
    halved_seeds = simulate(halved_variant, "pulse", grid(("ss_cold",), VDDH, (0.7,), samples),
                            folder / "halved_seeds", jobs, log, conversion_only=True)

    runs = {**ratio_folders(folder / "seeds" / "spec" / "pulse", RATIO_CORNERS, *RATIO_POINT),
            **ratio_folders(folder / "ratio" / "spec" / "pulse", RATIO_CORNERS, *RATIO_POINT)}
    try:
        measured = ls_ratio.measure_all(list(runs.values()), ls_ratio.PROBES[candidate.cell],
                                        folder / "trip", jobs)
    except ls_ratio.RatioError as error:
        raise StudyError(f"{candidate.label}: {error}") from None
    log.append(f"benches/ls_ratio.py --cell {candidate.cell} --out {folder / 'trip'} "
               f"{folder}/{{seeds,ratio}}/spec/pulse/* (vdd {RATIO_POINT[0]:g}, vddl {RATIO_POINT[1]:g})")
    ratios = ratio_table(measured, RATIO_CORNERS, samples)
    return summarize(candidate, nominal, idle, seeds, ratios, halved, halved_seeds)


# ==============================================================================
#  Report
# ==============================================================================

def at(found, digits):
    return f"{found[0]:.{digits}f} at {found[1]}"


def converted_text(found):
    return "1 at every point" if found[0] == 1.0 else f"{found[0]:g} at {found[1]}"


def span(ratios, corner, halved, samples):
    values = [ratios[(corner, seed, halved)] for seed in range(1, samples + 1)]
    return f"{min(values):.2f} to {max(values):.2f}"


def report(results, limits, samples, log):
    print("Runs")
    for command in log:
        print(f"  {command}")

    table(f"Conversion and width error (nominal: 15 corners, VDDH {' and '.join(map(str, VDDH))} V, "
          f"VDDL {', '.join(map(str, VDDL))} V; seeds: ss_cold, VDDL 0.7 V, seeds 1 to {samples})",
          ("Candidate", "Conversion, worst", "Not converted", "Width, nominal (ps)",
           "Width, ss_cold nominal (ps)", "Width, seeds (ps)", "Conversion, seeds"),
          [(result.candidate.label, converted_text(result.conversion), f"{result.failed} of {result.points}",
            at(result.width, 1), at(result.width_ss_cold, 1), at(result.width_seeds, 1),
            converted_text(result.conversion_seeds)) for result in results])

    table(f"Delay (15 corners, VDDL 0.7 V), energy (tt, VDDH {ENERGY_VDD:g} V, VDDL 0.7 and 1.2 V) "
          "and idle current (VDDH 1.08 and 1.32 V, VDDL 0.7 and 1.2 V)",
          ("Candidate", "Delay (ns)", "Energy (pJ)", "Idle tt (nA)", "Idle ff_hot (nA)"),
          [(result.candidate.label, at(result.delay, 3), at(result.energy, 3), at(result.idle, 2),
            at(result.idle_hot, 1)) for result in results])

    rows = []
    for result in results:
        for corner in RATIO_CORNERS:
            converts = [f"{result.halved_converted[point]:g}" for point in sorted(result.halved_converted)
                        if point.corner == corner]
            rows.append((result.candidate.label, corner,
                         f"{result.ratios[(corner, 0, False)]:.2f}", span(result.ratios, corner, False, samples),
                         f"{result.ratios[(corner, 0, True)]:.2f}", span(result.ratios, corner, True, samples),
                         "/".join(converts)))
    table(f"Trip-point ratio r at VDDH {RATIO_POINT[0]:g} V and VDDL {RATIO_POINT[1]:g} V, and conversion "
          f"of the halved pull-down at VDDH {'/'.join(map(str, VDDH))} V, VDDL 0.7 V",
          ("Candidate", "Corner", "r nominal", "r over seeds", "r halved", "r halved over seeds",
           "Halved converts"), rows)

    table(f"Halved pull-down at ss_cold, VDDH {' and '.join(map(str, VDDH))} V, VDDL 0.7 V, nominal and "
          f"seeds 1 to {samples}",
          ("Candidate", "Conversion, worst", "Width, seeds (ps)"),
          [(result.candidate.label, converted_text(result.halved_seeds),
            "none, a run did not convert" if result.halved_width_seeds is None else at(result.halved_width_seeds, 1))
           for result in results])

    names = list(checks(results[0], limits))
    table(f"Checks (rows of the specification, the {WIDTH_BUDGET_PS:g} ps width budget at ss_cold and "
          f"r of at least {RATIO_MIN:g} over corners and seeds)",
          ("Candidate", *names, "r worst"),
          [(result.candidate.label, *("met" if met else "missed" for met in checks(result, limits).values()),
            f"{result.ratio_worst[0]:.2f} at {result.ratio_worst[1][0]} seed {result.ratio_worst[1][1]}")
           for result in results])

    chosen = recommend(results, limits)
    if chosen is None:
        print("\nNo candidate meets every check")
    else:
        print(f"\nEvery check met with the least width error: {chosen.candidate.label} "
              f"({max(chosen.width[0], chosen.width_seeds[0]):.1f} ps)")


# ==============================================================================
#  Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Shifter candidates inside wake_drv on the pulse and idle benches")
    parser.add_argument("--candidates", nargs="+", choices=[candidate.variant for candidate in CANDIDATES],
                        default=[candidate.variant for candidate in CANDIDATES])
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    if args.seeds < 5:
        parser.error("at least five seeds are needed")

    try:
        limits = read_limits()
        log, results = [], []
        for candidate in CANDIDATES:
            if candidate.variant in args.candidates:
                results.append(run_candidate(candidate, args.out, args.seeds, args.jobs, log))
        report(results, limits, args.seeds, log)
    except StudyError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
