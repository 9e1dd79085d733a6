# ----------------------------------------------------------------------
# test_kept.py    Kept stage figures, kit facts and the ring command's imports
# ----------------------------------------------------------------------

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import passed
from opal_ring import generated
from opal_ring.characterise import characterise, nldm, results, stages
from opal_ring.characterise.characterise import SLOW_SLEW, output_edge
from opal_ring.errors import OpalError
from opal_ring.kit import facts, kits
from opal_ring.ring import ring

ROOT  = Path(__file__).parents[1]
PS    = 1e-12
FF    = 1e-15
KIT   = "sg13g2"
CELL  = "sg13g2_nand3_1"
GATE  = "sg13g2_nand2_1"
RING  = ["ring", "--kit", KIT, "--stage", f"{CELL}:A", "--stages", "13", "--enable", GATE]
HEAVY = ("sympy", "liberty", "pandas", "matplotlib", "scipy")
FROM_SESSION = {}    # what the stand-in for stages.from_sessions returns


# ----------------------------------------------------------------------
# Stand-in sessions
# ----------------------------------------------------------------------

def entry(plan, scale: float = 1.0) -> dict:
    """A session entry of PLAN whose tables are planes in slew and load and whose switching capacitance rises
    along an S against log slew; SCALE stretches every delay."""
    values, charges, delay_charges = {}, {}, {}
    pins = list(plan.cell.inputs)
    for point in plan.points:
        if point.kind == "arc":
            offset = pins.index(point.pin) * 3 * PS
            for tag, edge in (("1", "rise"), ("2", "fall")):
                out = output_edge(point.sense, edge)
                drive = 6.0 if out == "rise" else 4.0
                values[f"{point.name}_d{tag}"] = scale * (12 * PS + offset + 0.2 * point.slew + drive * point.load / FF * PS)
                values[f"{point.name}_t{tag}"] = scale * (9 * PS + 0.1 * point.slew + 2 * drive * point.load / FF * PS)
            continue
        base = (1.4 if point.holding else 2.0) * FF + pins.index(point.pin) * 0.1 * FF
        rising = 0.0 if point.holding else 0.3 * FF * (1 + math.tanh(math.log(point.slew / (80 * PS))))
        charges[point.name] = {"rise": base + rising, "fall": base + 0.8 * rising}
        if point.slew != SLOW_SLEW:
            delay_charges[point.name] = {edge: 0.9 * value for edge, value in charges[point.name].items()}
    return {"cell": plan.cell.name, "kit": plan.kit.name, "corner": plan.corner.name, "seconds": 12.5,
            "transients": 40, "points": len(plan.points), "values": values, "charges": charges,
            "delay_charges": delay_charges}


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "BUILD", tmp_path / "build")
    return tmp_path / "build"


def cells(scale: float = 1.0) -> dict:
    """{cell: (plan, entry)} of the ring's two cells."""
    found = {}
    for cell in (CELL, GATE):
        plan = stages.cell_plan(KIT, cell, None if KIT == "sky130" else "typ")
        found[cell] = (plan, entry(plan, scale))
    return found


def written(sessions: dict) -> None:
    """The results files of SESSIONS and their kept figures, as opal-ring caps and a first ring run leave them."""
    for plan, session in sessions.values():
        results.write_csv(results.assemble(plan, session), results.csv_path(plan))
        stages.from_session(plan, session)


def request(caps: str = "measured", count: int = 13) -> ring.Request:
    return ring.request(KIT, f"{CELL}:A", count, GATE, caps)


def refused_by_ring_command(monkeypatch, req):
    """Stand in for stages.from_sessions, which would run or read the sessions, and record that it was reached."""
    reached = []
    monkeypatch.setattr(stages, "from_sessions", lambda req, progress=None: reached.append(req) or FROM_SESSION)
    return reached


def cached(sessions: dict) -> None:
    """SESSIONS in the cache under the keys of their decks, as a finished opal-ring caps leaves them."""
    for plan, session in sessions.values():
        characterise.store().put(characterise.key(characterise.session(KIT, plan.cell.name)), session)


# ----------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------

def kept_curve(slews, farads) -> tuple[stages.Curve, callable]:
    from scipy.interpolate import PchipInterpolator

    slews, farads = np.asarray(slews), np.asarray(farads)
    logs = np.log(slews)
    cubic = PchipInterpolator(logs, farads).c.tolist() if slews.size >= 3 else None
    return stages.Curve(slews.tolist(), logs.tolist(), farads.tolist(), cubic), \
        lambda slew: nldm.smooth_in_log(slews, farads, slew)[0]


