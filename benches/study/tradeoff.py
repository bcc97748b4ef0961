#!/usr/bin/env python3
# ==============================================================================
#  tradeoff.py   driver final-stage sweep and baseline shifter comparison
# ==============================================================================

import argparse
import dataclasses
import re
import shlex
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import values  # noqa: E402
from values import (CONFIG, CORNERS, LIMITS_FILE, NETLIST_DIR, Point, StudyError, check_idle,  # noqa: E402
                    grid, read_values, table, worst)

DEFAULT_OUT = Path("build/study/tradeoff")

SWEEP    = ("d40", "d48", "d56", "d64")
BASELINE = ("a", "x")

# Chain budgets of the architecture, section 3.2
CHAIN_IDLE_HOT_NA = 290.0
CHAIN_IDLE_NA     = 8.0
CHAIN_ENERGY_PJ   = 0.57

# A tenth of every chain budget is held back for the extracted wiring, which
# adds switched capacitance on S1 to S3 and OUT that the schematic lacks.
WIRING_SHARE = 0.10

LOAD_PF    = 0.5
ENERGY_VDD = 1.32
EDGE_POINT = ("ss_cold", 1.08, 0.7)

ROW_FIGURES = {
    "conversion":     "converted",
    "conversion_low": "converted",
    "delay":          "delay_ns",
    "width":          "width_error_ps",
    "edge":           "edge_ps",
    "energy":         "energy_pj",
    "delay_agree":    "delay_agree_ps",
    "width_agree":    "width_agree_ps",
    "idle":           "current_na",
    "idle_hot":       "current_na",
}

# A converted run prints every pulse figure, one that does not convert only these.
ALWAYS    = ("converted", "energy_pj")
CONVERTED = ("delay_ns", "width_error_ps", "edge_ps", "delay_agree_ps", "width_agree_ps")


# ==============================================================================
#  Points and figures
# ==============================================================================

# The sweep and the baseline run no mismatch samples, so a sample is an error.
def parse_where(text):
    return values.parse_where(text, samples=False)


def collect(rows):
    return values.collect(rows, ROW_FIGURES, samples=False)


def read_limits(path=LIMITS_FILE):
    return values.read_limits(("conversion", "delay", "width", "energy", "idle", "idle_hot", "edge"), path)


def check_pulse(found, points):
    for point in points:
        figures = found.get(point, {})
        missing = [name for name in ALWAYS if name not in figures]
        if not missing and figures["converted"] not in (0.0, 1.0):
            raise StudyError(f"converted at {point} is {figures['converted']:g}, not 0 or 1")
        if not missing and figures["converted"] == 1.0:
            missing = [name for name in CONVERTED if name not in figures]
        if missing:
            raise StudyError(f"the pulse run at {point} gave no {', '.join(missing)}")


def worst_of(found, points, figure):
    return worst((point, found[point][figure]) for point in points if figure in found[point])


# ==============================================================================
#  Inputs
# ==============================================================================

DEVICE = re.compile(r"^X\S+\s+(\S+)\s+\S+\s+\S+\s+\S+\s+(sg13_lv_[np]mos)\s+(.*)$", re.IGNORECASE)


