#!/usr/bin/env python3
# ==============================================================================
#  ls_ratio.py   trip-point ratio r of a shifter inside wake_drv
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

KIT         = "ihp-sg13g2"
TOP         = "wake_drv"
RATIO_MIN   = 1.25
OUTPUT_NAME = "ngspice.out"


class RatioError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Probes of each shifter
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Probe:
    cell: str
    input_high: bool
    force: tuple
    drive: tuple
    oppose: tuple
    pull_down: tuple


# Candidate A: MN2 with its gate at VDDL (IN low, so INB = VDDL) against MP2
# with its gate held at ground. Candidate B: the set half with IN at VDDL
# delivers its mirror current through MPS2 against the latch pull-downs,
# with QB held at VDDH as at the start of a set. The drain net of the driving
# device sits at VDDH/2: OUT in both, or the latch node where a cell drives
# OUT from QB through an inverter.
DRIVE_DRAIN = "@drive"

PROBES = {
    "wake_ls":   Probe("wake_ls", False, ((DRIVE_DRAIN, "vdd/2"), ("DIO", "0")),
                       ("MN2",), ("MP2",), ("MN2",)),
    "wake_lsb":  Probe("wake_lsb", True, ((DRIVE_DRAIN, "vdd/2"), ("QB", "vdd")),
                       ("MPS2",), ("MNLQ", "MNLW"), ("MNS", "MNR")),
    "wake_lsbd": Probe("wake_lsbd", True, ((DRIVE_DRAIN, "vdd/2"), ("QB", "vdd")),
                       ("MPS2",), ("MNLQ", "MNLW"), ("MNS", "MNR")),
}


# ==============================================================================
#  Netlist
# ==============================================================================

def block(lines, cell):
    """First and last index of the .subckt block of a cell."""
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise RatioError(f"the cells hold {len(starts)} '.subckt {cell}' blocks, expected one")
    for index in range(starts[0] + 1, len(lines)):
        if lines[index].lower().startswith(".ends"):
            return starts[0], index
    raise RatioError(f"the '.subckt {cell}' block has no .ends")


def instance(lines, cell):
    """Name of the instance of a cell inside the top level."""
    first, last = block(lines, TOP)
    names = [line.split()[0] for line in lines[first + 1:last]
             if line.split() and line.split()[0][0] in "xX" and line.split()[-1] == cell]
    if len(names) != 1:
        raise RatioError(f"{TOP} places {cell} {len(names)} times, expected once")
    return names[0]


def halve(line):
    """A device line with half its width and the same finger count."""
    line, count = re.subn(r"\bw=([0-9.]+(?:e[-+]?\d+)?)u\b",
                          lambda match: f"w={float(match[1]) / 2:g}u", line)
    if count != 1:
        raise RatioError(f"no single width in '{line}'")
    return line


def probe_cells(text, probe, halved=False):
    """Cells with the probe's nodes forced and its devices fed through 0 V sources.

    Each source reads positive while a PMOS sources current into its drain or
    an NMOS sinks it, so driving and opposing currents both come out positive.
    """
    lines = text.splitlines()
    first, last = block(lines, probe.cell)
    body = lines[first + 1:last]

    found = {}
    for index, line in enumerate(body):
        words = line.split()
        if words and words[0][0] in "xX":
            name = words[0][1:].upper()
            if name in found:
                raise RatioError(f"{probe.cell} holds X{name} twice")
            found[name] = index
    nets = {word for line in body for word in line.split()[1:5] if line.split() and line.split()[0][0] in "xX"}

    missing = [name for name in probe.drive + probe.oppose + probe.pull_down if name not in found]
    if missing:
        raise RatioError(f"{probe.cell} lacks {', '.join('X' + name for name in missing)}")
    drive_drain = body[found[probe.drive[0]]].split()[1]
    force = [(drive_drain if net == DRIVE_DRAIN else net, value) for net, value in probe.force]
    unknown = [net for net, _ in force if net not in nets]
    if unknown:
        raise RatioError(f"{probe.cell} has no net {', '.join(unknown)}")

    sources = []
    for name in probe.drive + probe.oppose:
        words = body[found[name]].split()
        if len(words) < 6 or words[5].lower() not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise RatioError(f"X{name} of {probe.cell} is not a thin-oxide MOSFET")
        drain = words[1]
        node = f"{name}_PROBE"
        words[1] = node
        body[found[name]] = " ".join(words)
        if words[5].lower() == "sg13_lv_pmos":
            sources.append(f"VR_{name} {node} {drain} 0")
        else:
            sources.append(f"VR_{name} {drain} {node} 0")
    if halved:
        for name in probe.pull_down:
            body[found[name]] = halve(body[found[name]])
    sources += [f"VRFORCE_{net} {net} VSS {{{value}}}" for net, value in force]

    return "\n".join(lines[:first + 1] + body + sources + lines[last:]) + "\n"