@pytest.mark.parametrize("farads", [
    [2.0, 2.1, 2.4, 2.45, 2.3, 2.2, 2.2],         # a peak and a flat end
    [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0],
    [3.0, 2.0, 1.5, 1.2, 1.1, 1.05, 1.0],
])
def test_curve_equals_smooth_in_log_to_the_last_bit(farads):
    slews = np.geomspace(5, 2500, 7) * PS
    curve, fresh = kept_curve(slews, np.array(farads) * FF)
    points = [*slews, *np.sqrt(slews[:-1] * slews[1:]), slews[0] * (1 - 1e-15), slews[-1] * (1 + 1e-15),
              slews[0] / 3, slews[-1] * 3, *np.geomspace(4, 3000, 997) * PS]
    assert [curve(float(at)) for at in points] == [fresh(float(at)) for at in points]


def test_curve_of_two_points_is_straight_in_log_slew():
    curve, fresh = kept_curve([10 * PS, 100 * PS], [2 * FF, 3 * FF])
    assert curve(math.sqrt(10 * 100) * PS) == fresh(math.sqrt(10 * 100) * PS) == pytest.approx(2.5 * FF, rel=1e-12)
    assert curve(1000 * PS) == fresh(1000 * PS)


@pytest.mark.parametrize("slew", [0.0, -1 * PS, math.nan, math.inf])
def test_curve_refuses_a_slew_that_is_not_positive(slew):
    curve, _ = kept_curve(np.geomspace(5, 2500, 4) * PS, [2 * FF, 2.1 * FF, 2.2 * FF, 2.2 * FF])
    with pytest.raises(OpalError, match="positive"):
        curve(slew)


@pytest.mark.parametrize("change", ["short cubic", "falling slews", "missing cubic", "cubic of a straight curve"])
def test_garbled_curve_fails(change):
    slews = (np.geomspace(5, 2500, 4) * PS).tolist()
    logs = np.log(slews).tolist()
    farads = [2 * FF, 2.1 * FF, 2.2 * FF, 2.2 * FF]
    cubic = [[0.0] * 3 for _ in range(4)]
    arguments = {"short cubic": (slews, logs, farads, [row[:2] for row in cubic]),
                 "falling slews": (slews[::-1], logs[::-1], farads, cubic),
                 "missing cubic": (slews, logs, farads, None),
                 "cubic of a straight curve": (slews[:2], logs[:2], farads[:2], cubic)}[change]
    with pytest.raises((OpalError, TypeError, ValueError)):
        stages.Curve(*arguments)


@pytest.mark.parametrize("slews, farads", [
    ([0.0, 10 * PS], [2 * FF, 2.1 * FF]),                 # zero first slew, finite values
    ([5 * PS, 10 * PS], [math.nan, 2.1 * FF]),            # positive slews, a NaN value
])
def test_curve_refuses_a_zero_slew_or_a_value_that_is_not_finite(slews, farads):
    # Rising, finite log slews, so only the slew or the value can be refused
    with pytest.raises(OpalError, match="at or below zero or a value that is not finite"):
        stages.Curve(slews, [-26.0, -25.0], farads, None)


# ----------------------------------------------------------------------
# Kept against fresh
# ----------------------------------------------------------------------

@pytest.mark.parametrize("caps", ring.CAPS_MODES)
@pytest.mark.parametrize("count", [5, 13, 29])
def test_report_from_kept_figures_equals_a_fresh_assembly(build, caps, count):
    sessions = cells()
    written(sessions)
    req = request(caps, count)
    fresh = ring.calculate(req, {cell: results.assemble(plan, session) for cell, (plan, session) in sessions.items()})

    kept = stages.ring_results(req)
    assert all(isinstance(found, stages.StageCell) for found in kept.values())
    solved = ring.calculate(req, kept)
    assert ring.text(solved, req) == ring.text(fresh, req)
    assert solved == fresh


def test_kept_file_names_itself_generated_and_sits_beside_the_results(build):
    sessions = cells()
    written(sessions)
    plan, _ = sessions[CELL]
    path = build / "results" / KIT / plan.corner.name / f"{CELL}.figures.json"
    assert stages.path(plan) == path
    stored = json.loads(path.read_text())
    assert stored["generated_by"] == stages.GENERATOR
    assert set(stored["key"]) == {"session", "results", "code"}


