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
from pathlib import Path

import numpy as np

from .. import files
from ..characterise import characterise, results
from ..characterise.stages import cell_plan
from ..errors import OpalError
from ..kit import kits
from ..ring import ring, sta, studies, transient, vro
from . import references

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


class PartlyMeasured(OpalError):
    """A job that failed after some of its references gave their rows, which are still written."""

    def __init__(self, message: str, rows: list):
        super().__init__(message)
        self.rows = rows

    def __reduce__(self):
        return PartlyMeasured, (str(self), self.rows)


def ring_job(req, chosen: tuple) -> list:
    """The ring transient and the OpenSTA rows of one ring, which share its cells' results.

    Each reference runs even where the other fails, so a failed OpenSTA run leaves the transient's rows standing.
    """
    comparisons, failures = [], []
    for reference, function in (("ring", transient.ring_reference), ("sta", sta.sta_reference)):
        if reference not in chosen:
            continue
        try:
            comparisons += function(req)
        except OpalError as error:
            failures.append(str(error))
    if failures:
        raise PartlyMeasured("; ".join(failures), comparisons) if comparisons else OpalError("; ".join(failures))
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
    from ..characterise import runs
    work = [(function, arguments) for function, arguments, _, _ in jobs]
    for done, (index, outcome) in enumerate(runs.finished(work, count), 1):
        _, _, name, loop = jobs[index]
        if isinstance(outcome, OpalError):
            failures.append(f"{name}: {outcome}")
            state = "failed"
            if isinstance(outcome, PartlyMeasured):
                comparisons += outcome.rows
        else:
            state = "done"
            if loop is None:
                comparisons += outcome
            else:
                loops[loop[0]][loop[1]] = outcome
        print(f"[{done}/{len(jobs)}] check {name}: {state}, {time.monotonic() - started:.0f} s elapsed", file=stream,
              flush=True)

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


def frame(comparisons: list):
    """The comparisons as the columns of comparisons.csv, figures in their own units."""
    import pandas as pd

    return pd.DataFrame([{"kit": item.kit, "reference": item.reference, "cell": item.cell, "pin": item.pin, "position": item.position,
             "state": item.state, "edge": item.edge, "role": item.role, "unit": item.unit,
             "project": item.project * item.scale, "reference_value": item.value * item.scale,
             "error_pct": item.error_pct, "allowed": item.allowed * item.scale, "gated": item.gated,
             "passed": item.passed, "note": " ".join(item.note.splitlines()), "seconds": item.seconds}
                         for item in comparisons], columns=COLUMNS)


# ----------------------------------------------------------------------
# Row files
# ----------------------------------------------------------------------

# Each (kit, reference) has its own file under check/rows. A run replaces the rows of the items that it ran (a cell,
# a ring, a family, a study's ring) and keeps every other row as it stood, under the run that wrote it. The file
# opens with one line for each run whose rows it holds, the newest first, each followed by the items that the run
# chose and wrote no row for, and the rows follow in the same order of runs. comparisons.csv is their union.
COLUMNS     = ["kit", "reference", "cell", "pin", "position", "state", "edge", "role", "unit", "project",
               "reference_value", "error_pct", "allowed", "gated", "passed", "note", "seconds"]
FIGURES     = ("project", "reference_value", "error_pct", "allowed", "seconds")
FLAGS       = ("gated", "passed")
RUN_LINE    = re.compile(r"# check run of commit (?P<commit>\S+) at (?P<time>\d{4}-\d\d-\d\d \d\d:\d\d UTC), "
                         r"row count (?P<rows>\d+): (?P<command>.+)")
MISSED_LINE = re.compile(r"# no row for (?P<item>.+)")
ROOT        = Path(__file__).resolve().parents[2]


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


@dataclasses.dataclass(frozen=True)
class Part:
    """The rows of one run that a row file still holds, and the items that the run chose and wrote no row for."""
    run: Run
    lines: tuple              # the rows as written, one a line
    missed: tuple = ()
    table: object = dataclasses.field(default=None, compare=False, repr=False)   # the rows read back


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


def row_item(reference: str, cell: str) -> str:
    """What a row measures, and what a run replaces: its cell, ring or family, and for the share study its ring at
    every length that the study ran."""
    if reference == "share":
        return " ".join(part for part in cell.split() if not part.startswith("stages="))
    return cell


def row_path(folder: Path, kit: str, reference: str) -> Path:
    return folder / "rows" / f"{kit}_{reference}.csv"


def row_pair(path: Path) -> tuple[str, str]:
    kit, _, reference = path.stem.partition("_")
    if path.suffix != ".csv" or kit not in kits.KITS or reference not in ROW_REFERENCES:
        raise OpalError(f"{path} is not the row file of a kit ({', '.join(kits.KITS)}) and a reference "
                        f"({', '.join(ROW_REFERENCES)})")
    return kit, reference


def row_lines(comparisons: list) -> list[str]:
    """The comparisons as rows of a row file, one a line."""
    return frame(comparisons).to_csv(index=False, header=False, float_format="%.6g", lineterminator="\n").splitlines()


