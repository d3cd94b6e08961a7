import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from atrel import sizes as sizes_file, spice
from atrel.runner import BatchError, Job, default_workers, run_batch
from atrel.spice import Processes
from atrel.spice import MissingFigure, NoConvergence, SimulationError
from conftest import ROOT


def divider(ratio):
    return f"""* divider of ratio {ratio}
V1 in 0 2.0
R1 in mid 1k
R2 mid 0 {ratio}k
.control
op
let vmid = v(mid)
print vmid
.endc
.end
"""


BROKEN = """* divider with a misspelt dot command
V1 in 0 2.0
R1 in mid 1k
R2 mid 0 1k
.modle foo
.control
op
.endc
.end
"""


def test_figures_come_back_in_job_order(tmp_path):
    ratios = [9, 1, 4, 0.25, 3, 1.5]
    jobs = [(f"run{index}", divider(ratio), 7) for index, ratio in enumerate(ratios)]
    figures = run_batch(jobs, tmp_path, workers=2)
    assert [round(result["vmid"], 6) for result in figures] == [round(2 * r / (1 + r), 6) for r in ratios]
    for index in range(len(ratios)):
        assert (tmp_path / f"run{index}" / "deck.cir").is_file()
        assert (tmp_path / f"run{index}" / "deck.cir").read_text().splitlines()[1] == ".option seed=7"


def test_failure_names_deck_and_log(tmp_path):
    jobs = [Job("good", divider(1)), Job("bad", BROKEN)]
    with pytest.raises(SimulationError) as caught:
        run_batch(jobs, tmp_path, workers=2)
    deck, log = tmp_path / "bad" / "deck.cir", tmp_path / "bad" / "deck.log"
    assert str(deck) in str(caught.value) and str(log) in str(caught.value)
    assert deck.is_file() and "modle" in log.read_text()


@pytest.mark.parametrize("first, second", [("alpha", "beta"), ("beta", "alpha")])
def test_first_failure_in_job_order_is_reported(tmp_path, first, second):
    jobs = [Job("good", divider(1)), Job(first, BROKEN), Job(second, BROKEN.replace(".modle", ".modl"))]
    with pytest.raises(SimulationError) as caught:
        run_batch(jobs, tmp_path, workers=2)
    assert str(tmp_path / first / "deck.cir") in str(caught.value)
    assert str(tmp_path / second / "deck.cir") not in str(caught.value)


def test_stale_outputs_are_cleared(tmp_path):
    (tmp_path / "one").mkdir()
    (tmp_path / "one" / "figures.txt").write_text("old")
    run_batch([("one", divider(1), 1)], tmp_path, workers=1)
    assert not (tmp_path / "one" / "figures.txt").exists()


