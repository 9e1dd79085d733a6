# ----------------------------------------------------------------------
# test_runs.py    Read-only builds, the run folder lock, progress lines
# ----------------------------------------------------------------------

import contextlib
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from opal_ring import characterise, cli, ring
from opal_ring.errors import OpalError

ROOT   = Path(__file__).parents[1]
STUB   = Path(__file__).parent / "cases" / "runs"
CELL   = "sg13g2_inv_1"
TRIALS = 6
POLLS  = 400          # waits of 25 ms for a stand-in session to start

# One session of CELL whose measurements are not judged, because the stand-in ngspice prints placeholders
DRIVER = """
from opal_ring import characterise
characterise.charges = lambda job: ({}, {})
characterise.settled = lambda plan, values: None
entry, cached = characterise.run(characterise.session("sg13g2", "sg13g2_inv_1"))
print("cached" if cached else "ran")
"""


def stand_in(build: Path, log: Path, seconds: float = 0.0) -> dict:
    """Environment of a command that finds the stand-in ngspice first on PATH."""
    return os.environ | {"OPAL_RING_BUILD": str(build), "PATH": f"{STUB}{os.pathsep}{os.environ['PATH']}",
                         "OPAL_RING_STUB_LOG": str(log), "OPAL_RING_STUB_SECONDS": f"{seconds}",
                         "PYTHONPATH": str(ROOT)}


def driver(environment: dict) -> subprocess.Popen:
    return subprocess.Popen([sys.executable, "-c", DRIVER], cwd=ROOT, env=environment, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE)


def sessions(log: Path) -> int:
    return len(log.read_text().splitlines()) if log.exists() else 0


def started(log: Path) -> None:
    for _ in range(POLLS):
        if sessions(log):
            return
        time.sleep(0.025)
    raise AssertionError(f"no stand-in session started ({log})")


@contextlib.contextmanager
def read_only(*folders: Path):
    """FOLDERS take no new entry until the block ends, for root as well (by the immutable attribute)."""
    root = os.geteuid() == 0
    done = []
    try:
        for folder in folders:
            folder.chmod(0o555)
            done.append(folder)
            if root:
                subprocess.run(["chattr", "+i", str(folder)], check=True, capture_output=True)
        yield
    finally:
        for folder in done:
            if root:
                subprocess.run(["chattr", "-i", str(folder)], capture_output=True)
            folder.chmod(0o755)


def folders_of(build: Path) -> list[Path]:
    return [build, *(path for path in build.rglob("*") if path.is_dir())]


def session_entry(job) -> dict:
    return {"cell": CELL, "kit": "sg13g2", "corner": "typ", "seconds": 1.5, "transients": job.transients,
            "points": len(job.plan.points), "values": {"a0_d1": 1e-11}, "charges": {}, "delay_charges": {}}


@pytest.fixture
def build(tmp_path, monkeypatch):
    folder = tmp_path / "build"
    monkeypatch.setattr(characterise, "BUILD", folder)
    return folder


# ----------------------------------------------------------------------
# Read-only builds
# ----------------------------------------------------------------------

def test_read_only_cache_stops_caps_before_its_session(tmp_path):
    build, log = tmp_path / "build", tmp_path / "sessions.txt"
    (build / "cache").mkdir(parents=True)
    with read_only(build / "cache"):
        done = subprocess.run([sys.executable, "-m", "opal_ring", "caps", "--kit", "sg13g2", "--cell", CELL], cwd=ROOT,
                              env=stand_in(build, log), capture_output=True, text=True, timeout=120)
    assert sessions(log) == 0
    assert done.returncode == 2
    assert len(done.stderr.splitlines()) == 1
    assert done.stderr.startswith(f"opal-ring: error: {build / 'cache'} is not writable, so the session of sg13g2 "
                                  f"{CELL} typ could not be cached; no session was started")


def test_cached_session_is_read_from_a_read_only_build(build):
    job = characterise.session("sg13g2", CELL)
    entry = session_entry(job)
    characterise.store().put(characterise.key(job), entry)
    with read_only(*folders_of(build)):
        assert characterise.run(job) == (entry, True)
    assert not list(build.rglob("*.lock"))


