# ----------------------------------------------------------------------
# check.py    The references, error tables and histograms
# ----------------------------------------------------------------------

import csv
import dataclasses
import io
import os
import re
import shlex
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, wait
from pathlib import Path

import numpy as np

from . import characterise, files, kits, references, results, ring, sta, studies, transient, vro
from .errors import OpalError

REFERENCES = ("ac", "edge", "stage", "chain", "ring", "share", "vro", "sta")
ROW_REFERENCES = REFERENCES + ("mc",)   # mc rows are written by check --mc from signoff's Monte Carlo report
CELL_REFERENCES = ("ac", "edge", "stage", "chain")
SPICE_REFERENCES = ("ac", "edge", "stage", "chain", "ring", "share", "vro")
BINS       = (-100, -75, -50, -25, 0, 25, 50, 75, 100)   # error as a share of its bound, percent


# ----------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------

def cell_results(kit: str, cell: str, corner: str | None = None) -> results.CellResults:
    job = characterise.session(kit, cell, corner)
    entry, _ = characterise.run(job)
    return results.assemble(job.plan, entry)


def cell_job(kit: str, cell: str, chosen: tuple) -> list:
    found = cell_results(kit, cell)
    comparisons = []
    if "ac" in chosen:
        comparisons += references.ac_reference(found)
    if "edge" in chosen:
        library = characterise.BUILD / "lib" / kit / found.plan.corner.name / f"{cell}.lib"
        comparisons += references.edge_reference(found, library)
    if "stage" in chosen:
        comparisons += references.stage_reference(found)
    if "chain" in chosen:
        comparisons += references.chain_reference(found)
    return comparisons


def expected(cells: list[tuple], chosen: tuple, rings: list = (), families: list = (), study_rings: list = ()) -> dict:
    """{(kit, reference, cell): least count of comparisons}: two states and two edges a pin for AC, two edges a
    pin for the per-edge one and the slew benches, and five rows a ring."""
    found = {}
    for kit, cell in cells:
        known = kits.kit(kit)
        inputs = len(kits.kit_cell(known, kits.corner(known, None), cell).inputs)
        if "ac" in chosen:
            found[(kit, "ac", cell)] = 4 * inputs
        if "edge" in chosen:
            found[(kit, "edge", cell)] = 2 * inputs
        for reference in ("stage", "chain"):
            if reference in chosen:
                found[(kit, reference, cell)] = 2 * inputs
    for req in rings:
        if "ring" in chosen:
            found[(req.kit, "ring", transient.label(req))] = transient.ROWS_PER_RING
        if "sta" in chosen:
            found[(req.kit, "sta", transient.label(req))] = 4 * req.stages + 4
    for req in study_rings:
        if "share" in chosen:
            found[(req.kit, "share", transient.label(req))] = 1
    for chosen_family in families:
        found[(chosen_family.first.kit, "vro", chosen_family.label)] = 2 * len(chosen_family.loops) - 1
    return found


def ring_job(req, chosen: tuple) -> list:
    """The ring transient and the OpenSTA rows of one ring, which share its cells' results."""
    comparisons = []
    if "ring" in chosen:
        comparisons += transient.ring_reference(req)
    if "sta" in chosen:
        comparisons += sta.sta_reference(req)
    return comparisons


