# ==============================================================================
#  wake_ls.py   layout of the current-mirror level shifter
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from witrail import rows
from witrail import tech as technology
from witrail.cli import write_gds

# ------------------------------------------------------------------------------
#  Devices and nets
# ------------------------------------------------------------------------------

# name      device           w     l     nf  D       G       S       group
DEVICES = [
    ("MNI", "sg13_lv_nmos", 0.50, 0.13, 1, "INB",  "IN",   "VSS",  "nmos"),
    ("MN1", "sg13_lv_nmos", 1.00, 0.13, 1, "DIO",  "IN",   "VSS",  "nmos"),
    ("MN2", "sg13_lv_nmos", 2.00, 0.13, 2, "OUT",  "INB",  "VSS",  "nmos"),
    ("MPI", "sg13_lv_pmos", 1.00, 0.13, 1, "INB",  "IN",   "VDDL", "vddl"),
    ("MPC", "sg13_lv_pmos", 0.30, 0.13, 1, "CUT",  "OUT",  "VDDH", "vddh"),
    ("MP1", "sg13_lv_pmos", 0.60, 0.50, 1, "DIO",  "DIO",  "CUT",  "vddh"),
    ("MP2", "sg13_lv_pmos", 0.30, 0.50, 1, "OUT",  "DIO",  "VDDH", "vddh"),
]

SIGNALS = ["INB", "IN", "OUT", "DIO", "CUT"]
PORTS = ["IN", "OUT", "VDDL", "VDDH", "VSS"]


def draw(tech, layout):
    return rows.draw(tech, layout, "wake_ls", DEVICES, SIGNALS, PORTS)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Draw the wake_ls level shifter.")
    parser.add_argument("-o", "--out", default="build/gds/wake_ls.gds", help="output GDS")
    out = Path(parser.parse_args().out)
    tech = technology.load()
    layout = db.Layout()
    layout.dbu = tech.dbu
    top = draw(tech, layout)
    write_gds(layout, out)
    box = top.bbox()
    print(f"wake_ls: {box.width() * tech.dbu:.2f} x {box.height() * tech.dbu:.2f} um")


if __name__ == "__main__":
    main()
