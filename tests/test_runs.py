# ----------------------------------------------------------------------
# test_runs.py    Read-only builds, the run folder lock, the pool loop
# ----------------------------------------------------------------------

import contextlib
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from conftest import passed
from opal_ring import cli
from opal_ring.characterise import cache, characterise, comparison, runs, session, stages
from opal_ring.errors import OpalError
from opal_ring.ring import ring
from test_kept import entry as stand_in_entry

ROOT   = Path(__file__).parents[1]
STUB   = Path(__file__).parent / "cases" / "runs"
CELL   = "sg13g2_inv_1"
TRIALS = 6
POLLS  = 400          # waits of 25 ms for a stand-in session to start

# One session of CELL whose measurements are not judged, because the stand-in ngspice prints placeholders
DRIVER = """
from opal_ring.characterise import characterise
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


@pytest.mark.parametrize("words, cells", [
    (["check", "--spice", "--reference", "ac", "--kit", "sg13g2", "--cell", CELL], [CELL]),
    (["vro", "--kit", "sg13g2", "--stage", f"{CELL}:A", "--loops", "2", "--step", "2"], [CELL, "sg13g2_nand2_1"]),
    (["waveform", "--kit", "sg13g2"], []),
])
def test_read_only_cache_stops_a_command_before_its_first_run(build, monkeypatch, words, cells):
    # The sessions stand in the cache, so only the runs that follow them would need a new entry
    log = build.parent / "sessions.txt"
    environment = stand_in(build, log)
    monkeypatch.setenv("PATH", environment["PATH"])
    cache.ngspice_version.cache_clear()
    for cell in cells:
        job = characterise.session("sg13g2", cell)
        characterise.store().put(characterise.key(job), stand_in_entry(job.plan))
    cache.ngspice_version.cache_clear()
    (build / "cache").mkdir(parents=True, exist_ok=True)
    with read_only(*(path for path in [build / "cache", *(build / "cache").iterdir()] if path.is_dir())):
        done = subprocess.run([sys.executable, "-m", "opal_ring", *words], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=120)
    assert sessions(log) == 0, log.read_text()
    assert done.returncode == 2
    assert done.stderr.splitlines() == [f"opal-ring: error: {build / 'cache'} is not writable, so the runs of {words[0]} "
                                        f"could not be cached; no run was started (make it writable, or set "
                                        f"OPAL_RING_BUILD to another build folder)"]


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
# Cache that stops taking entries during a run
# ----------------------------------------------------------------------

def immutable(folder: Path) -> None:
    """FOLDER takes no new entry from now on, for root as well; read_only's cleanup is left to the caller."""
    folder.chmod(0o555)
    if os.geteuid() == 0:
        subprocess.run(["chattr", "+i", str(folder)], check=True, capture_output=True)


def writable_again(folder: Path) -> None:
    if os.geteuid() == 0:
        subprocess.run(["chattr", "-i", str(folder)], capture_output=True)
    folder.chmod(0o755)