def run(cells: list[tuple], chosen: tuple, workers: int | None = None, stream=None, rings: list = (),
        families: list = (), study_rings: list = ()) -> list:
    """Every cell's references, every family's loops and every ring's transient in one pool, the longest first.

    Each loop of a family is a job of its own, and the family's rows are compared once all its loops are in.
    """
    stream = stream or sys.stderr
    comparisons, failures = [], []
    started = time.monotonic()
    jobs, loops = [], {}
    if "vro" in chosen:
        for number, chosen_family in enumerate(families):
            loops[number] = [None] * len(chosen_family.loops)
            jobs += [(vro.loop_job, (chosen_family, index),
                      f"{chosen_family.first.kit} family {chosen_family.label} loop {req.stages}", (number, index))
                     for index, req in enumerate(chosen_family.loops)]
    jobs += [(studies.share_job, (req,), f"{req.kit} share {transient.label(req)}", None) for req in study_rings
             if "share" in chosen]
    jobs += [(ring_job, (req, chosen), f"{req.kit} ring {transient.label(req)}", None) for req in rings
             if any(reference in chosen for reference in ("ring", "sta"))]
    if any(reference in chosen for reference in CELL_REFERENCES):
        jobs += [(cell_job, (kit, cell, chosen), f"{kit} {cell}", None) for kit, cell in cells]
    if not jobs:
        return comparisons, failures
    count = max(1, min(workers or len(os.sched_getaffinity(0)), len(jobs)))
    from . import runs
    with runs.pool(count) as pool:
        pending = {pool.submit(function, *arguments): (name, loop) for function, arguments, name, loop in jobs}
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                name, loop = pending.pop(future)
                try:
                    found = runs.result(future)
                    state = "done"
                except OpalError as error:
                    failures.append(f"{name}: {error}")
                    state = "failed"
                else:
                    if loop is None:
                        comparisons += found
                    else:
                        loops[loop[0]][loop[1]] = found
                print(f"[{len(jobs) - len(pending)}/{len(jobs)}] check {name}: {state}, "
                      f"{time.monotonic() - started:.0f} s elapsed", file=stream, flush=True)

    # A family with a failed loop gives no row, which its due count then reports
    for number, measured in loops.items():
        if all(item is not None for item in measured):
            chosen_family = families[number]
            try:
                comparisons += vro.family_rows(chosen_family, measured)
            except OpalError as error:
                failures.append(f"{chosen_family.first.kit} family {chosen_family.label}: {error}")
    return comparisons, failures


# ----------------------------------------------------------------------
# Tables and histograms
# ----------------------------------------------------------------------

def table(comparisons: list) -> list[str]:
    unit = comparisons[0].unit if comparisons else "fF"
    width = max([26, *(len(item.cell) + 2 for item in comparisons)])
    lines = [f"{'ref':<6}{'cell':<{width}}{'pin':<5}{'n/p':<5}{'state':<16}{'edge':<6}{'role':<18}"
             f"{'project ' + unit:>11}{'reference ' + unit:>13}{'error %':>9}{'bound ' + unit:>10}  result"]
    for item in comparisons:
        lines.append(f"{item.reference:<6}{item.cell:<{width}}{item.pin:<5}{item.position:<5}{item.state:<16}{item.edge:<6}"
                     f"{item.role:<18}{item.project * item.scale:>11.4f}{item.value * item.scale:>13.4f}"
                     f"{item.error_pct:>9.2f}{item.allowed * item.scale:>10.4f}  {verdict(item)}")
    return lines


def verdict(item) -> str:
    if item.gated:
        return "pass" if item.passed else "FAIL"
    return ("within" if item.passed else "listed miss") + f", not gated: {item.note}"


def shares(comparisons: list) -> np.ndarray:
    """Each error as a percentage of its own bound, signed."""
    for item in comparisons:
        if not item.allowed > 0:
            raise OpalError(f"{item.kit} {item.reference} {item.cell} {item.role} has no bound to measure its error by")
    return np.array([100 * item.error / item.allowed for item in comparisons])


def measured(comparisons: list) -> list:
    """The comparisons that hold a figure against a bound; a study's least-length row only names a length."""
    return [item for item in comparisons if item.role not in studies.MARKER_ROLES]


def histogram(values: np.ndarray, width: int = 40) -> list[str]:
    edges = np.array(BINS, float)
    clipped = np.clip(values, edges[0], edges[-1])
    counts, _ = np.histogram(clipped, bins=edges)
    outside = int(np.sum(np.abs(values) > 100))
    most = max(counts.max(initial=0), 1)
    lines = [f"{low:>5.0f} to {high:>4.0f} % of bound {'#' * round(width * count / most):<{width}} {count}"
             for low, high, count in zip(edges[:-1], edges[1:], counts)]
    lines.append(f"beyond the bound: {outside}")
    return lines


