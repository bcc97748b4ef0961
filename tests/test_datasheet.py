# ==============================================================================
#  test_datasheet.py   datasheet generator of the gated wake driver
# ==============================================================================

import hashlib
import importlib.util
import json
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from witrail.netlist import flatten

CASE_DIR = CASES / "datasheet"
LIMITS   = ROOT / "signoff" / "wake_drv.limits.toml"
PNG      = b"\x89PNG\r\n\x1a\n"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "benches" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

# Corners of the tiny waveform, in ns: IN ramps over 0.2 ns with 50 % points
# at 1.1/3.1 and 11.1/13.1, and OUT over 0.1 ns (rise) and 0.2 ns (fall).
VDDH = 1.32
VDDL = 0.7
IN_POINTS  = [(0, 0), (1.0, 0), (1.2, 1), (3.0, 1), (3.2, 0), (11.0, 0), (11.2, 1), (13.0, 1), (13.2, 0), (19, 0)]
OUT_POINTS = [(0, 0), (1.45, 0), (1.55, 1), (3.5, 1), (3.7, 0),
              (11.55, 0), (11.65, 1), (13.75, 1), (13.95, 0), (19, 0)]

# Measured pulse by hand: OUT crosses VDDH/2 at 11.60 and 13.85 ns
HAND_RISE_NS  = 11.60 - 11.10
HAND_FALL_NS  = 13.85 - 13.10
HAND_WIDTH_PS = 1000 * ((13.85 - 11.60) - (13.10 - 11.10))


# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

def write_raw(path, vectors):
    """Binary raw file in ngspice's layout, one real plot."""
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    header = ["Title: * datasheet case", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def piecewise(time_ns, points, top):
    corners, levels = zip(*points)
    return top * np.interp(time_ns, corners, levels)


@pytest.fixture
def run(tmp_path):
    """A sign-off run folder holding the cut-down report, values.csv and the tiny waveform."""
    folder = tmp_path / "run"
    spec_folder = folder / "spec"
    raw_folder = spec_folder / "pulse" / "tt_vdd_1.32_vddl_0.7"
    raw_folder.mkdir(parents=True)
    shutil.copyfile(CASE_DIR / "report.json", folder / "report.json")
    shutil.copyfile(CASE_DIR / "values.csv", spec_folder / "values.csv")

    time_ns = np.arange(0, 19.0 + 0.0025, 0.005)
    write_raw(raw_folder / "pulse.raw", {
        "time": time_ns * 1e-9,
        "v(in)": piecewise(time_ns, IN_POINTS, VDDL),
        "v(out)": piecewise(time_ns, OUT_POINTS, VDDH),
        "v(vddh)": np.full_like(time_ns, VDDH),
        "v(vddl)": np.full_like(time_ns, VDDL)})
    return folder


def figures(run, out, limits=LIMITS):
    return datasheet.main(["--limits", str(limits), "figures", "--report", str(run / "report.json"),
                           "--runs", str(run / "spec"), "--out", str(out)])


def static(out, limits=LIMITS):
    return datasheet.main(["--limits", str(limits), "static", "--out", str(out)])


def results(text):
    """First line of each row of the results table, split into its cells."""
    section = text.split("4.2 Results")[1].split("4.3 ")[0]
    found = {}
    for line in section.splitlines():
        cells = re.split(r"\s{2,}", line.strip())
        if len(cells) == 8 and cells[0] != "Row":
            found[cells[0].split()[0]] = cells
    return found


# ------------------------------------------------------------------------------
#  Static sheet
# ------------------------------------------------------------------------------

def test_static_sheet_has_no_figures(tmp_path):
    assert static(tmp_path) == 0
    text = (tmp_path / "wake_drv.rst").read_text()
    assert "No sign-off run backs the figures" in text
    assert "at most 300" in text and "width_mc" in text
    for word in ("Worst", "Least", "Greatest", " met", "missed", ".. image::", "commit"):
        assert word not in text
    assert not (tmp_path / "pulse_tt.png").exists()


def test_static_sheet_follows_the_limits(tmp_path):
    text = LIMITS.read_text()
    text = text.replace('cload = "500f"', 'cload = "400f"')
    text = text.replace('max    = 3\n', 'max    = 2.5\n')
    text = text.replace('vdd = [1.08, 1.32]', 'vdd = [1.1, 1.3]')
    limits = tmp_path / "limits.toml"
    limits.write_text(text)

    assert static(tmp_path / "sheet", limits) == 0
    sheet = (tmp_path / "sheet" / "wake_drv.rst").read_text()
    assert "400 fF" in sheet and "500 fF" not in sheet
    assert "at most 2.5" in sheet
    assert "1.1 to 1.3 V" in sheet and "1.08" not in sheet


def test_in_load_matches_the_schematic_netlist():
    netlist = ROOT / "build" / "netlist" / "wake_drv.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing, run 'make netlist' first")
    _, devices = flatten(netlist.read_text(), "wake_drv")
    gates = [device for device in devices if device.gate == "IN"]
    assert sorted(device.name.rsplit("_", 1)[-1] for device in gates) == sorted(datasheet.IN_GATES)
    assert sum(device.w for device in gates) == pytest.approx(datasheet.IN_GATE_W_UM)
    assert {device.l for device in gates} == {datasheet.IN_GATE_L_UM}


