# ==============================================================================
#  conftest.py   shared fixtures of the witrail tests
# ==============================================================================

import os
import shutil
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
