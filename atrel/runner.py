import os
import shutil
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from atrel import spice
from atrel.spice import SimulationError, Stopped


class BatchError(ValueError):
    pass


@dataclass(frozen=True)
class Job:
    name: str
    deck: str
    seed: int = 1
    # reads the run's own folder after ngspice and returns more figures
    post: Callable = None


def default_workers():
    text = os.environ.get("ATREL_WORKERS", "").strip()
    if not text:
        return os.cpu_count() or 1
    try:
        workers = int(text)
    except ValueError:
        workers = 0
    if workers < 1:
        raise BatchError(f"ATREL_WORKERS: expected a whole number of at least 1, got {text!r}")
    return workers


def check_names(jobs):
    seen = set()
    for job in jobs:
        name = job.name
        if not isinstance(name, str) or not name or name in (".", "..") or "/" in name or "\\" in name:
            raise BatchError(f"job name {name!r} cannot be a folder name")
        if name in seen:
            raise BatchError(f"job name {name!r} is used twice")
        seen.add(name)


def run_one(job, root, processes=None):
    if processes is not None and processes.closed:
        raise Stopped(f"{job.name}: the batch was stopped before this run started")
    folder = Path(root) / job.name
    # stale outputs of an earlier batch must not be read as this run's
    if folder.exists():
        shutil.rmtree(folder)
    try:
        figures = spice.run(job.deck, folder, job.seed, processes=processes)
        if job.post is not None:
            figures.update(job.post(folder))
        return figures
    except SimulationError:
        raise
    except Exception as error:
        raise SimulationError(f"{folder / 'deck.cir'}: {error}; log {folder / 'deck.log'}") from error


def run_batch(jobs, root, workers=None, done=None):
    """Run every job in root/NAME/ and return their figures in job order.

    The first failed run stops the batch: the running decks are ended, no queued one starts, and the
    failure is raised. done(index, job, figures) is called in the calling thread as each job succeeds,
    in the order they finish.
    """
    jobs = [job if isinstance(job, Job) else Job(*job) for job in jobs]
    check_names(jobs)
    if not jobs:
        return []
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    workers = default_workers() if workers is None else workers
    if workers < 1:
        raise BatchError(f"workers must be at least 1, got {workers}")
    if done is not None and not callable(done):
        raise BatchError(f"done must be callable, got {done!r}")

    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    processes = spice.Processes()

    def attempt(job):
        try:
            return run_one(job, root, processes)
        except Stopped:
            raise
        except BaseException:
            # the first failure ends the running decks here, in its own worker, because a worker that
            # is free again takes the next queued deck before the calling thread can cancel it
            processes.end()
            raise

    pool = ThreadPoolExecutor(max_workers=min(workers, len(jobs)))
    try:
        futures = [pool.submit(attempt, job) for job in jobs]
        index = {future: number for number, future in enumerate(futures)}
        for future in as_completed(futures):
            if future.exception() is not None:
                break
            if done is not None:
                done(index[future], jobs[index[future]], future.result())
        pool.shutdown(wait=True, cancel_futures=True)
    except BaseException:
        # on an interrupt or a failing done() the running decks are ended rather than waited for,
        # because they can take minutes
        pool.shutdown(wait=False, cancel_futures=True)
        processes.end()
        pool.shutdown(wait=True)
        raise

    # the first deck in list order that failed of itself is raised, not one the stop ended
    failures = [future.exception() for future in futures if not future.cancelled() and future.exception()]
    for error in failures:
        if not isinstance(error, Stopped):
            raise error
    if failures:
        raise failures[0]
    return [future.result() for future in futures]
