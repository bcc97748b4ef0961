#!/usr/bin/env python3
# ==============================================================================
#  vddl_loss.py   wake_drv with VDDL lost and restored
# ==============================================================================

import argparse
import dataclasses
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.ls_sizing import KIT, MODEL_LIB, SizingError, _table, _value, simulate  # noqa: E402

CELL       = "wake_drv"
SHIFTER    = "wake_lsb"
RESET_NODE = "LOSTB"
PORTS      = ("IN", "OUT", "VDDL", "VDDH", "VSS")

# ------------------------------------------------------------------------------
#  Corners and sweep points
# ------------------------------------------------------------------------------

CORNERS = {
    "tt":      ("tt", 27),
    "ss_cold": ("ss", -40),
    "sf_cold": ("sf", -40),
    "fs_cold": ("fs", -40),
    "ff_hot":  ("ff", 85),
}

LOSS_CORNERS = ("tt", "ss_cold", "sf_cold", "fs_cold", "ff_hot")
SEED_CORNER  = "ss_cold"
SEEDS        = 40
RAMP_CORNERS = ("tt", "ss_cold", "sf_cold", "ff_hot")
TRIP_CORNERS = LOSS_CORNERS

VDDH_POINTS = (1.08, 1.32)
LOSS_VDDL   = 0.7
RAMP_VDDL   = (0.7, 1.2)
RAMP_NS     = (10, 1000)

# ------------------------------------------------------------------------------
#  Limits
# ------------------------------------------------------------------------------

HIGH_FRACTION    = 0.9
LOW_FRACTION     = 0.1
RELEASE_LIMIT_MS = 2.5

# The reset must stay off down to the VDDL of the stretch row conversion_low.
TRIP_LIMIT_V = 0.5

# ------------------------------------------------------------------------------
#  Stimulus
# ------------------------------------------------------------------------------

CLOAD    = "500f"
EDGE_NS  = 0.2
WIDTH_NS = 2.0

SET_NS        = 5.0
FALL_START_NS = 20.0
FALL_NS       = 100.0
LOSS_STOP_MS  = 2 * RELEASE_LIMIT_MS

VDDH_RAMP_US  = 10.0
VDDL_START_MS = 3.0
PULSE_GAP_NS  = 20.0
LATE_NS       = 3.0
RAMP_TAIL_NS  = 20.0

MAX_STEP_US = 1.0

LOSS_MEASURES = ("out_set", "reset", "out_end")
LOSS_OPTIONAL = ("release",)
RAMP_MEASURES = ("out_power", "out_before", "out_during", "out_after")
TRIP_MEASURES = ("trip",)

DEFAULT_NETLIST = Path("build/netlist/study/b48.spice")
DEFAULT_OUT     = Path("build/vddl_loss/runs")


# ==============================================================================
#  Netlist
# ==============================================================================

def _bodies(lines):
    """Instance lines of each subcircuit, by name."""
    bodies, name = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            name = words[1]
            bodies.setdefault(name, [])
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "xX":
            bodies[name].append(words)
    return bodies


