# ----------------------------------------------------------------------
# test_inputs.py    Bad command inputs refused before any run
# ----------------------------------------------------------------------

import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from opal_ring import cli, files
from opal_ring.characterise import characterise, driver, liberty, nldm, results, stages, waveform
from opal_ring.errors import OpalError
from opal_ring.kit import kits
from opal_ring.ring import ring, studies, transient, vro

ROOT     = Path(__file__).parents[1]
CASES    = tomllib.loads((ROOT / "tests" / "cases" / "cli" / "inputs.toml").read_text())["case"]
EXTRACTS = ROOT / "tests" / "cases" / "extract"
TOOLS    = ("ngspice", "magic", "sta", "yosys")
STUB     = '#!/bin/sh\necho "$(basename "$0") $*" >> "$OPAL_RING_STARTED"\nexit 1\n'
TIMEOUT  = 300               # s, a guard against a case that hangs; a refusal takes a few seconds


# ----------------------------------------------------------------------
# Case runner
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def tools(tmp_path_factory):
    """Stand-ins for every tool, each leaving a line in the file that OPAL_RING_STARTED names."""
    folder = tmp_path_factory.mktemp("tools")
    for name in TOOLS:
        (folder / name).write_text(STUB)
        (folder / name).chmod(0o755)
    return folder


def copy_tree(folder: Path) -> Path:
    """The package and the signoff configurations, with an empty build holding the committed extractions."""
    shutil.copytree(ROOT / "opal_ring", folder / "opal_ring", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "signoff", folder / "signoff")
    (folder / "build" / "extract").mkdir(parents=True)
    for path in EXTRACTS.glob("*.spice"):
        shutil.copy(path, folder / "build" / "extract" / path.name)
    return folder


def shifted(line: str, share: float, slews: float) -> str:
    match = re.fullmatch(r"(-?\d+\.\d+),(\S+)", line)
    if not match or float(match[2]) != share:
        return line
    return f"{float(match[1]) + slews:.6f},{match[2]}"


def write_file(tree: Path, spec: dict) -> None:
    path = tree / spec["path"]
    path.parent.mkdir(parents=True, exist_ok=True)
    if "hex" in spec:
        path.write_bytes(bytes.fromhex(spec["hex"]))
        return
    if "text" in spec:
        path.write_text(spec["text"])
        return
    source = (tree / spec["source"]).read_text()
    lines = source.splitlines()
    if "drop" in spec:
        lines = [line for line in lines if not re.fullmatch(spec["drop"], line)]
    if "shift" in spec:
        lines = [shifted(line, *spec["shift"]) for line in lines]
    text = "\n".join(lines) + "\n"
    if "replace" in spec:
        old, new = spec["replace"]
        assert old in text, f"{spec['path']}: {old!r} is not in {spec['source']}"
        text = text.replace(old, new)
    assert text != source, f"{spec['path']}: the case leaves {spec['source']} as it stands"
    path.write_text(text)


def run_case(case: dict, tree: Path, tools: Path) -> tuple[SimpleNamespace, list[str]]:
    """(exit code and standard error, the tools started). A run past TIMEOUT is stopped and has no exit code."""
    started = tree / "started"
    environment = os.environ | {"PATH": f"{tools}{os.pathsep}{os.environ['PATH']}", "PYTHONPATH": str(tree),
                                "OPAL_RING_BUILD": str(tree / "build"), "OPAL_RING_STARTED": str(started)}
    try:
        done = subprocess.run([sys.executable, "-m", "opal_ring", *case["args"]], cwd=tree, env=environment,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=TIMEOUT)
        finished = SimpleNamespace(returncode=done.returncode, stderr=done.stderr)
    except subprocess.TimeoutExpired as stopped:
        stderr = stopped.stderr.decode(errors="replace") if isinstance(stopped.stderr, bytes) else stopped.stderr
        finished = SimpleNamespace(returncode=None, stderr=stderr or "")
    return finished, started.read_text().splitlines() if started.exists() else []