def test_corners_that_differ_fail(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('cload = "500f"', 'cload = "400f"', 1))
    assert static(tmp_path / "sheet", limits) == 1
    assert "do not share one value of cload" in capsys.readouterr().err


# ------------------------------------------------------------------------------
#  Figures sheet
# ------------------------------------------------------------------------------

def test_figures_sheet_names_its_run(run, tmp_path):
    assert figures(run, tmp_path) == 0
    text = " ".join((tmp_path / "wake_drv.rst").read_text().split())
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    assert f"at commit {commit}" in text
    assert "``signoff run signoff/wake_drv.toml``" in text
    assert "verdict FAIL (signoff 1.6c)" in text
    assert "No sign-off run backs" not in text


def test_inputs_against_the_checkout(run, tmp_path):
    digest = hashlib.sha256((ROOT / "benches" / "pulse.sp").read_bytes()).hexdigest()
    edit_report(run, lambda report: report.update(inputs={"benches/pulse.sp": digest}))
    assert figures(run, tmp_path / "same") == 0
    text = " ".join((tmp_path / "same" / "wake_drv.rst").read_text().split())
    assert "The input file listed in the report matches this checkout." in text

    edit_report(run, lambda report: report.update(inputs={"benches/pulse.sp": digest,
                                                          "benches/idle.sp": "0" * 64}))
    assert figures(run, tmp_path / "changed") == 0
    text = " ".join((tmp_path / "changed" / "wake_drv.rst").read_text().split())
    assert "Note that benches/idle.sp differs in this checkout" in text


def test_worst_figure_and_its_point(run, tmp_path):
    assert figures(run, tmp_path) == 0
    rows = results((tmp_path / "wake_drv.rst").read_text())
    assert rows["delay"][1:7] == ["at most 3", "1.5", "ns", "ss_cold, VDDH 1.08 V, VDDL 0.7 V", "0.7", "1.5"]
    assert rows["idle"][2:7] == ["6.5", "nA", "tt, VDDH 1.32 V, VDDL 1.2 V", "3.4", "6.5"]
    assert rows["idle_hot"][2:7] == ["259.7", "nA", "ff_hot, VDDH 1.32 V, VDDL 1.2 V", "204.6", "259.7"]
    assert rows["conversion_low"][2:7] == ["0", "pass", "tt_cold, VDDH 1.08 V, VDDL 0.5 V", "0", "1"]
    assert rows["conversion"][4] == "all 3 points"


def test_met_and_missed(run, tmp_path):
    assert figures(run, tmp_path) == 0
    text = (tmp_path / "wake_drv.rst").read_text()
    rows = results(text)
    assert rows["delay"][-1] == "met"
    assert rows["width"][-1] == "missed"
    assert rows["width_mc"][-1] == "met"
    assert rows["edge"][-1] == "met"
    assert rows["conversion_low"][-1] == "missed"
    assert "The binding row width is missed" in text
    assert "The stretch rows conversion_low and area are missed" in text


def test_value_order_does_not_matter(run, tmp_path):
    assert figures(run, tmp_path / "forward") == 0
    values = run / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    values.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    assert figures(run, tmp_path / "reversed") == 0
    assert (results((tmp_path / "forward" / "wake_drv.rst").read_text())
            == results((tmp_path / "reversed" / "wake_drv.rst").read_text()))


def test_waveform_figures_against_hand_values(run, tmp_path):
    assert figures(run, tmp_path) == 0
    text = " ".join((tmp_path / "wake_drv.rst").read_text().split())
    assert f"rising delay of {HAND_RISE_NS:.3f} ns" in text
    assert f"falling delay of {HAND_FALL_NS:.3f} ns" in text
    assert f"OUT is {HAND_WIDTH_PS:.2f} ps wider than IN" in text
    assert "250.00 ps wider" in text