def test_caps_whose_cache_turns_read_only_during_its_session_writes_every_output(build, monkeypatch, capfd,
                                                                                outcomes):
    # The stand-in ngspice runs the session, and its measurements are replaced by those of a plausible cell.
    # capfd takes the note, because the pool's worker prints it.
    monkeypatch.setenv("PATH", f"{STUB}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("OPAL_RING_STUB_LOG", str(build.parent / "sessions.txt"))
    job = characterise.session("sg13g2", CELL)
    measured = stand_in_entry(job.plan)
    (build / "cache").mkdir(parents=True)

    def charges(job):
        immutable(build / "cache")
        return measured["charges"], measured["delay_charges"]

    monkeypatch.setattr(session, "parse_values", lambda log, names, source="": measured["values"])
    monkeypatch.setattr(characterise, "charges", charges)
    monkeypatch.setattr(characterise, "settled", lambda plan, values: None)
    try:
        status = cli.main(["caps", "--kit", "sg13g2", "--cell", CELL, "--jobs", "1"])
    finally:
        writable_again(build / "cache")
    captured = capfd.readouterr()

    assert sessions(build.parent / "sessions.txt") == 1
    assert status == cli.UNCACHED == 3
    lib, csv = build / "lib" / "sg13g2" / "typ" / f"{CELL}.lib", build / "results" / "sg13g2" / "typ" / f"{CELL}.csv"
    assert lib.is_file() and csv.is_file()
    assert f"wrote {lib} and {csv}" in captured.out.splitlines()
    assert captured.out.startswith(f"{CELL}  sg13g2 typ")
    notes = [line for line in captured.err.splitlines() if not line.startswith("[")]
    assert len(notes) == 2
    key = characterise.key(job)
    refused = "Operation not permitted" if os.geteuid() == 0 else "Permission denied"
    assert notes[0] == (f"opal-ring: cache entry {build / 'cache' / key[:2] / key}.json cannot be written ({refused}); "
                        f"the session of sg13g2 {CELL} typ goes on from memory and runs again next time")
    assert notes[1] == ("opal-ring: 1 finished run is not cached, so the next command runs it again; every output of "
                        "this one was written")
    assert not list((build / "cache").rglob("*.json"))
    passed(outcomes, "caps whose cache turns read-only during its session", ["caps", "--kit", "sg13g2", "--cell", CELL],
           3, status, notes[1] + "; ngspice and the measurements stood in")


def test_reference_run_whose_cache_takes_no_entry_is_kept_in_memory(build, monkeypatch, capsys):
    plan = characterise.session("sg13g2", CELL).plan
    (build / "cache").mkdir(parents=True)
    monkeypatch.setattr(session, "run", lambda deck, folder, spiceinit, environment: ("charge = -2.5e-15\n", 0.5))
    monkeypatch.setattr(cache, "unsaved", [], raising=False)
    immutable(build / "cache")
    try:
        found = comparison.run_cached("* a reference deck\n.end\n", plan, build / "check" / "runs" / "deck", ["charge"])
    finally:
        writable_again(build / "cache")
    assert found["values"] == {"charge": -2.5e-15}
    err = capsys.readouterr().err.splitlines()
    assert len(err) == 1 and err[0].startswith("opal-ring: cache entry ") and "goes on from memory" in err[0]
    assert cache.unsaved == err


@pytest.mark.parametrize("status, unsaved, expected", [
    (0, [], 0), (0, ["note"], cli.UNCACHED), (1, ["note"], 1), (1, [], 1),
])
def test_uncached_run_sets_the_exit_status_only_where_the_command_gave_none(monkeypatch, capsys, status, unsaved,
                                                                            expected):
    monkeypatch.setattr(cli, "pending_list", lambda arguments: cache.unsaved.extend(unsaved) or status)
    assert cli.main(["pending"]) == expected
    assert ("not cached" in capsys.readouterr().err) == bool(unsaved)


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
        stages.from_sessions(request, progress=lines.append)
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


# ----------------------------------------------------------------------
# Pool loop
# ----------------------------------------------------------------------

def halved(value: int) -> int:
    if value % 2:
        raise OpalError(f"{value} is odd")
    return value // 2


def ended(value: int) -> int:
    if value == 3:
        os._exit(1)
    return value


@pytest.mark.parametrize("in_process", [False, True])
def test_each_job_gives_its_value_or_its_error(in_process):
    found = dict(runs.finished([(halved, (value,)) for value in (4, 7, 10)], 2, in_process))
    assert found[0] == 2 and found[2] == 5
    assert isinstance(found[1], OpalError) and str(found[1]) == "7 is odd"


def test_a_worker_that_dies_fails_its_job():
    found = dict(runs.finished([(ended, (3,))], 1))
    assert isinstance(found[0], OpalError) and "terminated abruptly" in str(found[0])

