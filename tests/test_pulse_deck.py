# ==============================================================================
#  test_pulse_deck.py   pulse bench logic on stand-in outputs
# ==============================================================================

import shutil
import subprocess

import pytest

from conftest import ROOT

DECK = ROOT / "benches" / "pulse.sp"

PARAMETERS = ".param vdd = 1.2 vddl = 0.9 cload = 500f tin = 200p width = 2n"

# OUT of a block that follows both pulses with 0.5 ns on each edge
FOLLOWS = [(0, 0), (1.5e-9, 0), (1.6e-9, 1.2), (3.5e-9, 1.2), (3.6e-9, 0),
           (11.5e-9, 0), (11.6e-9, 1.2), (13.5e-9, 1.2), (13.6e-9, 0)]


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def stand_in(points):
    """A wake_drv whose OUT is a PWL source, so the deck's measures see a known wave."""
    pairs = " ".join(f"{time:.4g} {volts:g}" for time, volts in points)
    return "\n".join([".subckt wake_drv IN OUT VDDL VDDH VSS",
                      f"Vout OUT 0 PWL({pairs})",
                      "Rin IN 0 1G",
                      ".ends wake_drv"])


def run_deck(tmp_path, points):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    lines = DECK.read_text().splitlines()
    deck = [lines[0], PARAMETERS, stand_in(points), *lines[1:]]
    (tmp_path / "pulse.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run([ngspice, "-b", "pulse.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    figures = {}
    for line in run.stdout.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip().isidentifier():
            try:
                figures[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                continue
    if "converted" not in figures:
        pytest.fail(f"the deck printed no converted figure:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return figures


def with_bump(start, stop, volts):
    """FOLLOWS with OUT lifted to volts from start to stop."""
    points = [point for point in FOLLOWS if not start <= point[0] <= stop + 0.1e-9]
    points += [(start, 0), (start + 0.05e-9, volts), (stop, volts), (stop + 0.05e-9, 0)]
    return sorted(points)


# ------------------------------------------------------------------------------
#  Conversion
# ------------------------------------------------------------------------------

def test_following_output_converts(tmp_path):
    figures = run_deck(tmp_path, FOLLOWS)
    assert figures["converted"] == 1
    assert figures["delay_ns"] == pytest.approx(0.45, abs=0.01)
    assert figures["width_error_ps"] == pytest.approx(0, abs=5)


# A cut-off mirror node that recharges after the pulse can lift OUT again
# (design review, second round, case 1); a MIN over the after window passed it.
def test_rise_after_the_pulse_window_fails(tmp_path):
    figures = run_deck(tmp_path, with_bump(17e-9, 18e-9, 1.2))
    assert figures["converted"] == 0


@pytest.mark.parametrize("start", [5e-9, 14.5e-9])
def test_second_rise_inside_a_window_fails(tmp_path, start):
    figures = run_deck(tmp_path, with_bump(start, start + 0.5e-9, 0.7))
    assert figures["converted"] == 0


def test_bump_below_the_low_level_converts(tmp_path):
    figures = run_deck(tmp_path, with_bump(17e-9, 18e-9, 0.119))
    assert figures["converted"] == 1


def test_bump_just_past_the_low_level_fails(tmp_path):
    figures = run_deck(tmp_path, with_bump(17e-9, 18e-9, 0.121))
    assert figures["converted"] == 0


# ------------------------------------------------------------------------------
#  Both pulses
# ------------------------------------------------------------------------------

# The first pulse starts from the settled operating point, as after a long
# idle, and is judged as well (design review, third round, T9).
@pytest.mark.parametrize("late", ["first", "second"])
def test_worse_pulse_sets_the_figures(tmp_path, late):
    # the late pulse rises 0.45 ns and falls 0.75 ns after IN, the other
    # follows with 0.45 ns on both edges
    slow = {"first": 0, "second": 10e-9}[late]
    points = [(time + (0.3e-9 if slow <= time - 3e-9 < slow + 1e-9 else 0), volts)
              for time, volts in FOLLOWS]
    figures = run_deck(tmp_path, sorted(points))
    assert figures["converted"] == 1
    assert figures["delay_ns"] == pytest.approx(0.75, abs=0.01)
    assert figures["width_error_ps"] == pytest.approx(300, abs=5)
    assert figures[f"width_{late}_ps"] == pytest.approx(300, abs=5)


def test_lost_first_pulse_fails(tmp_path):
    points = [(time, 0 if time < 10e-9 else volts) for time, volts in FOLLOWS]
    figures = run_deck(tmp_path, points)
    assert figures["converted"] == 0
    assert "delay_ns" not in figures
