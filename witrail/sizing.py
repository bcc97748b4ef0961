# ==============================================================================
#  sizing.py   slow-input inverter model and driver taper
# ==============================================================================

import dataclasses
import math
import re
from pathlib import Path

import numpy as np

KINDS   = ("fall", "rise")
CORNERS = ("tt", "ss_cold", "ff_hot")

UNIT_NMOS   = 0.5
UNIT_PMOS   = 1.0
LENGTH      = 0.13
FINGER_STEP = 0.01
FINGER_MIN  = 0.15
FINGER_MAX  = 2.0

FIT_ITERATIONS = 200
FIT_STARTS     = (0.2, 0.4, 0.6)
FIT_RMS_LIMIT  = 0.25
FIT_PARAMETERS = 5

# Output ramps are taken from the 20 and 80 % crossings and extended to the
# full swing, which is the linear ramp that the next stage is modelled with.
RAMP_LOW  = 0.2
RAMP_HIGH = 0.8
EDGE_LOW  = 0.1
EDGE_HIGH = 0.9


class SizingError(Exception):
    pass


# ==============================================================================
#  Model equations
# ==============================================================================

def delay(vt, tau_in, step, miller):
    """Mid-swing delay tHL of an inverter driven by a linear ramp of tau_in."""
    return vt * tau_in / 2 + (1 + 2 * miller) * step


def output_ramp(vt, tau_in, step, delay_ps):
    """Full-swing output ramp; 2 tHLS once the input ends before mid-swing."""
    if tau_in <= 0:
        return 2 * step
    elapsed = 0.5 - vt + delay_ps / tau_in
    if elapsed >= 1 - vt:
        return 2 * step
    return 2 * step * (1 - vt) / elapsed


def slope_factor(vt, miller):
    """k of 1/tau_out - 1/tf = k (1/tau_in - 1/tf)."""
    return (1 + 2 * miller) / (2 * (1 - vt))


def final_ramp(vt, step, miller):
    """tf, the ramp that the slow-input relation maps onto itself."""
    return 4 * step * (1 - slope_factor(vt, miller))


def slow_limit(vt, step, miller):
    """Input ramp below which the input ends before the output's mid-swing."""
    return 4 * slope_factor(vt, miller) * step


def ramp_after(stages, tau_in, factor, fixed):
    """Ramp after a number of equal stages in the slow-input regime."""
    return 1 / (factor ** stages * (1 / tau_in - 1 / fixed) + 1 / fixed)


# ==============================================================================
#  Measured points
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    kind: str
    ramp: float
    load_kind: str
    load: float
    delay: float
    out_ramp: float
    edge: float


POINT_FIELDS = ("corner", "kind", "ramp_ps", "load", "value", "delay_ps", "out_ramp_ps", "edge_ps")


def _positive(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SizingError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where}: '{text}' is not a positive number")
    return value