def worst(comparisons: list):
    if not comparisons:
        raise OpalError("no comparison to rank")
    shares(comparisons)
    return max(comparisons, key=lambda item: abs(item.error) / item.allowed)


def png(values: np.ndarray, title: str, path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.5))
    axes.hist(np.clip(values, -150, 150), bins=np.linspace(-150, 150, 31), color="0.3")
    for edge in (-100, 100):
        axes.axvline(edge, color="red", linewidth=1)
    axes.set_xlabel("error, % of its bound")
    axes.set_ylabel("comparisons")
    axes.set_title(title)
    figure.tight_layout()
    with files.atomic(path) as temporary:
        figure.savefig(temporary, dpi=100)
    pyplot.close(figure)
    return path


def write_csv(comparisons: list, path: Path, run: "Run | None" = None) -> Path:
    """The comparisons as CSV, under a first line that names RUN where one is given."""
    text = frame(comparisons).to_csv(index=False, float_format="%.6g", lineterminator="\n")
    with files.atomic(path) as temporary:
        temporary.write_text((run.line(len(comparisons)) + "\n" if run else "") + text)
    return path


def frame(comparisons: list):
    """The comparisons as the columns of comparisons.csv, figures in their own units."""
    import pandas as pd

    return pd.DataFrame([{"kit": item.kit, "reference": item.reference, "cell": item.cell, "pin": item.pin, "position": item.position,
             "state": item.state, "edge": item.edge, "role": item.role, "unit": item.unit,
             "project": item.project * item.scale, "reference_value": item.value * item.scale,
             "error_pct": item.error_pct, "allowed": item.allowed * item.scale, "gated": item.gated,
             "passed": item.passed, "note": item.note, "seconds": item.seconds} for item in comparisons],
                        columns=COLUMNS)


# ----------------------------------------------------------------------
# Row files
# ----------------------------------------------------------------------

# Each (kit, reference) that a run chose has its own file under check/rows, so a partial run replaces only the
# files of what it ran. comparisons.csv is their union, rewritten after every run.
COLUMNS  = ["kit", "reference", "cell", "pin", "position", "state", "edge", "role", "unit", "project",
            "reference_value", "error_pct", "allowed", "gated", "passed", "note", "seconds"]
FIGURES  = ("project", "reference_value", "error_pct", "allowed", "seconds")
FLAGS    = ("gated", "passed")
RUN_LINE = re.compile(r"# check run of commit (?P<commit>\S+) at (?P<time>\d{4}-\d\d-\d\d \d\d:\d\d UTC), "
                      r"row count (?P<rows>\d+): (?P<command>.+)")
ROOT     = Path(__file__).resolve().parent.parent


@dataclasses.dataclass(frozen=True)
class Run:
    commit: str               # short hash, or "unknown" outside a git checkout
    time: str                 # UTC, to the minute
    command: str

    def line(self, rows: int) -> str:
        return f"# check run of commit {self.commit} at {self.time}, row count {rows}: {self.command}"

    def text(self) -> str:
        commit = "an unknown commit" if self.commit == "unknown" else f"commit {self.commit}"
        return f"the check run of {commit} at {self.time} (`{self.command}`)"


def this_run(command: str | None = None) -> Run:
    from datetime import datetime, timezone

    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = ""
    command = command or shlex.join(["opal-ring", *sys.argv[1:]])
    return Run(commit or "unknown", datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
               " ".join(command.splitlines()))


def row_path(folder: Path, kit: str, reference: str) -> Path:
    return folder / "rows" / f"{kit}_{reference}.csv"


def row_pair(path: Path) -> tuple[str, str]:
    kit, _, reference = path.stem.partition("_")
    if path.suffix != ".csv" or kit not in kits.KITS or reference not in ROW_REFERENCES:
        raise OpalError(f"{path} is not the row file of a kit ({', '.join(kits.KITS)}) and a reference "
                        f"({', '.join(ROW_REFERENCES)})")
    return kit, reference


