import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

os.environ.setdefault("PDK_ROOT", "/opt/pdk")


def run_plugrid(*args, env=None, cwd=None):
    command = [sys.executable, "-m", "plugrid", *args]
    return subprocess.run(command, capture_output=True, text=True, env=env, cwd=cwd or ROOT, timeout=600)


@pytest.fixture(scope="session")
def tech():
    from plugrid.prims.base import technology

    return technology()
