# ----------------------------------------------------------------------
# test_session.py    ngspice session: printed values, run folder lock, children
# ----------------------------------------------------------------------

import contextlib
import os
import signal
import threading
import time

import pytest

from opal_ring.characterise import session
from opal_ring.characterise.session import parse_values
from opal_ring.errors import OpalError

# Lines as ngspice-45 writes them for meas, print and a failed measurement
CLEAN = """\
Circuit: * sg13g2_nand2_1 typ

No. of Data Rows : 5020
dc0_y = 1.200000e+00
dc1_y = 1.199871e+00
a0_d1               =  7.669315e-11 targ=  1.101693e-09 trig=  1.025000e-09
a0_t1               =  5.120000e-11 targ=  1.140000e-09 trig=  1.088800e-09
a0_v1               =  1.432000e-04
Note: Simulation executed from .control section
"""
NAMES = ["dc0_y", "dc1_y", "a0_d1", "a0_t1", "a0_v1"]

FAILED = """\
Error: measure  a0_d1  trig(TARG) : out of interval
 meas tran a0_d1 trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1 failed!
"""

ERRORS = [
    "Error: unknown subckt: x1 a y nothere",
    "doAnalyses: TRAN:  Timestep too small; time = 1.0e-10, timestep = 1.25e-24: trouble with node \"y\"",
    "tran simulation(s) aborted",
]


def with_line(log: str, name: str, line: str) -> str:
    """LOG with the printed value of NAME replaced by LINE."""
    lines = [line if text.startswith(f"{name} ") else text for text in log.splitlines()]
    assert lines != log.splitlines()
    return "\n".join(lines) + "\n"


def without_line(log: str, name: str) -> str:
    lines = [text for text in log.splitlines() if not text.startswith(f"{name} ")]
    assert len(lines) == len(log.splitlines()) - 1
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Clean logs
# ----------------------------------------------------------------------

def test_clean_log_gives_every_value():
    values = parse_values(CLEAN, NAMES, "case.log")
    assert values == {"dc0_y": 1.2, "dc1_y": 1.199871, "a0_d1": 7.669315e-11, "a0_t1": 5.12e-11, "a0_v1": 1.432e-04}


def test_only_expected_names_are_returned():
    assert parse_values(CLEAN, ["a0_t1"]) == {"a0_t1": 5.12e-11}


def test_longer_name_with_same_start_is_another_value():
    log = CLEAN + "a0_d10              =  9.000000e-11 targ=  1.2e-09 trig=  1.1e-09\n"
    values = parse_values(log, ["a0_d1", "a0_d10"])
    assert values == {"a0_d1": 7.669315e-11, "a0_d10": 9e-11}


def test_largest_finite_value_is_kept():
    log = with_line(CLEAN, "a0_v1", "a0_v1               =  1.000000e+308")
    assert parse_values(log, NAMES)["a0_v1"] == 1e308


# ----------------------------------------------------------------------
# Missing, failed and repeated values
# ----------------------------------------------------------------------

def test_missing_name_fails():
    with pytest.raises(OpalError, match=r"case\.log: measurement a0_t1 is missing"):
        parse_values(without_line(CLEAN, "a0_t1"), NAMES, "case.log")


def test_empty_log_fails():
    with pytest.raises(OpalError, match="dc0_y is missing"):
        parse_values("", NAMES)


def test_failed_measure_fails_by_name():
    log = without_line(CLEAN, "a0_d1") + FAILED
    with pytest.raises(OpalError, match=r"case\.log: measurement a0_d1 failed"):
        parse_values(log, NAMES, "case.log")


def test_failed_measure_of_another_point_leaves_the_rest():
    log = CLEAN + FAILED.replace("a0_d1", "a9_d1")
    assert parse_values(log, ["a0_t1"]) == {"a0_t1": 5.12e-11}


def test_name_printed_twice_fails():
    log = CLEAN + "a0_t1               =  5.130000e-11 targ=  1.140000e-09 trig=  1.088800e-09\n"
    with pytest.raises(OpalError, match="a0_t1 is printed 2 times"):
        parse_values(log, NAMES)


def test_same_value_printed_twice_still_fails():
    log = CLEAN + "dc0_y = 1.200000e+00\n"
    with pytest.raises(OpalError, match="dc0_y is printed 2 times"):
        parse_values(log, NAMES)


# ----------------------------------------------------------------------
# Values that are no finite number
# ----------------------------------------------------------------------

@pytest.mark.parametrize("text", ["nan", "-nan", "inf", "-inf", "1.000000e+309"])
def test_non_finite_value_fails(text):
    log = with_line(CLEAN, "a0_d1", f"a0_d1               =  {text} targ=  1.101693e-09 trig=  1.025000e-09")
    with pytest.raises(OpalError, match=r"measurement a0_d1 is "):
        parse_values(log, NAMES)


@pytest.mark.parametrize("text", ["failed", "7.66e-11x", "=", "v(y)"])
def test_value_that_is_no_number_fails(text):
    log = with_line(CLEAN, "dc1_y", f"dc1_y = {text}")
    with pytest.raises(OpalError, match="dc1_y reads .* not a number"):
        parse_values(log, NAMES)


