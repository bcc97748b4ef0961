#!/usr/bin/env python3
# ==============================================================================
#  ir_post.py   IR drop of the wake_drv final stage
# ==============================================================================

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Import witrail from this tree, because an editable install may point at
# another copy of the project (sign-off plants faults in copies).
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from witrail.netlist import logical_lines  # noqa: E402
from witrail.waves import HIGH, LOW, WaveError, read_raw, vector  # noqa: E402

CELL         = "wake_drv"
INSTANCE     = "xdut"
RAW_NAME     = "ir.raw"
NETLIST_NAME = "cells.spice"

# Input net of the final stage, kept in the extracted netlist by its label
INPUT_NET = "2_S3"
OUTPUT    = "OUT"
SUPPLIES  = {"nmos": "VSS", "pmos": "VDDH"}

MOS_MODEL = re.compile(r"sg13_(?:lv|hv)_(nmos|pmos)", re.IGNORECASE)


class PostError(Exception):
    pass


@dataclass(frozen=True)
class Terminal:
    devices: tuple
    role: str
    node: str
    port: str


@dataclass(frozen=True)
class Drop:
    terminal: Terminal
    volts: float
    time: float


# ------------------------------------------------------------------------------
#  Netlist
# ------------------------------------------------------------------------------

def net_of(node):
    """Net of an extracted node: klayout-pex names the pieces of NET as NET.P0.nSD or NET.$12.Metal1."""
    return node.split(".", 1)[0]


def cell_lines(text, cell, path):
    """Header ports and element lines of .subckt cell."""
    ports, body, inside, found = None, [], False, False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise PostError(f"{path}: .subckt {cell} is not closed before '{line}'")
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            if inside:
                if found:
                    raise PostError(f"{path}: .subckt {cell} is defined twice")
                found = True
                ports = [word for word in words[2:] if "=" not in word]
        elif head == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if not found:
        raise PostError(f"{path}: no .subckt {cell}")
    if inside:
        raise PostError(f"{path}: .subckt {cell} has no .ends")
    return ports, body


def element(line, path):
    """(name, nodes, model) of a netlist element; a line that does not read so fails."""
    words = line.split()
    head = words[0][0].lower()
    plain = [word for word in words if "=" not in word]
    if plain != words[:len(plain)]:
        raise PostError(f"{path}: a parameter stands before a node in '{line}'")

    if head in "rc":
        if len(plain) != 4:
            raise PostError(f"{path}: unreadable two-terminal element '{line}'")
        return plain[0], plain[1:3], None
    # The block holds MOS devices only, so any other instance is a line cut
    # short or a device that this check does not know, and both must fail.
    if head in "mx":
        if len(plain) != 6 or not MOS_MODEL.fullmatch(plain[5]):
            raise PostError(f"{path}: not a MOS device with drain, gate, source, bulk and model: '{line}'")
        return plain[0], plain[1:5], plain[5]
    raise PostError(f"{path}: unknown element in '{line}'")


def final_stage(text, path):
    """Source and drain terminals of every device whose gate is on the final stage's input."""
    ports, body = cell_lines(text, CELL, path)
    needed = [OUTPUT, *SUPPLIES.values()]
    missing = [port for port in needed if port.lower() not in (name.lower() for name in ports)]
    if missing:
        raise PostError(f"{path}: {CELL} lacks the ports {' '.join(missing)} (it has {' '.join(ports)})")

    devices, kinds = {}, set()
    for line in body:
        name, nodes, model = element(line, path)
        if model is None or net_of(nodes[1]).lower() != INPUT_NET.lower():
            continue

        kind = MOS_MODEL.fullmatch(model)[1].lower()
        supply = SUPPLIES[kind]
        nets = [net_of(node).lower() for node in (nodes[0], nodes[2])]
        if sorted(nets) != sorted((supply.lower(), OUTPUT.lower())):
            raise PostError(f"{path}: final-stage {kind} {name} joins {nodes[0]} and {nodes[2]}, "
                            f"not {supply} and {OUTPUT}")
        source, drain = (nodes[0], nodes[2]) if nets[0] == supply.lower() else (nodes[2], nodes[0])
        for node, role, port in ((source, "source", supply), (drain, "drain", OUTPUT)):
            devices.setdefault((node, role, port), []).append(name)
        kinds.add(kind)

    lacking = sorted(set(SUPPLIES) - kinds)
    if lacking:
        raise PostError(f"{path}: no {' or '.join(lacking)} device has its gate on {INPUT_NET}")

    # Neighbouring fingers share a source or drain piece, which is taken once
    return [Terminal(tuple(names), role, node, port) for (node, role, port), names in devices.items()]


