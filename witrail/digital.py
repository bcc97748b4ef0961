# ==============================================================================
#  digital.py   logic transitions of waveforms and Verilog traces
# ==============================================================================

import re
from dataclasses import dataclass

import numpy as np

from witrail.waves import crossings

LEVELS = ("0", "1", "x", "z")

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?")
PARAM  = re.compile(r"\s*([a-z_]\w*)\s*=\s*(\{[^}]*\}|[^\s={}]+)")

PICOSECOND = 1e-12


class DigitalError(Exception):
    pass


@dataclass(frozen=True)
class Transition:
    time: float
    rising: bool

    def __str__(self):
        return f"{'rise' if self.rising else 'fall'} at {self.time / PICOSECOND:.1f} ps"


# ------------------------------------------------------------------------------
#  SPICE values
# ------------------------------------------------------------------------------

def spice_number(text):
    """Value of a SPICE number such as 200p or 1.5meg; units after the scale are refused."""
    match = NUMBER.fullmatch(str(text).strip().lower())
    if not match:
        raise DigitalError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def deck_params(text):
    """Text of every .param value in a SPICE deck, by lower-case name."""
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(None, 1)
        if not words or words[0].lower() != ".param":
            continue
        rest = words[1] if len(words) > 1 else ""
        position = 0
        while position < len(rest.rstrip()):
            match = PARAM.match(rest.lower(), position)
            if not match:
                raise DigitalError(f"line {number}: cannot read '.param {rest.strip()}'")
            name, value = match.groups()
            if name in params:
                raise DigitalError(f"line {number}: parameter {name} is set twice")
            params[name] = value
            position = match.end()
        if position == 0:
            raise DigitalError(f"line {number}: .param without a value")
    return params


# ------------------------------------------------------------------------------
#  Transitions
# ------------------------------------------------------------------------------

def digitise(time, wave, level):
    """Rises and falls of an analog wave through level."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if len(time) != len(wave) or len(time) < 2:
        raise DigitalError("time and wave differ in length or hold fewer than two points")
    times, rises = crossings(time, wave, level)
    return [Transition(float(moment), bool(rising)) for moment, rising in zip(times, rises)]


def read_trace(text, signal):
    """Start level and later changes of one signal in a testbench's printout.

    The testbench prints 'start SIGNAL LEVEL' once, 'SIGNAL TIME_PS LEVEL' at
    every change and a closing 'checked ...' line. A printout cut short, or
    a signal line that cannot be read, raises DigitalError.
    """
    start, changes, closed = None, [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "checked":
            closed = True
        elif words[0] == "start" and len(words) > 1 and words[1] == signal:
            if len(words) != 3 or words[2] not in LEVELS or start is not None:
                raise DigitalError(f"line {number}: cannot read '{line.strip()}'")
            start = words[2]
        elif words[0] == signal:
            if start is None or closed:
                raise DigitalError(f"line {number}: {signal} changes outside the traced run")
            try:
                moment = float(words[1]) * PICOSECOND if len(words) == 3 else None
            except ValueError:
                moment = None
            if moment is None or not np.isfinite(moment) or words[2] not in LEVELS:
                raise DigitalError(f"line {number}: cannot read '{line.strip()}'")
            if changes and moment < changes[-1][0]:
                raise DigitalError(f"line {number}: {signal} goes back in time")
            changes.append((moment, words[2]))

    if start is None:
        raise DigitalError(f"the printout holds no 'start {signal}' line")
    if not closed:
        raise DigitalError("the printout ends before its 'checked' line")
    return start, changes


def transitions(start, changes):
    """Rises and falls between 0 and 1.

    X or Z may stand only before the first known level, while the model's
    delays are still settling after time zero.
    """
    level = start if start in ("0", "1") else None
    found = []
    for moment, value in changes:
        if value in ("x", "z"):
            if level is not None:
                raise DigitalError(f"the trace turns {value} at {moment / PICOSECOND:.1f} ps")
            continue
        if level is not None and value != level:
            found.append(Transition(moment, value == "1"))
        level = value
    return found


# ------------------------------------------------------------------------------
#  Comparison
# ------------------------------------------------------------------------------

def compare(reference, model, tolerance):
    """Differences between two transition sequences, as sentences; none when they agree.

    The sequences agree when they hold the same number of transitions in the
    same directions, each model time within tolerance of the reference's.
    """
    if not tolerance >= 0:
        raise DigitalError(f"tolerance {tolerance} is not a time")
    problems = []
    if not reference:
        problems.append("the reference has no transition")
    if not model:
        problems.append("the model has no transition")
    if len(reference) != len(model):
        problems.append(f"the model has {len(model)} transitions and the reference {len(reference)}")

    for index, (wanted, found) in enumerate(zip(reference, model), 1):
        if wanted.rising != found.rising:
            problems.append(f"transition {index}: model {found}, reference {wanted}")
        elif abs(found.time - wanted.time) > tolerance:
            problems.append(f"transition {index}: model {found}, reference {wanted}, "
                            f"more than {tolerance / PICOSECOND:g} ps apart")
    return problems
