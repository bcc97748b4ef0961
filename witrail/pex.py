# ==============================================================================
#  pex.py   klayout-pex runs and their extraction report
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .netlist import logical_lines

ENGINE = "2.5D"
MODE = "RC"
TOOL = "klayout-pex"

# TICER drops only the nodes whose time constant is below 0.1 ps. Without it
# the block's RC netlist has four times the resistors, and one pulse run costs
# about 40 s instead of about 6 s.
REDUCTION = ("ticer", "0.1p")


class PexError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Netlists
# ------------------------------------------------------------------------------

def subckt_ports(text, cell):
    """Port names of .subckt cell, in order; a missing definition fails."""
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise PexError(f"no .subckt {cell} found")


def reorder_ports(extracted, cell, ports):
    """Rewrite the extracted cell's .subckt line with the schematic's port order.

    klayout-pex writes the ports in its own order, while a bench calls the
    cell by position, so the header is rewritten by name. It also makes a
    port of every labelled inner net; those drop out of the header and stay
    as inner nets of the same name. The device and parasitic lines are left
    untouched.
    """
    found = subckt_ports(extracted, cell)
    missing = [port for port in ports if port not in found]
    if missing:
        raise PexError(f"the extracted {cell} lacks the ports {' '.join(missing)} "
                       f"(it has {' '.join(found)})")
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\b[^\n]*(\n\+[^\n]*)*", re.IGNORECASE | re.MULTILINE)
    header = f".SUBCKT {cell} {' '.join(ports)}"
    text, count = pattern.subn(header, extracted, count=1)
    if count != 1:
        raise PexError(f"cannot rewrite the .subckt line of {cell}")
    return text


def summary(text, cell):
    """Counts of devices, resistors and capacitors, and the total capacitance in fF."""
    counts = {"devices": 0, "resistors": 0, "capacitors": 0}
    total = 0.0
    inside = False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == cell.lower()
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("x") or head.startswith("m"):
            counts["devices"] += 1
        elif head.startswith("r"):
            counts["resistors"] += 1
        elif head.startswith("c"):
            counts["capacitors"] += 1
            total += capacitance_ff(words[-1], line)
    if counts["devices"] == 0:
        raise PexError(f"the extracted {cell} holds no device")
    return counts, total


UNITS = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}


def capacitance_ff(value, line):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnu]?)f?", value.lower())
    if not match:
        raise PexError(f"unreadable capacitance in '{line}'")
    digits, prefix = match.groups()
    try:
        number = float(digits)
    except ValueError:
        raise PexError(f"unreadable capacitance in '{line}'") from None
    return number * UNITS[prefix] if prefix else number * 1e15


# ------------------------------------------------------------------------------
#  Run
# ------------------------------------------------------------------------------

def kpex_version(kpex):
    run = subprocess.run([kpex, "--version"], capture_output=True, text=True)
    words = run.stdout.split()
    if run.returncode != 0 or len(words) < 2:
        raise PexError(f"{kpex} --version failed: {run.stdout}{run.stderr}")
    return words[-1]


def extract(kpex, gds, schematic, cell, out_dir, output, report):
    out_dir = Path(out_dir)
    if out_dir.exists():
        shutil.rmtree(out_dir)
    out_dir.mkdir(parents=True)
    for path in (gds, schematic):
        if not Path(path).is_file():
            raise PexError(f"{path}: no such file")
    if shutil.which(kpex) is None and not Path(kpex).is_file():
        raise PexError(f"klayout-pex is not installed ({kpex} not found)")
    version = kpex_version(kpex)

    raw = out_dir / f"{cell}.kpex.spice"
    command = [kpex, "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--schematic", str(schematic),
               "--cell", cell, f"--{ENGINE}", "--mode", MODE, "--threads", "1",
               "--reduce", REDUCTION[0], "--reduce-tau", REDUCTION[1],
               "--out-dir", str(out_dir / "run"), "--out-netlist", str(raw)]
    start = time.monotonic()
    with open(out_dir / "kpex.log", "w") as log:
        run = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                             env=dict(os.environ, PDK="ihp-sg13g2"))
    seconds = time.monotonic() - start
    if run.returncode != 0 or not raw.is_file():
        raise PexError(f"klayout-pex failed on {cell} (exit {run.returncode}), see {out_dir / 'kpex.log'}")

    ports = subckt_ports(Path(schematic).read_text(), cell)
    text = reorder_ports(raw.read_text(), cell, ports)
    counts, total = summary(text, cell)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)

    lines = [
        f"cell         {cell}",
        f"tool         {TOOL} {version}",
        f"engine       {ENGINE}",
        f"mode         {MODE}",
        f"reduction    {REDUCTION[0]}, tau {REDUCTION[1]}s",
        f"layout       {gds}",
        f"schematic    {schematic}",
        f"netlist      {output}",
        f"devices      {counts['devices']}",
        f"resistors    {counts['resistors']}",
        f"capacitors   {counts['capacitors']}",
        f"capacitance  {total:.2f} fF in all",
        f"seconds      {seconds:.1f}",
    ]
    Path(report).write_text("\n".join(lines) + "\n")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract a cell with klayout-pex (2.5D engine, RC mode).")
    parser.add_argument("--kpex", default=os.environ.get("KPEX", "kpex"), help="kpex command")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out-dir", required=True, help="run folder, emptied first")
    parser.add_argument("-o", "--output", required=True, help="extracted netlist")
    parser.add_argument("--report", required=True, help="extraction report")
    arguments = parser.parse_args(argv)
    try:
        lines = extract(arguments.kpex, arguments.gds, arguments.schematic, arguments.cell,
                        arguments.out_dir, arguments.output, arguments.report)
    except (PexError, OSError) as error:
        print(f"pex: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