# ------------------------------------------------------------------------------
#  Drops
# ------------------------------------------------------------------------------

# The drop is taken from each port of the cell to the final-stage device
# terminals that the extracted wiring joins to it: the source terminals
# against VDDH (PMOS) or VSS (NMOS), and the drain terminals against OUT. It
# therefore holds the drop in the extracted resistors only. The contact and
# diffusion resistance of each device lies inside its model, between the
# terminal and the model's own inner nodes, and is not counted, nor is any
# drop outside the cell, because the bench feeds the ports from ideal sources.

def node_wave(waves, node, path):
    """Voltage of a cell node in the bench, whose DUT ties each port to a node of the same name."""
    name = node.lower()
    if name in (port.lower() for port in (OUTPUT, *SUPPLIES.values())):
        name = f"v({name})"
    else:
        name = f"v({INSTANCE}.{name})"
    if name not in waves:
        raise PostError(f"{path} holds no vector {name}, so the bench did not save node {node}")
    return vector(waves, name, path)


def drops(terminals, waves, path):
    """Largest |V(port) - V(terminal)| over the run for each terminal."""
    time = vector(waves, "time", path)
    found = []
    for terminal in terminals:
        difference = np.abs(node_wave(waves, terminal.port, path) - node_wave(waves, terminal.node, path))
        index = int(np.argmax(difference))
        found.append(Drop(terminal, float(difference[index]), float(time[index])))
    return found


def worst(found):
    return max(found, key=lambda drop: drop.volts)


def check_swing(waves, path):
    """OUT must rise above 0.9 VDDH and fall below 0.1 VDDH after that.

    Without both edges the final stage carries no load current, and the drop
    would read small on a block that does not switch.
    """
    vddh = node_wave(waves, SUPPLIES["pmos"], path)
    out = node_wave(waves, OUTPUT, path)
    high = np.flatnonzero(out > HIGH * vddh)
    if len(high) == 0:
        raise PostError(f"{path}: OUT never rises above {HIGH:g} VDDH, so the final stage did not switch")
    if not np.any(out[high[0]:] < LOW * vddh[high[0]:]):
        raise PostError(f"{path}: OUT does not fall below {LOW:g} VDDH after it rises, "
                        f"so the final stage did not switch back")


def measure(folder):
    netlist_path, raw_path = folder / NETLIST_NAME, folder / RAW_NAME
    try:
        text = netlist_path.read_text()
    except OSError as error:
        raise PostError(f"cannot read the netlist that ran, {netlist_path}: {error.strerror}") from None
    terminals = final_stage(text, netlist_path)

    waves = read_raw(raw_path)
    check_swing(waves, raw_path)
    return drops(terminals, waves, raw_path)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest IR drop of the wake_drv final stage in an ir bench run.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help=f"run folder holding {RAW_NAME} and {NETLIST_NAME} (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("ir_post: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        found = measure(Path(args.folder))
    except (PostError, WaveError) as error:
        print(f"ir_post: {error}", file=sys.stderr)
        return 1

    # Worst terminal of each path, then the figure
    for port, role in ((SUPPLIES["pmos"], "source"), (SUPPLIES["nmos"], "source"), (OUTPUT, "drain")):
        group = [drop for drop in found if drop.terminal.port == port]
        drop = worst(group)
        print(f"worst {role} against {port}: {drop.terminal.node} of {' '.join(drop.terminal.devices)}, "
              f"{1e3 * drop.volts:.4g} mV at {1e9 * drop.time:.4g} ns, of {len(group)} pieces")
    print(f"ir_drop_mv = {1e3 * worst(found).volts:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
