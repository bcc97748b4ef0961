# ==============================================================================
#  test_ir.py   IR drop of the final stage from the ir bench
# ==============================================================================

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from benches import ir_post
from conftest import CASES, ROOT
from test_waves import trapezoid, write_raw

CASE_DIR    = CASES / "ir"
POST_SCRIPT = ROOT / "benches" / "ir_post.py"
DECK        = ROOT / "benches" / "ir.sp"

VDDH   = 1.32
STEP   = 10e-12
POINTS = 601
LIMIT  = 20.0
NUDGE  = 1e-3

# OUT rises at 1.5 ns and falls at 3.5 ns, and each drop peaks on one sample
RISE = 150
FALL = 350

# Drops of the hand case in mV, signed as node minus port. VSS.P2.nSD is the
# previous stage's source, and its drop must not count.
HAND = {
    "vss.p0.nsd":  (12.0, FALL),
    "vss.p1.nsd":  (7.0, FALL),
    "vddh.p0.psd": (-9.0, RISE),
    "vddh.p1.psd": (-4.0, RISE),
    "out.p0.psd":  (15.0, RISE),
    "out.p0.nsd":  (-11.0, FALL),
    "vss.p2.nsd":  (500.0, FALL),
}
PORTS = {"vss": 0.0, "vddh": VDDH}


# ------------------------------------------------------------------------------
#  Run folders
# ------------------------------------------------------------------------------

def triangle(index, millivolts):
    """Zero except for a 100 ps triangle that peaks on sample index."""
    shape = np.clip(1.0 - np.abs(np.arange(POINTS) - index) / 5.0, 0.0, 1.0)
    return 1e-3 * millivolts * shape


def vectors(drops=None, out_top=VDDH, out_falls=True, left_out=()):
    time = np.arange(POINTS) * STEP
    out = trapezoid(time, RISE * STEP, 0.1e-9, (FALL - RISE) * STEP, out_top)
    if not out_falls:
        out[RISE:] = out_top

    found = {"time": time, "v(in)": np.zeros(POINTS), "v(out)": out,
             "v(vddh)": np.full(POINTS, VDDH), "v(vss)": np.zeros(POINTS)}
    for node, (millivolts, index) in dict(HAND, **(drops or {})).items():
        port = node.split(".")[0]
        base = out if port == "out" else np.full(POINTS, PORTS[port])
        found[f"v(xdut.{node})"] = base + triangle(index, millivolts)
    for name in left_out:
        del found[name]
    return found


def run_folder(tmp_path, netlist="stage.spice", **options):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copyfile(CASE_DIR / netlist, folder / ir_post.NETLIST_NAME)
    write_raw(folder / ir_post.RAW_NAME, vectors(**options))
    return folder


