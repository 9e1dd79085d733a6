# ----------------------------------------------------------------------
# session.py    One ngspice session: run, log and printed values
# ----------------------------------------------------------------------

import contextlib
import ctypes
import fcntl
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from ..errors import OpalError

_VALUE = re.compile(r"^\s*([a-z_][\w]*)\s*=\s*(\S+)", re.I)
_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+).*failed!", re.I)
_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|too (few|many) parameters for subcircuit", re.I)
_MEASURE_ERROR = re.compile(r"^\s*error: measure", re.I)

_LIBC = ctypes.CDLL(None, use_errno=True) if sys.platform.startswith("linux") else None
_PR_SET_PDEATHSIG = 1


# ----------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------

def parse_values(log: str, expected: list[str], source: str = "session log") -> dict[str, float]:
    """Every expected name printed exactly once as `name = number`, finite."""
    failed = {match[1].lower() for match in map(_FAILED.match, log.splitlines()) if match}
    errors = [line.strip() for line in log.splitlines() if _ERROR.search(line) and not _MEASURE_ERROR.match(line)]
    if errors:
        raise OpalError(f"{source}: ngspice reported {errors[0]!r}" + (f" and {len(errors) - 1} more" if len(errors) > 1 else ""))

    wanted = {name.lower() for name in expected}
    if len(wanted) != len(expected):
        raise OpalError(f"{source}: the expected names are not distinct in lower case, as ngspice prints them")
    seen: dict[str, list[str]] = {}
    for line in log.splitlines():
        match = _VALUE.match(line)
        if match and match[1].lower() in wanted:
            seen.setdefault(match[1].lower(), []).append(match[2])

    values = {}
    for name in expected:
        key = name.lower()
        if key in failed:
            raise OpalError(f"{source}: measurement {name} failed")
        texts = seen.get(key, [])
        if not texts:
            raise OpalError(f"{source}: measurement {name} is missing")
        if len(texts) > 1:
            raise OpalError(f"{source}: measurement {name} is printed {len(texts)} times")
        try:
            value = float(texts[0].rstrip(","))
        except ValueError:
            raise OpalError(f"{source}: measurement {name} reads {texts[0]!r}, not a number") from None
        if not math.isfinite(value):
            raise OpalError(f"{source}: measurement {name} is {texts[0]}")
        values[name] = value
    return values


# ----------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------

def _names(path: Path, held: os.stat_result) -> bool:
    try:
        named = os.stat(path)
    except FileNotFoundError:
        return False
    return (named.st_dev, named.st_ino) == (held.st_dev, held.st_ino)


@contextlib.contextmanager
def locked(folder: Path):
    """Hold the run folder against another process that would run the same session in it.

    Two commands may want the same session at once (ring while caps runs); the second waits and then finds
    the first one's entry in the cache instead of emptying the folder under it. The block is given a test
    that the lock file is still in place, because one removed while held (a cleaned runs folder) lets
    a newcomer take a lock of its own and use the folder too.
    """
    folder = Path(folder)
    path = folder.with_name(f".{folder.name}.lock")

    # A lock granted on a file that the path no longer names is let go and taken again
    while True:
        folder.parent.mkdir(parents=True, exist_ok=True)
        handle = os.open(path, os.O_RDONLY | os.O_CREAT, 0o666)
        try:
            fcntl.flock(handle, fcntl.LOCK_EX)
            held = os.fstat(handle)
        except BaseException:
            os.close(handle)
            raise
        if _names(path, held):
            break
        os.close(handle)
    try:
        yield lambda: _names(path, held)
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        os.close(handle)


def prepare(folder: Path, spiceinit: list[str]) -> None:
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(spiceinit) + "\n")


def tie(signum: int) -> None:
    """Have SIGNUM sent to this process when its parent ends."""
    if _LIBC is not None:
        _LIBC.prctl(_PR_SET_PDEATHSIG, int(signum))


def _tied() -> None:
    # ngspice dies with the worker that started it, even when the worker is killed outright
    tie(signal.SIGKILL)


def spawn(arguments: list[str], folder: Path, environment: dict[str, str]) -> tuple[str, int]:
    """(stdout and stderr, exit status) of a child in its own process group.

    The group takes no Ctrl-C from the terminal, and is killed whole when this process is stopped while it
    waits, so no child runs on after the command.
    """
    child = subprocess.Popen(arguments, cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, text=True, start_new_session=True, preexec_fn=_tied)
    try:
        stdout, stderr = child.communicate()
    except BaseException:
        with contextlib.suppress(ProcessLookupError):
            os.killpg(child.pid, signal.SIGKILL)
        child.wait()
        raise
    return stdout + stderr, child.returncode


def run(deck: str, folder: Path, spiceinit: list[str], environment: dict[str, str]) -> tuple[str, float]:
    """(log text, seconds). The folder is emptied first and holds only this session."""
    if shutil.which("ngspice") is None:
        raise OpalError("ngspice is not on PATH")
    if "num_threads=1" not in " ".join(spiceinit):
        raise OpalError("a session's .spiceinit must set num_threads=1")
    prepare(folder, spiceinit)
    path = folder / "session.sp"
    path.write_text(deck)
    started = time.monotonic()
    log, status = spawn(["ngspice", "-b", path.name], folder,
                        os.environ | environment | {"SPICE_USERINIT_DIR": str(folder)})
    seconds = time.monotonic() - started
    (folder / "session.log").write_text(log)
    if status != 0:
        tail = "\n".join(log.strip().splitlines()[-5:])
        raise OpalError(f"ngspice exited with {status} in {folder}:\n{tail}")
    return log, seconds
