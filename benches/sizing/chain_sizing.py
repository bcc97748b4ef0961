#!/usr/bin/env python3
# ==============================================================================
#  chain_sizing.py   unit inverter fits and the driver chain runs
# ==============================================================================

import argparse
import dataclasses
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from witrail import sizing  # noqa: E402
from witrail.sizing import SizingError  # noqa: E402

KIT         = "ihp-sg13g2"
MODEL_LIB   = "cornerMOSlv.lib"
OUTPUT_NAME = "ngspice.out"
DEFAULT_OUT = Path("build/sizing")

# ------------------------------------------------------------------------------
#  Corners
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temperature: int
    vdd: float


CORNERS = {
    "tt":      Corner("tt",      "mos_tt",  27, 1.2),
    "ss_cold": Corner("ss_cold", "mos_ss", -40, 1.08),
    "ff_hot":  Corner("ff_hot",  "mos_ff",  85, 1.32),
}
ENERGY_CORNER = Corner("tt", "mos_tt", 27, 1.32)
IDLE_CORNERS  = {"hot": Corner("ff_hot", "mos_ff", 85, 1.32), "typical": Corner("tt", "mos_tt", 27, 1.32)}

# ------------------------------------------------------------------------------
#  Fixed inputs
# ------------------------------------------------------------------------------

FIT_RAMPS    = (25, 50, 100, 200, 400)
STEP_RAMP    = 2
CAP_LOADS    = (3, 10, 30)
GATE_LOADS   = (1, 3, 9)
STEP_LOAD    = 10
NEXT_FANOUT  = 4
UNIT_GATE_FF = 3.0

# Idle current and charge are taken on an inverter of eight units in 2 um
# fingers, because a single narrow finger carries more drain and gate charge
# per um than the fingered stages that hold most of the chain's width.
WIDE_SCALE    = 8
ENERGY_RAMP   = 100
ENERGY_FANOUT = 4

CHAIN_RAMP = 100
CHAIN_LOAD = 500
PROVISIONAL = ((0.5, 1, 1.0, 1), (1.8, 1, 3.6, 2), (6.0, 3, 12.0, 6), (21.0, 11, 42.0, 21))

SLOW_RAMPS  = (500, 1500)
SLOW_FANOUT = 4

START_PS  = 100
FLAT_PS   = 2000
SETTLE_PS = 2000
STEP_PS   = 0.5

UNIT_MEASURES = tuple(f"delay_{kind}" for kind in sizing.KINDS) + tuple(
    f"{kind}_{percent}" for kind in sizing.KINDS for percent in (10, 20, 80, 90))
IDLE_MEASURES = ("supply_low", "gate_low", "supply_high", "gate_high")
CHARGE_MEASURES = ("supply", "gate")


# ==============================================================================
#  Decks
# ==============================================================================

def _header(title, corner):
    return [f"* {title}", f".lib {MODEL_LIB} {corner.section}", f".temp {corner.temperature}",
            f"VDD vdd 0 {corner.vdd}"]


def _control():
    # ngspice in batch mode runs the analysis again after the control block
    # unless the block ends with quit.
    return [".control", "set num_threads=1", "run", "quit", ".endc", ".end"]


def _inverter(name, output, gate, supply, nmos, pmos):
    (wn, nn), (wp, np_) = nmos, pmos
    return [f"XN{name} {output} {gate} 0 0 sg13_lv_nmos w={wn:g}u l={sizing.LENGTH:g}u ng={nn} m=1",
            f"XP{name} {output} {gate} {supply} {supply} sg13_lv_pmos w={wp:g}u l={sizing.LENGTH:g}u ng={np_} m=1"]


def _unit(name, output, gate, supply="vdd", scale=1):
    return _inverter(name, output, gate, supply, (sizing.UNIT_NMOS * scale, 1), (sizing.UNIT_PMOS * scale, 1))


def _stage(name, output, gate, supply, stage):
    return _inverter(name, output, gate, supply, (stage.nmos.width, stage.nmos.fingers),
                     (stage.pmos.width, stage.pmos.fingers))


