# ----------------------------------------------------------------------
# test_check_rows.py    Row files of each kit and reference
# ----------------------------------------------------------------------

import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pandas as pd
import pytest

from conftest import passed
from opal_ring.characterise import characterise
from opal_ring.characterise.comparison import Comparison
from opal_ring.check import check, report
from opal_ring.errors import OpalError

FF = 1e-15
PS = 1e-12
FULL    = check.Run("abc1234", "2026-12-21 00:10 UTC", "opal-ring check --spice --sta")
PARTIAL = check.Run("def5678", "2026-12-22 09:30 UTC", "opal-ring check --spice --kit sky130 --reference ac")


def row(kit, reference, cell, project=2.0, pin="A"):
    return Comparison(kit, reference, cell, pin, "0/0", "B=1", "rise", "switching", project * FF, 2.0 * FF, 5.0,
                      0.1 * FF, True)


def full_rows():
    return [row("sky130", "ac", "nand", 2.01), row("sky130", "ac", "nor", 1.99), row("sky130", "edge", "nand", 2.0),
            row("sg13g2", "ac", "nand", 2.02), row("sg13g2", "edge", "nand", 1.98, pin="B")]


def due(rows):
    return {(item.kit, item.reference, item.cell): 1 for item in rows}


def full_run(build, run=FULL):
    rows = full_rows()
    assert check.summary(rows, [], due(rows), build / "check", run=run) == 0


def stored(build, run=FULL):
    """The full run's row files and union, without its tables and histograms."""
    rows = full_rows()
    check.write_rows(rows, {(item.kit, item.reference) for item in rows}, build / "check", run)
    check.write_union(build / "check")


def union(build):
    found = pd.read_csv(build / "check" / "comparisons.csv")
    return sorted(zip(found["kit"], found["reference"], found["cell"], found["project"].round(4)))


def row_file(build, name):
    return build / "check" / "rows" / f"{name}.csv"


# ----------------------------------------------------------------------
# Partial runs
# ----------------------------------------------------------------------

def test_partial_run_replaces_only_its_own_rows(tmp_path):
    rows = full_rows()
    assert check.summary(rows, [], due(rows), tmp_path / "check") == 0
    fresh = row("sky130", "ac", "nand", 2.05)
    assert check.summary([fresh], [], due([fresh]), tmp_path / "check") == 0
    assert union(tmp_path) == [("sg13g2", "ac", "nand", 2.02), ("sg13g2", "edge", "nand", 1.98),
                               ("sky130", "ac", "nand", 2.05), ("sky130", "ac", "nor", 1.99),
                               ("sky130", "edge", "nand", 2.0)]


def test_row_files_name_their_runs(tmp_path):
    full_run(tmp_path)
    fresh = row("sky130", "ac", "nand", 2.05)
    check.summary([fresh], [], due([fresh]), tmp_path / "check", run=PARTIAL)
    heads = {path.stem: path.read_text().splitlines()[0] for path in (tmp_path / "check" / "rows").glob("*.csv")}
    assert heads == {"sky130_ac": PARTIAL.line(1), "sky130_edge": FULL.line(1), "sg13g2_ac": FULL.line(1),
                     "sg13g2_edge": FULL.line(1)}
    assert heads["sky130_ac"] == ("# check run of commit def5678 at 2026-12-22 09:30 UTC, row count 1: "
                                  "opal-ring check --spice --kit sky130 --reference ac")
    found = report.comparisons(tmp_path)
    assert set(found.loc[found["reference"] == "ac", "run"]) == {PARTIAL.text(), FULL.text()}
    assert list(found.columns) == check.COLUMNS + ["run"]


def test_this_run_takes_the_commit_and_command(monkeypatch):
    run = check.this_run("opal-ring check --spice")
    assert run.command == "opal-ring check --spice"
    assert re.fullmatch(r"[0-9a-f]{4,40}|unknown", run.commit)
    assert re.fullmatch(r"\d{4}-\d\d-\d\d \d\d:\d\d UTC", run.time)
    assert check.RUN_LINE.fullmatch(run.line(0))

    # The command defaults to the one this process was started with
    monkeypatch.setattr(check.sys, "argv", ["/usr/local/bin/opal-ring", "check", "--spice", "--kit", "sky130"])
    assert check.this_run().command == "opal-ring check --spice --kit sky130"
    unknown = check.Run("unknown", run.time, "opal-ring check --sta")
    assert unknown.text().startswith("the check run of an unknown commit at ")


