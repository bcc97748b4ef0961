#!/usr/bin/env python3
# ==============================================================================
#  ls_sizing.py   first-cut runs of the level shifter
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

KIT       = "ihp-sg13g2"
CELL      = "wake_ls"
PORTS     = ("IN", "OUT", "VDDL", "VDDH", "VSS")
MODEL_LIB = "cornerMOSlv.lib"

# ------------------------------------------------------------------------------
#  Corners and sweep points
# ------------------------------------------------------------------------------

CORNERS = {
    "ss_cold": ("mos_ss", -40),
    "ss":      ("mos_ss",  27),
    "ss_hot":  ("mos_ss",  85),
    "sf_cold": ("mos_sf", -40),
    "tt":      ("mos_tt",  27),
    "ff_hot":  ("mos_ff",  85),
}

PULSE_CORNERS = ("ss_cold", "sf_cold", "tt", "ff_hot")
RATIO_CORNERS = ("ss_cold", "ss", "ss_hot", "sf_cold")
RATIO_WIDTHS  = ("nominal", "halved")
IDLE_CORNERS  = ("tt", "ff_hot")
OFF_CORNERS   = ("tt", "ss_cold", "ff_hot")

VDDH_POINTS = (1.08, 1.32)
VDDL_POINTS = (0.7, 0.95, 1.2)
RATIO_VDDH  = 1.32
RATIO_VDDL  = 0.7
OFF_VDDH    = 1.32
OFF_STARTS  = ("low", "high")
INPUT_VDDH  = (1.08, 1.32)
IN_STATES   = ("0", "0.3", "0.5", "0.7", "open")
OPEN_OHM    = "1G"
RAMP_NS     = (10, 1000, 100000)

# ------------------------------------------------------------------------------
#  Limits
# ------------------------------------------------------------------------------

HIGH_FRACTION = 0.9
LOW_FRACTION  = 0.1
RATIO_MIN     = 1.25
FINGER_MIN    = 0.15
LENGTH_MIN    = 0.13

# Idle budgets in nA, shifter (from VDDH) and input inverter (from VDDL)
IDLE_BUDGET_NA = {
    "tt":     (2.0,  1.0),
    "ff_hot": (25.0, 5.0),
}

# ------------------------------------------------------------------------------
#  Stimulus and load
# ------------------------------------------------------------------------------

START_NS = 1.0
EDGE_NS  = 0.2
WIDTH_NS = 2.0
STOP_NS  = 8.0
STEP_PS  = 10

LOAD_NMOS = "w=0.5u l=0.13u ng=1 m=1"
LOAD_PMOS = "w=1.0u l=0.13u ng=1 m=1"

PULSE_MEASURES = ("out_before", "out_during", "out_after")
DELAY_MEASURES = ("delay_rise", "delay_fall")
IDLE_MEASURES  = ("vddh_low", "vddl_low", "out_low", "vddh_high", "vddl_high", "out_high")
RATIO_MEASURES = ("pull_down", "pull_up")
OFF_MEASURES   = ("off_fraction",)
INPUT_MEASURES = ("input_fraction",)
RAMP_MEASURES  = ("ramp_fraction", "end_fraction")

DEFAULT_NETLIST = Path("build/netlist") / f"{CELL}.spice"
DEFAULT_OUT     = Path("build/ls_sizing")
OUTPUT_NAME     = "ngspice.out"


class SizingError(Exception):
    pass


# ==============================================================================
#  Netlist
# ==============================================================================

@dataclasses.dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    fingers: int

    @property
    def kind(self):
        return "nmos" if self.model.endswith("nmos") else "pmos"

    def card(self, drain, gate, source, bulk, scale=1.0):
        return (f"X{self.name} {drain} {gate} {source} {bulk} {self.model} "
                f"w={self.width * scale:g}u l={self.length:g}u ng={self.fingers} m=1")


@dataclasses.dataclass
class Shifter:
    devices: list
    pull_down: Device
    output: Device
    diode: Device
    in_device: Device

    @property
    def gain(self):
        return self.output.width / self.diode.width


