# ==============================================================================
#  test_study_nodes.py   shifter inner nodes around the pulse edges
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "study"))

import nodes  # noqa: E402
from conftest import CASES  # noqa: E402
from nodes import NodeError, levels, probe_deck, pulse_edges  # noqa: E402

DECK  = (CASES / "nodes" / "run.sp").read_text()
VDDH  = 1.08
VDDL  = 0.7
STEP  = 1e-12
RISES = (1.1e-9, 11.1e-9)
WIDTH = 2e-9


# ------------------------------------------------------------------------------
#  Waveforms
# ------------------------------------------------------------------------------

def ramp(time, start, low, high, duration=100e-12):
    return low + (high - low) * np.clip((time - start) / duration, 0.0, 1.0)


def pulses(time, level, after_rise, after_fall, high=True):
    """A net that moves on every IN edge; each ramp's midpoint lies the given delay after the edge."""
    low, top = (0.0, level) if high else (level, 0.0)
    wave = np.full_like(time, low)
    for rise in RISES:
        wave = np.where(time >= rise + after_rise - 50e-12, ramp(time, rise + after_rise - 50e-12, low, top), wave)
        fall = rise + WIDTH
        wave = np.where(time >= fall + after_fall - 50e-12, ramp(time, fall + after_fall - 50e-12, top, low), wave)
    return wave


def waves(**changes):
    time = np.arange(0.0, 19e-9, STEP)
    found = {
        "time": time,
        "v(in)": pulses(time, VDDL, 0.0, 0.0),
        "v(out)": pulses(time, VDDH, 800e-12, 950e-12),
        "v(xdut.ls)": pulses(time, VDDH, 350e-12, 500e-12),
        "v(xdut.x1.inb)": pulses(time, VDDL, 150e-12, 170e-12, high=False),
        "v(xdut.x1.ds)": pulses(time, VDDH, 120e-12, 2.5e-9, high=False),
        "v(xdut.x1.dr)": np.full_like(time, VDDH),
        "v(xdut.x1.qb)": pulses(time, VDDH, 600e-12, 420e-12, high=False),
    }
    found.update(changes)
    return found


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def test_deck_saves_and_writes_the_inner_nets():
    text = probe_deck(DECK)
    assert ".save v(in) v(out) v(xdut.ls) v(xdut.x1.inb) v(xdut.x1.ds) v(xdut.x1.dr) v(xdut.x1.qb)" in text
    assert "write nodes.raw v(in) v(out) v(xdut.ls)" in text
    assert "pulse.raw" not in text and "i(vvddh)" not in text


def test_deck_adds_the_latch_node():
    assert "v(xdut.x1.q)\n" in probe_deck(DECK, latch="q")


@pytest.mark.parametrize("old, new", [
    (".save v(in)", "* v(in)"),
    ("write pulse.raw", "write other.raw"),
    (".tran 20p 19n", ".save v(vddh)\n.tran 20p 19n"),
])
def test_deck_without_exactly_one_save_and_write_fails(old, new):
    assert old in DECK
    with pytest.raises(NodeError, match="expected one of each"):
        probe_deck(DECK.replace(old, new))


def test_levels_of_the_deck():
    assert levels(DECK) == (1.08, 0.7)


@pytest.mark.parametrize("old, new", [(".param vddl=0.7", ".param vddl={vdd}"), (".param vdd=1.08", "")])
def test_garbled_or_missing_level_fails(old, new):
    with pytest.raises(NodeError, match="no numeric vdd and vddl"):
        levels(DECK.replace(old, new))


# ------------------------------------------------------------------------------
#  Edges
# ------------------------------------------------------------------------------

def test_times_after_each_edge():
    found = pulse_edges(waves(), VDDH, VDDL)
    assert [edge.pulse for edge in found] == [1, 2]
    for edge in found:
        assert edge.after_rise["out"] == pytest.approx(800e-12, abs=2e-12)
        assert edge.after_rise["ls"] == pytest.approx(350e-12, abs=2e-12)
        assert edge.after_rise["q"] == edge.after_rise["ls"]
        assert edge.after_rise["qb"] == pytest.approx(600e-12, abs=2e-12)
        assert edge.after_fall["inb"] == pytest.approx(170e-12, abs=2e-12)
        assert edge.after_fall["qb"] == pytest.approx(420e-12, abs=2e-12)
        assert edge.after_fall["dr"] is None
        assert edge.width_error == pytest.approx(150e-12, abs=4e-12)
        assert edge.at_fall["ds"] == pytest.approx(0.0)
        assert edge.at_rise["qb"] == pytest.approx(VDDH)


def test_latch_node_is_read_where_named():
    time = waves()["time"]
    found = pulse_edges(waves(**{"v(xdut.x1.q)": pulses(time, VDDH, 250e-12, 610e-12)}), VDDH, VDDL, latch="q")
    assert found[0].after_rise["q"] == pytest.approx(250e-12, abs=2e-12)
    assert found[0].after_fall["q"] == pytest.approx(610e-12, abs=2e-12)


@pytest.mark.parametrize("order", [(0.3, 0.1), (0.1, 0.3)])
def test_least_qb_in_either_order(order):
    time = waves()["time"]
    qb = np.full_like(time, VDDH)
    for start, level in zip((1.5e-9, 2.5e-9), order):
        qb = np.where((time >= start) & (time < start + 0.3e-9), level, qb)
    assert pulse_edges(waves(**{"v(xdut.x1.qb)": qb}), VDDH, VDDL)[0].qb_least == pytest.approx(0.1)


def test_missing_vector_fails():
    found = waves()
    del found["v(xdut.x1.dr)"]
    with pytest.raises(NodeError, match="no vector v\\(xdut.x1.dr\\)"):
        pulse_edges(found, VDDH, VDDL)


def test_single_pulse_fails():
    time = waves()["time"]
    with pytest.raises(NodeError, match="does not cross VDDL/2"):
        pulse_edges(waves(**{"v(in)": ramp(time, 1e-9, 0.0, VDDL)}), VDDH, VDDL)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(NodeError, match="cannot read"):
        nodes.probe(tmp_path / "none", tmp_path / "out", tmp_path)


def test_table_marks_a_missing_crossing():
    lines = nodes.table([("run", pulse_edges(waves(), VDDH, VDDL))])
    assert len(lines) == 3 and lines[0].split()[0] == "run"
    assert " - " in lines[1]
