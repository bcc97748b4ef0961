#!/usr/bin/env python3
# ==============================================================================
#  datasheet.py   datasheet of the gated wake driver
# ==============================================================================

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Import witrail from this tree, as benches/pulse_post.py does
sys.path.insert(0, str(ROOT))

from witrail.waves import WaveError, measure_pulse, read_raw, vector  # noqa: E402

CELL        = "wake_drv"
LIMITS_FILE = ROOT / "signoff" / "wake_drv.limits.toml"
COMMAND     = "signoff run signoff/wake_drv.toml"
SHEET_NAME  = "wake_drv.rst"
PULSE_PLOT  = "pulse_tt.png"
CORNER_PLOT = "corners.png"

# Run folder of the waveform plot, and VDDL of the corner plot
PULSE_CORNER = "tt"
PULSE_VDD    = 1.32
PULSE_VDDL   = 0.7
CORNER_VDDL  = 0.7

DELAY_FIGURE = "pulse.delay_ns"
WIDTH_FIGURE = "pulse.width_error_ps"

# Gates that IN drives in the schematic, total width and length in um
IN_GATES     = ("MPI", "MNI", "MNS", "MNBD")
IN_GATE_W_UM = 14.5
IN_GATE_L_UM = 0.13

SUPPLIES = {"vdd": "VDDH", "vddl": "VDDL"}
PREFIXES = "fpnumk"
STATUS   = {"pass": "met", "fail": "missed"}

VIEWS = (
    ("Symbol", "xschem/wake_drv.sym",
     "xschem symbol with the ports of section 2 in netlist order"),
    ("Layout abstract", "lef/wake_drv.lef",
     "LEF abstract of the block outline, pins and obstructions, written from the GDS"),
    ("Behavioural model", "verilog/wake_drv.v",
     "Verilog model with power pins (section 5.1)"),
)


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Text helpers
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:g}"


def figure_text(value):
    return f"{value:.5g}"


def listing(words):
    words = [str(word) for word in words]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def quantity(setting, unit):
    """A SPICE value such as '500f' with its unit, as '500 fF'."""
    match = re.fullmatch(rf"\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*([{PREFIXES}]?)\s*", str(setting).lower())
    if not match:
        raise DatasheetError(f"corner parameter value {setting!r} is not a number with a SPICE suffix")
    return f"{number(float(match[1]))} {match[2]}{unit}"


def heading(title, mark):
    return [title, mark * len(title), ""]


def table(headers, rows, widths):
    """reStructuredText simple table; each cell wraps at its column's width."""
    cells = []
    for row in rows:
        wrapped = [textwrap.wrap(str(cell), width, break_on_hyphens=False) or [""]
                   for cell, width in zip(row, widths)]
        if not wrapped[0][0]:
            raise DatasheetError(f"table row {row} has an empty first cell")
        height = max(len(lines) for lines in wrapped)
        cells.append([lines + [""] * (height - len(lines)) for lines in wrapped])

    sizes = [max([len(header)] + [len(line) for row in cells for line in row[index]])
             for index, header in enumerate(headers)]
    rule = "  ".join("=" * size for size in sizes)

    def line(parts):
        return "  ".join(part.ljust(size) for part, size in zip(parts, sizes)).rstrip()

    lines = [rule, line(headers), rule]
    for row in cells:
        lines += [line([column[index] for column in row]) for index in range(len(row[0]))]
    return lines + [rule, ""]


def where_text(where):
    """'ss_cold vdd=1.08 vddl=0.7 sample 11' as 'ss_cold, VDDH 1.08 V, VDDL 0.7 V, sample 11'."""
    match = re.fullmatch(r"(\w+)((?: \w+=[-+.\w]+)*)(?: sample (\d+))?", where)
    if not match:
        return where
    parts = [match[1]]
    for setting in match[2].split():
        key, value = setting.split("=")
        parts.append(f"{SUPPLIES[key]} {value} V" if key in SUPPLIES else f"{key} {value}")
    if match[3]:
        parts.append(f"sample {match[3]}")
    return ", ".join(parts)