def _pulse(vdd, ramp):
    return f"VIN in 0 PULSE(0 {vdd} {START_PS}p {ramp}p {ramp}p {FLAT_PS}p 100n)"


def _stop(ramp):
    return START_PS + 2 * ramp + FLAT_PS + SETTLE_PS


def _gate_load(fanout, node="out"):
    # The load inverter drives its own fan-out of four, so that its input sees
    # the Miller charge of a stage inside a chain.
    return _unit("L", "next", node, scale=fanout) + [f"CNEXT next 0 {NEXT_FANOUT * fanout * UNIT_GATE_FF:g}f"]


def _edge_measures(vdd):
    half = vdd / 2
    lines = [f".meas tran delay_fall trig v(in) val={half:g} rise=1 targ v(out) val={half:g} fall=1",
             f".meas tran delay_rise trig v(in) val={half:g} fall=1 targ v(out) val={half:g} rise=1"]
    for kind in sizing.KINDS:
        lines += [f".meas tran {kind}_{percent} when v(out)={percent / 100 * vdd:g} {kind}=1"
                  for percent in (10, 20, 80, 90)]
    return lines


def unit_deck(corner, ramp, load_kind, load):
    lines = _header(f"unit inverter, {corner.name}, ramp {ramp} ps, {load_kind} load {load}", corner)
    lines += [_pulse(corner.vdd, ramp)] + _unit("1", "out", "in")
    lines += [f"CLOAD out 0 {load}f"] if load_kind == "cap" else _gate_load(load)
    lines += [f".tran {STEP_PS}p {_stop(ramp)}p 0 {STEP_PS}p", ".save v(in) v(out)"]
    return "\n".join(lines + _edge_measures(corner.vdd) + _control()) + "\n"


def idle_deck(title, corner, body):
    # IN is stepped through a controlled source so that both states sit on
    # exact sweep points and no AT= falls between them.
    lines = _header(title, corner)
    lines += ["VSTATE state 0 0", f"EIN in 0 state 0 {corner.vdd}"] + body
    lines += [".dc VSTATE 0 1 1",
              ".meas dc supply_low find i(VDD) at=0", ".meas dc gate_low find i(EIN) at=0",
              ".meas dc supply_high find i(VDD) at=1", ".meas dc gate_high find i(EIN) at=1"]
    return "\n".join(lines + _control()) + "\n"


def charge_deck(corner, stage, load):
    stop = _stop(ENERGY_RAMP)
    rise_from = START_PS + ENERGY_RAMP + FLAT_PS
    lines = _header(f"inverter charge, {corner.name} at {corner.vdd} V", corner)
    lines += [f"VLOAD vload 0 {corner.vdd}", _pulse(corner.vdd, ENERGY_RAMP)]
    lines += _stage("1", "out", "in", "vdd", stage) + ["VSENSE out gate 0"]
    lines += _stage("L", "next", "gate", "vload", load)
    lines += [f"CNEXT next 0 {NEXT_FANOUT * load.scale * UNIT_GATE_FF:g}f",
              f".tran {STEP_PS}p {stop}p 0 {STEP_PS}p", ".save v(in) v(out) i(VDD) i(VSENSE)",
              f".meas tran supply integ i(VDD) from=0 to={stop}p",
              f".meas tran gate integ i(VSENSE) from={rise_from}p to={stop}p"]
    return "\n".join(lines + _control()) + "\n"


def _chain_body(chain, load):
    lines = []
    for index, stage in enumerate(chain, 1):
        lines += _stage(index, f"n{index}", f"n{index - 1}", "vdd", stage)
    return lines + [f"CLOAD n{len(chain)} 0 {load}f"]