def faults(case: dict, done: SimpleNamespace, tools_started: list[str]) -> list[str]:
    lines = done.stderr.splitlines()
    found = []
    if done.returncode is None:
        found.append(f"still running after {TIMEOUT} s")
    elif done.returncode != case["exit"]:
        found.append(f"exit {done.returncode}, where {case['exit']} is due")
    if "Traceback" in done.stderr:
        found.append("a traceback")
    if len(lines) != 1:
        found.append(f"{len(lines)} lines on standard error, where one is due")
    elif not re.fullmatch(case["message"], lines[0]):
        found.append(f"the message does not match {case['message']!r}")
    if tools_started:
        found.append(f"started {'; '.join(tools_started)}")
    return found


def test_case_names_are_unique():
    names = [case["name"] for case in CASES]
    assert len(names) == len(set(names))


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_bad_input_is_refused(case, tools, outcomes, tmp_path):
    tree = copy_tree(tmp_path / "tree")
    for spec in case.get("file", []):
        write_file(tree, spec)
    done, tools_started = run_case(case, tree, tools)
    found = faults(case, done, tools_started)

    outcome = "pass" if not found else "listed miss" if "miss" in case else "FAIL"
    exit_code = "timeout" if done.returncode is None else done.returncode
    outcomes.append({"case": case["name"], "command": shlex.join(["opal-ring", *case["args"]]),
                     "expected_exit": case["exit"], "exit": exit_code,
                     "message": " | ".join(done.stderr.splitlines()), "outcome": outcome})
    if "miss" in case:
        if not found:
            pytest.fail(f"{case['name']} now comes out right; take its miss line out of the case list")
        pytest.xfail(f"{case['miss']}: {'; '.join(found)}")
    assert not found, f"{'; '.join(found)}\nstderr:\n{done.stderr}"


# ----------------------------------------------------------------------
# Cases run in process
# ----------------------------------------------------------------------

def in_process(arguments: list[str], capsys) -> SimpleNamespace:
    status = cli.main(arguments)
    captured = capsys.readouterr()
    return SimpleNamespace(returncode=status, stdout=captured.out, stderr=captured.err)


def listed(outcomes: list, name: str, arguments: list[str], due: int, done: SimpleNamespace | None,
           found: list[str], reason: str = "") -> None:
    """A row of the outcome table; a case that cannot run here is listed with its reason."""
    row = {"case": name, "command": shlex.join(["opal-ring", *arguments]), "expected_exit": due}
    if done is None:
        outcomes.append(row | {"exit": "not run", "message": reason, "outcome": "not run"})
        return
    outcomes.append(row | {"exit": done.returncode, "message": " | ".join(done.stderr.splitlines()),
                           "outcome": "pass" if not found else "FAIL"})


def read_only(folder: Path):
    """FOLDER made read-only, or None where no mode stops this user (root) and the immutable attribute is refused."""
    folder.chmod(0o555)
    if not os.access(folder, os.W_OK):
        return lambda: folder.chmod(0o755)
    done = subprocess.run(["chattr", "+i", str(folder)], capture_output=True)
    if done.returncode == 0 and not os.access(folder, os.W_OK):
        return lambda: (subprocess.run(["chattr", "-i", str(folder)], capture_output=True), folder.chmod(0o755))
    folder.chmod(0o755)
    return None