# ------------------------------------------------------------------------------
#  Limits
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    about: str
    low: float | None
    high: float | None
    stretch: bool
    corners: tuple
    samples: int
    at: dict

    @property
    def bench(self):
        return not self.figure.endswith(".area_um2")

    @property
    def label(self):
        return f"{self.name} (stretch)" if self.stretch else self.name

    @property
    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{number(self.low)} to {number(self.high)}"
        return f"at most {number(self.high)}" if self.high is not None else f"at least {number(self.low)}"

    def points(self, key, corners):
        """Values of a corner setting that the row is judged at."""
        if key in self.at:
            values = self.at[key]
            return list(values) if isinstance(values, list) else [values]
        if key == "vdd":
            return sorted({corner["vdd"] for corner in corners})
        if any(key not in corner["params"] for corner in corners):
            raise DatasheetError(f"row {self.name} sweeps no {key}, and a corner sets none")
        return sorted({corner["params"][key] for corner in corners})

    def where(self, corner_count):
        if not self.bench:
            return "layout, bounding box"
        if self.samples:
            parts = [f"{self.samples} mismatch seeds at "
                     + (listing(self.corners) if self.corners else "the typical corner")]
        else:
            parts = [listing(self.corners) if self.corners else f"{corner_count} corners"]
        for key, values in self.at.items():
            values = values if isinstance(values, list) else [values]
            text = listing(number(value) if isinstance(value, (int, float)) else value for value in values)
            parts.append(f"{SUPPLIES[key]} {text} V" if key in SUPPLIES else f"{key} {text}")
        return ", ".join(parts)


@dataclass(frozen=True)
class Limits:
    corners: list
    rows: list

    def row(self, figure):
        """The binding row without mismatch samples that judges figure."""
        for row in self.rows:
            if row.figure == figure and not row.stretch and not row.samples:
                return row
        raise DatasheetError(f"the limits hold no binding row of {figure} without samples")

    def param(self, key):
        """A corner parameter that every corner sets alike."""
        values = {str(corner["params"].get(key)) for corner in self.corners}
        if len(values) != 1 or "None" in values:
            raise DatasheetError(f"the corners do not share one value of {key} ({', '.join(sorted(values))})")
        return values.pop()

    def span(self, key):
        """Least and greatest value of a supply over the binding bench rows."""
        values = [float(value) for row in self.rows if row.bench and not row.stretch
                  for value in row.points(key, self.corners)]
        if not values:
            raise DatasheetError(f"no binding row is judged at any value of {key}")
        return min(values), max(values)