def chain_deck(chain, corner, ramp=CHAIN_RAMP):
    count = len(chain)
    stop = _stop(ramp)
    lines = _header(f"driver chain, {corner.name}, input ramp {ramp} ps", corner)
    lines += [_pulse(corner.vdd, ramp).replace("VIN in", "VIN n0")] + _chain_body(chain, CHAIN_LOAD)
    lines += [f".tran {STEP_PS}p {stop}p 0 {STEP_PS}p", ".save " + " ".join(f"v(n{i})" for i in range(count + 1))]
    for name in chain_measures(count):
        node, edge, percent = name.split("_")
        index = int(node[1:])
        direction = edge if index % 2 == 0 else ("fall" if edge == "rise" else "rise")
        lines.append(f".meas tran {name} when v({node})={int(percent) / 100 * corner.vdd:g} {direction}=1")
    return "\n".join(lines + _control()) + "\n"


def chain_measures(count):
    names = []
    for edge in ("rise", "fall"):
        names.append(f"n0_{edge}_50")
        for index in range(1, count + 1):
            names += [f"n{index}_{edge}_{percent}" for percent in (20, 50, 80)]
        names += [f"n{count}_{edge}_10", f"n{count}_{edge}_90"]
    return tuple(names)


def chain_energy_deck(chain, corner):
    stop = _stop(CHAIN_RAMP)
    lines = _header(f"driver chain energy, {corner.name} at {corner.vdd} V", corner)
    lines += [_pulse(corner.vdd, CHAIN_RAMP).replace("VIN in", "VIN n0")] + _chain_body(chain, CHAIN_LOAD)
    lines += [f".tran {STEP_PS}p {stop}p 0 {STEP_PS}p", f".save v(n0) v(n{len(chain)}) i(VDD)",
              f".meas tran supply integ i(VDD) from=0 to={stop}p"]
    return "\n".join(lines + _control()) + "\n"


def chain_idle_deck(chain, corner):
    body = [line.replace(" n0 ", " in ") for line in _chain_body(chain, CHAIN_LOAD)]
    return idle_deck(f"driver chain idle, {corner.name} at {corner.vdd} V", corner, body)


def slow_deck(corner, ramp):
    lines = _header(f"unit inverter, fan-out {SLOW_FANOUT}, {corner.name}, ramp {ramp} ps", corner)
    lines += [_pulse(corner.vdd, ramp)] + _unit("1", "out", "in") + _gate_load(SLOW_FANOUT)
    lines += [f".tran {STEP_PS}p {_stop(ramp)}p 0 {STEP_PS}p", ".save v(in) v(out)"]
    return "\n".join(lines + _edge_measures(corner.vdd) + _control()) + "\n"


# ==============================================================================
#  Runs
# ==============================================================================

@dataclasses.dataclass
class Run:
    name: str
    deck: str
    measures: tuple
    meta: dict = dataclasses.field(default_factory=dict)
    values: dict = dataclasses.field(default_factory=dict)
    error: str = ""


def _number(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def execute(run, out, kit_root):
    folder = out / run.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(kit_root / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(run.deck)

    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit_root.parent), OMP_NUM_THREADS="1")
    with open(folder / OUTPUT_NAME, "w") as output:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    try:
        if status.returncode != 0:
            raise SizingError(f"ngspice exited with {status.returncode}, see {folder / OUTPUT_NAME}")
        run.values = sizing.parse_measures(folder / OUTPUT_NAME, run.measures)
    except SizingError as error:
        run.error = f"{run.name}: {error}"
    return run


def execute_all(runs, out, kit_root, jobs):
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = list(pool.map(lambda run: execute(run, out, kit_root), runs))
    errors = [run.error for run in done if run.error]
    if errors:
        raise SizingError("ngspice runs failed:\n  " + "\n  ".join(errors))
    return {run.name: run for run in done}


def unit_runs(corner_names):
    runs = []
    for name in corner_names:
        corner = CORNERS[name]
        for ramp in FIT_RAMPS + (STEP_RAMP,):
            loads = [("cap", load) for load in CAP_LOADS] + [("gate", load) for load in GATE_LOADS]
            if ramp == STEP_RAMP:
                loads = [("cap", STEP_LOAD)]
            for load_kind, load in loads:
                runs.append(Run(f"unit_{name}_r{ramp}_{load_kind}{_number(load)}",
                                unit_deck(corner, ramp, load_kind, load), UNIT_MEASURES,
                                dict(corner=name, ramp=ramp, load_kind=load_kind, load=load)))
    return runs


