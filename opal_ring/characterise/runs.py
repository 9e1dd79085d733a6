# ----------------------------------------------------------------------
# runs.py    Session pool, stops, writable folders and progress lines
# ----------------------------------------------------------------------

import contextlib
import os
import signal
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from concurrent.futures.process import BrokenProcessPool
from multiprocessing.connection import wait as ready
from pathlib import Path

from .. import files
from ..errors import OpalError
from . import cache, characterise, session

STOP_SECONDS = 3.0     # s, a stopped worker's time to kill its ngspice and exit

_busy = False          # a worker is inside a job


# ----------------------------------------------------------------------
# Pool and stops
# ----------------------------------------------------------------------

class Stopped(KeyboardInterrupt):
    """A stop by signal, which every command answers as it does Ctrl-C."""

    def __init__(self, signum: int):
        super().__init__(signum)
        self.signum = signum


def raise_stop(signum, frame):
    raise Stopped(signum)


def _worker_start() -> None:
    # Ctrl-C reaches the whole process group, and only the parent answers it
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, _worker_stop)
    session.tie(signal.SIGTERM)


def _worker_stop(signum, frame):
    # A busy worker unwinds its job, which kills its ngspice and removes its temporary files
    if _busy:
        raise Stopped(signum)
    os._exit(128 + signum)


def _call(function, *arguments):
    # The notes of entries left uncached go back with the value, because the parent sets the exit status
    global _busy
    _busy = True
    cache.unsaved.clear()
    try:
        return function(*arguments), list(cache.unsaved)
    except Stopped as stop:
        os._exit(128 + stop.signum)
    finally:
        _busy = False


def result(future):
    """The value of a pool job, its uncached entries added to this process's own."""
    value, unsaved = future.result()
    cache.unsaved.extend(unsaved)
    return value


def stop(executor: ProcessPoolExecutor) -> None:
    """Cancel the jobs not started and end every worker, each of which kills its ngspice first."""
    main = threading.current_thread() is threading.main_thread()
    previous = {}
    if main:
        previous = {signum: signal.signal(signum, signal.SIG_IGN) for signum in (signal.SIGINT, signal.SIGTERM)}
    try:
        processes = list((executor._processes or {}).values())
        manager = executor._executor_manager_thread
        executor.shutdown(wait=False, cancel_futures=True)
        for process in processes:
            process.terminate()

        # A worker that has not ended by the deadline is killed outright, and its ngspice with it
        remaining = {process.sentinel: process for process in processes}
        deadline = time.monotonic() + STOP_SECONDS
        while remaining and time.monotonic() < deadline:
            for sentinel in ready(list(remaining), max(0.0, deadline - time.monotonic())):
                remaining.pop(sentinel)
        for process in remaining.values():
            process.kill()
        for process in processes:
            process.join(STOP_SECONDS)
        if manager is not None:
            manager.join(STOP_SECONDS)
    finally:
        for signum, handler in previous.items():
            signal.signal(signum, handler)


class Pool:
    """Worker processes that leave Ctrl-C to the parent and end with their ngspice when it stops."""

    def __init__(self, count: int):
        self.executor = ProcessPoolExecutor(max_workers=count, initializer=_worker_start)

    def submit(self, function, *arguments):
        return self.executor.submit(_call, function, *arguments)


@contextlib.contextmanager
def pool(count: int):
    chosen = Pool(count)
    try:
        yield chosen
    except Exception:
        chosen.executor.shutdown(wait=True)
        raise
    except BaseException:
        stop(chosen.executor)
        raise
    chosen.executor.shutdown(wait=True)


def finished(jobs: list, count: int, in_process: bool = False):
    """(index, value) of each job (function, arguments) of JOBS as it ends, the value an OpalError where the job
    failed. The jobs start in the order given, in a pool of COUNT workers, or one after another in this process
    where IN_PROCESS is set."""
    if in_process:
        for index, (function, arguments) in enumerate(jobs):
            try:
                value = function(*arguments)
            except OpalError as error:
                value = error
            yield index, value
        return

    # Ctrl-C or SIGTERM, here or in the caller's loop, stops the pool and its ngspice runs. A worker that dies
    # breaks the pool, and every job still pending then fails with its message
    with pool(count) as chosen:
        pending = {chosen.submit(function, *arguments): index for index, (function, arguments) in enumerate(jobs)}
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                index = pending.pop(future)
                try:
                    value = result(future)
                except OpalError as error:
                    value = error
                except BrokenProcessPool as error:
                    value = OpalError(str(error))
                yield index, value


