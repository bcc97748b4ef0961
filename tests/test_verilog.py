# ==============================================================================
#  test_verilog.py   wake_drv Verilog model against the transistor level
# ==============================================================================

import re
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, ROOT, kit_root
from witrail import waves
from witrail.digital import (DigitalError, Transition, compare, deck_params, digitise, read_trace,
                             spice_number, transitions)

CASE_DIR = CASES / "verilog"
MODEL    = ROOT / "verilog" / "wake_drv.v"
BENCH    = CASE_DIR / "wake_drv_tb.v"
DECK     = ROOT / "benches" / "pulse.sp"
CONFIG   = ROOT / "signoff" / "wake_drv.toml"
LIMITS   = ROOT / "signoff" / "wake_drv.limits.toml"

PS = 1e-12

# The model's delays are fixed per edge, while the transistor level's first
# pulse starts from the settled operating point and rises about 3 ps later
# than the measured second pulse that set them, and the delays are rounded to
# whole picoseconds. 20 ps covers both with margin and stays under half the
# 40 ps between the rise and fall delays, so exchanging the two delays fails
# on every edge and doubling either fails on its own edges.
TOLERANCE = 20 * PS

# IN in the raw file is the bench's piecewise-linear source, so its crossings
# are exact up to the solver's time points.
IN_TOLERANCE = 1 * PS

SIMULATION_TIMEOUT = 300
VERILOG_TIMEOUT    = 60

# Transistor-level run of the schematic at tt, one core
SIGNOFF_ARGUMENTS = ["pulse", "--corner", "tt", "--schematic", "--samples", "0",
                     "--at", "vdd=1.2", "--at", "vddl=0.9", "-j", "1"]

SOURCE = re.compile(r"^\s*vin\s+in\s+0\s+pulse\(\s*0\s+\{vddl\}\s+\{t_on\}\s+\{tin\}\s+\{tin\}\s+"
                    r"\{width\s*-\s*tin\}\s+\{spacing\}\s+(\d+)\s*\)\s*$", re.IGNORECASE | re.MULTILINE)


# ------------------------------------------------------------------------------
#  Bench stimulus
# ------------------------------------------------------------------------------

def whole_ps(seconds, name):
    value = seconds / PS
    if abs(value - round(value)) > 1e-3:
        pytest.fail(f"{name} = {seconds:g} s is not a whole number of picoseconds")
    return int(round(value))