def unit_points(runs):
    points, steps = [], {}
    for run in runs.values():
        if not run.name.startswith("unit_"):
            continue
        name, ramp, load_kind, load = (run.meta[key] for key in ("corner", "ramp", "load_kind", "load"))
        for kind in sizing.KINDS:
            try:
                delay_ps, ramp_ps, edge_ps = sizing.transition(run.values, kind)
            except SizingError as error:
                raise SizingError(f"{run.name}: {error}") from None
            if ramp == STEP_RAMP:
                steps[(name, kind)] = (load, delay_ps, ramp_ps)
            else:
                points.append(sizing.Point(name, kind, ramp, load_kind, load, delay_ps, ramp_ps, edge_ps))

    order = {name: index for index, name in enumerate(sizing.CORNERS)}
    points.sort(key=lambda point: (order[point.corner], point.kind, point.load_kind, point.load, point.ramp))
    return points, steps


def leakage_from(values, corner, scale=1.0):
    # ngspice gives a source's current as negative when it delivers it.
    supply = {level: -values[f"supply_{level}"] * 1e9 / scale for level in ("low", "high")}
    gate = {level: -values[f"gate_{level}"] * 1e9 / scale for level in ("low", "high")}
    if min(supply.values()) <= 0:
        raise SizingError(f"{corner.name}: supply current {supply} nA is not positive in both states")
    return sizing.UnitLeakage(corner.name, supply, gate)


def charge_from(values, corner, stage, load):
    supply = -values["supply"] * 1e15
    gate = values["gate"] * 1e15
    own = (supply - gate) / stage.scale
    gate /= load.scale
    if gate <= 0 or own <= 0:
        raise SizingError(f"unit charge: own {own:g} fC and gate {gate:g} fC are not both positive")
    return sizing.UnitCharge(corner.vdd, own, gate)


# ==============================================================================
#  Report
# ==============================================================================

def table(title, columns, rows):
    widths = [max(len(column), *(len(row[index]) for row in rows)) if rows else len(column)
              for index, column in enumerate(columns)]
    print(f"\n{title}")
    print("  ".join(column.rjust(width) for column, width in zip(columns, widths)))
    print("  ".join("-" * width for width in widths))
    for row in rows:
        print("  ".join(cell.rjust(width) for cell, width in zip(row, widths)))


def report_fits(fits, steps):
    rows = []
    for (corner, kind), fit in fits.items():
        load = NEXT_FANOUT * fit.gate_cap
        step, miller = fit.stage(1.0, 1.0, load)
        factor = sizing.slope_factor(fit.vt, miller)
        rows.append((corner, kind, f"{fit.vt:.3f}", f"{fit.resistance:.3f}", f"{fit.self_cap:.2f}",
                     f"{fit.coupling:.3f}", f"{fit.gate_cap:.2f}", f"{fit.shape:.3f}", f"{step:.1f}", f"{miller:.3f}",
                     f"{factor:.3f}", f"{sizing.final_ramp(fit.vt, step, miller):.1f}",
                     f"{sizing.slow_limit(fit.vt, step, miller):.0f}", f"{fit.rms:.3f}",
                     f"{100 * fit.delay_error:.0f}", f"{100 * fit.ramp_error:.0f}"))
    table("Fitted parameters per kind and corner (unit inverter, 0.5/1.0 um); tHLS, CGD/CL, k, tf and the "
          "slow-input limit at a fan-out of 4",
          ("corner", "kind", "vT", "R ps/fF", "Cself fF", "Cgd fF", "Cgate fF", "shape", "tHLS ps", "CGD/CL",
           "k", "tf ps", "limit ps", "rms", "max delay %", "max ramp %"), rows)

    rows = []
    for (corner, kind), fit in fits.items():
        load, delay_ps, ramp_ps = steps[(corner, kind)]
        step, miller = fit.stage(1.0, 1.0, load)
        rows.append((corner, kind, f"{load:g}", f"{delay_ps:.1f}", f"{(1 + 2 * miller) * step:.1f}",
                     f"{delay_ps / ((1 + 2 * miller) * step):.2f}", f"{ramp_ps:.1f}", f"{2 * step:.1f}"))
    table(f"Step input ({STEP_RAMP} ps ramp) against the fit",
          ("corner", "kind", "load fF", "delay ps", "(1+2c) tHLS", "ratio", "ramp ps", "2 tHLS"), rows)