# ==============================================================================
#  Deck
# ==============================================================================

HEADER_NEEDS = {
    "models": re.compile(r"^\.lib\s+\S*cornerMOSlv\.lib\s+mos_\w+", re.IGNORECASE),
    "seed":   re.compile(r"^\.option\s+seed\s*=\s*\d+", re.IGNORECASE),
    "temp":   re.compile(r"^\.temp\s+\S+", re.IGNORECASE),
    "vdd":    re.compile(r"^\.param\s+vdd\s*=", re.IGNORECASE),
    "vddl":   re.compile(r"^\.param\s+vddl\s*=", re.IGNORECASE),
}


def header(text, source="run.sp"):
    """Lines of a sign-off deck up to its cells, which set models, seed and supplies."""
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if len(ends) != 1:
        raise RatioError(f"{source} does not include cells.spice exactly once")
    head = lines[:ends[0] + 1]
    missing = [need for need, pattern in HEADER_NEEDS.items() if not any(pattern.match(line) for line in head)]
    if missing:
        raise RatioError(f"{source} sets no {', '.join(missing)} before its cells")
    return head


def point(head, source="run.sp"):
    """Corner, supplies and seed that a deck header sets."""
    corners = {"-40": "_cold", "27": "", "85": "_hot"}
    settings = {}
    for line in head:
        if match := re.match(r"^\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\w\w)(_mismatch)?\s*$", line, re.IGNORECASE):
            settings["process"], settings["mismatch"] = match[1].lower(), bool(match[2])
        elif match := re.match(r"^\.temp\s+(\S+)", line, re.IGNORECASE):
            settings["temp"] = match[1]
        elif match := re.match(r"^\.option\s+seed\s*=\s*(\d+)", line, re.IGNORECASE):
            settings["seed"] = int(match[1])
        elif match := re.match(r"^\.param\s+(vddl?)\s*=\s*(\S+)\s*$", line, re.IGNORECASE):
            settings[match[1].lower()] = match[2]
    try:
        corner = settings["process"] + corners[settings["temp"]]
        return corner, float(settings["vdd"]), float(settings["vddl"]), \
            settings["seed"] if settings["mismatch"] else None
    except (KeyError, ValueError):
        raise RatioError(f"{source}: cannot read corner, supplies and seed from its header") from None