def read_limits(path=LIMITS_FILE):
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read the limits {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not valid TOML: {error}") from None

    corners = data.get("corner")
    specs = data.get("spec")
    if not corners or not specs:
        raise DatasheetError(f"{path} holds no [[corner]] or no [[spec]] table")
    for corner in corners:
        if not {"name", "process", "vdd", "temp", "params"} <= set(corner):
            raise DatasheetError(f"{path}: corner {corner.get('name', '?')} lacks name, process, vdd, temp or params")

    rows = []
    for spec in specs:
        if "name" not in spec or "figure" not in spec or ("min" not in spec and "max" not in spec):
            raise DatasheetError(f"{path}: spec {spec.get('name', '?')} lacks a name, a figure or a bound")
        about = spec.get("about") or ("area of the layout's bounding box"
                                      if spec["figure"].endswith(".area_um2") else spec["figure"])
        rows.append(Row(spec["name"], spec["figure"], spec.get("unit", ""), about,
                        spec.get("min"), spec.get("max"), bool(spec.get("stretch", False)),
                        tuple(spec.get("corners", ())), int(spec.get("samples", 0)), dict(spec.get("at", {}))))
    return Limits(corners, rows)


# ------------------------------------------------------------------------------
#  Sign-off run
# ------------------------------------------------------------------------------

def read_report(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read the sign-off report {path}: {error.strerror}; "
                             f"run '{COMMAND}' first") from None
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not valid JSON ({error.msg}, line {error.lineno})") from None

    checks = report.get("checks") if isinstance(report, dict) else None
    spec = checks.get("spec") if isinstance(checks, dict) else None
    if not isinstance(spec, dict):
        raise DatasheetError(f"{path} holds no spec check, so it gives no figure for the datasheet")
    if report.get("name") != CELL:
        raise DatasheetError(f"{path} is the report of {report.get('name')!r}, not of {CELL}")
    if not isinstance(spec.get("items"), list) or not isinstance(spec.get("figures"), dict):
        raise DatasheetError(f"{path}: the spec check holds no item list or no figures")
    return report


def report_figure(figures, key, path):
    entry = figures.get(key)
    value = entry.get("value") if isinstance(entry, dict) else entry
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{path} gives no finite figure {key}")
    return float(value)


def row_status(report, row, path):
    """met or missed, as the report judged the row."""
    spec = report["checks"]["spec"]
    if row.stretch:
        for note in spec.get("notes", []):
            match = re.match(rf"stretch row {re.escape(row.name)}, (\w+):", str(note))
            if match:
                if match[1] not in ("met", "missed"):
                    raise DatasheetError(f"{path}: stretch row {row.name} is '{match[1]}', neither met nor missed")
                return match[1]
        raise DatasheetError(f"{path} holds no note on stretch row {row.name}")

    for item in spec["items"]:
        if isinstance(item, dict) and item.get("name") == row.name:
            if item.get("status") not in STATUS:
                raise DatasheetError(f"{path}: row {row.name} has status {item.get('status')!r}, "
                                     f"neither pass nor fail")
            return STATUS[item["status"]]
    raise DatasheetError(f"{path} holds no item for row {row.name} in its spec check")


def read_values(path):
    """Values of every row in a values.csv, as {row: [(where, value, unit)]}."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except csv.Error as error:
        raise DatasheetError(f"{path} is not a readable CSV file: {error}") from None
    if not lines or not {"row", "where", "value", "unit"} <= set(lines[0]):
        raise DatasheetError(f"{path} holds no lines with the columns row, where, value and unit")

    values = {}
    for line in lines:
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value) or not line["row"] or not line["where"]:
            raise DatasheetError(f"{path}: unreadable line {line}")
        values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    return values


@dataclass(frozen=True)
class Result:
    row: Row
    worst: float
    where: str
    least: float
    greatest: float
    status: str


def result(report, values, row, report_path, values_path):
    worst = report_figure(report["checks"]["spec"]["figures"], f"spec.{row.name}", report_path)
    status = row_status(report, row, report_path)
    found = values.get(row.name)
    if not found:
        raise DatasheetError(f"{values_path} holds no value of row {row.name}")
    for _, _, unit in found:
        if unit != row.unit:
            raise DatasheetError(f"{values_path} gives row {row.name} in {unit!r}, the limits in {row.unit!r}")

    # The report gives the worst value, and values.csv the points it came from
    points = [where for where, value, _ in found if math.isclose(value, worst, rel_tol=1e-9, abs_tol=1e-15)]
    if not points:
        raise DatasheetError(f"{report_path} gives {row.name} = {worst:g}, which {values_path} does not hold, "
                             f"so the two files come from different runs")
    noun = "samples" if all(" sample " in where for where, _, _ in found) else "points"
    if len(points) == len(found) > 1:
        where = f"all {len(found)} {noun}"
    elif len(points) > 1:
        where = f"{where_text(points[0])}, and {len(points) - 1} more {noun}"
    else:
        where = where_text(points[0])
    numbers = [value for _, value, _ in found]
    return Result(row, worst, where, min(numbers), max(numbers), status)


def checkout(root=ROOT):
    """Short commit of the checkout, and whether it holds local changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True)
    except (FileNotFoundError, NotADirectoryError) as error:
        raise DatasheetError(f"cannot run git in {root} ({error}), so the sheet cannot name its commit") from None
    if head.returncode != 0 or status.returncode != 0 or not head.stdout.strip():
        reason = (head.stderr or status.stderr).strip() or "no commit"
        raise DatasheetError(f"{root} is not a git checkout with a commit ({reason}), "
                             f"so the sheet cannot name its commit")
    return head.stdout.strip(), bool(status.stdout.strip())