def _stage_text(stage):
    return (f"{stage.nmos.width:g}/{stage.pmos.width:g} "
            f"({stage.nmos.fingers}x{stage.nmos.finger:.2f}, {stage.pmos.fingers}x{stage.pmos.finger:.2f})")


def report_candidates(found, chosen, budgets):
    rows = []
    for count in sorted({candidate.count for candidate in found}):
        group = [candidate for candidate in found if candidate.count == count]
        try:
            best = sizing.pick(group, budgets)
        except SizingError:
            rows.append((str(count), "none", "-", "-", "-", "-", "-", "-", "; ".join(group[-1].problems)))
            continue
        rows.append((str(count), f"{best.chain[-1].nmos.width:g}/{best.final_pmos:g}", f"{best.taper:.2f}",
                     f"{best.delay:.0f}", f"{best.edge:.0f}", f"{best.idle_hot:.0f}", f"{best.idle_tt:.2f}",
                     f"{best.energy:.3f}", "chosen" if best is chosen else ""))
    table("Best chain per stage count by the model (delay and OUT 10 to 90 % edge at ss_cold, slower edge)",
          ("stages", "final Wn/Wp um", "taper", "delay ps", "edge ps", "idle ff_hot nA", "idle tt nA",
           "energy pJ", ""), rows)

    near = [candidate for candidate in found
            if candidate.count == chosen.count and chosen.final_pmos - 8 <= candidate.final_pmos <= chosen.final_pmos + 4]
    table(f"{chosen.count}-stage chains near the choice, by the model",
          ("final Wn/Wp um", "taper", "delay ps", "edge ps", "idle ff_hot nA", "idle tt nA", "energy pJ", "problems"),
          [(f"{candidate.chain[-1].nmos.width:g}/{candidate.final_pmos:g}", f"{candidate.taper:.2f}",
            f"{candidate.delay:.0f}", f"{candidate.edge:.1f}", f"{candidate.idle_hot:.1f}",
            f"{candidate.idle_tt:.2f}", f"{candidate.energy:.3f}", "; ".join(candidate.problems) or "none")
           for candidate in near])


def measured_chain(values, count, vdd):
    results = {}
    for edge in ("rise", "fall"):
        rows = []
        for index in range(1, count + 1):
            delay_ps = (values[f"n{index}_{edge}_50"] - values[f"n{index - 1}_{edge}_50"]) * 1e12
            span = abs(values[f"n{index}_{edge}_80"] - values[f"n{index}_{edge}_20"]) * 1e12
            rows.append((delay_ps, span / (sizing.RAMP_HIGH - sizing.RAMP_LOW)))
        edge_ps = abs(values[f"n{count}_{edge}_90"] - values[f"n{count}_{edge}_10"]) * 1e12
        if min(row[0] for row in rows) <= 0:
            raise SizingError(f"chain at {vdd} V: a stage delay is not positive")
        results[edge] = (rows, edge_ps)
    return results


