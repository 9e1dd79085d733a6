# ----------------------------------------------------------------------
# session.py    One ngspice session: run, log and printed values
# ----------------------------------------------------------------------

import contextlib
import fcntl
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from .errors import OpalError

_VALUE = re.compile(r"^\s*([a-z_][\w]*)\s*=\s*(\S+)", re.I)
_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+).*failed!", re.I)
_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|too (few|many) parameters for subcircuit", re.I)
_MEASURE_ERROR = re.compile(r"^\s*error: measure", re.I)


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

@contextlib.contextmanager
def locked(folder: Path):
    """Hold the run folder against another process that would run the same session in it.

    Two commands may want the same session at once (ring while caps runs); the second waits and then finds
    the first one's entry in the cache instead of emptying the folder under it.
    """
    folder = Path(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    with open(folder.with_name(f".{folder.name}.lock"), "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def prepare(folder: Path, spiceinit: list[str]) -> None:
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(spiceinit) + "\n")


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
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | environment | {"SPICE_USERINIT_DIR": str(folder)})
    seconds = time.monotonic() - started
    log = done.stdout + done.stderr
    (folder / "session.log").write_text(log)
    if done.returncode != 0:
        tail = "\n".join(log.strip().splitlines()[-5:])
        raise OpalError(f"ngspice exited with {done.returncode} in {folder}:\n{tail}")
    return log, seconds