def test_read_only_build_stops_caps_at_the_results_folder(build, capsys):
    # caps still writes every cell's results and Liberty, so a wholly read-only build stops before the pool
    job = characterise.session("sg13g2", CELL)
    characterise.store().put(characterise.key(job), session_entry(job))
    with read_only(*folders_of(build)):
        assert cli.main(["caps", "--kit", "sg13g2", "--cell", CELL]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines() == [
        f"opal-ring: error: {build} is not writable, so the results of sg13g2 {CELL} typ cannot be written; no "
        "session was started (make it writable, or set OPAL_RING_BUILD to another build folder)"]


def test_missing_entry_in_a_read_only_run_folder_fails_before_the_session(build, monkeypatch):
    def refuse(*arguments):
        raise AssertionError("the session was started")

    monkeypatch.setattr(characterise, "run_session", refuse)
    job = characterise.session("sg13g2", CELL)
    job.folder.parent.mkdir(parents=True)
    (build / "cache").mkdir()
    with read_only(job.folder.parent), pytest.raises(OpalError, match="runs/sg13g2/typ is not writable"):
        characterise.run(job)


# ----------------------------------------------------------------------
# Two processes of one cell
# ----------------------------------------------------------------------

def test_two_processes_of_one_cell_run_one_session(tmp_path):
    logs = [tmp_path / f"trial{trial}" / "sessions.txt" for trial in range(TRIALS)]
    environments = [stand_in(log.parent / "build", log, seconds=1.0) for log in logs]
    firsts = [driver(environment) for environment in environments]

    # Each second process starts a fifth of a second later than the one before, so the gaps run from 0 to 1 s
    seconds = []
    for environment in environments:
        seconds.append(driver(environment))
        time.sleep(0.2)

    for log, first, second in zip(logs, firsts, seconds):
        outputs = [process.communicate(timeout=120) for process in (first, second)]
        assert sorted(output.strip() for output, _ in outputs) == ["cached", "ran"], outputs
        assert sessions(log) == 1


def test_session_whose_lock_file_is_removed_caches_nothing(tmp_path):
    build, log = tmp_path / "build", tmp_path / "sessions.txt"
    first = driver(stand_in(build, log, seconds=1.5))
    started(log)
    (build / "runs" / "sg13g2" / "typ" / f".{CELL}.lock").unlink()
    output, errors = first.communicate(timeout=120)
    assert first.returncode == 1 and output == ""
    assert "lock file beside" in errors and "was removed while the session ran" in errors
    assert not list((build / "cache").rglob("*.json"))


# ----------------------------------------------------------------------
# Progress line of a session that the cache lacks
# ----------------------------------------------------------------------

class Reached(Exception):
    pass


def progress_line(monkeypatch) -> str:
    def stop(job):
        raise Reached

    lines = []
    monkeypatch.setattr(characterise, "run", stop)
    request = ring.request("sg13g2", f"{CELL}:A", 13)
    with pytest.raises(Reached):
        ring.results(request, progress=lines.append)
    assert len(lines) == 1
    return lines[0]


def test_nothing_built_is_not_characterised_yet(build, monkeypatch):
    assert "sg13g2_inv_1 typ: not characterised yet" in progress_line(monkeypatch)


@pytest.mark.parametrize("earlier", ["results/sg13g2/typ/sg13g2_inv_1.csv", "lib/sg13g2/typ/sg13g2_inv_1.lib",
                                     "runs/sg13g2/typ/sg13g2_inv_1/session.log",
                                     "runs/sg13g2/typ/sg13g2_inv_1/session.key"])
def test_earlier_build_under_another_key_says_the_key_changed(build, monkeypatch, earlier):
    (build / earlier).parent.mkdir(parents=True)
    (build / earlier).write_text("0" * 64 + "\n")
    line = progress_line(monkeypatch)
    assert "its session key changed (deck, models or ngspice version)" in line
    assert "running its session of 132 transients again" in line


def test_lost_entry_under_the_same_key_says_so(build, monkeypatch):
    job = characterise.session("sg13g2", CELL)
    job.folder.mkdir(parents=True)
    (job.folder / "session.key").write_text(characterise.key(job) + "\n")
    assert "its cache entry is missing" in progress_line(monkeypatch)