def _micron(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(u?)", text.lower())
    if not match:
        raise SizingError(f"size '{text}' is not in um")
    value = float(match[1])
    return value if match[2] else value * 1e6


def read_lines(path, cell=CELL):
    """Lines of a netlist that holds exactly the cell, with the shifter's ports."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no netlist at {path}, run 'make netlist' first")
    lines = path.read_text().splitlines()

    header = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1 or header[0][1] != cell or tuple(header[0][2:]) != PORTS:
        raise SizingError(f"{path} does not hold '.subckt {cell} {' '.join(PORTS)}'")
    return lines


def read_netlist(path):
    """Devices of the cell, and the four that the sizing rules name."""
    path = Path(path)
    lines = read_lines(path)

    devices = []
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        if len(words) < 6 or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise SizingError(f"{path}: unexpected instance '{line}'")
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if not {"w", "l", "ng"} <= values.keys():
            raise SizingError(f"{path}: {words[0]} lacks w, l or ng")
        if values.get("m", "1") != "1":
            raise SizingError(f"{path}: {words[0]} has m={values['m']}, expected 1")
        devices.append(Device(words[0][1:], words[5], *words[1:5], _micron(values["w"]),
                              _micron(values["l"]), int(values["ng"])))

    def only(kind, test, role):
        found = [device for device in devices if device.kind == kind and test(device)]
        if len(found) != 1:
            raise SizingError(f"{path}: expected one {role}, found {len(found)}")
        return found[0]

    pull_down = only("nmos", lambda device: device.drain == "OUT", "NMOS on OUT (pull-down)")
    output    = only("pmos", lambda device: device.drain == "OUT", "PMOS on OUT (mirror output)")
    diode     = only("pmos", lambda device: device.drain == device.gate == output.gate, "diode PMOS")
    in_device = only("nmos", lambda device: device.drain == output.gate and device.gate == "IN", "IN device")
    if abs(output.length - diode.length) > 1e-6:
        raise SizingError(f"mirror lengths differ ({output.length:g} and {diode.length:g} um)")
    return Shifter(devices, pull_down, output, diode, in_device)


# ==============================================================================
#  Decks
# ==============================================================================

def _header(title, corner, netlist_name=None):
    section, temperature = CORNERS[corner]
    lines = [f"* {title}", f".lib {MODEL_LIB} {section}"]
    if netlist_name:
        lines.append(f".include {netlist_name}")
    return lines + [f".temp {temperature}"]


def _control(analysis):
    # In batch mode ngspice runs the netlist's analysis again after the
    # control block unless the block ends with quit.
    return [".control", "set num_threads=1", analysis, "quit", ".endc", ".end"]


def pulse_deck(corner, vddh, vddl, netlist_name):
    rise_start = START_NS
    fall_end   = START_NS + EDGE_NS + WIDTH_NS
    flat       = WIDTH_NS - EDGE_NS
    lines = _header(f"{CELL} pulse, {corner}, VDDH {vddh} V, VDDL {vddl} V", corner, netlist_name)
    lines += [
        f"VDDH vddh 0 {vddh}",
        f"VLOAD vload 0 {vddh}",
        f"VDDL vddl 0 {vddl}",
        f"VIN in 0 PULSE(0 {vddl} {rise_start}n {EDGE_NS}n {EDGE_NS}n {flat:g}n 100n)",
        f"XDUT in out vddl vddh 0 {CELL}",
        f"XLOADN load out 0 0 sg13_lv_nmos {LOAD_NMOS}",
        f"XLOADP load out vload vload sg13_lv_pmos {LOAD_PMOS}",
        f".tran {STEP_PS}p {STOP_NS}n 0 {STEP_PS}p",
        ".save v(in) v(out)",
        f".meas tran out_before max v(out) from=0 to={rise_start}n",
        f".meas tran out_during max v(out) from={rise_start}n to={fall_end:g}n",
        f".meas tran out_after min v(out) from={fall_end:g}n to={STOP_NS}n",
        f".meas tran delay_rise trig v(in) val={vddl / 2:g} rise=1 targ v(out) val={vddh / 2:g} rise=1",
        f".meas tran delay_fall trig v(in) val={vddl / 2:g} fall=1 targ v(out) val={vddh / 2:g} fall=1",
    ]
    return "\n".join(lines + _control("run")) + "\n"


def idle_deck(corner, vddh, vddl, netlist_name):
    # IN is stepped through a controlled source so that both states sit on
    # exact sweep points (0 and 1) and no AT= falls between them.
    lines = _header(f"{CELL} idle, {corner}, VDDH {vddh} V, VDDL {vddl} V", corner, netlist_name)
    lines += [
        f"VDDH vddh 0 {vddh}",
        f"VLOAD vload 0 {vddh}",
        f"VDDL vddl 0 {vddl}",
        "VSTATE state 0 0",
        f"EIN in 0 state 0 {vddl}",
        f"XDUT in out vddl vddh 0 {CELL}",
        f"XLOADN load out 0 0 sg13_lv_nmos {LOAD_NMOS}",
        f"XLOADP load out vload vload sg13_lv_pmos {LOAD_PMOS}",
        ".dc VSTATE 0 1 1",
        ".meas dc vddh_low find i(VDDH) at=0",
        ".meas dc vddl_low find i(VDDL) at=0",
        ".meas dc out_low find v(out) at=0",
        ".meas dc vddh_high find i(VDDH) at=1",
        ".meas dc vddl_high find i(VDDL) at=1",
        ".meas dc out_high find v(out) at=1",
    ]
    return "\n".join(lines + _control("run")) + "\n"


def ratio_deck(corner, shifter, vddh, vddl, pull_down_width):
    # The halved pull-down keeps its finger count, so only the width changes.
    scale = 0.5 if pull_down_width == "halved" else 1.0
    lines = _header(f"{CELL} trip-point currents, {corner}, VDDH {vddh} V, VDDL {vddl} V, "
                    f"{pull_down_width} pull-down", corner)
    lines += [
        f"VDDH vddh 0 {vddh}",
        "VSTEP step 0 0",
        f"VGATE gate_pd 0 {vddl}",
        f"VTRIPN trip_pd 0 {vddh / 2:g}",
        f"VTRIPP trip_pu 0 {vddh / 2:g}",
        shifter.pull_down.card("trip_pd", "gate_pd", "0", "0", scale),
        shifter.output.card("trip_pu", "0", "vddh", "vddh"),
        ".dc VSTEP 0 1 1",
        ".meas dc pull_down find i(VTRIPN) at=0",
        ".meas dc pull_up find i(VTRIPP) at=0",
    ]
    return "\n".join(lines + _control("run")) + "\n"


def _off_fixture(cell):
    """VDDL off, IN low, and the first driver stage as OUT's load."""
    return [
        "VLOAD vload vddh 0",
        "VDDL vddl 0 0",
        "VIN in 0 0",
        f"XDUT in out vddl vddh 0 {cell}",
        f"XLOADN load out 0 0 sg13_lv_nmos {LOAD_NMOS}",
        f"XLOADP load out vload vload sg13_lv_pmos {LOAD_PMOS}",
    ]


def off_deck(corner, start, netlist_name, cell=CELL):
    # VDDL is off and IN is low. With both pull-downs off, a shifter can hold
    # OUT high (candidate A does through MPC and its mirror), so the sweep
    # starts once from OUT low and once from OUT high. The fraction source is
    # bench-only and stops at 0.12 V, where the division is still well defined.
    lines = _header(f"{cell} VDDL off, {corner}, OUT starting {start}", corner, netlist_name)
    lines += [
        f"VDDH vddh 0 {OFF_VDDH}",
        *_off_fixture(cell),
        "BFRACTION fraction 0 V=v(out)/v(vddh)",
        f".nodeset v(out)={OFF_VDDH if start == 'high' else 0}",
        f".dc VDDH {OFF_VDDH} 0.12 -0.12",
        ".meas dc off_fraction max v(fraction)",
    ]
    return "\n".join(lines + _control("run")) + "\n"


def input_deck(corner, vddh, state, start, netlist_name, cell=CELL, latched=False):
    # VDDL is off while IN is driven to a level or left open, and the
    # operating point is solved once from each starting state. A cell with a
    # latch gets QB preset as well, since its OUT alone does not fix the state.
    high = start == "high"
    lines = _header(f"{cell} VDDL off, IN {state}, {corner}, VDDH {vddh} V, OUT starting {start}",
                    corner, netlist_name)
    lines += [
        f"VDDH vddh 0 {vddh}",
        "VLOAD vload vddh 0",
        "VDDL vddl 0 0",
        f"RIN in 0 {OPEN_OHM}" if state == "open" else f"VIN in 0 {state}",
        f"XDUT in out vddl vddh 0 {cell}",
        f"XLOADN load out 0 0 sg13_lv_nmos {LOAD_NMOS}",
        f"XLOADP load out vload vload sg13_lv_pmos {LOAD_PMOS}",
        f".nodeset v(out)={vddh if high else 0}",
    ]
    if latched:
        lines.append(f".nodeset v(xdut.qb)={0 if high else vddh}")
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        "let input_fraction = v(out) / v(vddh)",
        "print input_fraction",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ramp_deck(corner, ramp_ns, netlist_name, cell=CELL):
    # OUT/VDDH is judged once VDDH has passed half its final value, because
    # below that no device is on and the nodes only share charge.
    stop = 2 * ramp_ns
    lines = _header(f"{cell} VDDH ramp over {ramp_ns:g} ns, VDDL off, {corner}", corner, netlist_name)
    lines += [
        f"VDDH vddh 0 PWL(0 0 {ramp_ns:g}n {OFF_VDDH})",
        *_off_fixture(cell),
        "BFRACTION fraction 0 V=v(out)/max(v(vddh),0.12)",
        f".tran {ramp_ns / 2000:g}n {stop:g}n",
        ".save v(out) v(vddh) v(fraction)",
        f".meas tran ramp_fraction max v(fraction) from={ramp_ns / 2:g}n to={stop:g}n",
        f".meas tran end_fraction find v(fraction) at={0.99 * stop:g}n",
    ]
    return "\n".join(lines + _control("run")) + "\n"


# ==============================================================================
#  Output parsing and judging
# ==============================================================================

_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def parse_measures(path, names, optional=()):
    """Values of the named .meas results in an ngspice output.

    A missing output, an ngspice error, a garbled value or a failed measure
    raises SizingError; measures in optional may fail and are then left out.
    """
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no ngspice output at {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SizingError(f"{path} is empty")

    wanted = tuple(names) + tuple(optional)
    values, failed = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if re.match(r"\.meas\w*\s", stripped, re.IGNORECASE) and stripped.endswith("failed!"):
            failed.append(stripped.split()[2].lower())
            continue
        if (stripped.startswith("Error") and not stripped.startswith("Error: measure")) or \
                re.search(r"simulation\(s\) aborted|timestep too small", stripped, re.IGNORECASE):
            raise SizingError(f"{path}:{number}: ngspice reports '{stripped}'")
        match = re.match(r"(\w+)\s*=(.*)$", stripped)
        if not match or match[1].lower() not in wanted:
            continue
        words = match[2].split()
        if not words or not _NUMBER.fullmatch(words[0]):
            raise SizingError(f"{path}:{number}: garbled measurement '{stripped}'")
        values[match[1].lower()] = float(words[0])

    missing = [name for name in names if name not in values]
    if missing:
        detail = f" (ngspice: {', '.join(failed)} failed)" if failed else ""
        raise SizingError(f"{path}: measurement {', '.join(missing)} missing{detail}")
    strays = [name for name in optional if name not in values and name not in failed]
    if strays:
        raise SizingError(f"{path}: measurement {', '.join(strays)} neither printed nor reported failed")
    return values


def converted(before, during, after, vddh):
    return before < LOW_FRACTION * vddh and during > HIGH_FRACTION * vddh and after < LOW_FRACTION * vddh


def judge_pulse(values, vddh):
    """Problems of one pulse run; an empty list is a pass."""
    if not converted(values["out_before"], values["out_during"], values["out_after"], vddh):
        return [f"does not convert (OUT before {values['out_before']:.3f} V, "
                f"during {values['out_during']:.3f} V, after {values['out_after']:.3f} V)"]
    missing = [name for name in DELAY_MEASURES if name not in values]
    if missing:
        return [f"converts, but measurement {', '.join(missing)} failed"]
    return []


def judge_idle(values, corner, vddh):
    shifter_budget, inverter_budget = IDLE_BUDGET_NA[corner]
    shifter  = max(-values["vddh_low"], -values["vddh_high"]) * 1e9
    inverter = max(-values["vddl_low"], -values["vddl_high"]) * 1e9
    problems = []
    if shifter > shifter_budget:
        problems.append(f"shifter idle {shifter:.2f} nA over {shifter_budget:g} nA")
    if inverter > inverter_budget:
        problems.append(f"inverter idle {inverter:.2f} nA over {inverter_budget:g} nA")
    if values["out_low"] >= LOW_FRACTION * vddh or values["out_high"] <= HIGH_FRACTION * vddh:
        problems.append(f"wrong static OUT ({values['out_low']:.3f} V with IN low, "
                        f"{values['out_high']:.3f} V with IN high)")
    return problems


def judge_input(values):
    if values["input_fraction"] >= LOW_FRACTION:
        return [f"OUT reaches {values['input_fraction']:.3f} VDDH with VDDL off and IN driven or open"]
    return []


def judge_ramp(values):
    if values["ramp_fraction"] >= LOW_FRACTION:
        return [f"OUT reaches {values['ramp_fraction']:.3f} VDDH on the VDDH ramp with VDDL off"]
    return []


def _on_grid(value, step=0.01):
    return abs(value / step - round(value / step)) < 1e-6


def judge_sizes(shifter):
    """Finger and length rules of every device, and design review R7."""
    problems = []
    for device in shifter.devices:
        finger = device.width / device.fingers
        if finger < FINGER_MIN - 1e-9 or not _on_grid(finger):
            problems.append(f"{device.name}: finger width {finger:g} um is under {FINGER_MIN} um "
                            "or off the 0.01 um grid")
        if device.length < LENGTH_MIN - 1e-9 or not _on_grid(device.length):
            problems.append(f"{device.name}: length {device.length:g} um is under {LENGTH_MIN} um "
                            "or off the 0.01 um grid")

    need = 2 * shifter.gain * shifter.in_device.width
    if shifter.pull_down.width < need - 1e-9:
        problems.append(f"rule R7: pull-down {shifter.pull_down.width:g} um is narrower than "
                        f"2k x IN device = {need:.3f} um")
    return problems


def trip_ratio(values):
    """Pull-down over opposing PMOS current; ngspice gives the pull-down's as negative."""
    pull_down, pull_up = -values["pull_down"], values["pull_up"]
    if pull_down <= 0 or pull_up <= 0:
        raise SizingError(f"trip-point currents {pull_down:g} A and {pull_up:g} A are not both positive")
    return pull_down / pull_up


# ==============================================================================
#  Runs
# ==============================================================================

@dataclasses.dataclass
class Run:
    kind: str
    corner: str
    vddh: float
    vddl: float
    deck: str
    measures: tuple
    start: str = ""
    optional: tuple = ()
    netlist_text: str = None
    values: dict = dataclasses.field(default_factory=dict)
    problems: list = dataclasses.field(default_factory=list)

    @property
    def name(self):
        name = f"{self.kind}_{self.corner}_h{self.vddh:.2f}_l{self.vddl:.2f}".replace(".", "p")
        return f"{name}_{self.start}" if self.start else name


def halved_netlist(text, shifter):
    """The cell with its pull-down at half width and the same finger count."""
    device = shifter.pull_down
    pattern = re.compile(rf"^(X{re.escape(device.name)}\s.*\sw=)\S+", re.MULTILINE)
    text, count = pattern.subn(lambda match: f"{match[1]}{device.width / 2:g}u", text)
    if count != 1:
        raise SizingError(f"pull-down X{device.name} not found once in the netlist")
    return text


def latched(lines):
    """Whether the cell holds a net QB, the latch node that the input runs preset."""
    return any(word == "QB" for line in lines if line.split()[:1] and line.split()[0][0] in "xX"
               for word in line.split()[1:5])


def plan(shifter, netlist, group, cell=CELL, lines=()):
    netlist_name = netlist.name
    runs = []
    if group == "power":
        for corner in OFF_CORNERS:
            for start in OFF_STARTS:
                runs.append(Run("off", corner, OFF_VDDH, 0.0, off_deck(corner, start, netlist_name, cell),
                                OFF_MEASURES, start))
        for corner in OFF_CORNERS:
            for vddh in INPUT_VDDH:
                for state in IN_STATES:
                    for start in OFF_STARTS:
                        deck = input_deck(corner, vddh, state, start, netlist_name, cell, latched(lines))
                        runs.append(Run("input", corner, vddh, 0.0, deck, INPUT_MEASURES, f"in_{state}_{start}"))
        return runs
    if group == "ramp":
        for corner in OFF_CORNERS:
            for ramp_ns in RAMP_NS:
                runs.append(Run("ramp", corner, OFF_VDDH, 0.0, ramp_deck(corner, ramp_ns, netlist_name, cell),
                                RAMP_MEASURES, f"{ramp_ns}ns"))
        return runs

    for corner in PULSE_CORNERS:
        for vddh in VDDH_POINTS:
            for vddl in VDDL_POINTS:
                runs.append(Run("pulse", corner, vddh, vddl, pulse_deck(corner, vddh, vddl, netlist_name),
                                PULSE_MEASURES, optional=DELAY_MEASURES))
    for corner in IDLE_CORNERS:
        for vddh in VDDH_POINTS:
            for vddl in VDDL_POINTS:
                runs.append(Run("idle", corner, vddh, vddl, idle_deck(corner, vddh, vddl, netlist_name),
                                IDLE_MEASURES))
    for corner in RATIO_CORNERS:
        for width in RATIO_WIDTHS:
            runs.append(Run("ratio", corner, RATIO_VDDH, RATIO_VDDL,
                            ratio_deck(corner, shifter, RATIO_VDDH, RATIO_VDDL, width), RATIO_MEASURES, width))

    halved = halved_netlist(netlist.read_text(), shifter)
    for corner in RATIO_CORNERS:
        runs.append(Run("pulse", corner, RATIO_VDDH, RATIO_VDDL,
                        pulse_deck(corner, RATIO_VDDH, RATIO_VDDL, netlist_name), PULSE_MEASURES,
                        "halved", DELAY_MEASURES, halved))
    return runs


def simulate(run, out, netlist, kit_root, netlist_text=None):
    """Run one deck in its own folder and read its measures into run.values.

    Returns False, with the reason in run.problems, when ngspice fails or a
    measure is missing.
    """
    folder = out / run.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(kit_root / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    if netlist_text is None:
        shutil.copyfile(netlist, folder / netlist.name)
    else:
        (folder / netlist.name).write_text(netlist_text)
    (folder / "deck.sp").write_text(run.deck)

    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit_root.parent), OMP_NUM_THREADS="1")
    with open(folder / OUTPUT_NAME, "w") as output:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)

    try:
        if status.returncode != 0:
            raise SizingError(f"ngspice exited with {status.returncode}, see {folder / OUTPUT_NAME}")
        run.values = parse_measures(folder / OUTPUT_NAME, run.measures, run.optional)
    except SizingError as error:
        run.problems.append(str(error))
        return False
    return True


