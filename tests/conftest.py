# ==============================================================================
#  conftest.py   shared fixtures of the witrail tests
# ==============================================================================

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from witrail import tech as technology  # noqa: E402


# ------------------------------------------------------------------------------
#  Kit
# ------------------------------------------------------------------------------

def kit_root():
    """Folder of the installed kit; a missing kit fails the test, never skips it."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    root = Path(os.environ["PDK_ROOT"]) / technology.KIT
    if not root.is_dir():
        pytest.fail(f"kit {technology.KIT} is not installed under {root.parent}")
    return root


@pytest.fixture(scope="session")
def tech():
    kit_root()
    return technology.load()


@pytest.fixture
def kit_copy(tmp_path):
    """Copy of the kit's layer and rule files, for tests that spoil one of them."""
    source = kit_root()
    copy = tmp_path / technology.KIT
    for name in (technology.LAYER_FILE, technology.RULE_FILE):
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source / name, target)
    return copy


# ------------------------------------------------------------------------------
#  Runs in klayout
# ------------------------------------------------------------------------------

KLAYOUT_TIMEOUT = 300


def run_klayout(script, variables, result_path):
    """Run a witrail script in klayout with the kit's PCells; its result file, read back."""
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    environment = dict(os.environ, KLAYOUT_PATH=str(kit_root() / "libs.tech" / "klayout"))
    command = ["klayout", "-zz", "-rd", f"root={ROOT}"]
    for key, value in dict(variables, result=result_path).items():
        command += ["-rd", f"{key}={value}"]
    command += ["-r", str(ROOT / "witrail" / script)]
    try:
        run = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=KLAYOUT_TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"klayout did not finish {script} within {KLAYOUT_TIMEOUT} s")
    if not Path(result_path).exists():
        pytest.fail(f"klayout wrote no result (exit {run.returncode}):\n{run.stdout}\n{run.stderr}")

    result = json.loads(Path(result_path).read_text())
    result["returncode"] = run.returncode
    result["log"] = run.stdout + run.stderr
    return result


def pending_rows():
    """Keys of signoff/pending, comments and blank lines left out."""
    text = (ROOT / "signoff" / "pending").read_text()
    return [line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")]
