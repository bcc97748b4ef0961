# ==============================================================================
#  cli.py   command line for primitives, rings and LEF
# ==============================================================================

import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from . import lef
from . import tech as technology
from .devices import DEVICES, Mos
from .rings import KINDS, around, check_layout, mark_block
from .tech import TechError


class CommandError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    """argparse with a one-line error message instead of usage and message."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message} (see {self.prog} --help)\n")


# ------------------------------------------------------------------------------
#  Argument types
# ------------------------------------------------------------------------------

def microns(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a length in um") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite length")
    return value


def whole(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None


# ------------------------------------------------------------------------------
#  GDS output
# ------------------------------------------------------------------------------

def make_folder(folder):
    """Create a missing output folder inside the working folder; return what was made."""
    if folder.is_dir():
        return []
    if folder.exists():
        raise CommandError(f"{folder} is not a folder")

    here = Path.cwd().resolve()
    target = folder.resolve()
    if here not in target.parents:
        raise CommandError(f"folder {folder} does not exist")

    missing = []
    step = target
    while not step.exists():
        missing.append(step)
        step = step.parent
    if not step.is_dir():
        raise CommandError(f"{step} is not a folder")

    made = []
    try:
        for path in reversed(missing):
            path.mkdir()
            made.insert(0, path)
    except OSError as error:
        remove_folders(made)
        raise CommandError(f"cannot create folder {folder}: {error.strerror}") from None
    return made


def remove_folders(folders):
    for path in folders:
        try:
            path.rmdir()
        except OSError:
            pass


def write_gds(layout, output):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    replace_file(output, lambda path: layout.write(path, options))


def write_text(text, output):
    replace_file(output, lambda path: Path(path).write_text(text, newline="\n"))


def replace_file(output, fill):
    """Write output through a temporary file in the same folder.

    Only a complete file is renamed into place, so a failed run leaves neither
    a partial output nor the temporary file behind.
    """
    output = Path(output)
    if output.is_dir():
        raise CommandError(f"{output} is a folder")
    made = make_folder(output.parent)

    temporary = None
    written = False
    try:
        handle, temporary = tempfile.mkstemp(prefix=f".{output.name}.", suffix=".part", dir=output.parent)
        os.close(handle)
        fill(temporary)

        # mkstemp creates the file as 0600
        mask = os.umask(0)
        os.umask(mask)
        os.chmod(temporary, 0o666 & ~mask)
        os.replace(temporary, output)
        written = True
    except (OSError, RuntimeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise CommandError(f"cannot write {output}: {reason}") from None
    finally:
        if not written:
            if temporary is not None and os.path.exists(temporary):
                os.unlink(temporary)
            remove_folders(made)


# ------------------------------------------------------------------------------
#  mos
# ------------------------------------------------------------------------------

def add_mos(commands):
    parser = add_command(commands, "mos", "draw one MOSFET",
                         "Draw one thin-oxide MOSFET of nf fingers into a GDS whose top cell is the device.")
    parser.add_argument("--dev", required=True, metavar="NAME",
                        help=f"device ({', '.join(sorted(DEVICES))})")
    parser.add_argument("--w", required=True, type=microns, metavar="UM",
                        help="total width over all fingers, um")
    parser.add_argument("--l", required=True, type=microns, metavar="UM", help="gate length, um")
    parser.add_argument("--nf", type=whole, default=1, metavar="N", help="number of fingers (default 1)")
    parser.add_argument("-o", "--output", required=True, metavar="GDS", help="GDS file to write")
    parser.set_defaults(run=run_mos)


def run_mos(arguments):
    tech = technology.load(arguments.kit)
    device = Mos(tech, arguments.dev, arguments.w, arguments.l, arguments.nf)

    layout = db.Layout()
    layout.dbu = tech.dbu
    cell = device.draw(layout)
    write_gds(layout, arguments.output)
    print(f"{arguments.output}: {cell.name}")


# ------------------------------------------------------------------------------
#  GDS input
# ------------------------------------------------------------------------------

def read_gds(path):
    """Layout and its single top cell; a missing, unreadable or empty GDS fails."""
    path = Path(path)
    if not path.is_file():
        raise CommandError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CommandError(f"{path}: cannot read GDS ({str(error).splitlines()[0]})") from None
    tops = list(layout.top_cells())
    if not tops:
        raise CommandError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CommandError(f"{path}: more than one top cell ({names})")
    return layout, tops[0]


# ------------------------------------------------------------------------------
#  ring
# ------------------------------------------------------------------------------

def add_ring(commands):
    parser = add_command(commands, "ring", "add a guard ring around a cell",
                         "Enclose the top cell of a GDS in a closed, contacted ptap or ntap ring at the kit's "
                         "spacing, and mark the result as a block of that ring's kind.")
    parser.add_argument("--kind", required=True, metavar="KIND", help=f"ring kind ({', '.join(KINDS)})")
    parser.add_argument("--around", required=True, metavar="GDS", help="GDS whose top cell is enclosed")
    parser.add_argument("-o", "--output", metavar="GDS",
                        help="GDS to write (default: beside the input, named NAME_KIND_ring.gds)")
    parser.set_defaults(run=run_ring)


def run_ring(arguments):
    tech = technology.load(arguments.kit)
    if arguments.kind not in KINDS:
        raise CommandError(f"unknown ring kind '{arguments.kind}' (known: {', '.join(KINDS)})")
    source = Path(arguments.around)
    layout, inner = read_gds(source)
    if abs(layout.dbu - tech.dbu) > 1e-12:
        raise CommandError(f"{source}: database unit {layout.dbu} um, expected {tech.dbu} um")

    top = layout.create_cell(f"{inner.name}_{arguments.kind}_ring")
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    around(tech, layout, inner, arguments.kind).draw(top)
    mark_block(top, tech, arguments.kind)

    output = arguments.output or source.with_name(f"{source.stem}_{arguments.kind}_ring.gds")
    write_gds(layout, output)
    print(f"{output}: {top.name}")


# ------------------------------------------------------------------------------
#  check-rings
# ------------------------------------------------------------------------------

def add_check_rings(commands):
    parser = add_command(commands, "check-rings", "check that every block is enclosed by its ring",
                         "Report every cell marked as a block that is not enclosed by a closed, contacted "
                         "guard ring of its kind. Exits non-zero when one is found.")
    parser.add_argument("gds", metavar="GDS", help="layout to check")
    parser.set_defaults(run=run_check_rings)


def run_check_rings(arguments):
    tech = technology.load(arguments.kit)
    layout, _ = read_gds(arguments.gds)
    failed = 0
    for name, reason in check_layout(layout, tech):
        if reason:
            failed += 1
            print(f"{name}: not enclosed by its ring: {reason}")
        else:
            print(f"{name}: enclosed by its ring")
    if failed:
        raise CommandError(f"{failed} block(s) not enclosed by their ring")


# ------------------------------------------------------------------------------
#  lef
# ------------------------------------------------------------------------------

def add_lef(commands):
    parser = add_command(commands, "lef", "write the LEF abstract of a cell",
                         "Write a LEF 5.8 abstract of one cell of a GDS. Every port of the symbol must be "
                         "labelled on metal in the cell, and becomes a pin on the metal under its label; all "
                         "other metal becomes obstruction.")
    parser.add_argument("gds", metavar="GDS", help="layout to read")
    parser.add_argument("--cell", required=True, metavar="NAME", help="cell to abstract")
    parser.add_argument("--symbol", required=True, metavar="SYM",
                        help="xschem symbol whose pins (name and dir) are the ports, in order")
    parser.add_argument("--power", type=names, default=[], metavar="A,B", help="ports that are USE POWER")
    parser.add_argument("--ground", type=names, default=[], metavar="A,B", help="ports that are USE GROUND")
    parser.add_argument("-o", "--output", required=True, metavar="LEF", help="LEF file to write")
    parser.set_defaults(run=run_lef)


def names(text):
    items = text.split(",")
    if not all(items):
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma-separated list of port names")
    return items


def run_lef(arguments):
    tech = technology.load(arguments.kit)
    ports = lef.read_ports(arguments.symbol, arguments.power, arguments.ground)
    layout, cell = lef.read_cell(arguments.gds, arguments.cell)

    # The output path stays out of the header, so that copies written to
    # different places compare equal.
    command = ["python -m witrail lef", arguments.gds, "--cell", arguments.cell, "--symbol", arguments.symbol]
    if arguments.power:
        command += ["--power", ",".join(arguments.power)]
    if arguments.ground:
        command += ["--ground", ",".join(arguments.ground)]
    header = ["Generated file, do not edit. Made by", f"  {' '.join(command)} -o FILE"]
    write_text(lef.abstract(tech, layout, cell, ports, header), arguments.output)
    print(f"{arguments.output}: {cell.name}, {len(ports)} pins")


# ------------------------------------------------------------------------------
#  Program
# ------------------------------------------------------------------------------

COMMANDS = (add_mos, add_ring, add_check_rings, add_lef)


def add_command(commands, name, summary, description):
    """Subcommand parser with the options that every command shares."""
    parser = commands.add_parser(name, help=summary, description=description)
    parser.add_argument("--kit", default=technology.KIT, metavar="NAME",
                        help=f"kit folder under $PDK_ROOT (default {technology.KIT})")
    return parser


def parser():
    program = Parser(prog="witrail", description="Draw witrail layout primitives for IHP SG13G2.")
    commands = program.add_subparsers(title="commands", dest="command", required=True, metavar="COMMAND")
    for add in COMMANDS:
        add(commands)
    return program


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except (TechError, CommandError, lef.LefError) as error:
        print(f"witrail {arguments.command}: error: {error}", file=sys.stderr)
        return 1
    return 0