def execute(run, out, netlist, kit_root):
    if not simulate(run, out, netlist, kit_root, run.netlist_text):
        return run

    if run.kind == "pulse" and run.start == "halved":
        pass
    elif run.kind == "pulse":
        run.problems += judge_pulse(run.values, run.vddh)
    elif run.kind == "idle":
        run.problems += judge_idle(run.values, run.corner, run.vddh)
    elif run.kind == "ratio":
        try:
            ratio = trip_ratio(run.values)
        except SizingError as error:
            run.problems.append(str(error))
        else:
            run.values["ratio"] = ratio
            if run.start == "nominal" and ratio < RATIO_MIN:
                run.problems.append(f"r = {ratio:.2f} is below {RATIO_MIN}")
    elif run.kind == "ramp":
        run.problems += judge_ramp(run.values)
    elif run.kind == "input":
        run.problems += judge_input(run.values)
    elif run.values["off_fraction"] >= LOW_FRACTION:
        run.problems.append(f"OUT reaches {run.values['off_fraction']:.3f} VDDH with VDDL off")
    return run


# ==============================================================================
#  Report
# ==============================================================================

def _table(title, columns, rows):
    if not rows:
        return
    widths = [max(len(column), *(len(row[index]) for row in rows)) for index, column in enumerate(columns)]
    print(f"\n{title}")
    print("  ".join(column.rjust(width) for column, width in zip(columns, widths)))
    print("  ".join("-" * width for width in widths))
    for row in rows:
        print("  ".join(cell.rjust(width) for cell, width in zip(row, widths)))


