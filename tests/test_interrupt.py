import os
import signal
import subprocess
import sys
import threading
import time
import types

import pytest

from atrel import cli
from conftest import ROOT, snapshot
from test_runner import left_over, ngspice_children

SIZE = ["size", str(ROOT / "targets" / "uwb_lna.toml"), "--trials", "8", "--workers", "2", "--samples", "2",
        "--check-corners", "tt"]
# the hand step prints about a hundred lines before the refinement's first trial
LINES = 1000
GUARD = 300


class SizingDidNotStart(AssertionError):
    pass


class Sizing:
    """`atrel size` on a design copy, its stdout read line by line and its stderr kept in a file."""

    def __init__(self, tmp_path, design, group):
        self.group = group
        self.stderr_path = tmp_path / "stderr.txt"
        environment = dict(os.environ, PDK="ihp-sg13g2", PYTHONPATH=str(ROOT))
        environment.pop("PYTHONUNBUFFERED", None)
        with open(self.stderr_path, "w") as stderr:
            # run in tmp_path, so that build/sizing is this test's own
            self.process = subprocess.Popen([sys.executable, "-m", "atrel", *SIZE, "--design", str(design)],
                                            cwd=tmp_path, env=environment, stdout=subprocess.PIPE, stderr=stderr,
                                            text=True, start_new_session=group)
        self.guard = threading.Timer(GUARD, self.kill)
        self.guard.start()
        self.lines = []
        self.running = {}

    def kill(self):
        if self.process.poll() is None:
            if self.group:
                os.killpg(self.process.pid, signal.SIGKILL)
            else:
                self.process.kill()

    def stderr(self):
        return self.stderr_path.read_text()

    def read_until(self, *starts):
        for _ in range(LINES):
            line = self.process.stdout.readline()
            if not line:
                break
            self.lines.append(line)
            if line.startswith(starts):
                return line
        self.process.wait(timeout=60)
        stderr = self.stderr()
        error = SizingDidNotStart if "AttributeError: 'Target' object" in stderr else AssertionError
        raise error(f"no line starting with {starts} in {len(self.lines)} lines, exit {self.process.returncode}, "
                    f"stderr:\n{stderr[-2000:]}")

    def wait_for_ngspice(self):
        for _ in range(400):
            self.running = ngspice_children(self.process.pid)
            if self.running or self.process.poll() is not None:
                break
            time.sleep(0.05)
        assert self.running, "no ngspice run under the sizing"

    def interrupt(self):
        if self.group:
            os.killpg(self.process.pid, signal.SIGINT)
        else:
            os.kill(self.process.pid, signal.SIGINT)
        self.lines.extend(self.process.stdout.readlines())
        return self.process.wait(timeout=60)

    def close(self):
        self.guard.cancel()
        self.kill()
        self.process.wait()
        self.process.stdout.close()
        for pid in left_over(self.running):
            os.kill(pid, signal.SIGKILL)


@pytest.fixture
def sizing(tmp_path, design_copy):
    started = []

    def start(group):
        started.append(Sizing(tmp_path, design_copy, group))
        return started[-1]
    yield start
    for run in started:
        run.close()


@pytest.mark.parametrize("group", [False, True], ids=["process", "group"])
def test_interrupted_sizing_leaves_the_design(sizing, design_copy, group):
    before = snapshot(design_copy)
    run = sizing(group)
    run.read_until("trial", "  trial")
    run.wait_for_ngspice()

    status = run.interrupt()
    assert status == 130
    assert run.stderr().splitlines() == ["interrupted; design left as it was"]
    assert snapshot(design_copy) == before
    assert sorted(path.name for path in design_copy.parent.glob(".design.*")) == []
    assert left_over(run.running) == []


def test_progress_reaches_a_pipe_as_printed(sizing):
    run = sizing(False)
    run.read_until("step 1")
    assert run.process.poll() is None
    assert run.interrupt() == 130


@pytest.mark.parametrize("command, line", [(["size"], "interrupted; design left as it was"),
                                           (["views"], "interrupted"), (["table"], "interrupted")])
def test_interrupt_is_one_line_and_status_130(monkeypatch, capsys, command, line):
    def interrupted(arguments):
        raise KeyboardInterrupt
    for name in ("run_size", "run_views", "run_table"):
        monkeypatch.setattr(cli, name, interrupted)
    assert cli.main(command) == 130
    captured = capsys.readouterr()
    assert captured.err == f"{line}\n" and captured.out == ""


def test_interrupt_during_the_swap_is_held_until_the_folder_is_whole(monkeypatch, tmp_path):
    dest = tmp_path / "design"
    (dest / "lna").mkdir(parents=True)
    (dest / "lna" / "sizes.toml").write_text("old\n")
    swap = cli.replace_folder

    def interrupted_swap(new, old):
        os.kill(os.getpid(), signal.SIGINT)
        swap(new, old)

    monkeypatch.setattr(cli, "replace_folder", interrupted_swap)
    with pytest.raises(cli.WrittenThenInterrupted):
        with cli.staged(dest) as folder:
            (folder / "lna" / "sizes.toml").write_text("new\n")
    assert snapshot(dest) == {"lna/sizes.toml": b"new\n"}
    assert sorted(path.name for path in tmp_path.iterdir()) == ["design"]
    # the handler is back and takes the next interrupt as usual
    with pytest.raises(KeyboardInterrupt) as caught:
        os.kill(os.getpid(), signal.SIGINT)
        time.sleep(1)
    assert type(caught.value) is KeyboardInterrupt


def test_interrupt_after_the_swap_says_so(monkeypatch, capsys, design_copy):
    def size(*arguments, **options):
        raise cli.WrittenThenInterrupted()

    monkeypatch.setitem(sys.modules, "atrel.sizing", types.SimpleNamespace(size=size))
    assert cli.main(["size", str(ROOT / "targets" / "uwb_lna.toml"), "--design", str(design_copy)]) == 130
    assert capsys.readouterr().err == "interrupted after the design was written\n"


LOADING = """import runpy
import sys


class Interrupted:
    def __init__(self, module):
        self.module = module

    def find_spec(self, name, path=None, target=None):
        if name == self.module:
            raise KeyboardInterrupt
        return None


sys.meta_path.insert(0, Interrupted(sys.argv[1]))
sys.argv = [sys.argv[0], *sys.argv[2:]]
runpy.run_module("atrel", run_name="__main__", alter_sys=True)
"""


@pytest.mark.parametrize("module", ["atrel.cli", "numpy"])
def test_interrupt_while_loading_is_one_line_and_status_130(tmp_path, module):
    environment = dict(os.environ, PDK="ihp-sg13g2", PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-c", LOADING, module, "size", "--design", str(tmp_path / "design")],
                            cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 130, result.stderr
    assert result.stderr == "interrupted\n" and result.stdout == ""
    assert list(tmp_path.iterdir()) == []