# ----------------------------------------------------------------------
# ngspice errors
# ----------------------------------------------------------------------

@pytest.mark.parametrize("line", ERRORS)
def test_error_line_fails_with_every_value_present(line):
    with pytest.raises(OpalError, match="case.log: ngspice reported") as failure:
        parse_values(line + "\n" + CLEAN, NAMES, "case.log")
    assert line.strip()[:30] in str(failure.value)


def test_error_line_after_the_values_fails():
    with pytest.raises(OpalError, match="unknown subckt"):
        parse_values(CLEAN + ERRORS[0] + "\n", NAMES)


def test_several_error_lines_are_counted():
    with pytest.raises(OpalError, match="and 2 more"):
        parse_values("\n".join(ERRORS) + "\n" + CLEAN, NAMES)


# ----------------------------------------------------------------------
# Letter case
# ----------------------------------------------------------------------

def test_names_match_in_any_case():
    # ngspice folds vector names to lower case, so meas A0_V1 prints a0_v1
    values = parse_values(CLEAN, ["DC0_Y", "A0_v1"])
    assert values == {"DC0_Y": 1.2, "A0_v1": 1.432e-04}


def test_names_differing_in_case_printed_twice_fail():
    log = CLEAN + "A0_D1               =  8.000000e-11 targ=  1.1e-09 trig=  1.0e-09\n"
    with pytest.raises(OpalError):
        parse_values(log, ["a0_d1", "A0_D1"])


def test_names_differing_in_case_with_one_value_fail():
    with pytest.raises(OpalError):
        parse_values(CLEAN, ["a0_d1", "A0_D1"])


# ----------------------------------------------------------------------
# Run folder lock
# ----------------------------------------------------------------------

def test_run_folder_is_held_while_a_session_runs(tmp_path):
    import fcntl

    folder = tmp_path / "runs" / "cell"
    with session.locked(folder):
        with open(tmp_path / "runs" / ".cell.lock") as other, pytest.raises(BlockingIOError):
            fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)
    with open(tmp_path / "runs" / ".cell.lock") as other:
        fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)


def open_on(path) -> int:
    """Descriptors of this process open on PATH."""
    count = 0
    for name in os.listdir("/proc/self/fd"):
        with contextlib.suppress(OSError):
            count += os.readlink(f"/proc/self/fd/{name}") == str(path)
    return count


def test_waiter_takes_the_lock_file_that_replaced_the_one_it_waited_on(tmp_path):
    import fcntl

    folder, path = tmp_path / "runs" / "cell", tmp_path / "runs" / ".cell.lock"
    inside, leave = threading.Event(), threading.Event()

    def second():
        with session.locked(folder):
            inside.set()
            leave.wait(30)

    with session.locked(folder):
        waiter = threading.Thread(target=second)
        waiter.start()
        for _ in range(400):
            if open_on(path) == 2:
                break
            time.sleep(0.005)
        assert open_on(path) == 2 and not inside.is_set()

        # the runs folder is cleaned while both wait on the first file
        path.unlink()
        path.touch()
    try:
        assert inside.wait(30)
        with open(path) as other, pytest.raises(BlockingIOError):
            fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)
    finally:
        leave.set()
        waiter.join()


def test_lock_reports_a_removed_lock_file(tmp_path):
    with session.locked(tmp_path / "cell") as held:
        assert held()
        (tmp_path / ".cell.lock").unlink()
        assert not held()


def test_lock_file_is_not_truncated(tmp_path):
    path = tmp_path / ".cell.lock"
    path.write_text("kept\n")
    with session.locked(tmp_path / "cell"):
        assert path.read_text() == "kept\n"


# ----------------------------------------------------------------------
# Stopped children
# ----------------------------------------------------------------------

def running(pid: int) -> bool:
    try:
        with open(f"/proc/{pid}/stat") as stream:
            return stream.read().rsplit(")", 1)[1].split()[0] != "Z"
    except FileNotFoundError:
        return False


def test_stopped_wait_kills_the_whole_child_group(tmp_path):
    # The child starts a grandchild, as a shell inside ngspice would, and both must end with the stop
    def stop(signum, frame):
        raise KeyboardInterrupt

    previous = signal.signal(signal.SIGALRM, stop)
    signal.setitimer(signal.ITIMER_REAL, 0.5)
    try:
        with pytest.raises(KeyboardInterrupt):
            session.spawn(["sh", "-c", "sleep 30 & echo $! > grandchild; echo $$ > child; wait"], tmp_path,
                          dict(os.environ))
    finally:
        signal.setitimer(signal.ITIMER_REAL, 0)
        signal.signal(signal.SIGALRM, previous)
    pids = [int((tmp_path / name).read_text()) for name in ("child", "grandchild")]
    for _ in range(200):
        if not any(running(pid) for pid in pids):
            break
        time.sleep(0.01)
    assert not any(running(pid) for pid in pids)


def test_child_runs_in_a_group_of_its_own(tmp_path):
    log, status = session.spawn(["sh", "-c", "ps -o pgid= -p $$; echo $$"], tmp_path, dict(os.environ))
    group, pid = log.split()
    assert status == 0 and group == pid and int(group) != os.getpgrp()