def test_duplicate_names_are_refused(tmp_path):
    with pytest.raises(BatchError, match="'twice' is used twice"):
        run_batch([("twice", divider(1), 1), ("once", divider(2), 1), ("twice", divider(3), 1)], tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("name", ["", ".", "..", "a/b"])
def test_names_must_be_folders(tmp_path, name):
    with pytest.raises(BatchError, match="folder name"):
        run_batch([(name, divider(1), 1)], tmp_path)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        run_batch([("one", divider(1), 1)], tmp_path, workers=1)


def test_worker_count_from_environment(monkeypatch):
    monkeypatch.setenv("ATREL_WORKERS", "3")
    assert default_workers() == 3
    monkeypatch.delenv("ATREL_WORKERS")
    assert default_workers() >= 1


@pytest.mark.parametrize("text", ["0", "two", "-1", "1.5"])
def test_garbled_worker_count(monkeypatch, text):
    monkeypatch.setenv("ATREL_WORKERS", text)
    with pytest.raises(BatchError, match="ATREL_WORKERS"):
        default_workers()


def test_zero_workers_refused(tmp_path):
    with pytest.raises(BatchError, match="workers"):
        run_batch([("one", divider(1), 1)], tmp_path, workers=0)


# figures read after the run

def test_post_adds_figures_from_the_run_folder(tmp_path):
    def post(folder):
        return {"files": float(len(list(folder.iterdir())))}
    [figures] = run_batch([Job("one", divider(1), 1, post)], tmp_path, workers=1)
    assert figures["vmid"] == pytest.approx(1.0) and figures["files"] == 3.0


def test_post_failure_names_deck_and_log(tmp_path):
    def post(folder):
        raise ValueError("no p1db.dat")
    with pytest.raises(SimulationError) as caught:
        run_batch([Job("one", divider(1), 1, post)], tmp_path, workers=1)
    assert "no p1db.dat" in str(caught.value)
    assert str(tmp_path / "one" / "deck.cir") in str(caught.value)
    assert str(tmp_path / "one" / "deck.log") in str(caught.value)


def test_deck_at_a_temperature_and_supply():
    sizes = sizes_file.load(ROOT / "design" / "lna" / "sizes.toml")
    deck = spice.deck(sizes, "vvcc vcc 0 {vdd}\n.end\n", {"hbt": "wcs", "mos": "ss"}, "a title", temp=-40,
                      vdd=2.375, mismatch=True)
    lines = deck.splitlines()
    assert lines[0] == "* a title"
    assert ".lib cornerHBT.lib hbt_wcs_mismatch" in lines and ".lib cornerMOShv.lib mos_ss_mismatch" in lines
    assert ".lib cornerRES.lib res_typ_mismatch" in lines
    assert ".temp -40" in lines and "vvcc vcc 0 2.375" in lines
    plain = spice.deck(sizes, "vvcc vcc 0 {vdd}\n.end\n")
    assert ".lib cornerHBT.lib hbt_typ" in plain and ".temp" not in plain and "{vdd}" in plain


def test_supply_without_a_place_in_the_bench_fails():
    sizes = sizes_file.load(ROOT / "design" / "lna" / "sizes.toml")
    with pytest.raises(SimulationError, match="vdd"):
        spice.deck(sizes, "vvcc vcc 0 2.5\n.end\n", vdd=2.375)


def test_required_figures(tmp_path):
    figures = {"a": 1.0, "b": float("nan")}
    assert spice.require(figures, ["a"], "op at tt") == {"a": 1.0}
    with pytest.raises(MissingFigure, match="op at tt: no c"):
        spice.require(figures, ["a", "c"], "op at tt")
    with pytest.raises(MissingFigure, match="b is nan"):
        spice.require(figures, ["b"], "op at tt")


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints what the test asks for and exits with its status."""
    folder = tmp_path / "bin"
    folder.mkdir()

    def install(text, status):
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {status}\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return install


@pytest.mark.parametrize("text", ["Warning: gmin stepping failed\nError: no convergence in op",
                                  "doAnalyses: singular matrix\nrun simulation(s) aborted"])
def test_lost_operating_point_is_its_own_error(fake_ngspice, tmp_path, text):
    fake_ngspice(text, 1)
    with pytest.raises(NoConvergence):
        run_batch([Job("one", divider(1))], tmp_path / "runs", workers=1)


def test_other_failures_are_not_convergence(fake_ngspice, tmp_path):
    fake_ngspice("Error: unknown subckt: xdut in out vcc 0 lna", 1)
    with pytest.raises(SimulationError) as caught:
        run_batch([Job("one", divider(1))], tmp_path / "runs", workers=1)
    assert not isinstance(caught.value, NoConvergence)


def test_silent_crash_fails(fake_ngspice, tmp_path):
    fake_ngspice("vmid = 1.0", 139)
    with pytest.raises(SimulationError, match="exit 139"):
        run_batch([Job("one", divider(1))], tmp_path / "runs", workers=1)


GAUSS = """* a source drawn from a gauss
.param x = agauss(1, 0.1, 1)
V1 a 0 {x}
R1 a 0 1k
.control
op
let va = v(a)
echo va = $&va
.endc
.end
"""


def test_a_seed_gives_the_same_draw_every_time(tmp_path):
    jobs = [Job(f"run{index}", GAUSS, seed) for index, seed in enumerate([3, 3, 4, 4, 3])]
    values = [figures["va"] for figures in run_batch(jobs, tmp_path, workers=2)]
    assert values[0] == values[1] == values[4] and values[2] == values[3]
    assert values[0] != values[2]


# finished jobs and interrupts

def rc_deck(stop):
    """An RC low-pass on a 100 MHz pulse with only its last 0.05 % stored; 20 ms of it take about two minutes."""
    return f"""* slow rc
V1 in 0 pulse(0 1 0 1n 1n 4n 10n)
R1 in out 1k
C1 out 0 1p
.control
tran 1n {stop} {stop * 0.9995:.6g}
let vend = v(out)[length(v(out)) - 1]
echo vend = $&vend
.endc
.end
"""


SLOW = rc_deck(20e-3)
SECONDS = rc_deck(0.5e-3)


def children(pid):
    found = []
    for path in Path(f"/proc/{pid}/task").glob("*/children"):
        # a thread can end between the listing and the read
        try:
            found.extend(int(word) for word in path.read_text().split())
        except (FileNotFoundError, ProcessLookupError):
            pass
    return found


def identity(pid):
    """The command name and start time of a process, or None where it has ended."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except FileNotFoundError:
        return None
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return None if fields[0] == "Z" else (name, fields[19])


def ngspice_children(pid):
    found = {child: identity(child) for child in children(pid)}
    return {child: seen for child, seen in found.items() if seen and seen[0] == "ngspice"}


def left_over(processes):
    return [pid for pid, seen in processes.items() if identity(pid) == seen]


def test_done_hears_every_job_once(tmp_path):
    ratios = [9, 1, 4, 0.25, 3]
    jobs = [Job(f"run{index}", divider(ratio)) for index, ratio in enumerate(ratios)]
    heard = []
    results = run_batch(jobs, tmp_path, workers=2,
                        done=lambda index, job, figures: heard.append((index, job, figures, threading.current_thread())))
    assert sorted(index for index, *_ in heard) == list(range(len(jobs)))
    for index, job, figures, thread in heard:
        assert job is jobs[index] and figures == results[index]
        assert thread is threading.main_thread()


@pytest.mark.parametrize("slow", [0, 1])
def test_done_follows_the_order_of_finishing(tmp_path, slow):
    jobs = [Job("first", divider(1)), Job("second", divider(3))]
    jobs[slow] = Job(jobs[slow].name, SECONDS)
    heard = []
    results = run_batch(jobs, tmp_path, workers=2, done=lambda index, job, figures: heard.append(index))
    assert heard == [1 - slow, slow]
    assert "vend" in results[slow] and "vmid" in results[1 - slow]


def test_done_hears_no_failed_job_and_the_failure_is_raised(tmp_path):
    jobs = [Job("good", divider(1)), Job("bad", BROKEN), Job("late", divider(2))]
    heard = []
    with pytest.raises(SimulationError) as caught:
        run_batch(jobs, tmp_path, workers=1, done=lambda index, job, figures: heard.append(job.name))
    assert str(tmp_path / "bad" / "deck.cir") in str(caught.value)
    assert heard == ["good"]


def test_done_must_be_callable(tmp_path):
    with pytest.raises(BatchError, match="done"):
        run_batch([Job("one", divider(1))], tmp_path, workers=1, done="print")
    assert not (tmp_path / "one").exists()


def test_failing_done_ends_the_running_decks(tmp_path):
    def done(index, job, figures):
        raise ValueError("no room for the figures")
    jobs = [Job("slow", SLOW), Job("fast", divider(1))]
    with pytest.raises(ValueError, match="no room"):
        run_batch(jobs, tmp_path, workers=2, done=done)
    assert ngspice_children(os.getpid()) == {}
    log = tmp_path / "slow" / "deck.log"
    assert not log.exists() or "No. of Data Rows" not in log.read_text()


def test_processes_started_after_the_end_are_refused():
    processes = Processes()
    processes.end()
    with pytest.raises(SimulationError, match="stopped"):
        processes.start(["true"])


def test_process_deaf_to_terminate_is_killed():
    processes = Processes()
    process = processes.start(["sh", "-c", "trap '' TERM; exec sleep 60"])
    try:
        time.sleep(0.2)
        processes.end(grace=0.5)
        assert process.wait(5) == -signal.SIGKILL
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()


def test_run_past_its_time(tmp_path):
    with pytest.raises(SimulationError, match="ran past 1 s"):
        spice.run(SLOW, tmp_path / "slow", timeout=1)
    assert ngspice_children(os.getpid()) == {}


BATCH = """import sys
from pathlib import Path

from atrel.runner import Job, run_batch

deck = Path(sys.argv[1]).read_text()
try:
    run_batch([Job(f"slow{index}", deck) for index in range(4)], Path(sys.argv[2]), workers=2)
except KeyboardInterrupt:
    print("interrupted", flush=True)
    sys.exit(130)
print("finished", flush=True)
"""


@pytest.mark.parametrize("group", [False, True], ids=["process", "group"])
def test_interrupt_ends_the_batch(tmp_path, group):
    (tmp_path / "slow.cir").write_text(SLOW)
    (tmp_path / "batch.py").write_text(BATCH)
    environment = dict(os.environ, PDK="ihp-sg13g2", PYTHONPATH=str(ROOT))
    process = subprocess.Popen([sys.executable, str(tmp_path / "batch.py"), str(tmp_path / "slow.cir"),
                                str(tmp_path / "runs")], env=environment, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, start_new_session=group)
    running = {}
    try:
        for _ in range(600):
            running = ngspice_children(process.pid)
            started = all((tmp_path / "runs" / f"slow{index}" / "deck.cir").is_file() for index in range(2))
            if len(running) == 2 and started or process.poll() is not None:
                break
            time.sleep(0.05)
        assert len(running) == 2, f"ngspice did not start under the batch: {process.communicate(timeout=60)}"

        if group:
            os.killpg(process.pid, signal.SIGINT)
        else:
            os.kill(process.pid, signal.SIGINT)
        stdout, stderr = process.communicate(timeout=10)
        assert process.returncode == 130, stderr
        assert stdout == "interrupted\n" and "Traceback" not in stderr
        assert left_over(running) == []
        assert not (tmp_path / "runs" / "slow2").exists() and not (tmp_path / "runs" / "slow3").exists()
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
        for pid in left_over(running):
            os.kill(pid, signal.SIGKILL)


# a run that fails stops its batch

KILLER = """#!/bin/sh
name=$(basename "$PWD")
echo "$name $$" >> {started}
case $name in
killed*)
    # the stop's SIGTERM is ignored, so that every deck that dies here dies of its own SIGKILL
    trap '' TERM
    while [ "$(wc -l < {started})" -lt {together} ]; do sleep 0.01; done
    kill -KILL $$
    ;;
esac
exec sleep 60
"""


@pytest.fixture
def killer(tmp_path, monkeypatch):
    """An ngspice on PATH that kills itself for decks named killed* and sleeps for the others."""
    folder = tmp_path / "bin"
    folder.mkdir()
    started = tmp_path / "started.txt"

    def install(together=1):
        script = folder / "ngspice"
        script.write_text(KILLER.format(started=started, together=together))
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
        return started
    return install


def started_runs(path):
    return dict(line.split() for line in path.read_text().splitlines())


def test_killed_run_stops_the_batch_at_once(killer, tmp_path):
    started = killer()
    jobs = [Job("slow", divider(1)), Job("killed", divider(1)), Job("queued0", divider(1)), Job("queued1", divider(1))]
    begun = time.monotonic()
    with pytest.raises(SimulationError) as caught:
        run_batch(jobs, tmp_path / "runs", workers=2)
    assert time.monotonic() - begun < 10
    assert str(caught.value) == (f"{tmp_path / 'runs' / 'killed' / 'deck.cir'}: ngspice was killed by SIGKILL; "
                                 f"log {tmp_path / 'runs' / 'killed' / 'deck.log'}")
    runs = started_runs(started)
    assert sorted(runs) == ["killed", "slow"]
    assert identity(int(runs["slow"])) is None
    assert not (tmp_path / "runs" / "queued0").exists() and not (tmp_path / "runs" / "queued1").exists()


@pytest.mark.parametrize("first, second", [("killed_a", "killed_b"), ("killed_b", "killed_a")])
def test_first_killed_run_in_job_order_is_reported(killer, tmp_path, first, second):
    killer(together=2)
    with pytest.raises(SimulationError) as caught:
        run_batch([Job(first, divider(1)), Job(second, divider(1))], tmp_path / "runs", workers=2)
    assert str(tmp_path / "runs" / first / "deck.cir") in str(caught.value)
    assert "ngspice was killed by SIGKILL" in str(caught.value)


@pytest.mark.parametrize("status, text", [(0, "exit 0"), (139, "exit 139"), (-9, "ngspice was killed by SIGKILL"),
                                          (-15, "ngspice was killed by SIGTERM"),
                                          (-200, "ngspice was killed by signal 200")])
def test_exit_status_in_words(status, text):
    assert spice.exit_text(status) == text