def test_only_the_sensitizing_curves_are_kept(build):
    plan, session = cells()[CELL]
    kept = stages.from_session(plan, session)
    assert {(pin, state) for _, pin, state, _ in kept.curves} == {(arc.pin, arc.state) for arc in plan.arcs}


# ----------------------------------------------------------------------
# Refused figures
# ----------------------------------------------------------------------

def test_kept_figures_are_refused_when_the_results_file_changes(build, monkeypatch, capsys):
    sessions = cells()
    written(sessions)
    req = request()
    assert set(stages.ring_results(req)) == {CELL, GATE}

    plan, _ = sessions[CELL]
    csv = results.csv_path(plan)
    csv.write_text(csv.read_text().replace("session_seconds,,,,,,12.5,s", "session_seconds,,,,,,12.6,s"))
    reached = refused_by_ring_command(monkeypatch, req)
    assert stages.ring_results(req) == FROM_SESSION
    assert reached == [req]


@pytest.mark.parametrize("damage", ["row deleted", "older session"])
def test_results_file_unlike_its_session_is_named_with_the_command_that_renews_it(build, capsys, damage, outcomes):
    sessions = cells()
    written(sessions)
    cached(sessions)
    plan, session = sessions[CELL]
    csv = results.csv_path(plan)
    if damage == "row deleted":
        lines = csv.read_text().splitlines(keepends=True)
        csv.write_text("".join(lines[:5] + lines[6:]))
    else:
        results.write_csv(results.assemble(plan, entry(plan, scale=1.5)), csv)
    req = request()
    fresh = ring.calculate(req, {cell: results.assemble(*pair) for cell, pair in sessions.items()})
    capsys.readouterr()

    # Every run names it, and times the ring from the session
    for _ in range(2):
        solved = ring.calculate(req, stages.ring_results(req))
        assert capsys.readouterr().err.splitlines() == [
            f"opal-ring: {csv} does not hold the results of the cell's session (a row changed, missing or added "
            f"since caps wrote it, or an older session's); the ring is timed from the session, and opal-ring caps "
            f"--kit {KIT} --cell {CELL} writes the file again"]
        assert solved == fresh
    passed(outcomes, f"ring on a results file with {'a row deleted' if damage == 'row deleted' else 'an older session'}",
           ["ring", "--kit", KIT, "--stage", f"{CELL}:A"], 0, 0,
           "opal-ring: the results file is named with opal-ring caps; the calculator run in the test process")


def test_results_file_of_its_session_is_not_named_when_the_figures_are_rebuilt(build, capsys):
    sessions = cells()
    written(sessions)
    cached(sessions)
    plan, _ = sessions[CELL]
    stages.path(plan).unlink()
    capsys.readouterr()
    assert set(stages.ring_results(request())) == {CELL, GATE}
    assert capsys.readouterr().err == ""


def test_kept_figures_are_refused_without_a_results_file(build, monkeypatch):
    sessions = cells()
    written(sessions)
    results.csv_path(sessions[GATE][0]).unlink()
    req = request()
    reached = refused_by_ring_command(monkeypatch, req)
    assert stages.ring_results(req) == FROM_SESSION
    assert reached == [req]


def test_kept_figures_are_refused_when_the_session_changes(build, monkeypatch, capsys):
    plan, session = cells()[CELL]
    first = stages.from_session(plan, session)
    assert capsys.readouterr().err == ""

    other = entry(plan, scale=1.5)
    again = stages.from_session(plan, other)
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and str(stages.path(plan)) in err and "session" in err
    arc = plan.arcs[0]
    fresh = results.assemble(plan, other).tables[arc]["cell_rise"].values
    assert np.array_equal(again.tables[arc]["cell_rise"].values, fresh)
    assert not np.array_equal(first.tables[arc]["cell_rise"].values, fresh)

    # The rewritten file now serves the new session, and is read without a note
    assert np.array_equal(stages.from_session(plan, other).tables[arc]["cell_rise"].values, fresh)
    assert capsys.readouterr().err == ""


