#!/usr/bin/env python3
# ==============================================================================
#  nodes.py   shifter inner nodes around the pulse edges
# ==============================================================================

import argparse
import dataclasses
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from witrail.waves import WaveError, crossing, read_raw, vector  # noqa: E402

KIT         = "ihp-sg13g2"
SHIFTER     = "x1"
INNER       = ("inb", "ds", "dr", "qb")
RAW_NAME    = "nodes.raw"
OUTPUT_NAME = "ngspice.out"
PULSES      = 2

SAVE  = re.compile(r"^\.save\s", re.IGNORECASE)
WRITE = re.compile(r"^write\s+pulse\.raw\s", re.IGNORECASE)
LEVEL = re.compile(r"^\.param\s+(vddl?)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.IGNORECASE)


class NodeError(Exception):
    pass


# ==============================================================================
#  Deck
# ==============================================================================

def probes(latch=None):
    """Vectors to save: IN, OUT, the shifter output LS and the shifter's own nets."""
    inner = INNER + ((latch,) if latch else ())
    return ["v(in)", "v(out)", "v(xdut.ls)"] + [f"v(xdut.{SHIFTER}.{net})" for net in inner]


def probe_deck(text, source="run.sp", latch=None):
    """The pulse deck with the inner nets saved and written to nodes.raw."""
    lines = text.splitlines()
    saves = [index for index, line in enumerate(lines) if SAVE.match(line)]
    writes = [index for index, line in enumerate(lines) if WRITE.match(line.strip())]
    if len(saves) != 1 or len(writes) != 1:
        raise NodeError(f"{source} holds {len(saves)} .save and {len(writes)} 'write pulse.raw' lines, "
                        f"expected one of each")
    vectors = " ".join(probes(latch))
    lines[saves[0]] = f".save {vectors}"
    lines[writes[0]] = f"write {RAW_NAME} {vectors}"
    return "\n".join(lines) + "\n"


def levels(text, source="run.sp"):
    """VDDH and VDDL that the deck's header sets."""
    found = {}
    for line in text.splitlines():
        if match := LEVEL.match(line.strip()):
            found[match[1].lower()] = float(match[2])
    if set(found) != {"vdd", "vddl"}:
        raise NodeError(f"{source} sets no numeric vdd and vddl")
    return found["vdd"], found["vddl"]


# ==============================================================================
#  Figures
# ==============================================================================

@dataclasses.dataclass
class Edges:
    """One pulse: node levels at each IN edge and times after it, in s."""
    pulse: int
    at_rise: dict
    at_fall: dict
    after_rise: dict
    after_fall: dict
    qb_least: float

    @property
    def width_error(self):
        rise, fall = self.after_rise["out"], self.after_fall["out"]
        return None if rise is None or fall is None else fall - rise


def sample(time, wave, when):
    index = min(max(int(time.searchsorted(when)), 0), len(time) - 1)
    return float(wave[index])


def pulse_edges(waves, vddh, vddl, source=RAW_NAME, latch=None):
    """Levels and crossings of every net around both pulses.

    LS is the shifter's output. Where the latch node opposite QB is not LS,
    latch names it inside the shifter and it is reported as Q.
    """
    names = {"time": "time", "in": "v(in)", "out": "v(out)", "ls": "v(xdut.ls)"}
    names.update({net: f"v(xdut.{SHIFTER}.{net})" for net in INNER})
    if latch:
        names["q"] = f"v(xdut.{SHIFTER}.{latch})"
    try:
        nets = {net: vector(waves, name, source) for net, name in names.items()}
    except WaveError as error:
        raise NodeError(str(error)) from None
    time = nets.pop("time")
    if latch is None:
        nets["q"] = nets["ls"]

    rises = [crossing(time, nets["in"], vddl / 2, True, number) for number in range(1, PULSES + 1)]
    falls = [crossing(time, nets["in"], vddl / 2, False, number) for number in range(1, PULSES + 1)]
    if None in rises or None in falls:
        raise NodeError(f"{source}: IN does not cross VDDL/2 on {PULSES} rising and falling edges")

    # Edges of each half, rising or falling
    set_events = {"ds": False, "q": True, "qb": False, "ls": True, "out": True}
    reset_events = {"inb": True, "dr": False, "qb": True, "q": False, "ls": False, "out": False}
    found = []
    for number in range(PULSES):
        rise, fall = rises[number], falls[number]
        stop = rises[number + 1] if number + 1 < PULSES else float(time[-1])
        after_rise, after_fall = {}, {}
        for net, rising in set_events.items():
            level = (vddl if net == "inb" else vddh) / 2
            when = crossing(time, nets[net], level, rising, start=rise, stop=stop)
            after_rise[net] = None if when is None else when - rise
        for net, rising in reset_events.items():
            level = (vddl if net == "inb" else vddh) / 2
            when = crossing(time, nets[net], level, rising, start=fall, stop=stop)
            after_fall[net] = None if when is None else when - fall
        inside = (time >= rise) & (time <= fall)
        found.append(Edges(number + 1,
                           {net: sample(time, nets[net], rise) for net in ("ds", "dr", "qb")},
                           {net: sample(time, nets[net], fall) for net in ("ds", "dr", "qb")},
                           after_rise, after_fall, float(nets["qb"][inside].min())))
    return found


# ==============================================================================
#  Runs
# ==============================================================================

def kit():
    if not os.environ.get("PDK_ROOT"):
        raise NodeError("PDK_ROOT is not set")
    root = Path(os.environ["PDK_ROOT"]) / KIT
    if not (root / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise NodeError(f"kit {KIT} is not installed under {root.parent}")
    if not shutil.which("ngspice"):
        raise NodeError("ngspice is not on PATH")
    return root


def probe(run_folder, out, kit_root, latch=None):
    """Run one pulse deck again with the inner nets saved."""
    run_folder = Path(run_folder)
    try:
        text = (run_folder / "run.sp").read_text()
        cells = (run_folder / "cells.spice").read_text()
    except OSError as error:
        raise NodeError(f"cannot read {error.filename}: {error.strerror}") from None
    vddh, vddl = levels(text, str(run_folder / "run.sp"))

    folder = Path(out) / run_folder.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(kit_root / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(probe_deck(text, str(run_folder / "run.sp"), latch))

    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit_root.parent), OMP_NUM_THREADS="1")
    with open(folder / OUTPUT_NAME, "w") as output:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if status.returncode != 0:
        raise NodeError(f"ngspice exited with {status.returncode}, see {folder / OUTPUT_NAME}")
    try:
        waves = read_raw(folder / RAW_NAME)
    except WaveError as error:
        raise NodeError(str(error)) from None
    return pulse_edges(waves, vddh, vddl, str(folder / RAW_NAME), latch)


# ==============================================================================
#  Report
# ==============================================================================

HEADER = ("run", "pulse",
          "DS@r", "DR@r", "QB@r", "DS>", "Q>", "QB>", "LS>", "OUT>",
          "DS@f", "QB@f", "QBmin", "INB>", "DR>", "QB>", "Q>", "LS>", "OUT>", "werr")


def number(value, scale, digits):
    return "-" if value is None else f"{value * scale:.{digits}f}"


def table(results):
    """One line per pulse: levels in V at the IN edges (@r, @f), times in ps after them (>)."""
    rows = [HEADER]
    for name, edges in results:
        for edge in edges:
            rows.append((name, str(edge.pulse),
                         *(number(edge.at_rise[net], 1, 3) for net in ("ds", "dr", "qb")),
                         *(number(edge.after_rise[net], 1e12, 0) for net in ("ds", "q", "qb", "ls", "out")),
                         number(edge.at_fall["ds"], 1, 3), number(edge.at_fall["qb"], 1, 3),
                         number(edge.qb_least, 1, 3),
                         *(number(edge.after_fall[net], 1e12, 0) for net in ("inb", "dr", "qb", "q", "ls", "out")),
                         number(edge.width_error, 1e12, 1)))
    widths = [max(len(row[column]) for row in rows) for column in range(len(HEADER))]
    return ["  ".join(text.ljust(width) if column == 0 else text.rjust(width)
                      for column, (text, width) in enumerate(zip(row, widths))).rstrip()
            for row in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Shifter inner nodes around the IN edges of pulse runs "
                                                 "made by signoff sim")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--latch", help="latch node opposite QB inside the shifter, where it is not the output")
    parser.add_argument("runs", type=Path, nargs="+", help="pulse run folders that hold run.sp and cells.spice")
    options = parser.parse_args(argv)

    try:
        kit_root = kit()
        with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            futures = [pool.submit(probe, folder, options.out, kit_root, options.latch) for folder in options.runs]
            results = [(folder.name, future.result()) for folder, future in zip(options.runs, futures)]
    except NodeError as error:
        print(f"nodes: {error}", file=sys.stderr)
        return 1

    print("levels in V at the IN edge (@r rise, @f fall), times in ps from that edge to VDDH/2 "
          "(VDDL/2 for INB), signed width error in ps")
    print("\n".join(table(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
