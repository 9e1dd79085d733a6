# ----------------------------------------------------------------------
# test_check_rows.py    Row files of each kit and reference
# ----------------------------------------------------------------------

import re

import pandas as pd
import pytest

from opal_ring import check, report
from opal_ring.errors import OpalError
from opal_ring.references import Comparison

FF = 1e-15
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
                               ("sky130", "ac", "nand", 2.05), ("sky130", "edge", "nand", 2.0)]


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
    assert (tmp_path / "check" / "sky130_ac.png").is_file()
    due_rows = {("sky130", "ac", "nand"): 4, ("sky130", "ac", "nor"): 4}
    assert check.summary([], ["sky130 nand: ngspice exited with 1"], due_rows, tmp_path / "check", run=PARTIAL) == 1
    assert "has 0 ac comparisons" in capsys.readouterr().err

    # The old rows and histogram go, and an empty file names the run that chose the pair
    assert row_file(tmp_path, "sky130_ac").read_text().splitlines() == [PARTIAL.line(0), ",".join(check.COLUMNS)]
    assert not (tmp_path / "check" / "sky130_ac.png").exists()
    assert [item[:2] for item in union(tmp_path)] == [("sg13g2", "ac"), ("sg13g2", "edge"), ("sky130", "edge")]
    found = report.comparisons(tmp_path)
    assert not ((found["kit"] == "sky130") & (found["reference"] == "ac")).any()
    text = report.sources(tmp_path, ("ac",))
    assert text.startswith(f"The rows below come from {FULL.text()}. ")
    assert f"{PARTIAL.text()[0].upper()}{PARTIAL.text()[1:]} chose sky130 ac and wrote no row for it." in text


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