def test_chosen_pair_without_rows_is_marked(tmp_path, capsys):
    full_run(tmp_path)
    before = row_file(tmp_path, "sky130_ac").read_text().splitlines()
    due_rows = {("sky130", "ac", "nand"): 4, ("sky130", "ac", "nor"): 4}
    assert check.summary([], ["sky130 nand: ngspice exited with 1"], due_rows, tmp_path / "check", run=PARTIAL) == 1
    assert "has 0 ac comparisons" in capsys.readouterr().err

    # The older rows and histogram stay, and the file names the run that chose the cells and wrote no row
    assert row_file(tmp_path, "sky130_ac").read_text().splitlines() == [
        PARTIAL.line(0), "# no row for nand", "# no row for nor", *before]
    assert (tmp_path / "check" / "sky130_ac.png").is_file()
    assert [item[:2] for item in union(tmp_path)] == [("sg13g2", "ac"), ("sg13g2", "edge"), ("sky130", "ac"),
                                                      ("sky130", "ac"), ("sky130", "edge")]
    found = report.comparisons(tmp_path)
    assert set(found.loc[(found["kit"] == "sky130") & (found["reference"] == "ac"), "run"]) == {FULL.text()}
    text = report.sources(tmp_path, ("ac",))
    assert text.startswith(f"The rows below come from {FULL.text()}. ")
    assert (f"{PARTIAL.text()[0].upper()}{PARTIAL.text()[1:]} chose sky130 ac of nand and nor and wrote no row for "
            "them. The rows below of nand and nor come from an earlier run.") in text


def test_run_of_another_kit_leaves_the_marked_pair(tmp_path):
    full_run(tmp_path)
    check.summary([], ["sky130 nand: ngspice exited with 1"], {("sky130", "ac", "nand"): 4}, tmp_path / "check",
                  run=PARTIAL)
    fresh = row("sg13g2", "edge", "nand", 2.03, pin="B")
    assert check.summary([fresh], [], due([fresh]), tmp_path / "check", run=PARTIAL) == 0
    assert row_file(tmp_path, "sky130_ac").read_text().splitlines()[0] == PARTIAL.line(0)
    assert ("sg13g2", "edge", "nand", 2.03) in union(tmp_path)


def test_run_without_chosen_pairs_writes_nothing(tmp_path):
    assert check.summary([], ["sky130 nand: ngspice exited with 1"], {}, tmp_path / "check", run=FULL) == 1
    assert not (tmp_path / "check").exists()


# ----------------------------------------------------------------------
# Garbled and missing files
# ----------------------------------------------------------------------

def garble(path, case):
    lines = path.read_text().splitlines()
    if case == "zero bytes":
        path.write_text("")
        return
    if case == "no run line":
        lines = lines[1:]
    elif case == "empty file":
        lines = []
    elif case == "one row more than named":
        lines.append(lines[-1])
    elif case == "one row fewer than named":
        lines = lines[:-1]
    elif case == "cut row":
        lines[-1] = ",".join(lines[-1].split(",")[:6])
    elif case == "text in a figure":
        fields = lines[-1].split(",")
        fields[check.COLUMNS.index("project")] = "2.0x"
        lines[-1] = ",".join(fields)
    elif case == "row of another pair":
        lines[-1] = lines[-1].replace("sky130,ac,", "sky130,edge,", 1)
    elif case == "column renamed":
        lines[1] = lines[1].replace("error_pct", "error")
    elif case == "unquoted comma":
        lines[-1] = lines[-1].replace("nor", "n,or", 1)
    path.write_text("\n".join(lines) + "\n")


GARBLES = ["zero bytes", "no run line", "empty file", "one row more than named", "one row fewer than named", "cut row",
           "text in a figure", "row of another pair", "column renamed", "unquoted comma"]


@pytest.mark.parametrize("case", GARBLES)
def test_garbled_row_file_fails(tmp_path, case):
    stored(tmp_path)
    garble(row_file(tmp_path, "sky130_ac"), case)
    with pytest.raises(OpalError, match="sky130_ac.csv"):
        report.comparisons(tmp_path)