def report_chain(chain, corner_runs, models):
    summary = []
    for name, values in corner_runs.items():
        corner = CORNERS[name]
        predicted = sizing.predict_chain(chain, models.corner(name), CHAIN_RAMP, CHAIN_LOAD)
        measured = measured_chain(values, len(chain), corner.vdd)
        rows = []
        for edge in ("rise", "fall"):
            for index, (model_row, sim_row) in enumerate(zip(predicted[edge], measured[edge][0]), 1):
                rows.append((f"IN {edge}", str(index), model_row.kind, "slow" if model_row.slow else "fast",
                             f"{model_row.tau_in:.1f}", f"{model_row.delay:.1f}",
                             f"{sim_row[0]:.1f}", f"{100 * (model_row.delay / sim_row[0] - 1):+.0f}",
                             f"{model_row.ramp:.1f}", f"{sim_row[1]:.1f}",
                             f"{100 * (model_row.ramp / sim_row[1] - 1):+.0f}"))
            model_total = sum(row.delay for row in predicted[edge])
            sim_total = sum(row[0] for row in measured[edge][0])
            rows.append((f"IN {edge}", "all", "", "", "", f"{model_total:.1f}", f"{sim_total:.1f}",
                         f"{100 * (model_total / sim_total - 1):+.0f}", "", "", ""))
            summary.append((name, edge, model_total, sim_total,
                            predicted[edge][-1].edge, measured[edge][1]))
        table(f"Chain per stage, {name} ({corner.section}, {corner.temperature} C, {corner.vdd} V), "
              f"input ramp {CHAIN_RAMP} ps, load {CHAIN_LOAD} fF; ramps 20 to 80 % extended to full swing",
              ("edge", "stage", "output", "input", "model tau_in", "model ps", "ngspice ps", "error %",
               "model ramp", "ngspice ramp", "error %"), rows)
    table("Chain delay and OUT 10 to 90 % edge, model and ngspice",
          ("corner", "edge", "model delay ps", "ngspice delay ps", "model edge ps", "ngspice edge ps"),
          [(name, f"IN {edge}", f"{model_delay:.0f}", f"{sim_delay:.0f}", f"{model_edge:.0f}", f"{sim_edge:.0f}")
           for name, edge, model_delay, sim_delay, model_edge, sim_edge in summary])
    return summary


def budget_rows(label, chain, models, runs, budgets):
    energy_values = runs[f"{label}_energy"].values
    sim_energy = (-energy_values["supply"] * ENERGY_CORNER.vdd - CHAIN_LOAD * 1e-15 * ENERGY_CORNER.vdd ** 2) * 1e12
    rows, problems = [], []
    model_energy = sizing.chain_energy(chain, models.charge)
    rows.append((label, "energy, tt 1.32 V, pJ", f"{model_energy:.3f}", f"{sim_energy:.3f}", f"{budgets.energy:g}"))
    if sim_energy > budgets.energy:
        problems.append(f"{label}: energy {sim_energy:.3f} pJ over {budgets.energy:g} pJ")
    for key, limit in (("hot", budgets.idle_hot), ("typical", budgets.idle_tt)):
        corner = IDLE_CORNERS[key]
        leakage = leakage_from(runs[f"{label}_idle_{corner.name}"].values, corner)
        sim_idle = {level: leakage.supply[level] + max(0.0, leakage.gate[level]) for level in ("low", "high")}
        model_idle = sizing.chain_idle(chain, getattr(models, key))
        level, worst = sizing.slower(sim_idle)
        rows.append((label, f"idle, {corner.name} {corner.vdd} V, IN {level}, nA",
                     f"{model_idle[level]:.2f}", f"{worst:.2f}", f"{limit:g}"))
        if worst > limit:
            problems.append(f"{label}: idle {worst:.2f} nA at {corner.name} over {limit:g} nA")
    return rows, problems


def report_slow(runs, fits):
    corner = CORNERS["tt"]
    rows = []
    for kind in sizing.KINDS:
        fit = fits[("tt", kind)]
        for ramp in SLOW_RAMPS:
            delay_ps, ramp_ps, _ = sizing.transition(runs[f"slow_r{ramp}"].values, kind)
            model_delay, model_ramp = fit.predict(ramp, SLOW_FANOUT * fit.gate_cap)
            rows.append((kind, f"{ramp}", f"{model_delay:.0f}", f"{delay_ps:.0f}", f"{model_ramp:.0f}",
                         f"{ramp_ps:.0f}"))
    table(f"Slower input edge, unit inverter with a fan-out of {SLOW_FANOUT}, tt (27 C, {corner.vdd} V)",
          ("output", "input ramp ps", "model delay ps", "ngspice delay ps", "model ramp ps",
           "ngspice ramp ps"), rows)