def read_points(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no points file at {path}")
    points = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        if len(words) != len(POINT_FIELDS):
            raise SizingError(f"{where}: expected {len(POINT_FIELDS)} fields, found {len(words)}")
        corner, kind, ramp, load_kind, load, delay_ps, out_ramp, edge = words
        if kind not in KINDS:
            raise SizingError(f"{where}: kind '{kind}' is neither fall nor rise")
        if load_kind not in ("cap", "gate"):
            raise SizingError(f"{where}: load '{load_kind}' is neither cap nor gate")
        points.append(Point(corner, kind, _positive(ramp, where), load_kind, _positive(load, where),
                            _positive(delay_ps, where), _positive(out_ramp, where), _positive(edge, where)))
    if not points:
        raise SizingError(f"{path} holds no points")
    return points


def write_points(path, points, command):
    lines = [f"# Unit inverter points, made by '{command}' into {path}.",
             "# Times in ps, cap loads in fF, gate loads in unit inverters. out_ramp is the 20 to 80 %",
             "# time over 0.6, and edge the 10 to 90 % time.",
             "# " + "  ".join(POINT_FIELDS)]
    for point in points:
        lines.append(f"{point.corner:8s} {point.kind:5s} {point.ramp:7.1f}  {point.load_kind:4s} "
                     f"{point.load:6.2f}  {point.delay:8.2f}  {point.out_ramp:8.2f}  {point.edge:8.2f}")
    Path(path).write_text("\n".join(lines) + "\n")


# ==============================================================================
#  ngspice output
# ==============================================================================

_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def parse_measures(path, names):
    """Values of the named .meas results; anything missing or odd raises."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no ngspice output at {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SizingError(f"{path} is empty")

    values, failed = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if re.match(r"\.meas\w*\s", stripped, re.IGNORECASE) and stripped.endswith("failed!"):
            failed.append(stripped.split()[2].lower())
            continue
        if stripped.startswith("Error") and not stripped.startswith("Error: measure"):
            raise SizingError(f"{path}:{number}: ngspice reports '{stripped}'")
        if re.search(r"simulation\(s\) aborted|timestep too small|singular matrix", stripped, re.IGNORECASE):
            raise SizingError(f"{path}:{number}: ngspice reports '{stripped}'")
        match = re.match(r"(\w+)\s*=(.*)$", stripped)
        if not match or match[1].lower() not in names:
            continue
        words = match[2].split()
        if not words or not _NUMBER.fullmatch(words[0]):
            raise SizingError(f"{path}:{number}: garbled measurement '{stripped}'")
        values[match[1].lower()] = float(words[0])

    if failed:
        raise SizingError(f"{path}: measurement {', '.join(failed)} failed")
    missing = [name for name in names if name not in values]
    if missing:
        raise SizingError(f"{path}: measurement {', '.join(missing)} missing")
    return values


def transition(values, kind):
    """Delay, full-swing ramp and 10 to 90 % edge in ps of one output edge."""
    names = [f"delay_{kind}"] + [f"{kind}_{percent}" for percent in (10, 20, 80, 90)]
    delay_s, *crossings = (values[name] for name in names)
    if kind == "fall":
        crossings = crossings[::-1]
    bottom, low, high, top = crossings
    if not (delay_s > 0 and top > high > low > bottom):
        raise SizingError(f"{kind} edge: delay {delay_s:g} s or the crossings "
                          f"{', '.join(f'{value:g}' for value in crossings)} s are out of order")
    ramp = (high - low) / (RAMP_HIGH - RAMP_LOW)
    return delay_s * 1e12, ramp * 1e12, (top - bottom) * 1e12


# ==============================================================================
#  Fit
# ==============================================================================

@dataclasses.dataclass
class Fit:
    corner: str
    kind: str
    vt: float
    resistance: float
    self_cap: float
    coupling: float
    gate_cap: float
    shape: float = 1.0
    rms: float = 0.0
    delay_error: float = 0.0
    ramp_error: float = 0.0
    count: int = 0

    def load(self, point):
        return point.load if point.load_kind == "cap" else point.load * self.gate_cap

    def stage(self, drive, scale, load):
        """Step delay tHLS and CGD/CL of a stage of the given scales and load in fF."""
        total = load + scale * self.self_cap
        return self.resistance * total / drive, scale * self.coupling / total

    def predict(self, tau_in, load, drive=1.0, scale=1.0):
        step, miller = self.stage(drive, scale, load)
        delay_ps = delay(self.vt, tau_in, step, miller)
        return delay_ps, output_ramp(self.vt, tau_in, step, delay_ps)

    def edge(self, ramp):
        """10 to 90 % time of an output of the given full-swing ramp."""
        return (EDGE_HIGH - EDGE_LOW) * self.shape * ramp


def _unpack(x):
    vt = 1 / (1 + math.exp(-x[0]))
    return (vt,) + tuple(math.exp(value) for value in x[1:])


def _residuals(x, points):
    fit = Fit("", "", *_unpack(x))
    errors = []
    for point in points:
        delay_ps, ramp_ps = fit.predict(point.ramp, fit.load(point))
        errors += [math.log(delay_ps / point.delay), math.log(ramp_ps / point.out_ramp)]
    return np.array(errors)


def _solve(points, vt_start):
    x = np.array([math.log(vt_start / (1 - vt_start)), math.log(4.0), math.log(2.0),
                  math.log(0.2), math.log(2.0)])
    errors = _residuals(x, points)
    cost = float(errors @ errors)
    damping = 1e-3
    for _ in range(FIT_ITERATIONS):
        jacobian = np.empty((errors.size, x.size))
        for index in range(x.size):
            shifted = x.copy()
            shifted[index] += 1e-6
            jacobian[:, index] = (_residuals(shifted, points) - errors) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ errors
        while damping < 1e12:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = x + step
            try:
                trial_errors = _residuals(trial, points)
            except (OverflowError, ValueError, ZeroDivisionError):
                damping *= 10
                continue
            trial_cost = float(trial_errors @ trial_errors)
            if np.all(np.isfinite(trial_errors)) and trial_cost < cost:
                break
            damping *= 10
        else:
            return x, cost
        done = cost - trial_cost < 1e-12 * max(cost, 1e-30)
        x, errors, cost = trial, trial_errors, trial_cost
        damping = max(damping / 10, 1e-9)
        if done:
            return x, cost
    raise SizingError(f"fit did not converge within {FIT_ITERATIONS} iterations")


def fit_inverter(points):
    """Model parameters of one device kind at one corner."""
    groups = {(point.corner, point.kind) for point in points}
    if len(groups) != 1:
        raise SizingError(f"a fit takes one corner and kind, given {sorted(groups)}")
    corner, kind = groups.pop()
    loads = {point.load_kind for point in points}
    if loads != {"cap", "gate"}:
        raise SizingError(f"{corner} {kind}: the fit needs both cap and gate loads, given {sorted(loads)}")
    if len(points) < FIT_PARAMETERS:
        raise SizingError(f"{corner} {kind}: {len(points)} points are too few for {FIT_PARAMETERS} parameters")

    best = min((_solve(points, start) for start in FIT_STARTS), key=lambda result: result[1])
    fit = Fit(corner, kind, *_unpack(best[0]), count=len(points))
    errors = _residuals(best[0], points)
    fit.rms = float(np.sqrt(np.mean(errors ** 2)))
    fit.delay_error = float(np.max(np.abs(np.expm1(errors[0::2]))))
    fit.ramp_error = float(np.max(np.abs(np.expm1(errors[1::2]))))
    fit.shape = float(np.exp(np.mean([math.log(point.edge / ((EDGE_HIGH - EDGE_LOW) * point.out_ramp))
                                      for point in points])))
    if not fit.rms <= FIT_RMS_LIMIT:
        raise SizingError(f"{corner} {kind}: fit misses its points by {fit.rms:.3f} rms in log, "
                          f"over the limit of {FIT_RMS_LIMIT}")
    return fit


def fit_all(points):
    groups = {}
    for point in points:
        groups.setdefault((point.corner, point.kind), []).append(point)
    return {key: fit_inverter(group) for key, group in sorted(groups.items())}


# ==============================================================================
#  Stages
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class Device:
    width: float
    fingers: int

    @property
    def finger(self):
        return self.width / self.fingers


@dataclasses.dataclass(frozen=True)
class Stage:
    nmos: Device
    pmos: Device

    @property
    def drive_fall(self):
        return self.nmos.width / UNIT_NMOS

    @property
    def drive_rise(self):
        return self.pmos.width / UNIT_PMOS

    @property
    def scale(self):
        return (self.drive_fall + self.drive_rise) / 2

    def drive(self, kind):
        return self.drive_fall if kind == "fall" else self.drive_rise


def device_for(width):
    """One multi-finger device of about the given width on the finger grid."""
    fingers = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    steps = round(width / fingers / FINGER_STEP)
    if steps * FINGER_STEP < FINGER_MIN - 1e-9:
        raise SizingError(f"a {width:g} um device needs fingers under {FINGER_MIN} um")
    return Device(round(steps * FINGER_STEP * fingers, 6), fingers)


def stage_for(scale):
    return Stage(device_for(UNIT_NMOS * scale), device_for(UNIT_PMOS * scale))


def tapered_chain(count, final_scale):
    """Stages from the unit inverter to final_scale in equal ratios."""
    if count < 1:
        raise SizingError("a chain needs at least one stage")
    if count == 1:
        return [stage_for(1.0)]
    ratio = final_scale ** (1 / (count - 1))
    return [stage_for(ratio ** index) for index in range(count)]


def taper(chain):
    if len(chain) < 2:
        return 1.0
    return max(after.scale / before.scale for before, after in zip(chain, chain[1:]))


# ==============================================================================
#  Chain prediction
# ==============================================================================

@dataclasses.dataclass
class StageResult:
    kind: str
    tau_in: float
    delay: float
    ramp: float
    edge: float
    slow: bool


def predict_chain(chain, fits, tau_in, load):
    """Per-stage delay and ramp for IN rising and IN falling at one corner."""
    results = {}
    for edge in KINDS[::-1]:
        kind = "fall" if edge == "rise" else "rise"
        ramp = tau_in
        rows = []
        for index, stage in enumerate(chain):
            fit = fits[kind]
            stage_load = load if index == len(chain) - 1 else chain[index + 1].scale * fit.gate_cap
            delay_ps, out_ramp = fit.predict(ramp, stage_load, stage.drive(kind), stage.scale)
            step, miller = fit.stage(stage.drive(kind), stage.scale, stage_load)
            slow = ramp > slow_limit(fit.vt, step, miller)
            rows.append(StageResult(kind, ramp, delay_ps, out_ramp, fit.edge(out_ramp), slow))
            ramp = out_ramp
            kind = "rise" if kind == "fall" else "fall"
        results[edge] = rows
    return results


def slower(values):
    """Edge name and value of the larger of a mapping of edge to value."""
    edge = max(values, key=lambda name: values[name])
    return edge, values[edge]


def chain_totals(results):
    delays = {edge: sum(row.delay for row in rows) for edge, rows in results.items()}
    edges = {edge: rows[-1].edge for edge, rows in results.items()}
    return slower(delays), slower(edges)


# ==============================================================================
#  Idle current and energy
# ==============================================================================

@dataclasses.dataclass
class UnitLeakage:
    """Unit inverter currents in nA with its input low and high.

    supply is the current drawn from VDD, and gate the current that the
    input source must supply, which the previous stage draws from VDD.
    """
    corner: str
    supply: dict
    gate: dict


@dataclasses.dataclass
class UnitCharge:
    """Charge per pulse in fC: one stage's own, and one gate's as a load."""
    vdd: float
    own: float
    gate: float


def chain_idle(chain, leakage):
    """Idle current in nA for IN low and IN high."""
    currents = {}
    for level in ("low", "high"):
        total = 0.0
        state = level
        for stage in chain:
            total += stage.scale * (leakage.supply[state] + max(0.0, leakage.gate[state]))
            state = "high" if state == "low" else "low"
        currents[level] = total
    return currents


def chain_energy(chain, charge):
    """Own energy per pulse in pJ, without the load and the first gate."""
    total = sum(stage.scale * charge.own for stage in chain)
    total += sum(stage.scale * charge.gate for stage in chain[1:])
    return charge.vdd * total * 1e-3


# ==============================================================================
#  Stage picker
# ==============================================================================

@dataclasses.dataclass
class Budgets:
    taper: float = 4.5
    final_pmos: float = 64.0
    idle_hot: float = 290.0
    idle_tt: float = 8.0
    energy: float = 0.57
    edge: float = 100.0


@dataclasses.dataclass
class Models:
    fits: dict
    hot: UnitLeakage
    typical: UnitLeakage
    charge: UnitCharge
    tau_in: float = 100.0
    load: float = 500.0
    worst: str = "ss_cold"

    def corner(self, name):
        return {kind: self.fits[(name, kind)] for kind in KINDS}


@dataclasses.dataclass
class Candidate:
    chain: list
    delay: float
    delay_edge: str
    edge: float
    edge_name: str
    taper: float
    idle_hot: float
    idle_tt: float
    energy: float
    problems: list

    @property
    def count(self):
        return len(self.chain)

    @property
    def final_pmos(self):
        return self.chain[-1].pmos.width


def evaluate(chain, models, budgets):
    results = predict_chain(chain, models.corner(models.worst), models.tau_in, models.load)
    (delay_edge, delay_ps), (edge_name, edge_ps) = chain_totals(results)
    idle_hot = max(chain_idle(chain, models.hot).values())
    idle_tt = max(chain_idle(chain, models.typical).values())
    energy = chain_energy(chain, models.charge)
    ratio = taper(chain)

    problems = []
    if len(chain) % 2:
        problems.append(f"{len(chain)} stages invert OUT")
    if ratio >= budgets.taper:
        problems.append(f"taper {ratio:.2f} is not below {budgets.taper}")
    if chain[-1].pmos.width > budgets.final_pmos + 1e-9:
        problems.append(f"final PMOS {chain[-1].pmos.width:g} um over {budgets.final_pmos:g} um")
    if idle_hot > budgets.idle_hot:
        problems.append(f"idle {idle_hot:.1f} nA at {models.hot.corner} over {budgets.idle_hot:g} nA")
    if idle_tt > budgets.idle_tt:
        problems.append(f"idle {idle_tt:.2f} nA at {models.typical.corner} over {budgets.idle_tt:g} nA")
    if energy > budgets.energy:
        problems.append(f"energy {energy:.3f} pJ over {budgets.energy:g} pJ")
    return Candidate(chain, delay_ps, delay_edge, edge_ps, edge_name, ratio, idle_hot, idle_tt, energy, problems)


def candidates(models, budgets, counts=(2, 4, 6, 8), final_widths=range(2, 82, 2)):
    found = []
    for count in counts:
        for width in final_widths:
            found.append(evaluate(tapered_chain(count, width / UNIT_PMOS), models, budgets))
    return found


def pick(found, budgets):
    """The narrowest final stage that meets the edge target, else the widest.

    Among chains with that final stage, the one with the least delay wins.
    """
    feasible = [candidate for candidate in found if not candidate.problems]
    if not feasible:
        raise SizingError("no chain meets every budget")
    meeting = [candidate for candidate in feasible if candidate.edge <= budgets.edge]
    if meeting:
        width = min(candidate.final_pmos for candidate in meeting)
        pool = [candidate for candidate in meeting if candidate.final_pmos == width]
    else:
        width = max(candidate.final_pmos for candidate in feasible)
        pool = [candidate for candidate in feasible if candidate.final_pmos == width]
    return min(pool, key=lambda candidate: candidate.delay)