def run_post(capsys, folder):
    code = ir_post.main([str(folder)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figure(output):
    lines = [line for line in output.splitlines() if line.startswith("ir_drop_mv =")]
    assert len(lines) == 1, output
    return float(lines[0].split("=")[1])


def worst_line(output, port):
    lines = [line for line in output.splitlines() if f"against {port}:" in line]
    assert len(lines) == 1, output
    return lines[0]


# ------------------------------------------------------------------------------
#  Figure
# ------------------------------------------------------------------------------

def test_hand_drops(capsys, tmp_path):
    code, output, _ = run_post(capsys, run_folder(tmp_path))
    assert code == 0
    assert figure(output) == pytest.approx(15.0, abs=1e-6)
    assert "OUT.P0.pSD of X$3 X$4, 15 mV at 1.5 ns" in worst_line(output, "OUT")
    assert "VSS.P0.nSD of X$1, 12 mV at 3.5 ns, of 2 pieces" in worst_line(output, "VSS")
    assert "VDDH.P0.pSD of X$3, 9 mV at 1.5 ns, of 2 pieces" in worst_line(output, "VDDH")


def test_terminals_of_the_final_stage_only():
    text = (CASE_DIR / "stage.spice").read_text()
    terminals = {(terminal.node, terminal.role, terminal.port, terminal.devices)
                 for terminal in ir_post.final_stage(text, "stage.spice")}
    assert terminals == {
        ("VSS.P0.nSD", "source", "VSS", ("X$1",)),
        ("VSS.P1.nSD", "source", "VSS", ("X$2",)),
        ("OUT.P0.nSD", "drain", "OUT", ("X$1", "X$2")),
        ("VDDH.P0.pSD", "source", "VDDH", ("X$3",)),
        ("VDDH.P1.pSD", "source", "VDDH", ("X$4",)),
        ("OUT.P0.pSD", "drain", "OUT", ("X$3", "X$4")),
    }


@pytest.mark.parametrize("millivolts", [LIMIT + NUDGE, LIMIT - NUDGE, -(LIMIT + NUDGE)])
def test_source_drop_near_the_limit(capsys, tmp_path, millivolts):
    code, output, _ = run_post(capsys, run_folder(tmp_path, drops={"vss.p1.nsd": (millivolts, FALL)}))
    assert code == 0
    assert figure(output) == pytest.approx(abs(millivolts), abs=1e-6)
    assert (figure(output) > LIMIT) == (abs(millivolts) > LIMIT)
    assert "VSS.P1.nSD of X$2" in worst_line(output, "VSS")


@pytest.mark.parametrize("first, second", [(18.0, 25.0), (25.0, 18.0)])
def test_larger_of_two_sources_in_both_orders(capsys, tmp_path, first, second):
    drops = {"vss.p0.nsd": (first, FALL), "vss.p1.nsd": (second, FALL)}
    code, output, _ = run_post(capsys, run_folder(tmp_path, drops=drops))
    assert code == 0
    assert figure(output) == pytest.approx(25.0, abs=1e-6)
    larger = "VSS.P1.nSD of X$2" if second > first else "VSS.P0.nSD of X$1"
    assert larger in worst_line(output, "VSS")


@pytest.mark.parametrize("first, second", [(-30.0, -22.0), (-22.0, -30.0)])
def test_larger_of_two_supply_dips_in_both_orders(capsys, tmp_path, first, second):
    drops = {"vddh.p0.psd": (first, RISE), "vddh.p1.psd": (second, RISE)}
    code, output, _ = run_post(capsys, run_folder(tmp_path, drops=drops))
    assert code == 0
    assert figure(output) == pytest.approx(30.0, abs=1e-6)
    larger = "VDDH.P0.pSD of X$3" if first < second else "VDDH.P1.pSD of X$4"
    assert larger in worst_line(output, "VDDH")


@pytest.mark.parametrize("nmos, pmos", [(-21.0, 16.0), (16.0, -21.0)])
def test_larger_of_two_drains_in_both_orders(capsys, tmp_path, nmos, pmos):
    drops = {"out.p0.nsd": (nmos, FALL), "out.p0.psd": (pmos, RISE)}
    code, output, _ = run_post(capsys, run_folder(tmp_path, drops=drops))
    assert code == 0
    assert figure(output) == pytest.approx(21.0, abs=1e-6)
    larger = "OUT.P0.nSD of X$1 X$2" if abs(nmos) > abs(pmos) else "OUT.P0.pSD of X$3 X$4"
    assert larger in worst_line(output, "OUT")


def test_largest_over_time(capsys, tmp_path):
    folder = run_folder(tmp_path)
    waves = vectors()
    waves["v(xdut.vss.p0.nsd)"] += triangle(500, 17.5)
    write_raw(folder / ir_post.RAW_NAME, waves)
    code, output, _ = run_post(capsys, folder)
    assert code == 0
    assert figure(output) == pytest.approx(17.5, abs=1e-6)
    assert "VSS.P0.nSD of X$1, 17.5 mV at 5 ns" in worst_line(output, "VSS")


# ------------------------------------------------------------------------------
#  Switching
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("past, passes", [(1e-6, True), (-1e-6, False)])
def test_out_top_just_past_the_high_level(capsys, tmp_path, past, passes):
    code, output, error = run_post(capsys, run_folder(tmp_path, out_top=0.9 * VDDH + past))
    assert (code == 0) == passes
    if not passes:
        assert "never rises above 0.9 VDDH" in error
        assert "ir_drop_mv" not in output


def test_out_left_high_fails(capsys, tmp_path):
    code, output, error = run_post(capsys, run_folder(tmp_path, out_falls=False))
    assert code == 1
    assert "does not fall below 0.1 VDDH" in error
    assert "ir_drop_mv" not in output


# ------------------------------------------------------------------------------
#  Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("netlist, says", [
    ("no_input.spice", "no nmos or pmos device has its gate on 2_S3"),
    ("no_pmos.spice", "no pmos device has its gate on 2_S3"),
    ("no_vss_port.spice", "lacks the ports VSS"),
    ("garbled.spice", "not a MOS device"),
    ("wrong_supply.spice", "X$4 joins VDDL.P1.pSD and OUT.P0.pSD, not VDDH and OUT"),
])
def test_bad_netlist_fails(capsys, tmp_path, netlist, says):
    code, output, error = run_post(capsys, run_folder(tmp_path, netlist=netlist))
    assert code == 1
    assert says in error
    assert "ir_drop_mv" not in output