def test_kept_figures_are_refused_when_the_assembly_code_changes(build, monkeypatch, capsys):
    plan, session = cells()[CELL]
    stages.from_session(plan, session)
    monkeypatch.setattr(stages, "code_version", lambda: "0" * 64)
    assembled = []
    original = results.assemble
    monkeypatch.setattr(results, "assemble", lambda *arguments: assembled.append(1) or original(*arguments))
    stages.from_session(plan, session)
    assert assembled == [1]
    assert "code" in capsys.readouterr().err


GARBLES = {
    "truncated":        lambda data: data[:len(data) // 2],
    "not JSON":         lambda data: b"figures\n",
    "empty":            lambda data: b"",
    "one digit":        lambda data: data.replace(b'"values":[[', b'"values":[[9', 1),
    "another key":      lambda data: data.replace(b'"session":"', b'"session":"f', 1),
    "no digest":        lambda data: data.replace(b'"digest":"', b'"sha":"', 1),
    "other generator":  lambda data: data.replace(stages.GENERATOR.encode(), b"opal-ring caps", 1),
    "not UTF-8":        lambda data: b"\xff\xfe" + data,
}


@pytest.mark.parametrize("garble", GARBLES, ids=list(GARBLES))
def test_garbled_figures_file_is_rebuilt_with_a_note(build, monkeypatch, capsys, garble):
    plan, session = cells()[CELL]
    stages.from_session(plan, session)
    path = stages.path(plan)
    path.write_bytes(GARBLES[garble](path.read_bytes()))
    capsys.readouterr()

    assert stages.readable(plan, {"session": generated.digest(session), "code": stages.code_version()})[0] is None
    assembled = []
    original = results.assemble
    monkeypatch.setattr(results, "assemble", lambda *arguments: assembled.append(1) or original(*arguments))
    rebuilt = stages.from_session(plan, session)
    err = capsys.readouterr().err
    assert assembled == [1]
    assert err.count("\n") == 1 and err.startswith(f"opal-ring: {path} ")
    arc = plan.arcs[0]
    assert np.array_equal(rebuilt.tables[arc]["cell_rise"].values,
                          results.assemble(plan, session).tables[arc]["cell_rise"].values)
    assert stages.readable(plan, {"session": generated.digest(session), "code": stages.code_version()})[0] is not None


def test_well_formed_file_of_another_cell_is_refused(build, capsys):
    sessions = cells()
    plan, session = sessions[CELL]
    gate_plan, gate_session = sessions[GATE]
    stages.from_session(gate_plan, gate_session)
    stages.path(plan).write_bytes(stages.path(gate_plan).read_bytes())
    found, why, _ = stages.readable(plan, {})
    assert found is None and "garbled" in why and GATE in why


def test_stale_figures_are_never_read_by_the_ring_command(build, monkeypatch):
    sessions = cells()
    written(sessions)
    plan, session = sessions[CELL]

    # Figures of another session under this results file's key part would be read; their session part is stale
    stages.from_session(plan, entry(plan, scale=2.0))
    req = request()
    reached = refused_by_ring_command(monkeypatch, req)
    assert stages.ring_results(req) == FROM_SESSION
    assert reached == [req]


def test_unwritable_build_gets_a_note_and_the_figures_still(build, monkeypatch, capsys):
    plan, session = cells()[CELL]

    def refuse(path):
        raise PermissionError(13, "Permission denied", str(path))

    monkeypatch.setattr(generated.files, "atomic", refuse)
    kept = stages.from_session(plan, session)
    assert isinstance(kept, stages.StageCell)
    assert "cannot be written" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Generated files
# ----------------------------------------------------------------------

def test_generated_file_reads_back_and_names_changed_key_parts(tmp_path, capsys):
    path = tmp_path / "made.json"
    assert generated.read(path, "maker", {"a": "1"}, "made again") is None
    assert capsys.readouterr().err == ""

    assert generated.write(path, "maker", {"a": "1", "b": "2"}, {"value": 1.5})
    assert generated.read(path, "maker", {"a": "1", "b": "2"}, "made again") == {"value": 1.5}
    assert generated.read(path, "maker", {"a": "1"}, "made again") == {"value": 1.5}
    assert generated.read(path, "maker", {"a": "1", "b": "3"}, "made again") is None
    err = capsys.readouterr().err
    assert err == f"opal-ring: {path} is stale (its b changed since it was written); made again\n"


def test_generated_file_with_a_value_that_json_refuses_is_not_written(tmp_path):
    with pytest.raises(ValueError):
        generated.write(tmp_path / "made.json", "maker", {}, {"value": math.nan})
    assert not (tmp_path / "made.json").exists()


# ----------------------------------------------------------------------
# Kit facts
# ----------------------------------------------------------------------

def test_kept_kit_facts_equal_the_parsed_ones(tmp_path, capsys):
    kit = kits.kit(KIT)
    corner = kits.corner(kit, None)
    parsed = kits.kit_cell(kit, corner, CELL)
    facts._read_header.cache_clear()
    header = kits.read_header(corner.liberty)
    with kits.kept_facts(tmp_path / "kits"):
        assert kits.kit_cell(kit, corner, CELL) == parsed
        kept = kits.kit_cell(kit, corner, CELL)
        facts._read_header.cache_clear()
        assert kits.read_header(corner.liberty) == header
        facts._read_header.cache_clear()
        assert kits.read_header(corner.liberty) == header
    assert kept == parsed
    assert facts.FACTS is None
    assert capsys.readouterr().err == ""
    assert sorted(path.name for path in (tmp_path / "kits" / corner.liberty.name).iterdir()) == \
        sorted([f"{CELL}.json", "header.json"])


def test_garbled_kit_facts_are_read_again(tmp_path, capsys):
    kit = kits.kit(KIT)
    corner = kits.corner(kit, None)
    parsed = kits.kit_cell(kit, corner, CELL)
    with kits.kept_facts(tmp_path / "kits"):
        kits.kit_cell(kit, corner, CELL)
        path = tmp_path / "kits" / corner.liberty.name / f"{CELL}.json"
        path.write_bytes(path.read_bytes().replace(b'"area":', b'"area":1', 1))
        assert kits.kit_cell(kit, corner, CELL) == parsed
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and str(path) in err and "garbled" in err


def test_kit_facts_of_a_rewritten_file_are_read_again(tmp_path, capsys):
    liberty = tmp_path / "copy.lib"
    kit = kits.kit(KIT)
    liberty.write_bytes(kits.corner(kit, None).liberty.read_bytes()[:200_000])
    with kits.kept_facts(tmp_path / "kits"):
        facts._read_header.cache_clear()
        first = kits.read_header(liberty)
        text = liberty.read_text().replace("nom_voltage : 1.2", "nom_voltage : 1.3", 1)
        liberty.unlink()
        liberty.write_text(text)
        facts._read_header.cache_clear()
        second = kits.read_header(liberty)
    facts._read_header.cache_clear()
    assert (first.nom_voltage, second.nom_voltage) == (1.2, 1.3)
    assert "stale" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Imports of the ring command
# ----------------------------------------------------------------------

def run_python(code: str, build: Path | None = None) -> subprocess.CompletedProcess:
    environment = dict(os.environ)
    if build is not None:
        environment["OPAL_RING_BUILD"] = str(build)
    return subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=120)