def _value(run, name, scale, digits):
    return f"{run.values[name] * scale:.{digits}f}" if name in run.values else "-"


def _converted_text(run):
    if not all(name in run.values for name in PULSE_MEASURES):
        return "-"
    return "yes" if converted(*(run.values[name] for name in PULSE_MEASURES), run.vddh) else "no"


def report(shifter, runs):
    if shifter is not None:
        _table("Devices", ("name", "kind", "w um", "l um", "ng", "d", "g", "s", "b"),
               [(device.name, device.kind, f"{device.width:g}", f"{device.length:g}", str(device.fingers),
                 device.drain, device.gate, device.source, device.bulk) for device in shifter.devices])
        need = 2 * shifter.gain * shifter.in_device.width
        print(f"\nmirror gain k = {shifter.output.width:g}/{shifter.diode.width:g} = {shifter.gain:.3f}, "
              f"pull-down {shifter.pull_down.width:g} um against 2k x IN device = {need:.3f} um")

    for corner in PULSE_CORNERS:
        rows = []
        if not any(run.kind == "pulse" for run in runs):
            break
        for run in runs:
            if run.kind == "pulse" and run.corner == corner and not run.start:
                skew = (f"{(run.values['delay_fall'] - run.values['delay_rise']) * 1e12:.0f}"
                        if "delay_fall" in run.values and "delay_rise" in run.values else "-")
                rows.append((f"{run.vddh:.2f}", f"{run.vddl:.2f}", _value(run, "out_before", 1, 3),
                             _value(run, "out_during", 1, 3), _value(run, "out_after", 1, 3),
                             _converted_text(run), _value(run, "delay_rise", 1e12, 0),
                             _value(run, "delay_fall", 1e12, 0), skew))
        _table(f"Pulse, {corner}", ("VDDH", "VDDL", "before V", "during V", "after V", "converted",
                                    "rise ps", "fall ps", "fall-rise ps"), rows)

    rows = [(run.corner, f"{run.vddh:.2f}", f"{run.vddl:.2f}", _converted_text(run),
             _value(run, "delay_rise", 1e12, 0), _value(run, "delay_fall", 1e12, 0))
            for run in runs if run.kind == "pulse" and run.start == "halved"]
    _table("Pulse with the pull-down halved, not judged", ("corner", "VDDH", "VDDL", "converted",
                                                           "rise ps", "fall ps"), rows)

    for corner in IDLE_CORNERS:
        rows = [(f"{run.vddh:.2f}", f"{run.vddl:.2f}", _value(run, "vddh_low", -1e9, 3),
                 _value(run, "vddh_high", -1e9, 3), _value(run, "vddl_low", -1e9, 3),
                 _value(run, "vddl_high", -1e9, 3))
                for run in runs if run.kind == "idle" and run.corner == corner]
        _table(f"Idle, {corner}, nA", ("VDDH", "VDDL", "VDDH, IN low", "VDDH, IN high",
                                       "VDDL, IN low", "VDDL, IN high"), rows)

    rows = [(run.corner, run.start, f"{run.vddh:.2f}", f"{run.vddl:.2f}", _value(run, "pull_down", -1e6, 2),
             _value(run, "pull_up", 1e6, 2), _value(run, "ratio", 1, 2))
            for run in runs if run.kind == "ratio"]
    _table(f"Trip-point currents, OUT at VDDH/2, r judged at {RATIO_MIN} for the nominal pull-down",
           ("corner", "pull-down", "VDDH", "VDDL", "pull-down uA", "PMOS uA", "r"), rows)

    rows = [(run.corner, run.start, _value(run, "off_fraction", 1, 3)) for run in runs if run.kind == "off"]
    _table(f"VDDL off, IN low, VDDH 0.12 to {OFF_VDDH} V", ("corner", "OUT from", "max OUT/VDDH"), rows)

    rows = [(run.corner, f"{run.vddh:.2f}", *run.start.split("_")[1:], _value(run, "input_fraction", 1, 4))
            for run in runs if run.kind == "input"]
    _table("VDDL off, IN driven or open (1 GOhm to VSS)", ("corner", "VDDH", "IN", "OUT from", "OUT/VDDH"), rows)

    rows = [(run.corner, run.start, _value(run, "ramp_fraction", 1, 3), _value(run, "end_fraction", 1, 3))
            for run in runs if run.kind == "ramp"]
    _table(f"VDDL off, IN low, VDDH ramped from 0 V to {OFF_VDDH} V",
           ("corner", "ramp", f"max OUT/VDDH above {OFF_VDDH / 2:g} V", "OUT/VDDH at the end"), rows)


