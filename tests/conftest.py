# ----------------------------------------------------------------------------
# conftest.py: common paths and the furrow command
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def furrow():
    """Run the furrow command in a fresh process."""

    def run(*arguments, env=None, cwd=ROOT):
        return subprocess.run([sys.executable, "-m", "furrow.cli", *map(str, arguments)],
                              cwd=cwd, env=env, capture_output=True, text=True, timeout=300)

    return run
