# ----------------------------------------------------------------------
# test_interrupt.py    Stopped caps runs: children, files and message
# ----------------------------------------------------------------------

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT    = Path(__file__).parents[1]
STUB    = Path(__file__).parent / "cases" / "runs"
STOPPED = "opal-ring: stopped; finished sessions are cached and no half file was written"
POLLS   = 400          # waits of 25 ms, for a start or for the processes to end
STOP    = 10.0         # s, from the signal until the command has ended


def table() -> dict[int, tuple[int, str, str]]:
    """{pid: (parent pid, command name, state)} of every process."""
    found = {}
    for name in os.listdir("/proc"):
        if not name.isdigit():
            continue
        try:
            with open(f"/proc/{name}/stat") as stream:
                text = stream.read()
        except OSError:
            continue
        command, rest = text[text.index("(") + 1:text.rindex(")")], text[text.rindex(")") + 2:].split()
        found[int(name)] = (int(rest[1]), command, rest[0])
    return found


def descendants(pid: int) -> dict[int, str]:
    """{pid: command name} of every living process below PID."""
    processes, found, frontier = table(), {}, [pid]
    while frontier:
        parent = frontier.pop()
        for child, (ppid, command, state) in processes.items():
            if ppid == parent and child not in found and state != "Z":
                found[child] = command
                frontier.append(child)
    return found


def running(pid: int) -> bool:
    state = table().get(pid)
    return state is not None and state[2] != "Z"


class Caps:
    """opal-ring caps in a session of its own, so that a signal to its group reaches no test process."""

    def __init__(self, tmp_path: Path, cells: list[str], environment: dict):
        self.build = tmp_path / "build"
        arguments = [sys.executable, "-m", "opal_ring", "caps", "--kit", "sg13g2", "--jobs", "2"]
        arguments += [word for cell in cells for word in ("--cell", cell)]
        self.process = subprocess.Popen(arguments, cwd=ROOT, text=True, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                        start_new_session=True,
                                        env=os.environ | environment | {"OPAL_RING_BUILD": str(self.build),
                                                                        "PYTHONPATH": str(ROOT)})
        self.seen: dict[int, str] = {}

    def wait_for(self, command: str, count: int) -> None:
        for _ in range(POLLS):
            self.seen |= descendants(self.process.pid)
            if sum(name == command for name in self.seen.values()) >= count:
                return
            time.sleep(0.025)
        raise AssertionError(f"{count} {command} processes did not start: {self.seen}")

    def wait_for_stand_ins(self, log: Path, count: int) -> list[int]:
        """Process ids of the first COUNT stand-in sessions, from the lines that each writes as it starts."""
        for _ in range(POLLS):
            self.seen |= descendants(self.process.pid)
            lines = log.read_text().splitlines() if log.exists() else []
            if len(lines) >= count:
                return [int(line.split()[0]) for line in lines]
            time.sleep(0.025)
        raise AssertionError(f"{count} stand-in sessions did not start: {self.seen}")

    def stop(self, signum: int, group: bool) -> tuple[str, str]:
        self.seen |= descendants(self.process.pid)
        signalled = time.monotonic()
        (os.killpg if group else os.kill)(self.process.pid, signum)
        found = self.process.communicate(timeout=60)
        self.seconds = time.monotonic() - signalled
        return found

    def survivors(self) -> dict[int, str]:
        for _ in range(POLLS):
            left = {pid: command for pid, command in self.seen.items() if running(pid)}
            if not left:
                break
            time.sleep(0.025)
        return left

    def close(self) -> None:
        # Whatever a failed stop left behind is killed here, so that no test leaves a process running
        for pid in [self.process.pid, *self.seen]:
            if running(pid):
                os.kill(pid, signal.SIGKILL)
        if self.process.poll() is None:
            self.process.communicate()

    def written(self) -> list[Path]:
        """Every temporary file, cache entry, results CSV and Liberty file in the build."""
        return sorted(path for pattern in ("**/*.tmp", "cache/**/*.json", "results/**/*", "lib/**/*")
                      for path in self.build.glob(pattern) if path.is_file())


@pytest.fixture
def started():
    runs = []

    def start(*arguments) -> Caps:
        runs.append(Caps(*arguments))
        return runs[-1]

    yield start
    for caps in runs:
        caps.close()


def stand_in(tmp_path: Path, seconds: float, failing: str = "") -> dict:
    return {"PATH": f"{STUB}{os.pathsep}{os.environ['PATH']}", "OPAL_RING_STUB_LOG": str(tmp_path / "sessions.txt"),
            "OPAL_RING_STUB_SECONDS": f"{seconds}", "OPAL_RING_STUB_FAIL": failing}


# ----------------------------------------------------------------------
# Real sessions
# ----------------------------------------------------------------------

@pytest.mark.parametrize("signum, group, status", [(signal.SIGTERM, False, 143), (signal.SIGINT, True, 130)],
                         ids=["sigterm", "ctrl-c"])
def test_stop_ends_every_ngspice_and_writes_nothing(tmp_path, started, signum, group, status):
    caps = started(tmp_path, ["sg13g2_inv_1", "sg13g2_nand2_1"], {})
    caps.wait_for("ngspice", 2)
    time.sleep(0.5)
    output, errors = caps.stop(signum, group)
    assert caps.survivors() == {}
    assert caps.seconds < STOP
    assert caps.process.returncode == status
    assert errors.splitlines() == [STOPPED]
    assert output == ""
    assert caps.written() == []


# ----------------------------------------------------------------------
# Stand-in sessions
# ----------------------------------------------------------------------

def test_ctrl_c_beside_an_idle_worker_prints_the_message_alone(tmp_path, started):
    # nand2_1 fails at once, so its worker waits idle for work while inv_1 runs
    caps = started(tmp_path, ["sg13g2_inv_1", "sg13g2_nand2_1"], stand_in(tmp_path, 30.0, "sg13g2_nand2_1"))
    caps.wait_for_stand_ins(tmp_path / "sessions.txt", 2)
    time.sleep(1.0)
    output, errors = caps.stop(signal.SIGINT, True)
    assert caps.survivors() == {}
    assert caps.seconds < STOP
    assert caps.process.returncode == 130
    assert errors.splitlines() == ["[1/2] sg13g2 sg13g2_nand2_1 typ: failed", STOPPED]
    assert caps.written() == []


def test_killed_worker_takes_its_ngspice_with_it(tmp_path, started):
    caps = started(tmp_path, ["sg13g2_inv_1"], stand_in(tmp_path, 30.0))
    ngspice, = caps.wait_for_stand_ins(tmp_path / "sessions.txt", 1)
    worker = table()[ngspice][0]
    os.kill(worker, signal.SIGKILL)
    output, errors = caps.process.communicate(timeout=60)
    assert caps.survivors() == {}
    assert caps.process.returncode == 2
    assert errors.splitlines()[0] == "[1/1] sg13g2 sg13g2_inv_1 typ: failed"
    assert "Traceback" not in errors
    assert caps.written() == []