# ==============================================================================
#  Main
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="First-cut sizing runs of the level shifter")
    parser.add_argument("--netlist", type=Path, default=DEFAULT_NETLIST)
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1))
    parser.add_argument("--group", choices=("sizing", "power", "ramp"), default="sizing",
                        help="sizing: pulse, idle and trip-point runs; power: VDDL-off state with IN low, "
                             "driven or open; ramp: VDDH power-up with VDDL off")
    parser.add_argument("--cell", default=CELL, help="shifter cell of the netlist (power and ramp groups)")
    options = parser.parse_args(argv)
    if options.group == "sizing" and options.cell != CELL:
        parser.error(f"the sizing group runs on {CELL} only")

    if not os.environ.get("PDK_ROOT"):
        print("ls_sizing: PDK_ROOT is not set", file=sys.stderr)
        return 1
    kit_root = Path(os.environ["PDK_ROOT"]) / KIT
    if not (kit_root / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        print(f"ls_sizing: kit {KIT} is not installed under {kit_root.parent}", file=sys.stderr)
        return 1
    if not shutil.which("ngspice"):
        print("ls_sizing: ngspice is not on PATH", file=sys.stderr)
        return 1

    try:
        lines = read_lines(options.netlist, options.cell)
        shifter = read_netlist(options.netlist) if options.group == "sizing" or options.cell == CELL else None
    except SizingError as error:
        print(f"ls_sizing: {error}", file=sys.stderr)
        return 1

    problems = judge_sizes(shifter) if shifter is not None else []
    try:
        runs = plan(shifter, options.netlist, options.group, options.cell, lines)
    except SizingError as error:
        print(f"ls_sizing: {error}", file=sys.stderr)
        return 1
    options.out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        runs = list(pool.map(lambda run: execute(run, options.out, options.netlist, kit_root), runs))

    report(shifter, runs)
    problems += [f"{run.name}: {problem}" for run in runs for problem in run.problems]
    if problems:
        print(f"\nls_sizing: FAIL, {len(problems)} problem(s)", file=sys.stderr)
        for problem in problems:
            print(f"  {problem}", file=sys.stderr)
        return 1
    print(f"\nls_sizing: PASS, {len(runs)} runs in {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
