#!/usr/bin/env python3
# ==============================================================================
#  crossings.py   pulse runs at the crossings of the ranges
# ==============================================================================

import argparse
import dataclasses
import math
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "study"))

import values  # noqa: E402
from values import LIMITS_FILE, StudyError, read_values, table  # noqa: E402

CONFIG      = "signoff/crossings.toml"
EXTRACTED   = Path("build/pex/wake_drv.spice")
DEFAULT_OUT = Path("build/characterise/crossings")

PASSIVE_BASES = ("ss_cold", "ss_hot", "ff_cold", "ff_hot")
PASSIVES      = ("bcs", "wcs")
WIRING_SCALES = (0.8, 1.2)

CORNERS = values.CORNERS + tuple(f"{base}_r{passive}" for base in PASSIVE_BASES for passive in PASSIVES)

ROW_FIGURES = {
    "conversion":     "converted",
    "conversion_low": "converted",
    "delay":          "delay_ns",
    "width":          "width_error_ps",
    "edge":           "edge_ps",
    "energy":         "energy_pj",
    "delay_agree":    "delay_agree_ps",
    "width_agree":    "width_agree_ps",
}

BINDING = {
    "conversion": "converted",
    "delay":      "delay_ns",
    "width":      "width_error_ps",
    "energy":     "energy_pj",
}

SHOWN = ("converted", "delay_ns", "width_error_ps", "edge_ps", "energy_pj")

SPICE_VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


# ==============================================================================
#  Crossings
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class Crossing:
    group: str
    corner: str
    base: str
    vdds: tuple
    vddl: float
    scale: float = 1.0

    @property
    def folder(self):
        return re.sub(r"[^a-z0-9.]+", "_", self.group.lower()) + "/" + self.corner


def crossings():
    found = []
    for corner in ("ss_cold", "sf_cold"):
        found.append(Crossing("slow cold", corner, corner, (1.32,), 0.7))
    for corner in ("ff_hot", "fs_hot"):
        found.append(Crossing("fast hot", corner, corner, (1.08,), 0.7))
    for corner in ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_cold"):
        found.append(Crossing("VDDL above VDDH", corner, corner, (1.08,), 1.2))

    # Typical passives first, so that the kit's res and cap corners and the
    # scaled wiring can be read against them at the same points.
    for base in PASSIVE_BASES:
        found.append(Crossing("reference", base, base, (1.08, 1.32), 0.7))
    for base in PASSIVE_BASES:
        for passive in PASSIVES:
            found.append(Crossing(f"passives {passive}", f"{base}_r{passive}", base, (1.08, 1.32), 0.7))
    for scale in WIRING_SCALES:
        for base in PASSIVE_BASES:
            found.append(Crossing(f"wiring x{scale:g}", base, base, (1.08, 1.32), 0.7, scale))
    return found


# ==============================================================================
#  Limits
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class Bound:
    row: str
    figure: str
    least: float | None
    most: float | None
    corners: tuple | None
    vdds: tuple | None
    vddls: tuple | None
    unit: str = ""

    def applies(self, corner, vdd, vddl):
        return ((self.corners is None or corner in self.corners)
                and (self.vdds is None or any(math.isclose(vdd, level) for level in self.vdds))
                and (self.vddls is None or any(math.isclose(vddl, level) for level in self.vddls)))

    def met(self, value):
        return (self.least is None or value >= self.least) and (self.most is None or value <= self.most)

    def cells(self):
        limit = f"at least {self.least:g}" if self.least is not None else f"at most {self.most:g}"
        sweeps = [", ".join(f"{level:g}" for level in sweep) if sweep else "every" for sweep in (self.vdds, self.vddls)]
        return [self.row, self.figure, f"{limit} {self.unit}".rstrip(), ", ".join(self.corners or ("every",)), *sweeps]


def levels(setting, path, row, name):
    if setting is None:
        return None
    setting = setting if isinstance(setting, list) else [setting]
    if not setting or not all(isinstance(level, (int, float)) for level in setting):
        raise StudyError(f"{path}: row {row} has an unreadable {name} sweep {setting!r}")
    return tuple(float(level) for level in setting)