# ------------------------------------------------------------------------------
#  Waveforms
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Waveform:
    folder: str
    time: object
    wave_in: object
    wave_out: object
    vddh: float
    vddl: float
    pulse: object


def read_waveform(runs):
    folder = f"{PULSE_CORNER}_vdd_{number(PULSE_VDD)}_vddl_{number(PULSE_VDDL)}"
    run = Path(runs) / "pulse" / folder
    if not run.is_dir():
        raise DatasheetError(f"the run folder {run} is missing")
    path = run / "pulse.raw"
    if not path.is_file():
        raise DatasheetError(f"the run folder {run} holds no pulse.raw")

    waves = read_raw(path)
    time = vector(waves, "time", path)
    wave_in, wave_out = vector(waves, "v(in)", path), vector(waves, "v(out)", path)
    vddh, vddl = float(vector(waves, "v(vddh)", path)[0]), float(vector(waves, "v(vddl)", path)[0])
    pulse = measure_pulse(time, wave_in, wave_out, vddl, vddh)
    if not pulse.both_edges:
        raise DatasheetError(f"{path}: OUT lacks an edge of the measured pulse, so it gives no delay or width")
    return Waveform(f"pulse/{folder}", time, wave_in, wave_out, vddh, vddl, pulse)


def corner_series(limits, values, figure, values_path):
    """{vdd: [value per corner]} of a figure's row at VDDL CORNER_VDDL."""
    row = limits.row(figure)
    if CORNER_VDDL not in [float(value) for value in row.points("vddl", limits.corners)]:
        raise DatasheetError(f"row {row.name} is not judged at VDDL {number(CORNER_VDDL)} V")

    found = {}
    for where, value, _ in values.get(row.name, []):
        match = re.fullmatch(r"(\w+) vdd=([\d.]+) vddl=([\d.]+)", where)
        if not match:
            raise DatasheetError(f"{values_path}: row {row.name} has the point '{where}', not 'corner vdd=V vddl=V'")
        if float(match[3]) == CORNER_VDDL:
            found[match[1], float(match[2])] = value

    series = {}
    for vdd in row.points("vdd", limits.corners):
        series[float(vdd)] = []
        for corner in limits.corners:
            key = (corner["name"], float(vdd))
            if key not in found:
                raise DatasheetError(f"{values_path} holds no {row.name} at {corner['name']}, "
                                     f"VDDH {number(vdd)} V, VDDL {number(CORNER_VDDL)} V")
            series[float(vdd)].append(found[key])
    return row, series


# ------------------------------------------------------------------------------
#  Plots
# ------------------------------------------------------------------------------

def plot_pulse(waveform, path):
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7.5, 3.2))
    axes.plot(waveform.time * 1e9, waveform.wave_in, label="IN")
    axes.plot(waveform.time * 1e9, waveform.wave_out, label="OUT")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"{PULSE_CORNER}, VDDH {number(waveform.vddh)} V, VDDL {number(waveform.vddl)} V")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def axis_label(row):
    """'pulse.width_error_ps' as 'width error (ps)'."""
    name = row.figure.split(".")[-1].rsplit("_", 1)[0].replace("_", " ")
    return f"{name} ({row.unit})"


def plot_corners(corners, panels, path):
    from matplotlib import pyplot

    figure, axes_list = pyplot.subplots(len(panels), 1, figsize=(7.5, 5.5), sharex=True)
    for axes, (label, limit, series) in zip(axes_list, panels):
        for vdd, values in series.items():
            axes.plot(range(len(corners)), values, marker="o", label=f"VDDH {number(vdd)} V")
        axes.axhline(limit, color="0.4", linestyle="--", label="limit")
        axes.set_ylabel(label)
        axes.set_ylim(bottom=0)
        axes.grid(alpha=0.3)
    axes_list[0].set_title(f"VDDL {number(CORNER_VDDL)} V")
    axes_list[0].legend(loc="center", bbox_to_anchor=(0.5, 0.75), ncol=3, fontsize="small")
    axes_list[-1].set_xticks(range(len(corners)), corners, rotation=45, ha="right")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