def test_garbled_row_file_fails_the_next_check(tmp_path, capsys):
    stored(tmp_path)
    garble(row_file(tmp_path, "sky130_ac"), "cut row")
    fresh = row("sg13g2", "ac", "nand", 2.0)
    assert check.summary([fresh], [], due([fresh]), tmp_path / "check", run=PARTIAL) == 1
    assert "sky130_ac.csv: row 2 has 6 fields" in capsys.readouterr().err
    with pytest.raises(OpalError):
        report.comparisons(tmp_path)


def test_row_file_of_unknown_pair_fails(tmp_path):
    stored(tmp_path)
    row_file(tmp_path, "sky130_ac").rename(row_file(tmp_path, "nokit_ac"))
    with pytest.raises(OpalError, match="nokit_ac.csv"):
        report.comparisons(tmp_path)


@pytest.mark.parametrize("case", ["row file", "rows folder", "union"])
def test_missing_file_fails(tmp_path, case):
    stored(tmp_path)
    if case == "row file":
        row_file(tmp_path, "sky130_edge").unlink()
    elif case == "rows folder":
        for path in (tmp_path / "check" / "rows").iterdir():
            path.unlink()
        (tmp_path / "check" / "rows").rmdir()
    else:
        (tmp_path / "check" / "comparisons.csv").unlink()
    with pytest.raises(OpalError, match="missing"):
        report.comparisons(tmp_path)


def test_union_that_differs_from_the_row_files_fails(tmp_path):
    stored(tmp_path)
    path = tmp_path / "check" / "comparisons.csv"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(OpalError, match="differs"):
        report.comparisons(tmp_path)


# ----------------------------------------------------------------------
# Narrowed runs
# ----------------------------------------------------------------------

PINS    = {"sg13g2_nor2_1": "AB", "sg13g2_nand3_1": "ABC", "sg13g2_inv_1": "A", "sg13g2_nand2_2": "AB",
           "sg13g2_a21oi_1": ("A1", "A2", "B1"), "sg13g2_nand2_1": "AB"}
NARROW  = check.Run("0a1b2c3", "2026-12-23 14:05 UTC",
                    "opal-ring check --spice --kit sg13g2 --reference edge --cell sg13g2_inv_1")
RINGS   = ["sg13g2_nor2_1:A", "sg13g2_nor2_1:B", "sg13g2_nand3_1:A", "sg13g2_nand3_1:B", "sg13g2_nand3_1:C",
           "sg13g2_inv_1:A", "sg13g2_nand2_2:A", "sg13g2_a21oi_1:B1 A1=0 A2=1"]
RING_ROLES = [("period", "-"), ("stage rise+fall", "-"), ("enable rise+fall", "-"), ("stage edge", "rise"),
              ("stage edge", "fall")]


def edge_rows(cells, project=2.0):
    """Two edges a pin, as the per-edge reference gives them: six cells give 26 rows."""
    return [Comparison("sg13g2", "edge", cell, pin, "0/0", "-", edge, "switching", project * FF, 2.0 * FF, 1.0,
                       0.0, True) for cell in cells for pin in PINS[cell] for edge in ("rise", "fall")]


def timed_rows(reference, name, count, project=101.0):
    return [Comparison("sg13g2", reference, name, "A", "0/0", "-", edge, role, project * PS, 100.0 * PS, 10.0, 0.0,
                       unit="ps") for role, edge in (RING_ROLES * count)[:count]]


def body(build, name):
    """The data lines of a row file, each as written."""
    lines = row_file(build, name).read_text().splitlines()
    return lines[lines.index(",".join(check.COLUMNS)) + 1:]


def cell_of(line):
    return next(csv.reader([line]))[check.COLUMNS.index("cell")]