def shifter_instance(path):
    """Instance name of the shifter inside the block, which must carry the VDDL-loss reset."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no netlist at {path}, run 'make study-netlists' first")
    lines = path.read_text().splitlines()

    headers = [line.split() for line in lines if line.lower().startswith(".subckt")]
    block = [words for words in headers if len(words) > 1 and words[1] == CELL]
    if len(block) != 1 or tuple(block[0][2:]) != PORTS:
        raise SizingError(f"{path} does not hold '.subckt {CELL} {' '.join(PORTS)}' once")

    bodies = _bodies(lines)
    found = [words[0] for words in bodies[CELL] if words[-1] == SHIFTER]
    if len(found) != 1:
        raise SizingError(f"{path}: expected one {SHIFTER} instance in {CELL}, found {len(found)}")
    if not any(RESET_NODE in words[1:] for words in bodies.get(SHIFTER, [])):
        raise SizingError(f"{path}: {SHIFTER} has no node {RESET_NODE}, so it lacks the VDDL-loss reset")
    return found[0].lower()


# ==============================================================================
#  Decks
# ==============================================================================

def _header(title, corner, seed, netlist_name):
    process, temperature = CORNERS[corner]
    section = f"mos_{process}_mismatch" if seed else f"mos_{process}"
    lines = [f"* {title}"]
    if seed:
        lines.append(f".option seed={seed}")
    return lines + [f".lib {MODEL_LIB} {section}", f".include {netlist_name}", f".temp {temperature}"]


def _ns(value):
    return f"{value:.3f}n"


def _control(analysis):
    return [".control", "set num_threads=1", analysis, "quit", ".endc", ".end"]


def _transient(stop):
    # At ss_cold the floating latch nodes and LOST move on currents of fA to pA,
    # below ngspice's default abstol (1 pA) and chgtol (10 fC). With the
    # defaults the reset time moved with the tolerances and some runs stopped
    # on a time step too small; with these it holds to 0.1 %.
    return [".option method=gear abstol=1e-16 chgtol=1e-17 reltol=1e-4",
            f".tran 1n {stop} 0 {MAX_STEP_US:g}u"]


def _reset_node(instance):
    return f"xdut.{instance}.{RESET_NODE.lower()}"


def loss_deck(corner, vddh, seed, instance, netlist_name):
    # IN follows VDDL, so it is high from SET_NS until VDDL falls away under it.
    fall_end = FALL_START_NS + FALL_NS
    low      = LOW_FRACTION * vddh
    stop     = f"{LOSS_STOP_MS:g}m"
    title = f"{CELL} VDDL lost during a pulse, {corner}, VDDH {vddh} V" + (f", seed {seed}" if seed else "")
    lines = _header(title, corner, seed, netlist_name)
    lines += [
        f"VVDDH VDDH 0 {vddh}",
        f"VVDDL VDDL 0 PWL(0 {LOSS_VDDL} {_ns(FALL_START_NS)} {LOSS_VDDL} {_ns(fall_end)} 0)",
        "VVSS VSS 0 0",
        f"VSET set 0 PWL(0 0 {_ns(SET_NS)} 0 {_ns(SET_NS + EDGE_NS)} 1)",
        "BIN IN 0 V=v(vddl)*v(set)",
        f"CLOAD OUT 0 {CLOAD}",
        f"Xdut IN OUT VDDL VDDH VSS {CELL}",
        f".save v(out) v(in) v(vddl) v({_reset_node(instance)})",
        *_transient(stop),
        f".meas tran out_set find v(out) at={_ns(FALL_START_NS)}",
        f".meas tran reset trig at={_ns(FALL_START_NS)} targ v({_reset_node(instance)}) val={vddh / 2:g} fall=1",
        f".meas tran release trig at={_ns(FALL_START_NS)} targ v(out) val={low:g} fall=last",
        f".meas tran out_end find v(out) at={stop}",
    ]
    return "\n".join(lines + _control("run")) + "\n"


def ramp_deck(corner, vddh, vddl, ramp_ns, netlist_name):
    # VDDH comes up first and VDDL stays off long enough for the loss detector
    # to settle; the first pulse follows VDDL by PULSE_GAP_NS.
    vddl_start = VDDL_START_MS * 1e6
    pulse      = vddl_start + ramp_ns + PULSE_GAP_NS
    fall       = pulse + WIDTH_NS
    late       = fall + EDGE_NS + LATE_NS
    stop       = late + RAMP_TAIL_NS
    lines = _header(f"{CELL} VDDL after VDDH, {corner}, VDDH {vddh} V, VDDL {vddl} V over {ramp_ns:g} ns",
                    corner, 0, netlist_name)
    lines += [
        f"VVDDH VDDH 0 PWL(0 0 {VDDH_RAMP_US:g}u {vddh})",
        f"VVDDL VDDL 0 PWL(0 0 {_ns(vddl_start)} 0 {_ns(vddl_start + ramp_ns)} {vddl})",
        "VVSS VSS 0 0",
        f"VSET set 0 PWL(0 0 {_ns(pulse)} 0 {_ns(pulse + EDGE_NS)} 1 {_ns(fall)} 1 {_ns(fall + EDGE_NS)} 0)",
        "BIN IN 0 V=v(vddl)*v(set)",
        f"CLOAD OUT 0 {CLOAD}",
        f"Xdut IN OUT VDDL VDDH VSS {CELL}",
        ".save v(out) v(in) v(vddl) v(vddh)",
        *_transient(_ns(stop)),
        f".meas tran out_power max v(out) from=0 to={_ns(vddl_start)}",
        f".meas tran out_before max v(out) from={_ns(vddl_start)} to={_ns(pulse)}",
        f".meas tran out_during max v(out) from={_ns(pulse)} to={_ns(late)}",
        f".meas tran out_after min v(out) from={_ns(late)} to={_ns(stop)}",
    ]
    return "\n".join(lines + _control("run")) + "\n"


def trip_deck(corner, vddh, instance, netlist_name):
    node = _reset_node(instance)
    lines = _header(f"{CELL} VDDL-loss reset against VDDL, {corner}, VDDH {vddh} V", corner, 0, netlist_name)
    lines += [
        f"VVDDH VDDH 0 {vddh}",
        f"VVDDL VDDL 0 {LOSS_VDDL}",
        "VVSS VSS 0 0",
        "VIN IN 0 0",
        f"CLOAD OUT 0 {CLOAD}",
        f"Xdut IN OUT VDDL VDDH VSS {CELL}",
        f".dc VVDDL {LOSS_VDDL} 0 -0.005",
        f".meas dc trip find v(vddl) when v({node})={vddh / 2:g} fall=1",
    ]
    return "\n".join(lines + _control("run")) + "\n"


# ==============================================================================
#  Judging
# ==============================================================================

def judge_loss(values, vddh):
    """Problems of one VDDL-loss run; an empty list is a pass."""
    problems = []
    if values["out_set"] <= HIGH_FRACTION * vddh:
        problems.append(f"OUT only {values['out_set']:.3f} V when VDDL starts to fall, the pulse did not set it")
    if values["out_end"] >= LOW_FRACTION * vddh:
        problems.append(f"OUT still {values['out_end']:.3f} V after {LOSS_STOP_MS:g} ms")
    elif "release" not in values:
        problems.append("OUT never crossed 0.1 VDDH falling")
    elif values["release"] * 1e3 > RELEASE_LIMIT_MS:
        problems.append(f"OUT released {values['release'] * 1e3:.3f} ms after VDDL began to fall, "
                        f"over {RELEASE_LIMIT_MS:g} ms")
    return problems


def judge_ramp(values, vddh):
    problems = []
    if values["out_power"] >= LOW_FRACTION * vddh:
        problems.append(f"OUT reaches {values['out_power']:.3f} V while VDDH comes up")
    if values["out_before"] >= LOW_FRACTION * vddh:
        problems.append(f"OUT reaches {values['out_before']:.3f} V as VDDL comes up")
    if values["out_during"] <= HIGH_FRACTION * vddh:
        problems.append(f"first pulse lifts OUT only to {values['out_during']:.3f} V")
    if values["out_after"] >= LOW_FRACTION * vddh:
        problems.append(f"OUT stays at {values['out_after']:.3f} V after the first pulse")
    return problems


def judge_trip(values):
    if values["trip"] >= TRIP_LIMIT_V:
        return [f"reset acts from VDDL {values['trip']:.3f} V, not below {TRIP_LIMIT_V:g} V"]
    return []


def worst(runs, name):
    """Run with the latest time in the named measure; a run that lacks it counts as the latest."""
    if not runs:
        raise SizingError(f"no runs to pick the worst {name} from")
    return max(runs, key=lambda run: run.values.get(name, float("inf")))


# ==============================================================================
#  Runs
# ==============================================================================

@dataclasses.dataclass
class Run:
    kind: str
    corner: str
    vddh: float
    deck: str
    measures: tuple
    optional: tuple = ()
    vddl: float = LOSS_VDDL
    seed: int = 0
    ramp_ns: float = 0
    values: dict = dataclasses.field(default_factory=dict)
    problems: list = dataclasses.field(default_factory=list)

    @property
    def name(self):
        name = f"{self.kind}_{self.corner}_h{self.vddh:.2f}_l{self.vddl:.2f}".replace(".", "p")
        if self.ramp_ns:
            name += f"_r{self.ramp_ns:g}ns"
        return f"{name}_s{self.seed}" if self.seed else name


def plan(netlist, instance, seeds):
    name = netlist.name
    runs = []
    for corner in LOSS_CORNERS:
        for vddh in VDDH_POINTS:
            runs.append(Run("loss", corner, vddh, loss_deck(corner, vddh, 0, instance, name),
                            LOSS_MEASURES, LOSS_OPTIONAL))
    for seed in range(1, seeds + 1):
        for vddh in VDDH_POINTS:
            runs.append(Run("loss", SEED_CORNER, vddh, loss_deck(SEED_CORNER, vddh, seed, instance, name),
                            LOSS_MEASURES, LOSS_OPTIONAL, seed=seed))
    for corner in RAMP_CORNERS:
        for vddh in VDDH_POINTS:
            for vddl in RAMP_VDDL:
                for ramp_ns in RAMP_NS:
                    runs.append(Run("ramp", corner, vddh, ramp_deck(corner, vddh, vddl, ramp_ns, name),
                                    RAMP_MEASURES, vddl=vddl, ramp_ns=ramp_ns))
    for corner in TRIP_CORNERS:
        for vddh in VDDH_POINTS:
            runs.append(Run("trip", corner, vddh, trip_deck(corner, vddh, instance, name), TRIP_MEASURES))
    return runs


def execute(run, out, netlist, kit_root):
    if not simulate(run, out, netlist, kit_root):
        return run

    if run.kind == "loss":
        run.problems += judge_loss(run.values, run.vddh)
    elif run.kind == "ramp":
        run.problems += judge_ramp(run.values, run.vddh)
    else:
        run.problems += judge_trip(run.values)
    return run


# ==============================================================================
#  Report
# ==============================================================================

def _release(run):
    if run.problems and "release" not in run.values:
        return "never" if "out_end" in run.values else "-"
    return _value(run, "release", 1e3, 4)


def report(runs):
    loss = [run for run in runs if run.kind == "loss"]
    rows = [(run.corner, f"{run.vddh:.2f}", _value(run, "out_set", 1, 3), _value(run, "reset", 1e3, 4),
             _release(run), _value(run, "out_end", 1e3, 3)) for run in loss if not run.seed]
    _table(f"VDDL lost during a pulse, nominal (times from the start of the {FALL_NS:g} ns VDDL fall; "
           "reset: LOSTB below VDDH/2, release: OUT below 0.1 VDDH)",
           ("corner", "VDDH", "OUT set V", "reset ms", "release ms", f"OUT at {LOSS_STOP_MS:g} ms mV"), rows)

    rows = []
    for vddh in VDDH_POINTS:
        seeded = [run for run in loss if run.seed and run.vddh == vddh]
        if not seeded:
            continue
        released = sorted(run.values["release"] for run in seeded if "release" in run.values)
        late_release, late_reset = worst(seeded, "release"), worst(seeded, "reset")
        rows.append((SEED_CORNER, f"{vddh:.2f}", str(len(seeded)), str(len(released)),
                     f"{released[len(released) // 2] * 1e3:.4f}" if released else "-",
                     _release(late_release), str(late_release.seed),
                     _value(late_reset, "reset", 1e3, 4), str(late_reset.seed)))
    _table(f"VDDL lost during a pulse, seeds 1 to {max((run.seed for run in loss), default=0)}",
           ("corner", "VDDH", "runs", "released", "median release ms", "worst release ms", "seed",
            "worst reset ms", "seed"), rows)

    rows = [(run.corner, f"{run.vddh:.2f}", f"{run.vddl:.2f}", f"{run.ramp_ns:g}",
             _value(run, "out_power", 1e3, 3), _value(run, "out_before", 1e6, 3), _value(run, "out_during", 1, 3),
             _value(run, "out_after", 1e3, 3))
            for run in runs if run.kind == "ramp"]
    _table(f"VDDH up over {VDDH_RAMP_US:g} us, VDDL ramped up {VDDL_START_MS:g} ms later with IN low, "
           "then one pulse (largest OUT in each window)",
           ("corner", "VDDH", "VDDL", "ramp ns", "OUT, VDDH up mV", "OUT, VDDL up uV", "OUT, pulse V",
            "OUT after mV"), rows)

    rows = [(run.corner, f"{run.vddh:.2f}", _value(run, "trip", 1, 3)) for run in runs if run.kind == "trip"]
    _table(f"VDDL below which the reset acts (IN low, DC sweep), judged at {TRIP_LIMIT_V:g} V",
           ("corner", "VDDH", "VDDL V"), rows)


# ==============================================================================
#  Main
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="wake_drv with VDDL lost during a pulse and VDDL after VDDH")
    parser.add_argument("--netlist", type=Path, default=DEFAULT_NETLIST)
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1))
    parser.add_argument("--seeds", type=int, default=SEEDS, help=f"mismatch seeds at {SEED_CORNER}")
    options = parser.parse_args(argv)
    if options.seeds < 0:
        parser.error("--seeds must not be negative")

    if not os.environ.get("PDK_ROOT"):
        print("vddl_loss: PDK_ROOT is not set", file=sys.stderr)
        return 1
    kit_root = Path(os.environ["PDK_ROOT"]) / KIT
    if not (kit_root / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        print(f"vddl_loss: kit {KIT} is not installed under {kit_root.parent}", file=sys.stderr)
        return 1
    if not shutil.which("ngspice"):
        print("vddl_loss: ngspice is not on PATH", file=sys.stderr)
        return 1

    try:
        instance = shifter_instance(options.netlist)
    except SizingError as error:
        print(f"vddl_loss: {error}", file=sys.stderr)
        return 1

    runs = plan(options.netlist, instance, options.seeds)
    options.out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        runs = list(pool.map(lambda run: execute(run, options.out, options.netlist, kit_root), runs))

    report(runs)
    problems = [f"{run.name}: {problem}" for run in runs for problem in run.problems]
    if problems:
        print(f"\nvddl_loss: FAIL, {len(problems)} problem(s)", file=sys.stderr)
        for problem in problems:
            print(f"  {problem}", file=sys.stderr)
        return 1
    print(f"\nvddl_loss: PASS, {len(runs)} runs in {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