RING = ["ring", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A"]


def test_ring_into_a_read_only_build_stops_before_its_table(tmp_path, monkeypatch, capsys, outcomes):
    build = tmp_path / "build"
    build.mkdir()
    monkeypatch.setattr(characterise, "BUILD", build)
    monkeypatch.setattr(stages, "ring_results", lambda *arguments, **options: {})
    monkeypatch.setattr(ring, "calculate", lambda *arguments, **options: None)
    monkeypatch.setattr(ring, "text", lambda *arguments: "stage table")
    restore = read_only(build)
    if restore is None:
        reason = ("running as root on a file system without the immutable attribute, so no folder is read-only; "
                  "the case 'ring rings folder is a file' holds the same check")
        listed(outcomes, "ring into a read-only build", RING, 2, None, [], reason)
        pytest.skip(reason)
    try:
        done = in_process(RING, capsys)
    finally:
        restore()

    due = (f"opal-ring: error: {build} is not writable, so the ring's report cannot be written in {build / 'rings'}; "
           "nothing was calculated (make it writable, or set OPAL_RING_BUILD to another build folder)")
    found = [fault for fault, seen in (("exit 2 is due", done.returncode != 2), ("the table was printed", done.stdout),
                                       ("the message differs", done.stderr.splitlines() != [due])) if seen]
    listed(outcomes, "ring into a read-only build", RING, 2, done, found)
    assert not found, f"{'; '.join(found)}\nstdout:\n{done.stdout}\nstderr:\n{done.stderr}"


def far_tables(kit: str, cell: str, pin: str):
    """Stand-ins for the session and the direct runs of PIN: tables of 0.5 per slew and 5 kOhm, and direct
    values of 50 ps."""
    plan = characterise.session(kit, cell).plan
    slews, loads = np.asarray(plan.slews), np.asarray(plan.loads)
    values = 10e-12 + 0.5 * slews[:, None] + 5e3 * loads[None, :]
    table = nldm.Table(slews, loads, values)
    arcs = [arc for arc in plan.arcs if arc.pin == pin]
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    found = SimpleNamespace(tables={arc: {name: table for name in names} for arc in arcs},
                            ring_arc=lambda chosen: arcs[0])

    def run(job):
        return {"values": {f"{point.name}_{tag}": 50e-12 for point in job.plan.points
                           for tag in ("d1", "d2", "t1", "t2")}}, True

    return found, run, slews, loads


def test_probe_flags_points_outside_the_table(monkeypatch, capsys, outcomes):
    session, run, slews, loads = far_tables("sg13g2", "sg13g2_nand2_1", "A")
    monkeypatch.setattr(characterise, "run", run)
    monkeypatch.setattr(results, "assemble", lambda plan, entry: session)
    inside = f"{slews[2]:.6g}:{loads[2]:.6g}"
    arguments = ["probe", "--kit", "sg13g2", "--cell", "sg13g2_nand2_1", "--pin", "A", "--at", inside,
                 "--at", "1e-3:1e-3", "--at", f"{slews[0] / 2:.6g}:{loads[2]:.6g}"]
    done = in_process(arguments, capsys)

    header, *rows = done.stdout.splitlines()
    table = [row for row in rows if row.split()[:1] and row.split()[0] == "B=1"]
    flag = header.find("outside")
    flags = [row[flag:].strip() if flag > 0 else "" for row in table]
    faults_found = [] if flag > 0 else ["no outside column"]
    if done.returncode != 0 or done.stderr:
        faults_found.append(f"exit {done.returncode} and {done.stderr!r}, where exit 0 and no message are due")
    if len(table) != 12:
        faults_found.append(f"{len(table)} rows, where 12 are due")
    if flags != ["-"] * 4 + ["slew, load"] * 4 + ["slew"] * 4:
        faults_found.append(f"the points are flagged {flags}")
    if any(len(row[:flag].split()) != 7 or row[flag - 1] != " " for row in table):
        faults_found.append("a column runs into the next")
    if not any("outside" in row and "extrapolat" in row for row in rows if row not in table):
        faults_found.append("no line says what a flag means")
    listed(outcomes, "probe far outside the table", arguments, 0, done, faults_found)
    assert not faults_found, f"{'; '.join(faults_found)}\n{done.stdout}"


# ----------------------------------------------------------------------
# Ring length
# ----------------------------------------------------------------------

def listed_lengths() -> list[int]:
    """Every ring length that the ring and family lists ask for, read from their stages, loops and step."""
    found = []
    for path in transient.LIST_FOLDER.glob("*.txt"):
        for _, text in files.list_lines(path):
            options = {"stages": transient.RING_STAGES, "step": 0, "loops": 1}
            for part in text.split()[2:]:
                name, _, value = part.partition("=")
                if name in options:
                    options[name] = int(value)
            found.append(options["stages"] + options["step"] * (options["loops"] - 1))
    return found


def test_longest_ring_is_the_longest_that_the_studies_use():
    assert max(listed_lengths()) < ring.LONGEST_RING == studies.SEARCH_LIMIT


@pytest.mark.parametrize("stages", [3, 13, ring.LONGEST_RING])
def test_stage_counts_within_the_limits(stages):
    assert ring.stage_count(stages) == stages
    assert ring.request("sg13g2", "sg13g2_nand3_1:A", stages).stages == stages


@pytest.mark.parametrize("stages, message", [
    (ring.LONGEST_RING + 2, "--stages 103 is more than 101"),
    (ring.LONGEST_RING + 1, "--stages 102 is even"),
    (2, "--stages 2 is below 3"), (1, "--stages 1 is below 3"),
    (0, "--stages 0 is not a positive count"), (-13, "--stages -13 is not a positive count"),
    (12, "--stages 12 is even, and an even ring latches"),
])
def test_stage_counts_past_the_limits(stages, message):
    with pytest.raises(OpalError, match=message):
        ring.stage_count(stages)


def test_longest_loop_is_checked_before_the_loops_are_planned(monkeypatch):
    monkeypatch.setattr(ring, "request", lambda *arguments, **options: pytest.fail("a loop was planned"))
    with pytest.raises(OpalError, match=r"the longest loop has 103 stages \(15 \+ 4 x 22\), more than 101"):
        vro.family("sg13g2", "sg13g2_nand3_1:A", 23, 4, 15)


def test_longest_loop_at_the_limit_is_planned():
    chosen = vro.family("sg13g2", "sg13g2_nand3_1:A", 23, 4, 13)
    assert chosen.loops[-1].stages == ring.LONGEST_RING


# ----------------------------------------------------------------------
# Side levels and list options
# ----------------------------------------------------------------------

@pytest.mark.parametrize("text", ["B=0,B=1", "B=1,B=1", "B=1,C=1,B=1"])
def test_side_pin_named_twice_fails(text):
    with pytest.raises(OpalError, match="names B twice"):
        ring.parse_side(text)


def test_side_pins_named_once_are_read():
    assert ring.parse_side("B=1,C=0") == {"B": 1, "C": 0}


@pytest.mark.parametrize("parts, message", [
    (["enable="], "enable= has no value"), (["stages="], "stages= has no value"),
    (["stages=13", "stages=15"], "stages= stands twice"), (["enable=x", "enable=x"], "enable= stands twice"),
])
def test_list_option_empty_or_twice_fails(parts, message):
    with pytest.raises(OpalError, match=f"^here: {message}"):
        transient.list_options(parts, ("enable", "stages"), "here")


def test_list_options_and_the_rest():
    assert transient.list_options(["A1=0,A2=1", "stages=15", "enable=x:B"], ("enable", "stages"), "here") == \
        ({"stages": "15", "enable": "x:B"}, ["A1=0,A2=1"])


@pytest.mark.parametrize("reader", [transient.read_list, vro.read_list])
def test_binary_list_fails_naming_the_file(reader, tmp_path):
    path = tmp_path / "binary.txt"
    path.write_bytes(bytes.fromhex("1882e579013cf61f270956a1eedeec9c"))
    with pytest.raises(OpalError, match=f"^{re.escape(str(path))} is not a text file"):
        reader(path)


# ----------------------------------------------------------------------
# Driver waveform against its shares and the signoff configuration
# ----------------------------------------------------------------------

def full_waveform() -> driver.Waveform:
    times = np.linspace(-0.8, 0.6, len(driver.SHARES))
    return driver.measured(times, times, 0.8)


def test_written_shares_are_read():
    wave = full_waveform()
    assert driver.held_shares(wave, "here") is wave
    assert driver.FILE_SHARES == (*driver.SHARES, 1.0) and len(driver.FILE_SHARES) == 18


@pytest.mark.parametrize("share", driver.SHARES[1:])
def test_waveform_without_a_share_fails(share, tmp_path):
    wave = full_waveform()
    kept = wave.shares != share
    (tmp_path / "sg13g2.csv").write_text(driver.text(driver.Waveform(wave.times[kept], wave.shares[kept]), "sg13g2"))
    with pytest.raises(OpalError, match=f"holds 17: share {share:g} is missing$"):
        driver.load("sg13g2", tmp_path)


def test_waveform_with_a_foreign_share_fails():
    wave = full_waveform()
    shares = wave.shares.copy()
    shares[8] = 0.41
    with pytest.raises(OpalError, match="holds 18: share 0.4 is missing; share 0.41 is not one of them$"):
        driver.held_shares(driver.Waveform(wave.times, shares), "here")


def signoff_line(wave: driver.Waveform, kit: str, folder: Path) -> Path:
    path = folder / f"{kit}.toml"
    path.write_text(f"[models]\n{waveform.toml_points(wave)}\n")
    return path


@pytest.fixture
def committed(tmp_path, monkeypatch):
    """A committed waveform and signoff folder of the test's own."""
    folders = SimpleNamespace(waveforms=tmp_path / "waveforms", signoff=tmp_path / "signoff")
    folders.waveforms.mkdir()
    folders.signoff.mkdir()
    monkeypatch.setattr(driver, "FOLDER", folders.waveforms)
    monkeypatch.setattr(driver, "SIGNOFF", folders.signoff)
    (folders.waveforms / "sg13g2.csv").write_text(driver.text(full_waveform(), "sg13g2"))
    return folders


def test_committed_waveform_equal_to_signoff_loads(committed):
    signoff_line(driver.load("sg13g2", committed.waveforms), "sg13g2", committed.signoff)
    assert driver.load("sg13g2").shares.size == 18


@pytest.mark.parametrize("offset", [-2e-6, 2e-6])
def test_committed_waveform_unlike_signoff_fails(committed, offset):
    wave = driver.load("sg13g2", committed.waveforms)
    times = wave.times.copy()
    times[8] += offset
    signoff_line(driver.Waveform(times, wave.shares), "sg13g2", committed.signoff)
    with pytest.raises(OpalError, match=f"^{re.escape(str(committed.waveforms / 'sg13g2.csv'))} and "
                                        f"{re.escape(str(committed.signoff / 'sg13g2.toml'))} hold different"):
        driver.load("sg13g2")


@pytest.mark.parametrize("offset, same", [(0.4e-6, True), (-0.4e-6, True), (0.6e-6, False), (-0.6e-6, False)])
def test_signoff_time_just_within_and_just_past(offset, same):
    wave = full_waveform()
    points = [(time - wave.times[0], share) for time, share in zip(wave.times, wave.shares)]
    points[5] = (points[5][0] + offset, points[5][1])
    assert (driver.signoff_difference(wave, points) is None) == same


def test_signoff_with_a_point_fewer_or_more_fails():
    wave = full_waveform()
    points = [(time - wave.times[0], share) for time, share in zip(wave.times, wave.shares)]
    assert driver.signoff_difference(wave, points[:8] + points[9:]) == "18 points against 17"
    assert driver.signoff_difference(wave, points + [(9.0, 1.0)]) == "18 points against 19"


@pytest.mark.parametrize("content, message", [
    (None, "is missing"), ("[models]\n", "list of \\[time, share\\] pairs"),
    ("[models]\nwaveform = [[0.0, 0, 1]]\n", "list of \\[time, share\\] pairs"),
    ("[models\n", "cannot be read"),
])
def test_signoff_configuration_missing_or_garbled_fails(committed, content, message):
    if content is not None:
        (committed.signoff / "sg13g2.toml").write_text(content)
    with pytest.raises(OpalError, match=message):
        driver.load("sg13g2")


def test_liberty_writer_holds_its_waveform_to_signoff(committed, monkeypatch):
    monkeypatch.setattr(characterise, "BUILD", committed.signoff.parent / "build")
    kit = kits.kit("sg13g2")
    plan = characterise.plan(kit, kits.corner(kit, None), "sg13g2_nand2_1")
    wave = driver.load("sg13g2", committed.waveforms)
    signoff_line(wave, "sg13g2", committed.signoff)
    results = SimpleNamespace(plan=SimpleNamespace(driver=wave, header=plan.header, slews=plan.slews, kit=kit))
    assert any("normalized_driver_waveform" in line for line in liberty.driver_lines(results))

    times = wave.times.copy()
    times[-1] += 0.01
    results.plan.driver = driver.Waveform(times, wave.shares)
    with pytest.raises(OpalError, match="hold different driver waveforms \\(share 1 at"):
        liberty.driver_lines(results)