def test_plots_are_png(run, tmp_path):
    assert figures(run, tmp_path) == 0
    text = (tmp_path / "wake_drv.rst").read_text()
    for name in ("pulse_tt.png", "corners.png"):
        assert f".. image:: {name}" in text
        assert (tmp_path / name).read_bytes().startswith(PNG)


def test_where_text():
    assert datasheet.where_text("fs_cold vdd=1.32 vddl=0.7 sample 11") == "fs_cold, VDDH 1.32 V, VDDL 0.7 V, sample 11"
    assert datasheet.where_text("the bounding box of wake_drv") == "the bounding box of wake_drv"


# ------------------------------------------------------------------------------
#  Missing and garbled inputs
# ------------------------------------------------------------------------------

def edit_report(run, change):
    path = run / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def drop_item(name):
    def change(report):
        items = report["checks"]["spec"]["items"]
        report["checks"]["spec"]["items"] = [item for item in items if item["name"] != name]
    return change


SPOILS = {
    "missing report": (lambda run: (run / "report.json").unlink(), "cannot read the sign-off report"),
    "garbled report": (lambda run: (run / "report.json").write_text('{"checks": {"spec": '), "not valid JSON"),
    "no spec check": (lambda run: edit_report(run, lambda report: report["checks"].pop("spec")), "no spec check"),
    "no row": (lambda run: edit_report(run, drop_item("delay")), "no item for row delay"),
    "no figure": (lambda run: edit_report(run, lambda report: report["checks"]["spec"]["figures"].pop("spec.idle")),
                  "no finite figure spec.idle"),
    "odd status": (lambda run: edit_report(run, lambda report: report["checks"]["spec"]["items"][0]
                                           .update(status="error")), "neither pass nor fail"),
    "no stretch note": (lambda run: edit_report(run, lambda report: report["checks"]["spec"].update(notes=[])),
                        "no note on stretch row"),
    "other run": (lambda run: edit_report(run, lambda report: report["checks"]["spec"]["figures"]["spec.energy"]
                                          .update(value=1.75)), "different runs"),
    "missing values": (lambda run: (run / "spec" / "values.csv").unlink(), "cannot read"),
    "garbled values": (lambda run: (run / "spec" / "values.csv").write_text(
        "row,where,value,unit\ndelay,tt vdd=1.08 vddl=0.7,fast,ns\n"), "unreadable line"),
    "missing corner": (lambda run: (run / "spec" / "values.csv").write_text(
        "".join(line for line in (CASE_DIR / "values.csv").read_text().splitlines(keepends=True)
                if not line.startswith("delay,fs_hot vdd=1.32"))), "no delay at fs_hot"),
    "missing folder": (lambda run: shutil.rmtree(run / "spec" / "pulse"), "run folder"),
    "missing raw": (lambda run: (run / "spec" / "pulse" / "tt_vdd_1.32_vddl_0.7" / "pulse.raw").unlink(),
                    "holds no pulse.raw"),
    "garbled raw": (lambda run: (run / "spec" / "pulse" / "tt_vdd_1.32_vddl_0.7" / "pulse.raw")
                    .write_bytes(b"Title: x\nNo. Points: 3\nBinary:\n\x00\x01"), "pulse.raw"),
}


@pytest.mark.parametrize("spoil", SPOILS, ids=list(SPOILS))
def test_spoiled_input_fails(run, tmp_path, capsys, spoil):
    change, message = SPOILS[spoil]
    change(run)
    out = tmp_path / "sheet"
    assert figures(run, out) == 1
    assert message in capsys.readouterr().err
    assert not (out / "wake_drv.rst").exists()
    assert not (out / "corners.png").exists()


def test_figures_replace_no_stale_sheet(run, tmp_path):
    assert figures(run, tmp_path) == 0
    (run / "report.json").unlink()
    assert figures(run, tmp_path) == 1
    assert not (tmp_path / "wake_drv.rst").exists()
    assert not (tmp_path / "pulse_tt.png").exists()


def test_checkout_without_git_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="not a git checkout"):
        datasheet.checkout(tmp_path)


def test_command_line_exit_code(tmp_path):
    command = [sys.executable, str(ROOT / "benches" / "datasheet.py"), "figures",
               "--report", str(tmp_path / "report.json"), "--runs", str(tmp_path), "--out", str(tmp_path)]
    finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert finished.returncode == 1
    assert "report.json" in finished.stderr
