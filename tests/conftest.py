import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session", autouse=True)
def interrupts_reach_the_tests():
    # a shell that starts the tests in the background ignores SIGINT, and every child inherits that
    if signal.getsignal(signal.SIGINT) == signal.SIG_IGN:
        signal.signal(signal.SIGINT, signal.default_int_handler)


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def design_copy(tmp_path):
    folder = tmp_path / "design"
    shutil.copytree(ROOT / "design", folder)
    return folder


def snapshot(folder):
    folder = Path(folder)
    return {str(path.relative_to(folder)): path.read_bytes()
            for path in sorted(folder.rglob("*")) if path.is_file()}


def atrel(*arguments, env=None):
    """Run `python -m atrel` from the checkout as a user would."""
    environment = dict(os.environ if env is None else env)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", "atrel", *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