# ------------------------------------------------------------------------------
#  Static sections
# ------------------------------------------------------------------------------

def header(source):
    title = "wake_drv gated wake driver"
    return ["..  " + "=" * 76,
            f"..  {SHEET_NAME}   datasheet of the gated wake driver",
            "..  " + "=" * 76,
            "",
            f".. Written by benches/datasheet.py from {source}.",
            "",
            "=" * len(title), title, "=" * len(title), ""]


def function_section(limits):
    load = quantity(limits.param("cload"), "F")
    width = quantity(limits.param("width"), "s")
    return heading("1 Function", "=") + textwrap.wrap(
        "wake_drv carries the gating pulse of a duty-cycled impulse receiver from the always-on VDDL "
        "domain into the VDDH domain and drives the gate of the LNA's DC switch, which is modelled as "
        f"{load}. OUT is non-inverting, so the LNA conducts while IN is high. Each pulse lasts {width}, "
        "pulses arrive 10 ns apart or more, and IN idles low between them.", 78) + [""] + textwrap.wrap(
        "An inverter in the VDDL domain makes the complement of IN. The level shifter is the set/reset "
        "current-mirror shifter (candidate B, variant q2). IN fires the set half and its complement the "
        "reset half, each a self-cutting current mirror that charges one node of a small VDDH latch, so "
        "neither input state draws static current, and the shifter's output is taken from the latch "
        "through an inverter. The latch is skewed to power up reset, and a detector in the VDDH domain "
        "holds it reset and breaks its set path while VDDL is absent, so OUT stays low whatever level IN "
        "is held at and returns low when VDDL is lost. A tapered inverter chain in the VDDH domain "
        "drives OUT. The circuit and its sizing are described in the wake_drv design notes, sections 4, "
        "5, 6 and 13.", 78) + [""]


def ports_section(limits):
    vddl, vddh = limits.span("vddl"), limits.span("vdd")
    load = quantity(limits.param("cload"), "F")
    gates = f"{number(IN_GATE_W_UM)} um of thin-oxide gate ({number(IN_GATE_L_UM)} um long, {listing(IN_GATES)})"
    rows = [("IN", "input", "VDDL", f"gating pulse, active high, loaded by {gates} and its wiring"),
            ("OUT", "output", "VDDH", f"LNA switch gate, {load}, high while IN is high"),
            ("VDDL", "supply", "", f"{number(vddl[0])} to {number(vddl[1])} V, always on"),
            ("VDDH", "supply", "", f"{number(vddh[0])} to {number(vddh[1])} V"),
            ("VSS", "ground", "", "common ground and substrate")]
    return (heading("2 Ports", "=")
            + ["The ports are listed in the following table, in the order of the symbol and of",
               "the netlist's subcircuit line.", ""]
            + table(("Port", "Direction", "Domain", "Description"), rows, (6, 10, 6, 50)))