def deck(head, probe, shifter):
    names = [f"v.xdut.{shifter}.vr_{name}".lower() for name in probe.drive + probe.oppose]
    lines = [head[0] + f", trip-point currents of {probe.cell}"] + head[1:] + [
        "VVDDH VDDH 0 {vdd}",
        "VVDDL VDDL 0 {vddl}",
        "VVSS VSS 0 0",
        f"VIN IN 0 {'{vddl}' if probe.input_high else '0'}",
        f"Xdut IN OUT VDDL VDDH VSS {TOP}",
        ".control",
        "set num_threads=1",
        "op",
        *(f"print i({name})" for name in names),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", names


_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def parse_currents(text, names, source=OUTPUT_NAME):
    """Currents printed by the deck; a missing, doubled or garbled one fails."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("Error") or re.search(r"simulation\(s\) aborted|singular matrix",
                                                     stripped, re.IGNORECASE):
            raise RatioError(f"{source}:{number}: ngspice reports '{stripped}'")
        match = re.match(r"i\(([^)]+)\)\s*=\s*(\S+)\s*$", stripped, re.IGNORECASE)
        if not match or match[1].lower() not in names:
            continue
        if not _NUMBER.fullmatch(match[2]):
            raise RatioError(f"{source}:{number}: garbled current '{stripped}'")
        if match[1].lower() in values:
            raise RatioError(f"{source}:{number}: i({match[1]}) printed twice")
        values[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise RatioError(f"{source}: no current for {', '.join(missing)}")
    return values


def trip_ratio(drive, oppose):
    """Driving over opposing current at the trip point."""
    drive, oppose = sum(drive), sum(oppose)
    if drive <= 0 or oppose <= 0:
        raise RatioError(f"trip-point currents {drive:g} A and {oppose:g} A are not both positive")
    return drive / oppose


# ==============================================================================
#  Runs
# ==============================================================================

@dataclasses.dataclass
class Ratio:
    corner: str
    vdd: float
    vddl: float
    seed: object
    halved: bool
    drive: float
    oppose: float

    @property
    def value(self):
        return self.drive / self.oppose


def measure(run_folder, probe, halved, out, kit_root):
    """r at the corner, supplies and seed of one sign-off pulse run folder."""
    run_folder = Path(run_folder)
    try:
        run_text = (run_folder / "run.sp").read_text()
        cells_text = (run_folder / "cells.spice").read_text()
    except OSError as error:
        raise RatioError(f"cannot read {error.filename}: {error.strerror}") from None

    head = header(run_text, str(run_folder / "run.sp"))
    where = point(head, str(run_folder / "run.sp"))
    lines = cells_text.splitlines()
    text, names = deck(head, probe, instance(lines, probe.cell))

    folder = Path(out) / (run_folder.name + ("_halved" if halved else ""))
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(kit_root / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "cells.spice").write_text(probe_cells(cells_text, probe, halved))
    (folder / "run.sp").write_text(text)

    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit_root.parent), OMP_NUM_THREADS="1")
    with open(folder / OUTPUT_NAME, "w") as output:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if status.returncode != 0:
        raise RatioError(f"ngspice exited with {status.returncode}, see {folder / OUTPUT_NAME}")

    currents = parse_currents((folder / OUTPUT_NAME).read_text(errors="replace"), names,
                              str(folder / OUTPUT_NAME))
    drive = [currents[name] for name in names[:len(probe.drive)]]
    oppose = [currents[name] for name in names[len(probe.drive):]]
    trip_ratio(drive, oppose)
    return Ratio(*where, halved, sum(drive), sum(oppose))


def kit():
    if not os.environ.get("PDK_ROOT"):
        raise RatioError("PDK_ROOT is not set")
    root = Path(os.environ["PDK_ROOT"]) / KIT
    if not (root / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise RatioError(f"kit {KIT} is not installed under {root.parent}")
    if not shutil.which("ngspice"):
        raise RatioError("ngspice is not on PATH")
    return root


def measure_all(run_folders, probe, out, jobs):
    """r for every run folder, with the nominal and the halved pull-down."""
    kit_root = kit()
    work = [(folder, halved) for folder in run_folders for halved in (False, True)]
    if not work:
        raise RatioError("no run folder to measure r in")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(measure, folder, probe, halved, out, kit_root) for folder, halved in work]
        return [future.result() for future in futures]


# ==============================================================================
#  Main
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Trip-point ratio r inside the pulse runs of signoff sim")
    parser.add_argument("--cell", choices=sorted(PROBES), required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("runs", type=Path, nargs="+", help="run folders that hold run.sp and cells.spice")
    options = parser.parse_args(argv)

    try:
        ratios = measure_all(options.runs, PROBES[options.cell], options.out, options.jobs)
    except RatioError as error:
        print(f"ls_ratio: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':8s}  {'VDDH':>5s}  {'VDDL':>5s}  {'seed':>5s}  {'pull-down':9s}  "
          f"{'drive (uA)':>10s}  {'oppose (uA)':>11s}  {'r':>7s}")
    for ratio in sorted(ratios, key=lambda item: (item.corner, item.vdd, item.seed or 0, item.halved)):
        print(f"{ratio.corner:8s}  {ratio.vdd:5.2f}  {ratio.vddl:5.2f}  {ratio.seed or '-':>5}  "
              f"{'halved' if ratio.halved else 'nominal':9s}  {ratio.drive * 1e6:10.2f}  {ratio.oppose * 1e6:11.2f}  "
              f"{ratio.value:7.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