def read_rows(path: Path) -> tuple:
    """(the run named in the first line, the rows); a missing, garbled or cut file fails."""
    import pandas as pd

    kit, reference = row_pair(path)
    if not path.is_file():
        raise OpalError(f"{path} is missing; rerun opal-ring check on {kit} {reference}")
    first, _, body = path.read_text(errors="replace").partition("\n")
    named = RUN_LINE.fullmatch(first)
    if not named:
        raise OpalError(f"{path}: the first line must name the check run that wrote the file")
    records = list(csv.reader(io.StringIO(body)))
    if not records or records[0] != COLUMNS:
        raise OpalError(f"{path}: the second line must hold the columns {', '.join(COLUMNS)}")
    rows = records[1:]
    if len(rows) != int(named["rows"]):
        raise OpalError(f"{path} holds {len(rows)} rows where its first line gives a row count of {named['rows']}")

    # Every field but the note is due, and each row belongs to the file's own pair
    for number, fields in enumerate(rows, 1):
        if len(fields) != len(COLUMNS):
            raise OpalError(f"{path}: row {number} has {len(fields)} fields, {len(COLUMNS)} are due")
        empty = [column for column, value in zip(COLUMNS, fields) if not value and column != "note"]
        if empty:
            raise OpalError(f"{path}: row {number} has no {', '.join(empty)}")
        if tuple(fields[:2]) != (kit, reference):
            raise OpalError(f"{path}: row {number} is a {fields[0]} {fields[1]} row")
        flags = [fields[COLUMNS.index(column)] for column in FLAGS]
        if any(flag not in ("True", "False") for flag in flags):
            raise OpalError(f"{path}: row {number} has {', '.join(FLAGS)} of {', '.join(flags)}, not True or False")
    table = pd.DataFrame(rows, columns=COLUMNS)
    for column in FIGURES:
        try:
            table[column] = pd.to_numeric(table[column])
        except ValueError as error:
            raise OpalError(f"{path}: {column}: {error}") from None
    for column in FLAGS:
        table[column] = table[column] == "True"
    return Run(named["commit"], named["time"], named["command"]), table


def read_row_files(folder: Path) -> dict:
    """{(kit, reference): (run, rows)} of every row file, in the order of the kits and the references."""
    rows = folder / "rows"
    if not rows.is_dir():
        raise OpalError(f"{rows} is missing; opal-ring check writes it, so rerun it")
    pairs = sorted((row_pair(path) for path in rows.iterdir() if not path.name.startswith(".")),
                   key=lambda pair: (kits.KITS.index(pair[0]), ROW_REFERENCES.index(pair[1])))
    return {pair: read_rows(row_path(folder, *pair)) for pair in pairs}


def write_rows(comparisons: list, pairs: set, folder: Path, run: Run) -> None:
    """Replace the row file of every pair that this run chose; a pair that gave no row keeps an empty file naming
    the run, so no older rows stand for it."""
    for kit, reference in pairs:
        group = [item for item in comparisons if (item.kit, item.reference) == (kit, reference)]
        write_csv(group, row_path(folder, kit, reference), run)
        if not group:
            (folder / f"{kit}_{reference}.png").unlink(missing_ok=True)


def write_union(folder: Path) -> Path:
    import pandas as pd

    tables = [table for _, table in read_row_files(folder).values() if len(table)]
    union = pd.concat(tables, ignore_index=True) if tables else frame([])
    with files.atomic(folder / "comparisons.csv") as temporary:
        union.to_csv(temporary, index=False, float_format="%.6g")
    return folder / "comparisons.csv"