def conditions_section(limits):
    corners = limits.corners
    vddh, vddl = limits.span("vdd"), limits.span("vddl")
    temps = sorted({corner["temp"] for corner in corners})
    edge = quantity(limits.param("tin"), "s")
    typical = [corner for corner in corners if corner["process"] == "tt" and corner["temp"] == 27]
    typical_vdd = number(typical[0]["vdd"]) if typical else ""
    typical_vddl = str(typical[0]["params"].get("vddl", "")) if typical else ""
    rows = [("VDDH", "supply", number(vddh[0]), typical_vdd, number(vddh[1]), "V"),
            ("VDDL", "supply", number(vddl[0]), typical_vddl, number(vddl[1]), "V"),
            ("T", "temperature", number(temps[0]), "27" if 27 in temps else "", number(temps[-1]), "C")]
    for key, name, unit in (("cload", "load on OUT", "F"), ("tin", "IN edge, 0 to 100 %", "s"),
                            ("width", "IN pulse width at 50 %", "s")):
        value, prefix_unit = quantity(limits.param(key), unit).split()
        rows.append((key, name, "", value, "", prefix_unit))

    processes = list(dict.fromkeys(corner["process"] for corner in corners))
    if len(corners) == len(processes) * len(temps):
        corner_text = (f"Sign-off judges the figures at {len(corners)} corners, the process corners "
                       f"{listing(processes)} at {listing(number(temp) for temp in temps)} C, unless a row of "
                       "section 4 names fewer.")
    else:
        corner_text = (f"Sign-off judges the figures at {len(corners)} corners "
                       f"({listing(corner['name'] for corner in corners)}), unless a row of section 4 names fewer.")

    return (heading("3 Operating conditions", "=")
            + ["The operating conditions are listed in the following table.", ""]
            + table(("Symbol", "Parameter", "Min", "Typ", "Max", "Unit"), rows, (6, 22, 6, 6, 6, 4))
            + textwrap.wrap(
                f"{corner_text} VDDL may lie above VDDH within these ranges. OUT is loaded by the "
                "capacitor alone, and the supplies are ideal sources outside the block. The IN edge "
                f"of {edge} is taken at the IN pin, into the load that section 2 gives for IN, so the "
                "source in the VDDL domain must be sized to make that edge at the lowest VDDL, "
                f"{number(vddl[0])} V, and at the slow cold corner.", 78) + [""]
            + textwrap.wrap(
                "Power sequencing is not covered by sign-off. While VDDH ramps up over 10 us with "
                "VDDL off, OUT stays near or below 0.1 V but reaches 0.31 VDDH at tt and 0.17 VDDH at "
                "ss_cold before the shifter's latch resolves, against the 0.1 VDDH that the design "
                "requires (``make power-states`` on the extracted netlist, stopped after 285 of 492 "
                "runs, wake_drv design notes, section 13.16). In the runs made (tt, ss_cold and ff_hot, "
                "VDDH brought up first) the first pulse after power-up converted, with a width error "
                "of at most 78 ps. After a loss of VDDL while IN is high, OUT can stay high for "
                "milliseconds before it is released. On the schematic the longest release was 1.80 ms "
                "(``make vddl-loss``, ss_cold with the lower VDDH, seed 38). The extracted block "
                "releases later, and ``make vddl-loss`` has not been run on it.",
                78, break_on_hyphens=False) + [""])


def limits_table(limits):
    rows = [(row.label, row.about, row.limit, row.unit, row.where(len(limits.corners))) for row in limits.rows]
    return (["The rows of the specification are listed in the following table. A binding row",
             "must hold at every corner and sweep point that it names, on the extracted",
             "netlist, and a stretch row gates nothing.", ""]
            + table(("Row", "Description", "Limit", "Unit", "Where"), rows, (16, 34, 12, 4, 34)))


def bench_note():
    return textwrap.wrap(
        "The pulse figures are the worse of two pulses on the pulse testbench, the first from the "
        "settled operating point and the second 10 ns later (wake_drv testbenches, section 1), and "
        "the idle current is taken on the idle testbench (section 2).", 78) + [""]


def static_sheet(limits):
    lines = header("the limits") + function_section(limits) + ports_section(limits) + conditions_section(limits)
    lines += heading("4 Electrical characteristics", "=")
    lines += textwrap.wrap(
        "No sign-off run backs the figures of this sheet yet, so it gives the limits alone. The "
        f"figures are filled in from the report of ``{COMMAND}``.", 78) + [""]
    return lines + bench_note() + limits_table(limits)


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def differing_inputs(report, root=ROOT):
    """Input files of the run whose content in this checkout differs from what the run read."""
    inputs = report.get("inputs") or {}
    if not isinstance(inputs, dict):
        raise DatasheetError("the report's inputs are not a table of files and hashes")
    differing = []
    for name, digest in inputs.items():
        try:
            found = hashlib.sha256((root / name).read_bytes()).hexdigest()
        except OSError:
            found = None
        if found != digest:
            differing.append(name)
    return len(inputs), differing