def test_narrowed_cell_run_keeps_the_rows_of_every_other_cell(tmp_path):
    whole = edge_rows(PINS)
    assert check.summary(whole, [], due(whole), tmp_path / "check", run=FULL) == 0
    before = body(tmp_path, "sg13g2_edge")
    assert len(before) == 26

    fresh = edge_rows(["sg13g2_inv_1"], 2.01)
    assert check.summary(fresh, [], due(fresh), tmp_path / "check", run=NARROW) == 0
    after = body(tmp_path, "sg13g2_edge")
    assert len(after) == 26
    assert ([line for line in after if cell_of(line) != "sg13g2_inv_1"]
            == [line for line in before if cell_of(line) != "sg13g2_inv_1"])
    assert ([line for line in after if cell_of(line) == "sg13g2_inv_1"]
            != [line for line in before if cell_of(line) == "sg13g2_inv_1"])

    # The datasheet counts the whole file and names the run of each row
    text = "\n".join(report.references_section(tmp_path))
    assert "| 26 of 26 pass |" in text
    assert (f"those of sg13g2 edge of sg13g2_inv_1 from {NARROW.text()} and those of the rest of sg13g2 edge "
            f"from {FULL.text()}") in text
    found = report.comparisons(tmp_path)
    runs = dict(found.groupby("cell")["run"].agg(lambda names: "; ".join(sorted(set(names)))))
    assert runs.pop("sg13g2_inv_1") == NARROW.text()
    assert set(runs.values()) == {FULL.text()}
    assert sorted(found.loc[found["cell"] == "sg13g2_inv_1", "project"].round(4)) == [2.01, 2.01]


def test_narrowed_ring_list_keeps_the_rows_of_every_other_ring(tmp_path, outcomes):
    whole = [row for name in RINGS for row in timed_rows("ring", name, 5)]
    assert check.summary(whole, [], due(whole), tmp_path / "check", run=FULL) == 0
    before = body(tmp_path, "sg13g2_ring")
    assert len(before) == 40

    fresh = timed_rows("ring", "sg13g2_nand3_1:B", 5, 103.0)
    assert check.summary(fresh, [], due(fresh), tmp_path / "check", run=NARROW) == 0
    after = body(tmp_path, "sg13g2_ring")
    assert len(after) == 40
    kept = [line for line in before if cell_of(line) != "sg13g2_nand3_1:B"]
    assert [line for line in after if cell_of(line) != "sg13g2_nand3_1:B"] == kept
    assert len(kept) == 35
    text = "\n".join(report.ring_section(tmp_path))
    assert sum(line.startswith("| sg13g2 |") for line in text.splitlines()) == 8
    passed(outcomes, "one-ring check keeps the other rings' rows",
           ["check", "--spice", "--kit", "sg13g2", "--reference", "ring", "--rings", "one.txt"], 0, 0,
           "35 of 40 rows stay byte for byte; the check run stood in")


@pytest.mark.parametrize("reference, names, count, cells", [
    ("vro", ["sg13g2_nand3_1:A 13+4x2", "sg13g2_nand3_1:B 13+4x2"], 5, lambda name: [name]),
    ("sta", ["sg13g2_nand3_1:A", "sg13g2_nand3_1:B A=1"], 56, lambda name: [name]),
    ("share", ["sg13g2_nand3_1:A", "sg13g2_nand3_1:C"], 5,
     lambda name: [name, f"{name} stages=9", f"{name} stages=11"]),
])
def test_narrowed_run_of_families_opensta_and_studies(tmp_path, reference, names, count, cells):
    def rows_of(name, project):
        return [row for label in cells(name) for row in timed_rows(reference, label, count, project)]

    whole = [row for name in names for row in rows_of(name, 101.0)]
    wanted = {("sg13g2", reference, name): 1 for name in names}
    assert check.summary(whole, [], wanted, tmp_path / "check", run=FULL) == 0
    before = body(tmp_path, f"sg13g2_{reference}")

    fresh = rows_of(names[0], 102.0)
    assert check.summary(fresh, [], {("sg13g2", reference, names[0]): 1}, tmp_path / "check", run=NARROW) == 0
    after = body(tmp_path, f"sg13g2_{reference}")
    assert len(after) == len(before)
    second = set(cells(names[1]))
    assert [line for line in after if cell_of(line) in second] == [line for line in before if cell_of(line) in second]
    written = check.frame(fresh).to_csv(index=False, header=False, float_format="%.6g", lineterminator="\n")
    assert [line for line in after if cell_of(line) not in second] == written.splitlines()