def read_rows(path: Path) -> list:
    """Every Part of a row file, the newest run first; a missing, garbled or cut file fails."""
    import pandas as pd

    kit, reference = row_pair(path)
    if not path.is_file():
        raise OpalError(f"{path} is missing; rerun opal-ring check on {kit} {reference}")
    lines = path.read_text(errors="replace").split("\n")
    if lines[-1] == "":
        lines.pop()

    # Run lines, each with the items that it wrote no row for
    heads, position = [], 0
    while position < len(lines) and lines[position].startswith("#"):
        named, missed = RUN_LINE.fullmatch(lines[position]), MISSED_LINE.fullmatch(lines[position])
        if named:
            heads.append((Run(named["commit"], named["time"], named["command"]), int(named["rows"]), []))
        elif missed and heads:
            heads[-1][2].append(missed["item"])
        elif position:
            raise OpalError(f"{path}: line {position + 1} names neither a check run nor an item that a run wrote "
                            "no row for")
        else:
            break
        position += 1
    if not heads:
        raise OpalError(f"{path}: the first line must name the check run that wrote the file")
    if position == len(lines) or lines[position] != ",".join(COLUMNS):
        raise OpalError(f"{path}: the line after the run lines must hold the columns {', '.join(COLUMNS)}")
    rows = lines[position + 1:]
    total = sum(count for _, count, _ in heads)
    if len(rows) != total:
        raise OpalError(f"{path} holds {len(rows)} rows where its run lines give a row count of {total}")

    # Every field but the note is due, and each row belongs to the file's own pair
    records = []
    for number, line in enumerate(rows, 1):
        try:
            fields = next(iter(csv.reader([line], strict=True)), [])
        except csv.Error as error:
            raise OpalError(f"{path}: row {number} does not parse: {error}") from None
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
        records.append(fields)

    # A run replaces an item whole, so its rows stand under one run, and a miss is newer than the item's rows
    owner, start = {}, 0
    for index, (_, count, _) in enumerate(heads):
        for fields in records[start:start + count]:
            name = row_item(reference, fields[COLUMNS.index("cell")])
            if owner.setdefault(name, index) != index:
                raise OpalError(f"{path}: the rows of {name} stand under two runs")
        start += count
    noted = set()
    for index, (_, count, missed) in enumerate(heads):
        if index and not count and not missed:
            raise OpalError(f"{path}: run line {index + 1} has no row and names no item")
        for name in missed:
            if name in noted:
                raise OpalError(f"{path}: {name} is named twice as an item without rows")
            noted.add(name)
            if owner.get(name, len(heads)) <= index:
                raise OpalError(f"{path}: {name} has rows of the run that names it as written without rows, "
                                "or of a later run")

    parts, start = [], 0
    for run, count, missed in heads:
        table = pd.DataFrame(records[start:start + count], columns=COLUMNS)
        for column in FIGURES:
            try:
                table[column] = pd.to_numeric(table[column])
            except ValueError as error:
                raise OpalError(f"{path}: {column}: {error}") from None
        for column in FLAGS:
            table[column] = table[column] == "True"
        parts.append(Part(run, tuple(rows[start:start + count]), tuple(missed), table))
        start += count
    return parts


def read_row_files(folder: Path) -> dict:
    """{(kit, reference): [Part]} of every row file, in the order of the kits and the references."""
    rows = folder / "rows"
    if not rows.is_dir():
        raise OpalError(f"{rows} is missing; opal-ring check writes it, so rerun it")
    pairs = sorted((row_pair(path) for path in rows.iterdir() if not path.name.startswith(".")), key=pair_order)
    return {pair: read_rows(row_path(folder, *pair)) for pair in pairs}


def pair_order(pair: tuple) -> tuple:
    return kits.KITS.index(pair[0]), ROW_REFERENCES.index(pair[1])


def write_rows(comparisons: list, pairs: set, folder: Path, run: Run, chosen=()) -> dict:
    """Write the row file of every pair that this run chose; {(kit, reference, item): (older run, rows)} of each
    chosen item that gave no row and keeps older rows.

    CHOSEN holds the (kit, reference, cell) that the run chose, beside those that gave rows. This run's rows
    replace every older row of their items. A chosen item that gave no row keeps its older rows under their own
    run, and the file names it under this run. A file that cannot be read is left as it stands, and the write
    fails once the other files are written.
    """
    kept, errors = {}, []
    for kit, reference in sorted(pairs, key=pair_order):
        path = row_path(folder, kit, reference)
        group = [entry for entry in comparisons if (entry.kit, entry.reference) == (kit, reference)]
        written = set(row_item(reference, entry.cell) for entry in group)
        asked = dict.fromkeys(row_item(reference, cell) for name, chosen_reference, cell in chosen
                              if (name, chosen_reference) == (kit, reference))
        missed = tuple(name for name in asked if name not in written)
        try:
            older = read_rows(path) if path.exists() else []
        except OpalError as error:
            errors.append(f"{error}; the file is left as it stands, without this run's {kit} {reference} rows")
            continue

        parts = [Part(run, tuple(row_lines(group)), missed)]
        for part in older:
            cells = [row_item(reference, cell) for cell in part.table["cell"]]
            lines = tuple(line for line, name in zip(part.lines, cells) if name not in written)
            for name in set(cells) & set(missed):
                kept[(kit, reference, name)] = (part.run, cells.count(name))
            names = tuple(name for name in part.missed if name not in written and name not in missed)
            if lines or names:
                parts.append(Part(part.run, lines, names))
        heads = [line for part in parts for line in (part.run.line(len(part.lines)),
                                                     *(f"# no row for {name}" for name in part.missed))]
        with files.atomic(path) as temporary:
            temporary.write_text("\n".join([*heads, ",".join(COLUMNS), *(line for part in parts for line in part.lines)])
                                 + "\n")
    if errors:
        raise OpalError("\n".join(errors))
    return kept