def run_text(report, commit, changed, inputs):
    state = ", which holds local changes" if changed else ""
    verdict = report.get("verdict")
    version = report.get("version")
    text = f"The figures of this section come from one run of ``{COMMAND}`` in the checkout at commit {commit}{state}."
    if verdict:
        text += f" The report of that run gives the verdict {verdict}"
        text += f" (signoff {version})." if version else "."

    count, differing = inputs
    if differing:
        text += (f" Note that {listing(differing)} {'differs' if len(differing) == 1 else 'differ'} in this "
                 f"checkout from the {'file' if len(differing) == 1 else 'files'} that the run read.")
    elif count == 1:
        text += " The input file listed in the report matches this checkout."
    elif count:
        text += f" The {count} input files listed in the report match this checkout."
    return textwrap.wrap(text, 78, break_on_hyphens=False) + [""]


def results_table(results):
    rows = [(result.row.label, result.row.limit, figure_text(result.worst), result.row.unit,
             result.where, figure_text(result.least), figure_text(result.greatest), result.status)
            for result in results]
    lines = ["The worst figure of every row over its corners, sweep points and seeds, the",
             "point where it was found, and the least and greatest figure are listed in the",
             "following table.", ""]
    lines += table(("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"),
                   rows, (16, 11, 10, 5, 34, 10, 10, 7))

    for stretch, kind in ((False, "binding"), (True, "stretch")):
        missed = [result.row.name for result in results if result.row.stretch == stretch and result.status == "missed"]
        if missed:
            noun = "row" if len(missed) == 1 else "rows"
            verb = "is" if len(missed) == 1 else "are"
            lines += textwrap.wrap(f"The {kind} {noun} {listing(missed)} {verb} missed in this run.", 78)
        elif not stretch:
            lines += ["Every binding row is met in this run."]
    return lines + [""]


def waveform_section(waveform):
    pulse = waveform.pulse
    width_ps = 1e12 * pulse.width_error
    wider = "wider" if width_ps >= 0 else "narrower"
    lines = heading("4.3 Pulse waveform", "-")
    lines += textwrap.wrap(
        f"The following figure shows IN and OUT of the pulse testbench at {PULSE_CORNER}, "
        f"VDDH {number(waveform.vddh)} V and VDDL {number(waveform.vddl)} V, from the run folder "
        f"{waveform.folder} of the same run. Sign-off judges the worse of the two pulses; the "
        "measurement below is of the second.", 78) + [""]
    lines += [f".. image:: {PULSE_PLOT}",
              f"   :alt: IN and OUT against time at {PULSE_CORNER}", ""]
    lines += textwrap.wrap(
        "Measured on this waveform by benches/datasheet.py with witrail.waves, the second pulse has a "
        f"rising delay of {1e9 * pulse.delay_rise:.3f} ns and a falling delay of "
        f"{1e9 * pulse.delay_fall:.3f} ns, and OUT is {abs(width_ps):.2f} ps {wider} than IN at the "
        "50 % points.", 78)
    return lines + [""]


def corners_section(delay_row, width_row):
    lines = heading("4.4 Delay and width error by corner", "-")
    lines += textwrap.wrap(
        f"The following figure shows the rows {delay_row.name} and {width_row.name} at every corner "
        f"with VDDL {number(CORNER_VDDL)} V, for each VDDH, from the values of the same run. The dashed "
        "line is the limit.", 78) + [""]
    return lines + [f".. image:: {CORNER_PLOT}",
                    f"   :alt: {delay_row.name} and {width_row.name} by corner", ""]