# ----------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------

def test_failed_cell_keeps_its_older_rows_under_their_own_run(tmp_path, capsys):
    whole = edge_rows(PINS)
    check.summary(whole, [], due(whole), tmp_path / "check", run=FULL)
    before = body(tmp_path, "sg13g2_edge")
    fresh = edge_rows(["sg13g2_nand2_1"], 2.01)
    wanted = {("sg13g2", "edge", "sg13g2_inv_1"): 2, ("sg13g2", "edge", "sg13g2_nand2_1"): 4}
    assert check.summary(fresh, ["sg13g2 sg13g2_inv_1: ngspice exited with 1"], wanted, tmp_path / "check",
                         run=PARTIAL) == 1
    assert "sg13g2_inv_1 has 0 edge comparisons" in capsys.readouterr().err

    # The failed cell's rows stay as they stood, and the file names the miss under this run
    after = body(tmp_path, "sg13g2_edge")
    assert len(after) == 26
    assert ([line for line in after if cell_of(line) != "sg13g2_nand2_1"]
            == [line for line in before if cell_of(line) != "sg13g2_nand2_1"])
    head = row_file(tmp_path, "sg13g2_edge").read_text().splitlines()[:3]
    assert head == [PARTIAL.line(4), "# no row for sg13g2_inv_1", FULL.line(22)]

    # The datasheet gives the failed cell's rows their own run and names the miss
    found = report.comparisons(tmp_path)
    assert set(found.loc[found["cell"] == "sg13g2_inv_1", "run"]) == {FULL.text()}
    text = report.sources(tmp_path, ("edge",))
    assert (f"{PARTIAL.text()[0].upper()}{PARTIAL.text()[1:]} chose sg13g2 edge of sg13g2_inv_1 and wrote no row "
            "for it. The rows below of sg13g2_inv_1 come from an earlier run.") in text


def test_failed_opensta_run_keeps_every_ring(tmp_path, outcomes):
    whole = [row for name in RINGS for row in timed_rows("sta", name, 56)]
    wanted = {("sg13g2", "sta", name): 56 for name in RINGS}
    assert check.summary(whole, [], wanted, tmp_path / "check", run=FULL) == 0
    before = row_file(tmp_path, "sg13g2_sta").read_text().splitlines()
    assert len(before) == 450

    failures = [f"sg13g2 ring {name}: OpenSTA: the Liberty does not parse" for name in RINGS]
    assert check.summary([], failures, wanted, tmp_path / "check", run=PARTIAL) == 1
    after = row_file(tmp_path, "sg13g2_sta").read_text().splitlines()
    assert after[:9] == [PARTIAL.line(0), *(f"# no row for {name}" for name in RINGS)]
    assert after[9:] == before
    found = report.comparisons(tmp_path)
    assert len(found) == 448 and set(found["run"]) == {FULL.text()}
    passed(outcomes, "failed OpenSTA run keeps every ring's rows", ["check", "--sta", "--kit", "sg13g2"], 1, 1,
           "448 of 448 rows stay under the run that wrote them; the check run stood in")


def test_first_run_that_fails_names_its_misses(tmp_path):
    wanted = {("sky130", "ac", "nand"): 4, ("sky130", "ac", "nor"): 4}
    assert check.summary([], ["sky130 nand: ngspice exited with 1"], wanted, tmp_path / "check", run=PARTIAL) == 1
    assert row_file(tmp_path, "sky130_ac").read_text().splitlines() == [
        PARTIAL.line(0), "# no row for nand", "# no row for nor", ",".join(check.COLUMNS)]
    assert report.comparisons(tmp_path).empty
    assert report.sources(tmp_path, ("ac",)) == (f"{PARTIAL.text()[0].upper()}{PARTIAL.text()[1:]} chose sky130 ac "
                                                 "of nand and nor and wrote no row for them.")