def write_union(folder: Path) -> Path:
    """comparisons.csv, every row of every row file with the run that wrote it."""
    import pandas as pd

    tables = [part.table.assign(run=part.run.text()) for parts in read_row_files(folder).values() for part in parts
              if part.lines]
    union = pd.concat(tables, ignore_index=True) if tables else pd.DataFrame(columns=COLUMNS + ["run"])
    with files.atomic(folder / "comparisons.csv") as temporary:
        union.to_csv(temporary, index=False, float_format="%.6g")
    return folder / "comparisons.csv"


def file_histogram(folder: Path, kit: str, reference: str, stream) -> None:
    """KIT_REFERENCE.png of every row of the pair's file, this run's and the older ones that it kept."""
    import pandas as pd

    path = folder / f"{kit}_{reference}.png"
    try:
        tables = [part.table for part in read_rows(row_path(folder, kit, reference)) if part.lines]
    except OpalError:
        return
    if not tables:
        path.unlink(missing_ok=True)
        return
    rows = pd.concat(tables, ignore_index=True)
    rows = rows[~rows["role"].isin(studies.MARKER_ROLES)]
    spread = (100 * (rows["project"] - rows["reference_value"]) / rows["allowed"]).to_numpy()
    print(f"wrote {png(spread, f'{kit} {reference} reference', path)}", file=stream)


def summary(comparisons: list, failures: list, wanted: dict, folder: Path, stream=None, run: Run | None = None) -> int:
    """Print every table and histogram; the status is 1 when a bound is missed or a comparison is absent."""
    stream = stream or sys.stdout
    status = 1 if failures else 0

    # The run chose every pair that has a due count or a row
    pairs = {(kit, reference) for kit, reference, _ in wanted} | {(item.kit, item.reference) for item in comparisons}
    kept = {}
    if pairs:
        try:
            kept = write_rows(comparisons, pairs, folder, run or this_run(), wanted)
        except OpalError as error:
            print(f"check: error: {error}", file=sys.stderr)
            status = 1
    for failure in failures:
        print(f"check: error: {failure}", file=sys.stderr)
    for (kit, reference, cell), least in wanted.items():
        # A share study row names its ring with the length it ran at
        have = [entry for entry in comparisons if (entry.kit, entry.reference) == (kit, reference)
                and (entry.cell == cell or (reference == "share" and studies.same_ring(entry.cell, cell)))]
        if len(have) < least:
            older = kept.get((kit, reference, row_item(reference, cell))) if not have else None
            print(f"check: error: {kit} {cell} has {len(have)} {reference} comparisons, at least {least} are due"
                  + (f"; its {older[1]} older rows stay in the row file under {older[0].text()}" if older else ""),
                  file=sys.stderr)
            status = 1
    for kit in kits.KITS:
        for reference in REFERENCES:
            group = [entry for entry in comparisons if (entry.kit, entry.reference) == (kit, reference)]
            if not group:
                continue
            gated = [entry for entry in group if entry.gated]
            missed = [entry for entry in gated if not entry.passed]
            listed = [entry for entry in group if not entry.gated and not entry.passed]
            status = max(status, 1 if missed else 0)
            top = worst(gated) if gated else worst(measured(group))
            print(f"\n{kit} {reference} reference: {len(gated) - len(missed)} of {len(gated)} gated comparisons within "
                  f"bound, worst {top.cell} {top.pin} {top.edge} {top.role} at {top.error_pct:+.2f} %; "
                  f"{len(group) - len(gated)} not gated; {len(listed)} listed misses", file=stream)
            print("\n".join(table(group)), file=stream)
            print("\n".join(histogram(shares(measured(group)))), file=stream)

    # The union comes last, so a garbled row file of another run still leaves this run's tables printed
    if pairs:
        print("", file=stream)
        for kit, reference in sorted(pairs, key=pair_order):
            file_histogram(folder, kit, reference, stream)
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
        compared = studies.compared_stacks(tuple(sorted(kits_run, key=kits.KITS.index)))
        stacks = [stack for stack in compared if stack[:2] in listed]
        for kit, cell, _ in compared:
            if (kit, cell) not in listed and kit in kits_run:
                print(f"\ntop against bottom: the ring list holds no ring of {kit} {cell}, so this run does not "
                      "study its stack", file=stream)
        positions = {(kit, cell): cell_plan(kit, cell, kits.corner(kits.kit(kit), None).name).positions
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