def report_slow_chain(chain, runs, models):
    corner = CORNERS["tt"]
    rows = []
    for ramp in (CHAIN_RAMP,) + SLOW_RAMPS:
        name = "chosen_tt" if ramp == CHAIN_RAMP else f"chosen_tt_r{ramp}"
        measured = measured_chain(runs[name].values, len(chain), corner.vdd)
        predicted = sizing.predict_chain(chain, models.corner("tt"), ramp, CHAIN_LOAD)
        for edge in ("rise", "fall"):
            rows.append((f"{ramp}", f"IN {edge}", "slow" if predicted[edge][0].slow else "fast",
                         f"{sum(row.delay for row in predicted[edge]):.0f}",
                         f"{sum(row[0] for row in measured[edge][0]):.0f}",
                         f"{predicted[edge][0].ramp:.0f}", f"{measured[edge][0][0][1]:.0f}",
                         f"{predicted[edge][-1].edge:.0f}", f"{measured[edge][1]:.0f}"))
    table(f"Slower input edge into the chosen chain, tt (27 C, {corner.vdd} V), load {CHAIN_LOAD} fF",
          ("input ramp ps", "edge", "stage 1 input", "model delay ps", "ngspice delay ps", "model ramp 1 ps",
           "ngspice ramp 1 ps", "model OUT edge ps", "ngspice OUT edge ps"), rows)


# ==============================================================================
#  Main
# ==============================================================================

