# ==============================================================================
#  test_cli.py   python -m witrail mos
# ==============================================================================

import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from witrail.cli import CommandError, write_gds
from witrail.xor import layer_region

TIMEOUT = 60
GOOD    = ["--dev", "sg13_lv_nmos", "--w", "2.0", "--l", "0.13", "--nf", "4"]


def witrail(*arguments, cwd=ROOT):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "witrail", *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=TIMEOUT)


def assert_refused(run):
    lines = run.stderr.strip().splitlines()
    assert run.returncode != 0
    assert len(lines) == 1 and "error:" in lines[0], run.stderr


# ------------------------------------------------------------------------------
#  Good runs
# ------------------------------------------------------------------------------

def test_example(tech, tmp_path):
    output = tmp_path / "n4.gds"
    run = witrail("mos", *GOOD, "-o", str(output))
    assert run.returncode == 0, run.stderr
    assert [path.name for path in tmp_path.iterdir()] == ["n4.gds"]

    layout = db.Layout()
    layout.read(str(output))
    top = layout.top_cell()
    assert layout.dbu == pytest.approx(0.001)
    assert top.name == "sg13_lv_nmos_w2_l0p13_nf4"
    assert layer_region(layout, top, tech.layer("Activ")).area() > 0
    assert layer_region(layout, top, tech.layer("GatPoly")).area() > 0


@pytest.mark.parametrize("command", [[], ["mos"]])
def test_help(command):
    run = witrail(*command, "--help")
    assert run.returncode == 0 and "usage: witrail" in run.stdout


def test_folder_made_inside_working_folder(tmp_path):
    run = witrail("mos", *GOOD, "-o", "gds/devices/n4.gds", cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    assert os.listdir(tmp_path / "gds" / "devices") == ["n4.gds"]


# ------------------------------------------------------------------------------
#  Limits, one grid step either side
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width, nf, good", [
    (0.145, 1, False),
    (0.15,  1, True),
    (0.29,  2, False),
    (0.30,  2, True),
])
def test_minimum_width(tmp_path, width, nf, good):
    output = tmp_path / "device.gds"
    run = witrail("mos", "--dev", "sg13_lv_pmos", "--w", str(width), "--l", "0.13", "--nf", str(nf),
                  "-o", str(output))
    if good:
        assert run.returncode == 0, run.stderr
        assert output.is_file()
    else:
        assert_refused(run)
        assert "minimum finger width" in run.stderr
        assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("length, good", [(0.125, False), (0.13, True)])
def test_minimum_length(tmp_path, length, good):
    output = tmp_path / "device.gds"
    run = witrail("mos", "--dev", "sg13_lv_nmos", "--w", "0.15", "--l", str(length), "-o", str(output))
    if good:
        assert run.returncode == 0, run.stderr
        assert output.is_file()
    else:
        assert_refused(run)
        assert "minimum of 0.13 um" in run.stderr
        assert list(tmp_path.iterdir()) == []


# ------------------------------------------------------------------------------
#  Refused inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (["mos", "--dev", "sg13_lv_nfet", "--w", "2.0", "--l", "0.13"],              "unknown device"),
    (["mos", "--dev", "sg13_lv_nmos", "--w", "2.002", "--l", "0.13"],            "grid"),
    (["mos", "--dev", "sg13_lv_nmos", "--w", "2.0", "--l", "0.132"],             "grid"),
    (["mos", "--dev", "sg13_lv_nmos", "--w", "1.0", "--l", "0.13", "--nf", "3"], "grid"),
    (["mos", "--dev", "sg13_lv_nmos", "--w", "2.0", "--l", "0.13", "--nf", "0"], "at least 1"),
    (["mos", "--dev", "sg13_lv_nmos", "--w", "2.0", "--l", "0.13", "--nf", "2.5"], "whole number"),
    (["mos", "--dev", "sg13_lv_nmos", "--w", "nan", "--l", "0.13"],              "finite"),
    (["mos", "--dev", "sg13_lv_nmos", "--w", "2.0"],                             "--l"),
    (["mos", *GOOD, "--kit", "nokit"],                                           "'nokit' is not installed"),
])
def test_bad_input(tmp_path, arguments, message):
    run = witrail(*arguments, "-o", str(tmp_path / "x.gds"))
    assert_refused(run)
    assert message in run.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("output", ["/proc/nope/x.gds", "/proc/witrail_test.gds"])
def test_unwritable_output(output):
    run = witrail("mos", *GOOD, "-o", output)
    assert_refused(run)
    assert not os.path.exists(output)


def test_missing_folder_outside_working_folder(tmp_path):
    work = tmp_path / "work"
    work.mkdir()
    run = witrail("mos", *GOOD, "-o", str(tmp_path / "missing" / "x.gds"), cwd=work)
    assert_refused(run)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["work"]


def test_output_is_folder(tmp_path):
    (tmp_path / "n4.gds").mkdir()
    run = witrail("mos", *GOOD, "-o", str(tmp_path / "n4.gds"))
    assert_refused(run)
    assert os.listdir(tmp_path) == ["n4.gds"] and os.listdir(tmp_path / "n4.gds") == []


def test_failed_run_keeps_old_output(tmp_path):
    output = tmp_path / "n4.gds"
    output.write_bytes(b"previous")
    run = witrail("mos", "--dev", "sg13_lv_nmos", "--w", "0.1", "--l", "0.13", "-o", str(output))
    assert_refused(run)
    assert os.listdir(tmp_path) == ["n4.gds"] and output.read_bytes() == b"previous"


def test_write_failure_leaves_nothing(tmp_path, monkeypatch):
    class Broken:
        def write(self, path, options):
            with open(path, "wb") as handle:
                handle.write(b"half a GDS")
            raise RuntimeError("disk full")

    monkeypatch.chdir(tmp_path)
    with pytest.raises(CommandError, match="disk full"):
        write_gds(Broken(), "gds/n4.gds")
    assert list(tmp_path.iterdir()) == []