def summary(comparisons: list, failures: list, wanted: dict, folder: Path, stream=None, run: Run | None = None) -> int:
    """Print every table and histogram; the status is 1 when a bound is missed or a comparison is absent."""
    stream = stream or sys.stdout

    # The run chose every pair that has a due count or a row
    pairs = {(kit, reference) for kit, reference, _ in wanted} | {(item.kit, item.reference) for item in comparisons}
    if pairs:
        write_rows(comparisons, pairs, folder, run or this_run())
    status = 1 if failures else 0
    for failure in failures:
        print(f"check: error: {failure}", file=sys.stderr)
    for (kit, reference, cell), least in wanted.items():
        # A share study row names its ring with the length it ran at
        have = [item for item in comparisons if (item.kit, item.reference) == (kit, reference)
                and (item.cell == cell or (reference == "share" and studies.same_ring(item.cell, cell)))]
        if len(have) < least:
            print(f"check: error: {kit} {cell} has {len(have)} {reference} comparisons, at least {least} are due",
                  file=sys.stderr)
            status = 1
    for kit in kits.KITS:
        for reference in REFERENCES:
            group = [item for item in comparisons if (item.kit, item.reference) == (kit, reference)]
            if not group:
                continue
            gated = [item for item in group if item.gated]
            missed = [item for item in gated if not item.passed]
            listed = [item for item in group if not item.gated and not item.passed]
            status = max(status, 1 if missed else 0)
            top = worst(gated) if gated else worst(measured(group))
            print(f"\n{kit} {reference} reference: {len(gated) - len(missed)} of {len(gated)} gated comparisons within "
                  f"bound, worst {top.cell} {top.pin} {top.edge} {top.role} at {top.error_pct:+.2f} %; "
                  f"{len(group) - len(gated)} not gated; {len(listed)} listed misses", file=stream)
            print("\n".join(table(group)), file=stream)
            spread = shares(measured(group))
            print("\n".join(histogram(spread)), file=stream)
            path = png(spread, f"{kit} {reference} reference", folder / f"{kit}_{reference}.png")
            print(f"wrote {path}", file=stream)

    # The union comes last, so a garbled row file of another run still leaves this run's tables printed
    if pairs:
        try:
            print(f"wrote {write_union(folder)}", file=stream)
        except OpalError as error:
            print(f"check: error: {error}", file=sys.stderr)
            status = 1
    return status


# ----------------------------------------------------------------------
# Studies
# ----------------------------------------------------------------------

def study_tables(comparisons: list, chosen: tuple, rings: list, study_rings: list = (), stream=None) -> int:
    """Print the enable-share and top-versus-bottom studies of this run; 1 where a study lacks a row."""
    stream = stream or sys.stdout
    found, status = frame(comparisons), 0
    if "share" in chosen and study_rings:
        try:
            table = studies.share_table(found, study_rings)
            print("\nenable share of the period, the rule of thirteen stages and the least length below 10 %", file=stream)
            print(table.to_string(index=False), file=stream)
        except OpalError as error:
            print(f"check: error: {error}", file=sys.stderr)
            status = 1
    if "ring" in chosen:
        # A stack is studied where the ring list holds its cell; one end without the other is an absent row
        listed = {(req.kit, req.stage[0]) for req in rings}
        kits_run = {req.kit for req in rings}
        stacks = [stack for stack in studies.STACKS if stack[:2] in listed]
        for kit, cell, _ in studies.STACKS:
            if (kit, cell) not in listed and kit in kits_run:
                print(f"\ntop against bottom: the ring list holds no ring of {kit} {cell}, so this run does not "
                      "study its stack", file=stream)
        positions = {(kit, cell): ring.cell_plan(kit, cell, kits.corner(kits.kit(kit), None).name).positions
                     for kit, cell, _ in stacks}
        if stacks:
            try:
                table = studies.top_bottom(found, positions, stacks)
                print("\ntop against bottom switching: ring of each stack driven on its top and on its bottom input",
                      file=stream)
                print(table.to_string(index=False), file=stream)
            except OpalError as error:
                print(f"check: error: {error}", file=sys.stderr)
                status = 1
    return status