def final_stage(text, source="netlist"):
    """(Wn, Wp) in um of the wake_chain's final stage, the devices that drive Y."""
    body = re.search(r"^\.subckt wake_chain .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise StudyError(f"{source} holds no wake_chain")

    widths = {}
    for line in body[0].splitlines():
        match = DEVICE.match(line.strip())
        if not match:
            continue
        width = re.search(r"\bw=([0-9.]+)u\b", match[3])
        if not width:
            raise StudyError(f"{source}: no width in {line.strip()!r}")
        kind = match[2].lower()[-4]
        widths.setdefault(match[1].upper(), {})[kind] = float(width[1])

    final = widths.get("Y", {})
    if set(final) != {"n", "p"}:
        raise StudyError(f"{source}: the wake_chain has no NMOS and PMOS on Y")
    return final["n"], final["p"]


def read_final_stage(variant, netlists=NETLIST_DIR):
    path = Path(netlists) / f"{variant}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    return final_stage(text, str(path))


# ==============================================================================
#  Runs
# ==============================================================================

def simulate(variant, bench, points, out, jobs, log):
    """Figures of one bench over a grid of points, through signoff sim."""
    corners = sorted({point.corner for point in points}, key=CORNERS.index)
    vdds = sorted({point.vdd for point in points})
    vddls = sorted({point.vddl for point in points})
    if len(points) != len(corners) * len(vdds) * len(vddls):
        raise StudyError("the points of one run must form a full grid")

    command = ["signoff", "sim", CONFIG, bench, "-D", f"variant={variant}",
               "--corner", ",".join(corners),
               "--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in vdds),
               "--at", "vddl=" + ",".join(f"{vddl:g}" for vddl in vddls),
               "--samples", "0", "-j", str(jobs), "--out", str(out)]
    log.append(shlex.join(command))

    # signoff sim exits 1 when a row is missed at these points, which is a result
    # here, so the run is judged by the figures that it left instead.
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode not in (0, 1):
        raise StudyError(f"{shlex.join(command)} exited {run.returncode}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")

    found = collect(read_values(Path(out) / "spec" / "values.csv"))
    extra = set(found) - set(points)
    if extra:
        raise StudyError(f"{shlex.join(command)} reported points not asked for: {', '.join(map(str, sorted(extra)))}")
    (check_pulse if bench == "pulse" else check_idle)(found, points)
    return found


# ==============================================================================
#  Final-stage sweep
# ==============================================================================

@dataclasses.dataclass
class SweepPoint:
    variant: str
    final_nmos: float
    final_pmos: float
    idle_hot: tuple
    idle: tuple
    energy: tuple
    edge: float
    delay: float
    edge_worst: tuple
    delay_worst: tuple

    @property
    def energy_own(self):
        """Energy less the load's CL VDD^2, all of it charged to the chain."""
        return self.energy[0] - LOAD_PF * ENERGY_VDD ** 2


def sweep_point(variant, final, idle_found, energy_found, pulse_found):
    edge_point = Point(*EDGE_POINT)
    if edge_point not in pulse_found:
        raise StudyError(f"{variant}: no pulse run at {edge_point}")
    for point in sorted(pulse_found):
        if pulse_found[point]["converted"] != 1.0:
            raise StudyError(f"{variant}: OUT does not convert at {point}")
    at_edge = pulse_found[edge_point]

    idle_hot = [point for point in idle_found if point.corner == "ff_hot"]
    idle_tt = [point for point in idle_found if point.corner == "tt"]
    if not idle_hot or not idle_tt:
        raise StudyError(f"{variant}: the idle runs lack ff_hot or tt")

    return SweepPoint(
        variant, final[0], final[1],
        idle_hot=worst_of(idle_found, idle_hot, "current_na"),
        idle=worst_of(idle_found, idle_tt, "current_na"),
        energy=worst_of(energy_found, list(energy_found), "energy_pj"),
        edge=at_edge["edge_ps"],
        delay=at_edge["delay_ns"],
        edge_worst=worst_of(pulse_found, list(pulse_found), "edge_ps"),
        delay_worst=worst_of(pulse_found, list(pulse_found), "delay_ns"),
    )


def judge(point, limits):
    """Checks of one sweep point by name, each True when met."""
    keep = 1 - WIRING_SHARE
    return {
        "idle_hot":        point.idle_hot[0] <= limits["idle_hot"],
        "idle":            point.idle[0] <= limits["idle"],
        "energy":          point.energy[0] <= limits["energy"],
        "chain_idle_hot":  point.idle_hot[0] <= keep * CHAIN_IDLE_HOT_NA,
        "chain_idle":      point.idle[0] <= keep * CHAIN_IDLE_NA,
        "chain_energy":    point.energy_own <= keep * CHAIN_ENERGY_PJ,
    }


def recommend(points, limits):
    """The widest final stage that meets every check, or None."""
    passing = [point for point in points if all(judge(point, limits).values())]
    if not passing:
        return None
    return max(passing, key=lambda point: point.final_pmos)


def run_sweep(variants, out, jobs, netlists=NETLIST_DIR):
    limits = read_limits()
    log, points = [], []
    for variant in variants:
        final = read_final_stage(variant, netlists)
        folder = Path(out) / variant
        idle_found = simulate(variant, "idle", grid(("ff_hot", "tt"), (ENERGY_VDD,), (0.7, 1.2)),
                              folder / "idle", jobs, log)
        energy_found = simulate(variant, "pulse", grid(("tt",), (ENERGY_VDD,), (0.7, 1.2)),
                                folder / "energy", jobs, log)
        pulse_found = simulate(variant, "pulse", grid(CORNERS, (1.08, 1.32), (0.7,)),
                               folder / "pulse", jobs, log)
        points.append(sweep_point(variant, final, idle_found, energy_found, pulse_found))
    report_sweep(points, limits, log)
    return points


# ==============================================================================
#  Baseline comparison
# ==============================================================================

def run_baseline(variants, out, jobs):
    limits = read_limits()
    points = grid(CORNERS, (1.08, 1.32), (0.7,))
    log, results = [], {}
    for variant in variants:
        folder = Path(out) / variant
        pulse_found = simulate(variant, "pulse", points, folder / "pulse", jobs, log)
        idle_found = simulate(variant, "idle", points, folder / "idle", jobs, log)
        results[variant] = {point: {**pulse_found[point], **idle_found[point]} for point in points}
    report_baseline(results, points, limits, log)
    return results


def misses(found, points, figure, limit, lower=False):
    """Points whose figure lies past the limit; a missing figure counts as a miss."""
    count = 0
    for point in points:
        value = found[point].get(figure)
        if value is None or (value < limit if lower else value > limit):
            count += 1
    return count


# ==============================================================================
#  Report
# ==============================================================================

def number(value, digits):
    return "none" if value is None else f"{value:.{digits}f}"


def left(value, budget):
    return f"{1 - value / budget:.1%}"


def where(found):
    return f"{found[0]:.1f} at {found[1]}"


def report_runs(log):
    print("Runs")
    for command in log:
        print(f"  {command}")


def report_sweep(points, limits, log):
    report_runs(log)

    table(f"Final-stage sweep (idle at VDDH {ENERGY_VDD:g} V worst over VDDL, energy at tt and "
          f"{ENERGY_VDD:g} V worst over VDDL, edge and delay at {Point(*EDGE_POINT)})",
          ("Variant", "Final Wn/Wp (um)", "Idle ff_hot (nA)", "Idle tt (nA)", "Energy tt (pJ)",
           "Edge ss_cold (ps)", "Delay ss_cold (ns)"),
          [(point.variant, f"{point.final_nmos:g}/{point.final_pmos:g}", number(point.idle_hot[0], 1),
            number(point.idle[0], 2), number(point.energy[0], 3), number(point.edge, 1),
            number(point.delay, 3)) for point in points])

    table(f"Chain budgets, with the whole block less the load charged to the chain "
          f"({WIRING_SHARE:.0%} of each budget is held back for wiring)",
          ("Variant", "Idle ff_hot (nA)", f"Left of {CHAIN_IDLE_HOT_NA:g}", "Idle tt (nA)",
           f"Left of {CHAIN_IDLE_NA:g}", "Energy less load (pJ)", f"Left of {CHAIN_ENERGY_PJ:g}", "Meets"),
          [(point.variant,
            f"{point.idle_hot[0]:.1f}", left(point.idle_hot[0], CHAIN_IDLE_HOT_NA),
            f"{point.idle[0]:.2f}", left(point.idle[0], CHAIN_IDLE_NA),
            f"{point.energy_own:.3f}", left(point.energy_own, CHAIN_ENERGY_PJ),
            "yes" if all(judge(point, limits).values()) else "no") for point in points])

    table(f"Rows over 15 corners at VDDL 0.7 V (edge stretch limit {limits['edge']:g} ps, "
          f"delay limit {limits['delay']:g} ns)",
          ("Variant", "Edge worst (ps)", "Delay worst (ns)"),
          [(point.variant, where(point.edge_worst),
            f"{point.delay_worst[0]:.3f} at {point.delay_worst[1]}") for point in points])

    chosen = recommend(points, limits)
    if chosen is None:
        print("\nRecommended final stage: none of the sweep points meets every budget")
    else:
        print(f"\nRecommended final stage: {chosen.variant}, {chosen.final_nmos:g}/{chosen.final_pmos:g} um, "
              f"edge row {chosen.edge_worst[0]:.1f} ps at {chosen.edge_worst[1]}")


def report_baseline(results, points, limits, log):
    report_runs(log)

    columns = ["Corner", "VDDH"]
    for variant in results:
        columns += [f"{variant} conv", f"{variant} delay", f"{variant} width", f"{variant} energy",
                    f"{variant} idle"]
    rows = []
    for point in points:
        row = [point.corner, f"{point.vdd:g}"]
        for found in results.values():
            figures = found[point]
            row += [f"{figures['converted']:g}", number(figures.get("delay_ns"), 3),
                    number(figures.get("width_error_ps"), 1), number(figures["energy_pj"], 3),
                    number(figures["current_na"], 2)]
        rows.append(row)
    table("Baseline against candidate A at VDDL 0.7 V (delay ns, width error ps, energy pJ, idle nA)",
          columns, rows)

    table("Summary over the same points", ["Figure", *results], summary_rows(results, points, limits))


def worst_text(found, points, figure, digits):
    pairs = [(point, found[point][figure]) for point in points if figure in found[point]]
    if not pairs:
        return "none"
    value, point = worst(pairs)
    return f"{value:.{digits}f} at {point}"


def summary(found, points, limits):
    """Worst figures of one variant over the comparison points, as text."""
    tt = [point for point in points if point.corner == "tt"]
    hot = [point for point in points if point.corner == "ff_hot"]
    converted = len(points) - misses(found, points, "converted", limits["conversion"], lower=True)
    over = misses(found, points, "width_error_ps", limits["width"])
    return {
        "Converted points":                        f"{converted} of {len(points)}",
        "Delay worst (ns)":                        worst_text(found, points, "delay_ns", 3),
        "Width error worst (ps)":                  worst_text(found, points, "width_error_ps", 1),
        f"Width error over {limits['width']:g} ps or none": f"{over} of {len(points)}",
        "Energy worst, tt (pJ)":                   worst_text(found, tt, "energy_pj", 3),
        "Idle worst, tt (nA)":                     worst_text(found, tt, "current_na", 2),
        "Idle worst, ff_hot (nA)":                 worst_text(found, hot, "current_na", 1),
    }


def summary_rows(results, points, limits):
    columns = [summary(found, points, limits) for found in results.values()]
    return [(name, *(column[name] for column in columns)) for name in columns[0]]


# ==============================================================================
#  Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Driver final-stage sweep and baseline shifter comparison.")
    parser.add_argument("study", choices=("sweep", "baseline"))
    parser.add_argument("--variants", nargs="+", help="study variants, as folders under xschem/study")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    try:
        if args.study == "sweep":
            run_sweep(args.variants or SWEEP, args.out, args.jobs)
        else:
            run_baseline(args.variants or BASELINE, args.out, args.jobs)
    except StudyError as error:
        print(f"tradeoff: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