# ----------------------------------------------------------------------
# Writable folders
# ----------------------------------------------------------------------

def outputs(plan) -> tuple[Path, Path]:
    """The results CSV and Liberty file that caps writes for a session's cell."""
    folder = Path(plan.kit.name) / plan.corner.name
    return (characterise.BUILD / "results" / folder / f"{plan.cell.name}.csv",
            characterise.BUILD / "lib" / folder / f"{plan.cell.name}.lib")


def writable(jobs: list) -> None:
    """Stop before the first session when a folder that the run writes takes no new file.

    A session that the cache holds is read without its lock, so only the sessions still to run need the
    cache and their run folders.
    """
    entries = characterise.store()
    for job in jobs:
        label = job.plan.label
        for path in outputs(job.plan):
            files.writable(path.parent, f"the results of {label} cannot be written; no session was started")
        entry_key = characterise.key(job)
        if entries.get(entry_key, cache.SESSION) is not None:
            continue
        purpose = f"the session of {label} could not be cached; no session was started"
        for folder in (entries.path(entry_key).parent, job.folder, job.folder.parent):
            files.writable(folder, purpose)


def cache_writable(command: str) -> None:
    """Stop before the first run of a command whose decks are known only once the sessions it reads are in.

    Such a command cannot tell beforehand whether the cache holds every run, so it takes the cache as
    caps takes it for a session still to run.
    """
    files.writable(characterise.store().root, f"the runs of {command} could not be cached; no run was started")


def absent(job) -> str | None:
    """The progress line of a session that the cache lacks, or None when it holds it."""
    entry_key = characterise.key(job)
    if characterise.store().get(entry_key, cache.SESSION) is not None:
        return None
    label, count = job.plan.label, job.transients
    stored = job.folder / "session.key"
    before = stored.read_text().strip() if stored.is_file() else None
    if before == entry_key:
        return f"{label}: its cache entry is missing, running its session of {count} transients again"
    earlier = [job.folder / "session.log", *outputs(job.plan)]
    if before is not None or any(path.is_file() for path in earlier):
        return (f"{label}: its session key changed (deck, models or ngspice version), running its session of "
                f"{count} transients again")
    return f"{label}: not characterised yet, running its session of {count} transients"


# ----------------------------------------------------------------------
# Sessions
# ----------------------------------------------------------------------

def workers(requested: int | None, count: int) -> int:
    cores = len(os.sched_getaffinity(0))
    if requested is not None and requested < 1:
        raise OpalError(f"--jobs must be at least 1, not {requested}")
    return max(1, min(requested or cores, cores, count))


def run_all(jobs: list, requested: int | None = None, stream=sys.stderr) -> list[tuple]:
    """[(session, entry, cached)] in the order given. The longest sessions start first."""
    if not jobs:
        return []
    count = workers(requested, len(jobs))
    writable(jobs)
    order = sorted(range(len(jobs)), key=lambda index: -jobs[index].weight)
    found, failures = {}, []
    started = time.monotonic()
    for position, outcome in finished([(characterise.run, (jobs[index],)) for index in order], count):
        index = order[position]
        job = jobs[index]
        if isinstance(outcome, OpalError):
            failures.append(f"{job.plan.label}: {outcome}")
            print(f"[{len(found) + len(failures)}/{len(jobs)}] {job.plan.label}: failed", file=stream, flush=True)
            continue
        entry, cached = outcome
        found[index] = (job, entry, cached)
        how = "from cache" if cached else f"{entry['seconds']:.1f} s"
        print(f"[{len(found) + len(failures)}/{len(jobs)}] {job.plan.label}: {entry['transients']} transients, "
              f"{how}, {time.monotonic() - started:.0f} s elapsed", file=stream, flush=True)
    if failures:
        raise OpalError("\n".join(failures))
    return [found[index] for index in range(len(jobs))]