def provisional_chain():
    return [sizing.Stage(sizing.Device(wn, nn), sizing.Device(wp, np_)) for wn, nn, wp, np_ in PROVISIONAL]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slow-input inverter fits and the driver taper")
    parser.add_argument("--study", choices=("sizing", "slow-edge"), default="sizing")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1))
    options = parser.parse_args(argv)

    if not os.environ.get("PDK_ROOT"):
        print("chain_sizing: PDK_ROOT is not set", file=sys.stderr)
        return 1
    kit_root = Path(os.environ["PDK_ROOT"]) / KIT
    if not (kit_root / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        print(f"chain_sizing: kit {KIT} is not installed under {kit_root.parent}", file=sys.stderr)
        return 1
    if not shutil.which("ngspice"):
        print("chain_sizing: ngspice is not on PATH", file=sys.stderr)
        return 1
    options.out.mkdir(parents=True, exist_ok=True)

    try:
        return study(options, kit_root)
    except SizingError as error:
        print(f"\nchain_sizing: FAIL, {error}", file=sys.stderr)
        return 1


def study(options, kit_root):
    corner_names = tuple(CORNERS) if options.study == "sizing" else ("tt",)

    # Unit inverter runs
    wide = sizing.stage_for(WIDE_SCALE)
    wide_load = sizing.stage_for(WIDE_SCALE * ENERGY_FANOUT)
    runs = unit_runs(corner_names)
    runs += [Run(f"slow_r{ramp}", slow_deck(CORNERS["tt"], ramp), UNIT_MEASURES) for ramp in SLOW_RAMPS]
    if options.study == "sizing":
        runs += [Run(f"leak_{corner.name}", idle_deck(f"inverter idle, {corner.name} at {corner.vdd} V",
                                                      corner, _stage("1", "out", "in", "vdd", wide)), IDLE_MEASURES)
                 for corner in IDLE_CORNERS.values()]
        runs.append(Run("charge_tt", charge_deck(ENERGY_CORNER, wide, wide_load), CHARGE_MEASURES))
    done = execute_all(runs, options.out, kit_root, options.jobs)

    # The fit reads the points back from their file, so that the stored test
    # case reproduces exactly the figures printed here.
    points, steps = unit_points(done)
    points_file = options.out / "unit_points.txt"
    sizing.write_points(points_file, points, f"make {options.study}")
    fits = sizing.fit_all(sizing.read_points(points_file))
    report_fits(fits, steps)

    if options.study == "slow-edge":
        report_slow(done, fits)
        print(f"\nchain_sizing: PASS, {len(done)} runs in {options.out}")
        return 0

    # Pick
    models = sizing.Models(fits,
                           leakage_from(done["leak_ff_hot"].values, IDLE_CORNERS["hot"], wide.scale),
                           leakage_from(done["leak_tt"].values, IDLE_CORNERS["typical"], wide.scale),
                           charge_from(done["charge_tt"].values, ENERGY_CORNER, wide, wide_load),
                           CHAIN_RAMP, CHAIN_LOAD)
    table(f"Idle current (nA) and charge per pulse (fC) per unit, from an inverter of {WIDE_SCALE:g} units",
          ("figure", "input low", "input high"),
          [(f"{leak.corner} supply", f"{leak.supply['low']:.3f}", f"{leak.supply['high']:.3f}")
           for leak in (models.hot, models.typical)]
          + [(f"{leak.corner} gate", f"{leak.gate['low']:.3f}", f"{leak.gate['high']:.3f}")
             for leak in (models.hot, models.typical)]
          + [(f"tt {ENERGY_CORNER.vdd} V own, gate", f"{models.charge.own:.3f}", f"{models.charge.gate:.3f}")])

    budgets = sizing.Budgets()
    found = sizing.candidates(models, budgets)
    chosen = sizing.pick(found, budgets)
    report_candidates(found, chosen, budgets)
    table("Chosen chain, Wn/Wp in um (fingers x finger width)",
          ("stage", "Wn/Wp", "ratio to previous"),
          [(str(index), _stage_text(stage),
            "" if index == 1 else f"{stage.scale / chosen.chain[index - 2].scale:.2f}")
           for index, stage in enumerate(chosen.chain, 1)])

    # Chain runs
    chains = {"chosen": chosen.chain, "provisional": provisional_chain()}
    runs = []
    for label, chain in chains.items():
        runs += [Run(f"{label}_{name}", chain_deck(chain, corner), chain_measures(len(chain)))
                 for name, corner in CORNERS.items()]
        runs.append(Run(f"{label}_energy", chain_energy_deck(chain, ENERGY_CORNER), ("supply",)))
        runs += [Run(f"{label}_tt_r{ramp}", chain_deck(chain, CORNERS["tt"], ramp), chain_measures(len(chain)))
                 for ramp in SLOW_RAMPS if label == "chosen"]
        runs += [Run(f"{label}_idle_{corner.name}", chain_idle_deck(chain, corner), IDLE_MEASURES)
                 for corner in IDLE_CORNERS.values()]
    chain_runs = execute_all(runs, options.out, kit_root, options.jobs)

    report_chain(chosen.chain, {name: chain_runs[f"chosen_{name}"].values for name in CORNERS}, models)

    rows, problems = [], []
    for label, chain in chains.items():
        label_rows, label_problems = budget_rows(label, chain, models, chain_runs, budgets)
        rows += label_rows
        problems += label_problems if label == "chosen" else []
    table("Budgets of the chosen and the provisional chain, model and ngspice",
          ("chain", "figure", "model", "ngspice", "budget"), rows)

    rows = []
    for label, chain in chains.items():
        values = chain_runs[f"{label}_ss_cold"].values
        measured = measured_chain(values, len(chain), CORNERS["ss_cold"].vdd)
        edge, edge_ps = sizing.slower({edge: measured[edge][1] for edge in measured})
        delay_edge, delay_ps = sizing.slower({edge: sum(row[0] for row in measured[edge][0]) for edge in measured})
        rows.append((label, f"{delay_ps:.0f} (IN {delay_edge})", f"{edge_ps:.0f} (IN {edge})"))
    table(f"ss_cold ngspice, slower edge; the stretch edge row asks for {budgets.edge:g} ps and is not judged here",
          ("chain", "delay ps", "OUT 10 to 90 % ps"), rows)

    report_slow(done, fits)
    report_slow_chain(chosen.chain, chain_runs, models)

    total = len(done) + len(chain_runs)
    if problems:
        print(f"\nchain_sizing: FAIL, {len(problems)} problem(s)", file=sys.stderr)
        for problem in problems:
            print(f"  {problem}", file=sys.stderr)
        return 1
    print(f"\nchain_sizing: PASS, {total} runs in {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