def read_bounds(path=LIMITS_FILE):
    """The binding pulse rows of the limits file with their corners and sweeps."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None

    specs = {spec.get("name"): spec for spec in data.get("spec", [])}
    bounds = []
    for row, figure in BINDING.items():
        spec = specs.get(row)
        if spec is None:
            raise StudyError(f"{path} holds no row {row}")
        if spec.get("figure") != f"pulse.{figure}" or spec.get("stretch"):
            raise StudyError(f"{path}: row {row} is not the binding row of pulse.{figure}")
        least, most = spec.get("min"), spec.get("max")
        if (least is None) == (most is None) or not isinstance(least if most is None else most, (int, float)):
            raise StudyError(f"{path}: row {row} needs exactly one numeric min or max")
        at = spec.get("at", {})
        corners = spec.get("corners")
        bounds.append(Bound(row, figure,
                            None if least is None else float(least), None if most is None else float(most),
                            None if corners is None else tuple(corners),
                            levels(at.get("vdd"), path, row, "vdd"), levels(at.get("vddl"), path, row, "vddl"),
                            str(spec.get("unit", ""))))
    return bounds


# ==============================================================================
#  Judging
# ==============================================================================

def judge(figures, corner, vdd, vddl, bounds):
    """Misses and missing figures of one point, as lines of text."""
    faults = []
    for bound in bounds:
        if not bound.applies(corner, vdd, vddl):
            continue
        if bound.figure not in figures:
            faults.append(f"no {bound.figure}")
        elif not bound.met(figures[bound.figure]):
            faults.append(f"{bound.row} {figures[bound.figure]:.6g}")
    return faults


def point_figures(rows, crossing):
    """Figures of each VDDH of one crossing from its values.csv rows."""
    found = values.collect(rows, ROW_FIGURES, samples=False, corners=CORNERS)
    expected = {values.Point(crossing.corner, vdd, crossing.vddl) for vdd in crossing.vdds}
    if set(found) != expected:
        asked = ", ".join(map(str, sorted(expected)))
        given = ", ".join(map(str, sorted(found))) or "none"
        raise StudyError(f"values.csv gives the points {given} for {asked}")
    for point, figures in found.items():
        if "converted" in figures and figures["converted"] not in (0.0, 1.0):
            raise StudyError(f"converted at {point} is {figures['converted']:g}, not 0 or 1")
    return {point.vdd: found[point] for point in found}


# ==============================================================================
#  Wiring scale
# ==============================================================================

def scale_wiring(text, factor, source="netlist"):
    """Netlist text with every R and C element's value multiplied by factor."""
    if not factor > 0:
        raise StudyError(f"the wiring scale must be positive, not {factor!r}")
    lines = []
    previous = ""
    for number, line in enumerate(text.splitlines(), 1):
        kind = line[:1].upper()
        if kind == "+" and previous in ("R", "C"):
            raise StudyError(f"{source}:{number}: a continuation of an R or C line cannot be scaled")
        if kind in ("R", "C"):
            fields = line.split()
            match = SPICE_VALUE.fullmatch(fields[3]) if len(fields) == 4 else None
            if match is None or not float(match[1]) > 0:
                raise StudyError(f"{source}:{number}: cannot read the value of {line.strip()!r}")
            fields[3] = f"{float(match[1]) * factor:.9g}{match[2] or ''}"
            line = " ".join(fields)
        if kind != "+":
            previous = kind
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_scaled(source, factor, folder):
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {source}: {error.strerror}") from None
    target = Path(folder) / f"{Path(source).stem}_x{factor:g}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source}, wiring R and C times {factor:g}\n" + scale_wiring(text, factor, str(source)))
    return target


# ==============================================================================
#  Runs
# ==============================================================================

def simulate(crossing, out, jobs, netlist=None, config=CONFIG):
    """Figures by VDDH of one crossing, through signoff sim, and its command."""
    command = ["signoff", "sim", str(config), "pulse"]
    if netlist is not None:
        command += ["-D", f"netlist={netlist}"]
    command += ["--corner", crossing.corner,
                "--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in crossing.vdds),
                "--at", f"vddl={crossing.vddl:g}",
                "--samples", "0", "-j", str(jobs), "--out", str(out)]

    # A missed row ends signoff sim with status 1, which is a result here, so
    # the run is judged by the figures that it left.
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode not in (0, 1):
        raise StudyError(f"{shlex.join(command)} exited {run.returncode}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return point_figures(read_values(Path(out) / "spec" / "values.csv"), crossing), command


def cell(figures, name, bound):
    if name not in figures:
        return "none" if bound else "-"
    text = f"{figures[name]:.0f}" if name == "converted" else f"{figures[name]:.4g}"
    return text if bound else f"({text})"


def report(results, bounds):
    """Table rows of every point and the faults found, by point."""
    rows, faults = [], []
    for crossing, found, error in results:
        for vdd in crossing.vdds:
            where = (crossing.group, crossing.corner, f"{vdd:g}", f"{crossing.vddl:g}")
            if error is not None:
                rows.append([*where, *("-" for _ in SHOWN), "not run"])
                faults.append(f"{' '.join(where)}: {error}")
                continue
            figures = found[vdd]
            bound = {item.figure for item in bounds if item.applies(crossing.base, vdd, crossing.vddl)}
            missed = judge(figures, crossing.base, vdd, crossing.vddl, bounds)
            rows.append([*where, *(cell(figures, name, name in bound) for name in SHOWN),
                         "; ".join(missed) or "met"])
            faults += [f"{crossing.corner} {vdd:g}/{crossing.vddl:g} ({crossing.group}): {miss}" for miss in missed]
    return rows, faults


# ==============================================================================
#  Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the pulse bench at the crossings of the ranges.")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--limits", type=Path, default=LIMITS_FILE)
    parser.add_argument("--netlist", type=Path, default=EXTRACTED)
    args = parser.parse_args(argv)

    try:
        bounds = read_bounds(args.limits)
        if not args.netlist.is_file():
            raise StudyError(f"{args.netlist} does not exist, run 'make extract'")
        scaled = {scale: write_scaled(args.netlist, scale, args.out / "netlists") for scale in WIRING_SCALES}
    except StudyError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    results = []
    for crossing in crossings():
        netlist = scaled[crossing.scale] if crossing.scale != 1.0 else args.netlist
        try:
            found, command = simulate(crossing, args.out / crossing.folder, args.jobs, netlist, args.config)
            print(shlex.join(command), flush=True)
            results.append((crossing, found, None))
        except StudyError as error:
            results.append((crossing, None, str(error).splitlines()[0]))
            print(f"crossings: {error}", file=sys.stderr, flush=True)

    rows, faults = report(results, bounds)
    table(f"Binding rows of {args.limits}", ("row", "figure", "limit", "corners", "VDDH", "VDDL"),
          [bound.cells() for bound in bounds])
    print("\nA figure in parentheses has no binding row at its point. The wiring rows scale "
          "every R and C of the extracted netlist and are a sensitivity, not a kit corner.")
    table("Pulse bench at the crossings", ("crossing", "corner", "VDDH", "VDDL", *SHOWN, "result"), rows)

    if faults:
        print(f"\n{len(faults)} binding figures missed or missing:")
        for fault in faults:
            print(f"  {fault}")
        return 1
    print(f"\nEvery binding figure is met at all {len(rows)} points.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
