# ==============================================================================
#  wake_drv.py   layout of the whole gated wake driver
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from witrail import rows
from witrail import tech as technology
from witrail.cli import write_gds
from witrail.netlist import NetlistError, flatten

# Device sizes and wiring come from the schematic netlist, so that the layout
# follows every schematic change; placement is decided here.
CELL = "wake_drv"


def groups(devices):
    """Row or well of each device: NMOS in the row, PMOS in the well of its bulk."""
    table = []
    for device in devices:
        if device.model == "sg13_lv_nmos":
            if device.bulk != "VSS":
                raise NetlistError(f"{device.name}: NMOS bulk on {device.bulk}, not VSS")
            group = "nmos"
        else:
            wells = {supply: well for well, supply in rows.WELLS.items()}
            if device.bulk not in wells:
                raise NetlistError(f"{device.name}: PMOS bulk on {device.bulk}, not on a well supply")
            group = wells[device.bulk]
        table.append((device.name, device.model, device.w, device.l, device.nf,
                      device.drain, device.gate, device.source, group))
    return table


def draw(tech, layout, netlist):
    ports, devices = flatten(Path(netlist).read_text(), CELL)
    table = groups(devices)
    signals = sorted({net for row in table for net in row[5:8]} - rows.SUPPLIES)
    return rows.draw(tech, layout, CELL, table, signals, ports)


def main():
    parser = argparse.ArgumentParser(description="Draw the wake_drv block from its schematic netlist.")
    parser.add_argument("--netlist", default="build/netlist/wake_drv.spice", help="schematic netlist")
    parser.add_argument("-o", "--out", default="build/gds/wake_drv.gds", help="output GDS")
    arguments = parser.parse_args()
    tech = technology.load()
    layout = db.Layout()
    layout.dbu = tech.dbu
    top = draw(tech, layout, arguments.netlist)
    write_gds(layout, Path(arguments.out))
    box = top.bbox()
    print(f"{CELL}: {box.width() * tech.dbu:.2f} x {box.height() * tech.dbu:.2f} um")


if __name__ == "__main__":
    main()