def sum_value(text, known):
    """Value of a SPICE number, or of a braced sum of numbers and known parameters."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return spice_number(text)
    return sum(known[term.strip()] if term.strip() in known else spice_number(term)
               for term in text[1:-1].split("+"))


@pytest.fixture(scope="module")
def stimulus():
    """Pulse bench timing in ps, from the deck and the tt corner of the limits."""
    text = DECK.read_text()
    params = deck_params(text)
    missing = [name for name in ("t_on", "spacing", "t_stop") if name not in params]
    if missing:
        pytest.fail(f"{DECK.name} sets no {', '.join(missing)}")
    source = SOURCE.search(text)
    if source is None:
        pytest.fail(f"the VIN source of {DECK.name} is no longer "
                    "PULSE(0 {vddl} {t_on} {tin} {tin} {width - tin} {spacing} N)")

    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text()).get("corner", [])}
    if "tt" not in corners:
        pytest.fail(f"{LIMITS.name} has no tt corner")
    corner = corners["tt"].get("params", {})

    timing = {name: whole_ps(spice_number(params[name]), name) for name in ("t_on", "spacing")}
    for name in ("width", "tin"):
        if name not in corner:
            pytest.fail(f"the tt corner of {LIMITS.name} sets no {name}")
        timing[name] = whole_ps(spice_number(corner[name]), name)
    known = {name: timing[name] * 1e-12 for name in ("t_on", "spacing", "width", "tin")}
    timing["t_stop"] = whole_ps(sum_value(params["t_stop"], known), "t_stop")
    timing["pulses"] = int(source.group(1))
    return timing


def in_edges(timing):
    """IN crossings of VDDL/2, in s."""
    edges = []
    for pulse in range(timing["pulses"]):
        rise = timing["t_on"] + timing["tin"] / 2 + pulse * timing["spacing"]
        edges += [Transition(rise * PS, True), Transition((rise + timing["width"]) * PS, False)]
    return [edge for edge in edges if edge.time <= timing["t_stop"] * PS]


def test_bench_gives_two_pulses(stimulus):
    assert stimulus["pulses"] == 2
    assert [str(edge) for edge in in_edges(stimulus)] == [
        "rise at 1100.0 ps", "fall at 3100.0 ps", "rise at 11100.0 ps", "fall at 13100.0 ps"]


# ------------------------------------------------------------------------------
#  Model runs
# ------------------------------------------------------------------------------

def run_model(folder, timing, levels=None, defines=None, loss_at=0):
    """Printout of the testbench, which must have checked itself and passed."""
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("Icarus Verilog (iverilog and vvp) is not on PATH")

    names = {"t_on": "T_ON", "spacing": "SPACING", "t_stop": "T_STOP", "width": "WIDTH",
             "tin": "TIN", "pulses": "PULSES"}
    command = [iverilog, "-g2005", "-Wall", "-o", str(folder / "wake_drv_tb.vvp")]
    command += [f"-Pwake_drv_tb.{names[name]}={value}" for name, value in timing.items()]
    command += [f'-Pwake_drv_tb.{name}_LEVEL="{value}"' for name, value in (levels or {}).items()]
    command += [f"-Pwake_drv_tb.LOSS_AT={loss_at}"]
    command += [f"-D{name}={value}" for name, value in (defines or {}).items()]
    command += [str(MODEL), str(BENCH)]

    built = subprocess.run(command, capture_output=True, text=True, timeout=VERILOG_TIMEOUT)
    if built.returncode != 0:
        pytest.fail(f"iverilog failed:\n{built.stdout}{built.stderr}")
    run = subprocess.run([vvp, "-n", str(folder / "wake_drv_tb.vvp")], capture_output=True, text=True,
                         timeout=VERILOG_TIMEOUT)
    if run.returncode != 0 or "PASS" not in run.stdout.splitlines():
        pytest.fail(f"the testbench did not pass (exit {run.returncode}):\n{run.stdout}{run.stderr}")
    return run.stdout


def delays(printout):
    match = re.search(r"^delays rise (\d+) fall (\d+)$", printout, re.MULTILINE)
    if match is None:
        pytest.fail("the testbench printed no delays")
    return int(match.group(1)) * PS, int(match.group(2)) * PS


def shifted(edges, rise, fall):
    return [Transition(edge.time + (rise if edge.rising else fall), edge.rising) for edge in edges]


def in_ps(edges):
    return [(round(edge.time / PS, 3), edge.rising) for edge in edges]


# ------------------------------------------------------------------------------
#  Model alone
# ------------------------------------------------------------------------------

def test_powered_model_follows_in(tmp_path, stimulus):
    printout = run_model(tmp_path, stimulus)
    rise, fall = delays(printout)
    assert in_ps(transitions(*read_trace(printout, "in"))) == in_ps(in_edges(stimulus))
    assert in_ps(transitions(*read_trace(printout, "out"))) == in_ps(shifted(in_edges(stimulus), rise, fall))


@pytest.mark.parametrize("rise, fall", [(100, 300), (300, 100)])
def test_delay_parameters(tmp_path, stimulus, rise, fall):
    printout = run_model(tmp_path, stimulus, defines={"RISE_PS": rise, "FALL_PS": fall})
    assert delays(printout) == (rise * PS, fall * PS)
    assert in_ps(transitions(*read_trace(printout, "out"))) == \
        in_ps(shifted(in_edges(stimulus), rise * PS, fall * PS))


@pytest.mark.parametrize("supply, level", [("VDDL", "0"), ("VDDL", "x"), ("VDDL", "z"),
                                           ("VDDH", "0"), ("VDDH", "x"), ("VDDH", "z"),
                                           ("VSS", "1"), ("VSS", "x"), ("VSS", "z")])
def test_supply_off_gives_x(tmp_path, stimulus, supply, level):
    printout = run_model(tmp_path, stimulus, levels={supply: level})
    assert read_trace(printout, "out") == ("x", [])
    assert len(read_trace(printout, "in")[1]) == len(in_edges(stimulus))


# Half-way through the first pulse, with OUT high
LOSS_AT = 2000


@pytest.mark.parametrize("supply, level", [("VDDL", "0"), ("VDDH", "0"), ("VSS", "1")])
def test_supply_loss_gives_x_at_once(tmp_path, stimulus, supply, level):
    printout = run_model(tmp_path, stimulus, levels={supply: level}, loss_at=LOSS_AT)
    rise, fall = delays(printout)
    first = in_edges(stimulus)[0].time
    start, changes = read_trace(printout, "out")
    assert start == "x"
    assert [(round(moment / PS, 3), value) for moment, value in changes] == \
        [(round(fall / PS, 3), "0"), (round((first + rise) / PS, 3), "1"), (LOSS_AT, "x")]


@pytest.mark.parametrize("level", ["x", "z"])
def test_unknown_input_gives_x(tmp_path, stimulus, level):
    printout = run_model(tmp_path, stimulus, levels={"HIGH": level})
    rise, fall = delays(printout)
    start, changes = read_trace(printout, "out")
    expected = [(fall, "0")]
    for edge in in_edges(stimulus):
        expected.append((edge.time + (min(rise, fall) if edge.rising else fall), "x" if edge.rising else "0"))
    assert start == "x"
    assert [(round(moment / PS, 3), value) for moment, value in changes] == \
        [(round(moment / PS, 3), value) for moment, value in expected]


# ------------------------------------------------------------------------------
#  Model against the transistor level
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def transistor_run():
    """IN and OUT of one pulse-bench run of the schematic at tt."""
    kit_root()
    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff is not on PATH")

    # The run folder holds a raw waveform, so it is removed after reading.
    with tempfile.TemporaryDirectory(prefix="wake_drv_verilog_") as folder:
        command = [signoff, "sim", str(CONFIG.relative_to(ROOT)), *SIGNOFF_ARGUMENTS, "--out", folder]
        try:
            run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SIMULATION_TIMEOUT)
        except subprocess.TimeoutExpired:
            pytest.fail(f"signoff sim did not finish within {SIMULATION_TIMEOUT} s")
        raws = sorted(Path(folder).glob("spec/pulse/*/pulse.raw"))
        if run.returncode not in (0, 1) or len(raws) != 1:
            pytest.fail(f"signoff sim gave exit {run.returncode} and {len(raws)} pulse.raw files:\n"
                        f"{run.stdout[-3000:]}{run.stderr[-3000:]}")
        try:
            raw = waves.read_raw(raws[0])
            signals = {name: waves.vector(raw, name, raws[0]) for name in ("time", "v(in)", "v(out)",
                                                                            "v(vddl)", "v(vddh)")}
        except waves.WaveError as error:
            pytest.fail(str(error))
    return signals


def test_model_matches_transistor_level(tmp_path, stimulus, transistor_run):
    time = transistor_run["time"]
    vddl = float(np.median(transistor_run["v(vddl)"]))
    vddh = float(np.median(transistor_run["v(vddh)"]))
    reference_in = digitise(time, transistor_run["v(in)"], vddl / 2)
    reference_out = digitise(time, transistor_run["v(out)"], vddh / 2)

    printout = run_model(tmp_path, stimulus)
    model_in = transitions(*read_trace(printout, "in"))
    model_out = transitions(*read_trace(printout, "out"))

    assert compare(reference_in, model_in, IN_TOLERANCE) == []

    problems = compare(reference_out, model_out, TOLERANCE)
    measured = [f"{(found.time - edge.time) / PS:.1f} ps" for edge, found in zip(reference_in, reference_out)]
    assert not problems, "\n".join(problems + [f"transistor-level delay of each edge: {', '.join(measured)}"])


# ------------------------------------------------------------------------------
#  SPICE values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("1n", 1e-9), ("200p", 200e-12), ("500f", 500e-15),
                                         ("1.5meg", 1.5e6), ("-2e-3", -2e-3), ("10", 10.0), ("2N", 2e-9)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n", "1x", "2ns", "2 n", "{width}", "1..2n"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(DigitalError, match="not a SPICE number"):
        spice_number(text)


def test_deck_params_are_read():
    text = "* title\n.param t_on    = 1n\n.PARAM spacing=10n t_stop = {2 * spacing}\nV1 a 0 1\n"
    assert deck_params(text) == {"t_on": "1n", "spacing": "10n", "t_stop": "{2 * spacing}"}


@pytest.mark.parametrize("line", [".param t_on 1n", ".param", ".param t_on = 1n t_on = 2n", ".param = 1n"])
def test_garbled_param_fails(line):
    with pytest.raises(DigitalError):
        deck_params(f"* title\n{line}\n")


# ------------------------------------------------------------------------------
#  Comparison
# ------------------------------------------------------------------------------

def sequence(*pairs):
    return [Transition(picoseconds * PS, rising) for picoseconds, rising in pairs]


REFERENCE = sequence((1542, True), (3582, False), (11542, True), (13582, False))


def test_equal_sequences_pass():
    assert compare(REFERENCE, list(REFERENCE), TOLERANCE) == []


def test_extra_transition_fails():
    problems = compare(REFERENCE, REFERENCE + sequence((15000, True)), TOLERANCE)
    assert problems == ["the model has 5 transitions and the reference 4"]


def test_missing_transition_fails():
    problems = compare(REFERENCE, REFERENCE[:3], TOLERANCE)
    assert problems == ["the model has 3 transitions and the reference 4"]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset, passes", [(TOLERANCE - 1e-15, True), (TOLERANCE + 1e-15, False)])
def test_time_at_tolerance(sign, offset, passes):
    model = list(REFERENCE)
    model[2] = Transition(REFERENCE[2].time + sign * offset, True)
    problems = compare(REFERENCE, model, TOLERANCE)
    assert (problems == []) is passes
    if not passes:
        assert problems[0].startswith("transition 3:")


def test_swapped_directions_fail():
    model = [Transition(edge.time, not edge.rising) for edge in REFERENCE]
    assert len(compare(REFERENCE, model, TOLERANCE)) == 4


def test_swapped_delays_fail():
    model = sequence((1582, True), (3542, False), (11582, True), (13542, False))
    assert len(compare(REFERENCE, model, TOLERANCE)) == 4


def test_doubled_delay_fails():
    model = sequence((1984, True), (3582, False), (11984, True), (13582, False))
    assert len(compare(REFERENCE, model, TOLERANCE)) == 2


@pytest.mark.parametrize("reference, model", [([], REFERENCE), (REFERENCE, []), ([], [])])
def test_empty_sequence_fails(reference, model):
    assert compare(reference, model, TOLERANCE) != []


def test_negative_tolerance_is_refused():
    with pytest.raises(DigitalError):
        compare(REFERENCE, REFERENCE, -PS)


def test_digitised_ramps():
    time = np.array([0.0, 1e-9, 1.1e-9, 3e-9, 3.2e-9, 4e-9])
    wave = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    assert digitise(time, wave, 0.6) == [Transition(pytest.approx(1.05e-9, abs=1e-18), True),
                                         Transition(pytest.approx(3.1e-9, abs=1e-18), False)]
    with pytest.raises(DigitalError):
        digitise(time, wave[:-1], 0.6)


# ------------------------------------------------------------------------------
#  Testbench printout
# ------------------------------------------------------------------------------

UP_TRACE = (CASE_DIR / "trace_up.txt").read_text()


def test_printout_is_read():
    start, changes = read_trace(UP_TRACE, "out")
    assert start == "x"
    assert [(round(moment / PS, 3), value) for moment, value in changes] == \
        [(482, "0"), (1542, "1"), (3582, "0"), (11542, "1"), (13582, "0")]
    assert in_ps(transitions(start, changes)) == in_ps(REFERENCE)


@pytest.mark.parametrize("old, new", [
    ("out 3582.0 0", "out 3582.0 O"),
    ("out 3582.0 0", "out 35x2.0 0"),
    ("out 3582.0 0", "out 3582.0"),
    ("out 3582.0 0", "out 3582.0 0 1"),
    ("out 3582.0 0", "out 358.2 0"),
    ("out 3582.0 0", "out nan 0"),
    ("start out x", "start out"),
    ("start out x", "start out q"),
    ("start out x\n", ""),
    ("start out x\nout 482.0 0", "out 482.0 0\nstart out x"),
    ("checked 19000 ps, 0 mismatches\n", ""),
    ("out 13582.0 0\nchecked 19000 ps, 0 mismatches", "checked 19000 ps, 0 mismatches\nout 13582.0 0"),
])
def test_garbled_printout_fails(old, new):
    assert old in UP_TRACE
    with pytest.raises(DigitalError):
        read_trace(UP_TRACE.replace(old, new), "out")


@pytest.mark.parametrize("text", ["", "\n\n", "vvp: unable to open input file\n", "\x00\x01garbage"])
def test_empty_printout_fails(text):
    with pytest.raises(DigitalError):
        read_trace(text, "out")


def test_x_after_a_known_level_fails():
    with pytest.raises(DigitalError, match="turns x at 1542.0 ps"):
        transitions("x", [(482 * PS, "0"), (1542 * PS, "x"), (3582 * PS, "0")])


def test_leading_unknown_is_settling():
    assert in_ps(transitions("z", [(100 * PS, "x"), (482 * PS, "0"), (1542 * PS, "1")])) == [(1542, True)]


def test_braced_sum_of_parameters_is_read():
    assert sum_value("{t_on + spacing + 6n}", {"t_on": 1e-9, "spacing": 10e-9}) == pytest.approx(17e-9)
    assert sum_value("2n", {}) == pytest.approx(2e-9)


@pytest.mark.parametrize("text", ["{t_on * 2}", "{t_on + later}", "{1n + }"])
def test_garbled_braced_sum_fails(text):
    with pytest.raises(DigitalError):
        sum_value(text, {"t_on": 1e-9})