def test_ring_command_line_imports_no_heavy_module():
    done = run_python("import sys\n"
                      "from opal_ring import cli\n"
                      f"cli.parser().parse_args({RING!r})\n"
                      f"print(sorted(name for name in {HEAVY!r} if name in sys.modules))\n")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "[]"


def test_ring_command_on_kept_figures_imports_no_heavy_module(build):
    sessions = cells()
    kit = kits.kit(KIT)
    corner = kits.corner(kit, None)
    with kits.kept_facts(build / "kits"):
        facts._read_header.cache_clear()
        kits.read_header(corner.liberty)
        for cell in sessions:
            kits.kit_cell(kit, corner, cell)
    written(sessions)

    done = run_python("import sys\n"
                      "from opal_ring import cli\n"
                      "from opal_ring.characterise import stages\n"
                      "stages.from_sessions = lambda *arguments, **options: sys.exit('the command opened the sessions')\n"
                      f"status = cli.main({RING!r})\n"
                      f"print(status, sorted(name for name in {HEAVY!r} if name in sys.modules))\n", build)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip().splitlines()[-1] == "0 []", done.stdout
    assert "period" in done.stdout
    assert done.stderr == ""


def test_deferred_choices_still_refuse_an_unknown_reference(capsys):
    from opal_ring import cli

    with pytest.raises(SystemExit) as stop:
        cli.main(["check", "--spice", "--reference", "noreference"])
    assert stop.value.code == 2
    assert "invalid choice: 'noreference' (choose from 'ac', 'edge'" in capsys.readouterr().err