def handover_section(limits, area):
    lines = heading("5 Hand-over views", "=")
    lines += ["The block is handed over with the views in the following table, besides this",
              "datasheet.", ""]
    lines += table(("View", "File", "Contents"), VIEWS, (18, 20, 44))

    area_text = (f"The layout measures {figure_text(area)} um2 (bounding box, figure {CELL}.area_um2 "
                 "of the same run).")
    stretch = [row for row in limits.rows if row.figure == f"{CELL}.area_um2"]
    if stretch:
        area_text += f" The area row asks for {stretch[0].limit} um2."
    lines += textwrap.wrap(area_text, 78) + [""]

    lines += heading("5.1 Behavioural model", "-")
    lines += textwrap.wrap(
        "The Verilog model has the ports of the symbol in the same order. While VDDL and VDDH are at 1 "
        "and VSS is at 0, OUT follows IN after the rise delay RISE_PS or the fall delay FALL_PS, and IN "
        "at X or Z gives X. Any other supply state turns OUT to X at once. Note that this includes VDDL "
        "off, where the block is specified to hold OUT low.", 78) + [""]
    lines += textwrap.wrap(
        "The default delays, in ps, were measured on the second pulse of the pulse testbench on the "
        "schematic at tt, VDDH 1.2 V and VDDL 0.9 V, with ``signoff sim signoff/wake_drv.toml pulse "
        "--corner tt --schematic --samples 0 --at vdd=1.2 --at vddl=0.9 -j 1``. They leave out the "
        "wiring of the extracted netlist, which the figures of section 4 include. The model's test "
        "(tests/test_verilog.py) repeats that run, takes the OUT transitions at VDDH/2, and requires "
        "the model, driven by the same pulse sequence, to give the same transitions in the same "
        "directions, each within 20 ps.", 78, break_on_hyphens=False, break_long_words=False)
    return lines + [""]


def figures_sheet(limits, report, report_path, runs, out, commit, changed):
    values_path = Path(runs) / "values.csv"
    values = read_values(values_path)
    results = [result(report, values, row, report_path, values_path) for row in limits.rows]
    area = report_figure(report.get("figures", {}), f"{CELL}.area_um2", report_path)
    delay_row, delay = corner_series(limits, values, DELAY_FIGURE, values_path)
    width_row, width = corner_series(limits, values, WIDTH_FIGURE, values_path)
    waveform = read_waveform(runs)
    for _, path, _ in VIEWS:
        if not (ROOT / path).is_file():
            raise DatasheetError(f"the hand-over view {path} is missing")

    names = [corner["name"] for corner in limits.corners]
    plot_pulse(waveform, out / PULSE_PLOT)
    plot_corners(names, [(axis_label(delay_row), delay_row.high, delay),
                         (axis_label(width_row), width_row.high, width)], out / CORNER_PLOT)

    lines = (header("the limits and a sign-off run") + function_section(limits) + ports_section(limits)
             + conditions_section(limits))
    lines += heading("4 Electrical characteristics", "=")
    lines += run_text(report, commit, changed, differing_inputs(report)) + bench_note()
    lines += heading("4.1 Limits", "-") + limits_table(limits)
    lines += heading("4.2 Results", "-") + results_table(results)
    lines += waveform_section(waveform) + corners_section(delay_row, width_row)
    return lines + handover_section(limits, area)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def write(out, lines):
    out.mkdir(parents=True, exist_ok=True)
    (out / SHEET_NAME).write_text("\n".join(lines).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the wake_drv datasheet.")
    parser.add_argument("--limits", default=str(LIMITS_FILE), help="limits file (default: the project's)")
    commands = parser.add_subparsers(dest="command", required=True)
    static = commands.add_parser("static", help="sections without sign-off figures")
    static.add_argument("--out", required=True, help="folder of the sheet")
    figures = commands.add_parser("figures", help="the whole sheet from a sign-off run")
    figures.add_argument("--report", required=True, help="report.json of the sign-off run")
    figures.add_argument("--runs", required=True, help="the run's spec folder, holding values.csv")
    figures.add_argument("--out", required=True, help="folder of the sheet and its plots")
    args = parser.parse_args(argv)

    out = Path(args.out)
    for name in (SHEET_NAME, PULSE_PLOT, CORNER_PLOT):
        (out / name).unlink(missing_ok=True)

    try:
        limits = read_limits(args.limits)
        if args.command == "static":
            write(out, static_sheet(limits))
        else:
            import matplotlib
            matplotlib.use("Agg")
            report = read_report(args.report)
            commit, changed = checkout()
            out.mkdir(parents=True, exist_ok=True)
            write(out, figures_sheet(limits, report, args.report, args.runs, out, commit, changed))
    except (DatasheetError, WaveError) as error:
        for name in (SHEET_NAME, PULSE_PLOT, CORNER_PLOT):
            (out / name).unlink(missing_ok=True)
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    print(f"datasheet: wrote {out / SHEET_NAME}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