def test_netlist_without_the_cell_fails(capsys, tmp_path):
    folder = run_folder(tmp_path)
    text = (folder / ir_post.NETLIST_NAME).read_text().replace("wake_drv", "wake_ls")
    (folder / ir_post.NETLIST_NAME).write_text(text)
    code, _, error = run_post(capsys, folder)
    assert code == 1
    assert "no .subckt wake_drv" in error


@pytest.mark.parametrize("name, says", [(ir_post.RAW_NAME, "cannot read raw file"),
                                        (ir_post.NETLIST_NAME, "cannot read the netlist that ran")])
def test_missing_file_fails(capsys, tmp_path, name, says):
    folder = run_folder(tmp_path)
    (folder / name).unlink()
    code, output, error = run_post(capsys, folder)
    assert code == 1
    assert says in error
    assert "ir_drop_mv" not in output


@pytest.mark.parametrize("vector", ["v(xdut.vss.p1.nsd)", "v(xdut.out.p0.psd)", "v(vss)"])
def test_unsaved_node_fails(capsys, tmp_path, vector):
    code, output, error = run_post(capsys, run_folder(tmp_path, left_out=(vector,)))
    assert code == 1
    assert f"holds no vector {vector}" in error
    assert "ir_drop_mv" not in output


def test_truncated_raw_fails(capsys, tmp_path):
    folder = run_folder(tmp_path)
    raw = folder / ir_post.RAW_NAME
    raw.write_bytes(raw.read_bytes()[:-8])
    code, output, error = run_post(capsys, folder)
    assert code == 1
    assert "expected" in error
    assert "ir_drop_mv" not in output


# ------------------------------------------------------------------------------
#  Command line and deck
# ------------------------------------------------------------------------------

def run_script(folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST_SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_run_folder_from_the_environment(tmp_path):
    run = run_script(run_folder(tmp_path))
    assert run.returncode == 0, run.stderr
    assert figure(run.stdout) == pytest.approx(15.0, abs=1e-6)


def test_no_run_folder_fails():
    run = run_script()
    assert run.returncode == 2
    assert "SIGNOFF_DIR is not set" in run.stderr


def test_deck_saves_what_the_script_reads():
    lines = [line.split() for line in DECK.read_text().lower().splitlines() if line.strip()]
    assert ["xdut", "in", "out", "vddl", "vddh", "vss", "wake_drv"] in lines
    assert [".save", "all"] in lines
    assert ["write", ir_post.RAW_NAME] in lines