def test_later_run_clears_the_miss_that_it_replaces(tmp_path):
    whole = edge_rows(PINS)
    check.summary(whole, [], due(whole), tmp_path / "check", run=FULL)
    check.summary([], ["sg13g2 sg13g2_inv_1: ngspice exited with 1"], {("sg13g2", "edge", "sg13g2_inv_1"): 2},
                  tmp_path / "check", run=PARTIAL)
    fresh = edge_rows(["sg13g2_inv_1"], 2.01)
    assert check.summary(fresh, [], due(fresh), tmp_path / "check", run=NARROW) == 0
    lines = row_file(tmp_path, "sg13g2_edge").read_text().splitlines()
    assert lines[:2] == [NARROW.line(2), FULL.line(24)]
    assert not any(line.startswith("# no row") for line in lines)

    # A whole run leaves one run in the file
    check.summary(whole, [], due(whole), tmp_path / "check", run=FULL)
    assert [line for line in row_file(tmp_path, "sg13g2_edge").read_text().splitlines()
            if line.startswith("#")] == [FULL.line(26)]


def test_unreadable_row_file_is_left_as_it_stands(tmp_path, capsys):
    whole = edge_rows(PINS)
    check.summary(whole, [], due(whole), tmp_path / "check", run=FULL)
    garble(row_file(tmp_path, "sg13g2_edge"), "cut row")
    garbled = row_file(tmp_path, "sg13g2_edge").read_text()
    fresh = edge_rows(["sg13g2_inv_1"], 2.01)
    assert check.summary(fresh, [], due(fresh), tmp_path / "check", run=NARROW) == 1
    assert "sg13g2_edge.csv: row 26 has 6 fields" in capsys.readouterr().err
    assert row_file(tmp_path, "sg13g2_edge").read_text() == garbled


# ----------------------------------------------------------------------
# Files of several runs, garbled
# ----------------------------------------------------------------------

def two_runs(build):
    whole = edge_rows(PINS)
    check.write_rows(whole, {("sg13g2", "edge")}, build / "check", FULL)
    check.write_rows(edge_rows(["sg13g2_nand2_1"], 2.01), {("sg13g2", "edge")}, build / "check", PARTIAL,
                     {("sg13g2", "edge", "sg13g2_inv_1"), ("sg13g2", "edge", "sg13g2_nand2_1")})
    check.write_union(build / "check")
    return row_file(build, "sg13g2_edge")


def mangle(path, case):
    lines = path.read_text().splitlines()
    start = lines.index(",".join(check.COLUMNS))
    if case == "older run line lost":
        del lines[2]
    elif case == "newer run line lost":
        del lines[0]
    elif case == "miss before any run":
        lines.insert(0, "# no row for sg13g2_inv_1")
    elif case == "miss named twice":
        lines.insert(2, "# no row for sg13g2_inv_1")
    elif case == "miss of an older run than its rows":
        lines[1:3] = [lines[2], lines[1]]
    elif case == "older run without rows":
        lines.insert(3, FULL.line(0))
    elif case == "one item in two runs":
        lines[start + 1], lines[start + 6] = lines[start + 6], lines[start + 1]
    elif case == "comment among the runs":
        lines.insert(1, "# checked by hand")
    elif case == "blank row":
        lines.insert(start + 3, "")
    elif case == "row of the older run cut":
        lines = lines[:-1]
    elif case == "open quote":
        lines[-1] = lines[-1].replace(",switching,", ',"switching,', 1)
    path.write_text("\n".join(lines) + "\n")


MANGLES = ["older run line lost", "newer run line lost", "miss before any run", "miss named twice",
           "miss of an older run than its rows", "older run without rows", "one item in two runs",
           "comment among the runs", "blank row", "row of the older run cut", "open quote"]


def test_file_of_two_runs_reads_back(tmp_path):
    two_runs(tmp_path)
    parts = check.read_rows(row_file(tmp_path, "sg13g2_edge"))
    assert [(part.run, len(part.lines), part.missed) for part in parts] == [
        (PARTIAL, 4, ("sg13g2_inv_1",)), (FULL, 22, ())]
    assert len(report.comparisons(tmp_path)) == 26


@pytest.mark.parametrize("case", MANGLES)
def test_garbled_file_of_two_runs_fails(tmp_path, case):
    path = two_runs(tmp_path)
    mangle(path, case)
    with pytest.raises(OpalError, match="sg13g2_edge.csv"):
        report.comparisons(tmp_path)


# ----------------------------------------------------------------------
# Command line, on a real build
# ----------------------------------------------------------------------

