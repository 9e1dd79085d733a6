# ----------------------------------------------------------------------
# runs.py    Process pool for sessions, with progress lines
# ----------------------------------------------------------------------

import os
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait

from . import characterise
from .errors import OpalError


def workers(requested: int | None, count: int) -> int:
    cores = len(os.sched_getaffinity(0))
    if requested is not None and requested < 1:
        raise OpalError(f"--jobs must be at least 1, not {requested}")
    return max(1, min(requested or cores, cores, count))


def run_all(jobs: list, requested: int | None = None, stream=sys.stderr) -> list[tuple]:
    """[(session, entry, cached)] in the order given. The longest sessions start first."""
    if not jobs:
        return []
    order = sorted(range(len(jobs)), key=lambda index: -jobs[index].weight)
    found, failures = {}, []
    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=workers(requested, len(jobs))) as pool:
        pending = {pool.submit(characterise.run, jobs[index]): index for index in order}
        try:
            while pending:
                done, _ = wait(pending, return_when=FIRST_COMPLETED)
                for future in done:
                    index = pending.pop(future)
                    job = jobs[index]
                    try:
                        entry, cached = future.result()
                    except OpalError as error:
                        failures.append(f"{job.plan.label}: {error}")
                        print(f"[{len(found) + len(failures)}/{len(jobs)}] {job.plan.label}: failed", file=stream, flush=True)
                        continue
                    found[index] = (job, entry, cached)
                    how = "from cache" if cached else f"{entry['seconds']:.1f} s"
                    print(f"[{len(found) + len(failures)}/{len(jobs)}] {job.plan.label}: {entry['transients']} transients, "
                          f"{how}, {time.monotonic() - started:.0f} s elapsed", file=stream, flush=True)
        except KeyboardInterrupt:
            for future in pending:
                future.cancel()
            raise
    if failures:
        raise OpalError("\n".join(failures))
    return [found[index] for index in range(len(jobs))]