ROOT = Path(__file__).parents[1]
INV  = "sg13g2_inv_1"


def opal(build, *arguments, path=None):
    environment = os.environ | {"OPAL_RING_BUILD": str(build), "PYTHONPATH": str(ROOT)}
    if path is not None:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    return subprocess.run([sys.executable, "-m", "opal_ring", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


@pytest.mark.spice
def test_command_line_runs_keep_the_rows_they_did_not_replace(tmp_path, outcomes):
    # The session cache of the project's own build is taken where there is one, because its keys are relative
    build = tmp_path / "build"
    cache = characterise.BUILD.resolve() / "cache"
    if cache.is_dir():
        shutil.copytree(cache, build / "cache")
    done = opal(build, "caps", "--kit", "sg13g2", "--cell", INV, "--jobs", "1")
    assert done.returncode == 0, done.stderr

    # The rows of two cells as a whole run writes them, one of them not run again below
    whole = edge_rows([INV, "sg13g2_nand2_1"], 2.5)
    check.write_rows(whole, {("sg13g2", "edge")}, build / "check", FULL)
    check.write_union(build / "check")
    other = [line for line in body(build, "sg13g2_edge") if cell_of(line) == "sg13g2_nand2_1"]
    assert len(other) == 4

    narrowed = ["check", "--spice", "--kit", "sg13g2", "--reference", "edge", "--cell", INV, "--jobs", "1"]
    done = opal(build, *narrowed)
    assert done.returncode == 0, done.stderr
    lines = row_file(build, "sg13g2_edge").read_text().splitlines()
    assert check.RUN_LINE.fullmatch(lines[0])["command"] == "opal-ring " + " ".join(narrowed)
    assert check.RUN_LINE.fullmatch(lines[0])["rows"] == "2" and lines[1] == FULL.line(4)
    measured = [line for line in body(build, "sg13g2_edge") if cell_of(line) == INV]
    made_up = check.frame(whole).to_csv(index=False, header=False, float_format="%.6g", lineterminator="\n")
    assert len(measured) == 2 and not set(measured) & set(made_up.splitlines())
    assert [line for line in body(build, "sg13g2_edge") if cell_of(line) != INV] == other
    assert len(report.comparisons(build)) == 6
    narrowed_done = done

    # A Liberty cut in half is refused before any run, and the file stays as it stood
    library = build / "lib" / "sg13g2" / "typ" / f"{INV}.lib"
    text = library.read_text()
    library.write_text(text[:len(text) // 2])
    refused = opal(build, *narrowed)
    assert refused.returncode == 2 and "Traceback" not in refused.stderr
    assert row_file(build, "sg13g2_edge").read_text().splitlines() == lines
    library.write_text(text)

    # An ngspice that runs nothing fails the run itself, and every row stays under its own run
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text('#!/bin/sh\n[ "$1" = "-v" ] && { echo "** ngspice-0 : stand-in"; exit 0; }\nexit 1\n')
    (tools / "ngspice").chmod(0o755)
    done = opal(build, *narrowed, path=tools)
    assert done.returncode == 1
    assert f"{INV} has 0 edge comparisons" in done.stderr and "Traceback" not in done.stderr
    after = row_file(build, "sg13g2_edge").read_text().splitlines()
    assert check.RUN_LINE.fullmatch(after[0])["rows"] == "0" and after[1] == f"# no row for {INV}"
    assert after[2:] == lines
    named = check.RUN_LINE.fullmatch(lines[0])
    found = report.comparisons(build)
    assert set(found.loc[found["cell"] == INV, "run"]) == {check.Run(named["commit"], named["time"],
                                                                     named["command"]).text()}
    assert set(found.loc[found["cell"] != INV, "run"]) == {FULL.text()}
    passed(outcomes, "narrowed check keeps the other cells' rows", narrowed[:-2], 0, narrowed_done.returncode,
           "the rows of sg13g2_nand2_1 stay byte for byte")
    passed(outcomes, "check with a cut Liberty leaves its rows", narrowed[:-2], 2, refused.returncode,
           refused.stderr)
    passed(outcomes, "failed check keeps its rows", narrowed[:-2], 1, done.returncode,
           [line for line in done.stderr.splitlines() if "edge comparisons" in line][0])
