# ----------------------------------------------------------------------
# report.py    Characterisation datasheet from a finished run
# ----------------------------------------------------------------------

import json
import subprocess
from pathlib import Path

import pandas as pd

from .. import files
from ..characterise import characterise, driver
from ..errors import OpalError
from ..kit import kits
from . import check

CI_MINUTES      = 60
MEDIAN_AIM_PCT  = 10.0       # the project's aim for the kit median on every library
BASELINE        = Path("doc") / "ramp_figures.csv"
RELIABILITY     = Path("doc") / "reliability.csv"
CALCULATOR      = Path("doc") / "calculator_times.csv"
LOADER          = Path("doc") / "loader_times.csv"


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------

def sessions(build: Path) -> pd.DataFrame:
    """The session figures of every cell that the build characterised: the CI sample in a CI run."""
    found = []
    for name in kits.built():
        kit = kits.kit(name)
        corner = kits.corner(kit, None)
        folder = build / "results" / name / corner.name
        cells = [cell for cell in kit.built if (folder / f"{cell}.csv").is_file()]
        if not cells:
            raise OpalError(f"{folder} holds no results file; run opal-ring caps --kit {name} first")
        for cell in cells:
            path = folder / f"{cell}.csv"
            table = pd.read_csv(path)
            figure = dict(zip(table["kind"], table["value"]))
            if any(kind not in figure for kind in ("session_seconds", "transients", "points")):
                raise OpalError(f"{path} has no session_seconds, transients or points row")
            rise = table[table["kind"] == "cell_rise"]
            arcs = rise.groupby(["pin", "state"]).ngroups
            found.append({"kit": name, "cell": cell, "corner": corner.name, "arcs": arcs,
                          "grid": f"{rise['slew_ps'].nunique()} x {rise['load_ff'].nunique()}",
                          "points": int(figure["points"]), "transients": int(figure["transients"]),
                          "seconds": float(figure["session_seconds"])})
    return pd.DataFrame(found)


def arc_error(item: dict) -> tuple[float, float]:
    """(percent, ps) by which the table lies outside ngspice's values; zero inside them."""
    table = float(item["table_ps"])
    values = [float(value) for value in item["ngspice_ps"]]
    if not values:
        raise OpalError(f"signoff item {item['name']} has no ngspice value")
    low, high = min(values), max(values)
    nearest = low if table < low else high if table > high else table
    return 100 * abs(table / nearest - 1), abs(table - nearest)


def signoff_figures(build: Path, name: str) -> dict:
    path = build / "signoff" / name / "report.json"
    if not path.is_file():
        raise OpalError(f"{path} is missing; run signoff run signoff/{name}.toml first")
    report = json.loads(path.read_text())
    checks = report.get("checks", {})
    for check in ("arcs", "reference"):
        if check not in checks:
            raise OpalError(f"{path} has no {check} check")
    medians = {key: value for key, value in report.get("figures", {}).items() if key.startswith("kit_median_error")}
    if not medians:
        raise OpalError(f"{path} gives no kit median error")
    gated = [item for item in checks["arcs"].get("items", []) if item.get("gate")]
    if not gated:
        raise OpalError(f"{path} has no delay or slew item")
    worst = max(gated, key=lambda item: arc_error(item)[0])
    percent, picoseconds = arc_error(worst)
    return {"verdict": report.get("verdict", ""), "medians": medians, "items": len(gated),
            "passed": sum(item.get("status") == "pass" for item in gated),
            "worst": worst["name"], "worst_pct": percent, "worst_ps": picoseconds,
            "arcs": checks["arcs"].get("status"), "reference": checks["reference"].get("status")}


# ----------------------------------------------------------------------
# Run figures, for a side-by-side table of two runs
# ----------------------------------------------------------------------

# The single-stage bench was driven by an ideal ramp before the driver waveform came, under the name ramp
BENCH_NAMES     = {"ramp": "stage", "stage": "stage", "chain": "chain"}
FIGURE_COLUMNS  = ["kit", "figure", "value"]
FIGURE_TEXT = {
    "kit_median_pct":    "kit median error, %",
    "worst_arc_pct":     "worst arc error, %",
    "worst_arc_ps":      "worst arc error, ps",
    "worst_arc_item":    "worst arc item",
    "arcs_passed":       "delay and slew items passed",
    "stage_worst_pct":   "single stage bench, worst self-loaded slew error %",
    "stage_median_pct":  "single stage bench, median self-loaded slew error %",
    "chain_worst_pct":   "chain bench, worst self-loaded slew error %",
    "chain_median_pct":  "chain bench, median self-loaded slew error %",
    "ci_seconds":        "whole .ci/run, s",
}


def comparisons_path(build: Path) -> Path:
    return build / "check" / "comparisons.csv"


def row_files(build: Path) -> dict:
    """{(kit, reference): [check.Part]} of the row files that comparisons.csv is the union of."""
    path = comparisons_path(build)
    if not path.is_file():
        raise OpalError(f"{path} is missing; run opal-ring check --spice first")
    found = check.read_row_files(path.parent)

    # The union names every pair with rows, so a row file that went missing cannot pass for an empty one
    try:
        union = pd.read_csv(path, usecols=["kit", "reference"], dtype=str, keep_default_na=False)
    except (ValueError, pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise OpalError(f"{path} does not parse: {error}") from None
    counts = union.groupby(["kit", "reference"], sort=False).size().to_dict()
    for (kit, reference), count in counts.items():
        if (kit, reference) not in found:
            raise OpalError(f"{check.row_path(path.parent, kit, reference)} is missing, where {path} holds "
                            f"{kit} {reference} rows; rerun opal-ring check on them")
    for pair, parts in found.items():
        rows = sum(len(part.lines) for part in parts)
        if counts.get(pair, 0) != rows:
            raise OpalError(f"{path} differs from {check.row_path(path.parent, *pair)} in its count of rows "
                            f"({counts.get(pair, 0)} against {rows}); rerun opal-ring check")
    return found


def comparisons(build: Path) -> pd.DataFrame:
    """The comparison rows that the row files hold, each with the check run that wrote it."""
    tables = [part.table.assign(run=part.run.text()) for parts in row_files(build).values() for part in parts
              if part.lines]
    return pd.concat(tables, ignore_index=True) if tables else pd.DataFrame(columns=check.COLUMNS + ["run"])


def sources(build: Path, references: tuple, subject: str = "The rows below") -> str:
    """Sentences naming the check run behind the rows of REFERENCES, and each run that chose an item and wrote no
    row for it."""
    filled, missed, empty = {}, {}, {}
    for (kit, reference), parts in row_files(build).items():
        if reference not in references:
            continue
        holding = [part for part in parts if part.lines]
        older = {check.row_item(reference, cell) for part in holding for cell in part.table["cell"]}
        for part in parts:
            if part.lines:
                # A newer run that replaced some items is named by them, and the oldest holds the rest
                if len(holding) == 1:
                    text = f"{kit} {reference}"
                elif part is holding[-1]:
                    text = f"the rest of {kit} {reference}"
                else:
                    names = dict.fromkeys(check.row_item(reference, cell) for cell in part.table["cell"])
                    text = f"{kit} {reference} of {joined(list(names))}"
                filled.setdefault(part.run, []).append(text)
            if part.missed:
                missed.setdefault(part.run, []).append((f"{kit} {reference} of {joined(list(part.missed))}",
                                                        part.missed, [name for name in part.missed if name in older]))
            elif not part.lines:
                empty.setdefault(part.run, []).append(f"{kit} {reference}")
    sentences = []
    if len(filled) == 1:
        sentences.append(f"{subject} come from {next(iter(filled)).text()}.")
    elif filled:
        sentences.append(f"{subject} come from several check runs: " + joined(
            [f"those of {joined(pairs)} from {run.text()}" for run, pairs in filled.items()]) + ".")
    for run, chosen in missed.items():
        text = run.text()
        count = sum(len(names) for _, names, _ in chosen)
        sentences.append(f"{text[0].upper()}{text[1:]} chose {joined([pair for pair, _, _ in chosen])} and wrote no "
                         f"row for {'it' if count == 1 else 'them'}.")
        kept = [name for _, _, names in chosen for name in names]
        if kept:
            sentences.append(f"The rows below of {joined(kept)} come from an earlier run.")
    for run, pairs in empty.items():
        text = run.text()
        sentences.append(f"{text[0].upper()}{text[1:]} chose {joined(pairs)} and wrote no row for "
                         f"{'it' if len(pairs) == 1 else 'them'}.")
    return " ".join(sentences)


def joined(names: list[str]) -> str:
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def sourced(lines: list[str], build: Path, references: tuple, subject: str = "The rows below") -> None:
    """Close the last paragraph of LINES, which ends in a blank line, with the runs behind the rows of REFERENCES."""
    text = sources(build, references, subject)
    if text:
        lines[-2] += " " + text


def run_figures(build: Path, ci: float | None = None) -> pd.DataFrame:
    """The figures that two runs are compared on, one row each, kit by kit."""
    rows = []
    found = comparisons(build)
    for name in kits.built():
        figures = signoff_figures(build, name)
        rows += [(name, "kit_median_pct", f"{next(iter(figures['medians'].values())):.2f}"),
                 (name, "worst_arc_pct", f"{figures['worst_pct']:.2f}"),
                 (name, "worst_arc_ps", f"{figures['worst_ps']:.2f}"),
                 (name, "worst_arc_item", figures["worst"]),
                 (name, "arcs_passed", f"{figures['passed']} of {figures['items']}")]
        for bench in ("stage", "chain"):
            group = found[(found["kit"] == name) & (found["reference"].map(BENCH_NAMES) == bench)]
            if group.empty:
                raise OpalError(f"{comparisons_path(build)} holds no {bench} bench comparison of {name}")
            worst = group.loc[group["error_pct"].abs().idxmax(), "error_pct"]
            rows += [(name, f"{bench}_worst_pct", f"{worst:+.2f}"),
                     (name, f"{bench}_median_pct", f"{group['error_pct'].abs().median():.2f}")]
    if ci is not None:
        rows.append(("all", "ci_seconds", f"{ci:.0f}"))
    return pd.DataFrame(rows, columns=FIGURE_COLUMNS)


def write_figures(figures: pd.DataFrame, run: str, path: Path) -> Path:
    with files.atomic(path) as temporary:
        temporary.write_text(f"# generated by opal-ring report --figures-out from {run}\n"
                             + figures.to_csv(index=False))
    return path


def read_figures(path: Path) -> tuple[str, pd.DataFrame]:
    """(the run named in the first line, the figures)."""
    if path.is_dir():
        raise OpalError(f"{path} is a folder, where the figures of a run are due")
    if not path.is_file():
        raise OpalError(f"{path} is missing")
    try:
        first = path.read_text().splitlines()[:1]
    except UnicodeDecodeError:
        raise OpalError(f"{path} is not a text file, so it holds no run figures") from None
    prefix = "# generated by opal-ring report --figures-out from "
    if not first or not first[0].startswith(prefix):
        raise OpalError(f"{path}: the first line must name its generator and run")
    try:
        found = pd.read_csv(path, comment="#", dtype=str)
    except (pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise OpalError(f"{path} does not parse: {error}") from None
    if list(found.columns) != FIGURE_COLUMNS or found.isna().any().any():
        raise OpalError(f"{path} must hold the columns {', '.join(FIGURE_COLUMNS)} with no empty field")
    unknown = sorted(set(found["figure"]) - set(FIGURE_TEXT))
    if unknown:
        raise OpalError(f"{path} names unknown figures: {', '.join(unknown)}")
    return first[0][len(prefix):], found


def side_by_side(before: pd.DataFrame, after: pd.DataFrame) -> pd.DataFrame:
    """One row for every figure that either run gives; a figure that one run lacks is shown as not run."""
    keys = list(dict.fromkeys([*zip(after["kit"], after["figure"]), *zip(before["kit"], before["figure"])]))
    lookup = [dict(zip(zip(table["kit"], table["figure"]), table["value"])) for table in (before, after)]
    return pd.DataFrame([{"kit": kit, "figure": FIGURE_TEXT[figure], "ramp": lookup[0].get((kit, figure), "not run"),
                          "driver waveform": lookup[1].get((kit, figure), "not run")} for kit, figure in keys])


# ----------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------

def run_name(root: Path, cores: int | None = None) -> str:
    """The run named by its commit and by CORES, the count given with the report.

    The cores of the process that writes the report are not those of the run, so they are never taken.
    """
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise OpalError("the run is named by its commit, and git could not give one") from None
    if cores is None:
        return f"the characterisation and sign-off run of commit {commit}, whose core count was not given"
    return f"the characterisation and sign-off run of commit {commit} on {cores} cores"


def markdown(table: pd.DataFrame) -> list[str]:
    lines = ["| " + " | ".join(table.columns) + " |", "|" + "---|" * len(table.columns)]
    lines += ["| " + " | ".join(str(value) for value in row) + " |" for row in table.itertuples(index=False)]
    return lines


# Phases of .ci/run in their order, with the plan's minutes on two cores where the plan prices one
CI_PHASES = ("tests", "stale", "sample", "references", "waveform", "mapping", "signoff", "monte-carlo")
PLANNED_MINUTES = {"tests": 4, "sample": 6, "references": 12, "signoff": 10}


def ci_phases(log: Path) -> dict[str, float]:
    """{phase: seconds} of every line 'ci: phase NAME N s' of a .ci/run log; each phase must stand exactly once."""
    import re

    if not log.is_file():
        raise OpalError(f"{log} is missing")
    text = log.read_text(errors="replace")
    found = {}
    for name, seconds in re.findall(r"^ci: phase (\S+) (\d+) s$", text, re.M):
        if name not in CI_PHASES:
            raise OpalError(f"{log} names a phase {name}, which .ci/run does not have ({', '.join(CI_PHASES)})")
        if name in found:
            raise OpalError(f"{log} times the phase {name} twice")
        found[name] = float(seconds)
    missing = [name for name in CI_PHASES if name not in found]
    if missing:
        raise OpalError(f"{log} has no time for the phase{'s' if len(missing) > 1 else ''} {', '.join(missing)}")
    return {name: found[name] for name in CI_PHASES}


def phase_table(phases: dict[str, float]) -> pd.DataFrame:
    rows = []
    for name, seconds in phases.items():
        planned = PLANNED_MINUTES.get(name)
        rows.append({"phase": name, "measured s": f"{seconds:.0f}", "measured min": f"{seconds / 60:.1f}",
                     "planned min": f"{planned}" if planned is not None else "not priced"})
    return pd.DataFrame(rows)


def ci_seconds(log: Path) -> float:
    """The whole run's time from the last line 'ci: N s' of a .ci/run log."""
    import re

    if not log.is_file():
        raise OpalError(f"{log} is missing")
    found = re.findall(r"^ci: (\d+) s$", log.read_text(errors="replace"), re.M)
    if not found:
        raise OpalError(f"{log} has no line 'ci: N s', so the run did not reach its end")
    if "exit=0" not in log.read_text(errors="replace").splitlines()[-1:]:
        raise OpalError(f"{log} does not end in exit=0, so the run failed")
    return float(found[-1])


def datasheet(build: Path, root: Path, ci: tuple | None = None, run: str | None = None,
              baseline: Path = BASELINE) -> str:
    run = run or run_name(root)
    found = sessions(build)
    lines = [
        "# Characterisation",
        "",
        f"This datasheet is generated by `opal-ring report` from {run}. Rerun `.ci/run` and "
        "`opal-ring report` to renew it, and commit it with the change that moved it.",
        "",
        "## 1 Sessions",
        "",
        "Each cell runs in one ngspice session with one model load. The deck holds a copy of the arc bench for "
        "every arc and a capacitance bench, or a clamped copy, for every pin. Every device is evaluated at every "
        "time point, so one transient drives every arc's copy at one slew and load, or every capacitance bench "
        "at one slew, and a transient costs about the same whichever of them it drives. Every arc has "
        f"{characterise.SLEW_POINTS + len(characterise.SLEW_SPLIT)} input slews and the cell's own count of loads, "
        "each transient giving both edges. Switching states are measured at every slew of the index and half way "
        "between (in log slew), held states at every second one, with one slow edge each. Every input edge is the kit's driver waveform (section 3). "
        "The session times below were taken with every session of "
        "both kits sharing the machine's cores, so they are wall times of one worker, not of an idle core. "
        "The table holds the cells that the run characterised, which in a CI run are the sample of "
        "opal_ring/cells/ci.txt. Every other cell is signed off as committed under lib/ and held to its session "
        "deck by `opal-ring caps --stale`.",
        "",
    ]
    shown = found.assign(seconds=found["seconds"].map(lambda value: f"{value:.1f}"),
                         per_transient=(found["seconds"] / found["transients"]).map(lambda value: f"{value:.2f}"),
                         per_point=(found["seconds"] / found["points"]).map(lambda value: f"{value:.3f}"))
    shown = shown[["kit", "cell", "corner", "arcs", "grid", "points", "transients", "seconds", "per_transient",
                   "per_point"]]
    shown.columns = ["kit", "cell", "corner", "arcs", "slews x loads", "points", "transients", "session s",
                     "s per transient", "s per point"]
    lines += markdown(shown)

    prices = [f"{kits.kit(name).budget:g} s on {name}" for name in found["kit"].unique()]
    priced = " and ".join([", ".join(prices[:-1]), prices[-1]] if len(prices) > 1 else prices)
    lines += ["", "## 2 Budget", "",
              f"The plan priced one transient of one cell at {priced}. A transient of a "
              "session now drives one copy per arc or one bench per pin, so the price of a point is the figure to "
              "set beside the plan's. The measured figures below replace those prices. A two-core figure assumes "
              "the sessions share two cores with no idle time, and the longest session sets the floor.", ""]
    rows = []
    for name, group in found.groupby("kit", sort=False):
        rows.append({"kit": name, "cells": len(group), "points": int(group["points"].sum()),
                     "transients": int(group["transients"].sum()),
                     "core s": f"{group['seconds'].sum():.0f}",
                     "s per transient": f"{group['seconds'].sum() / group['transients'].sum():.2f}",
                     "s per point": f"{group['seconds'].sum() / group['points'].sum():.3f}",
                     "planned s per transient": f"{kits.kit(name).budget:.1f}",
                     "longest session s": f"{group['seconds'].max():.0f}"})
    lines += markdown(pd.DataFrame(rows))
    total, longest = found["seconds"].sum(), found["seconds"].max()
    lines += ["", f"The sessions take {total / 60:.1f} core-minutes in all, so they need about "
              f"{max(total / 2, longest) / 60:.1f} minutes on two cores, against {CI_MINUTES} minutes for the whole "
              "of CI."]
    if ci:
        seconds, cores, name, phases = ci
        lines[-1] += (f" The whole of `.ci/run` took {seconds / 60:.1f} minutes on {cores} cores in {name}, "
                      f"{'within' if seconds <= CI_MINUTES * 60 else 'over'} the {CI_MINUTES} minutes.")
        lines += ["", "The phases of that run are set beside the plan's two-core minutes in the table below. The "
                  "waveform check runs beside the sample's sessions and the references, so its time overlaps theirs, "
                  "and the Monte Carlo subset is priced with sign-off.", ""]
        lines += markdown(phase_table(phases))
    else:
        lines[-1] += " The whole of `.ci/run` was not timed on two cores for this datasheet."

    lines += waveform_section()
    lines += ["", "## 4 Sign-off figures", "",
              "The figures below are read from the report of `signoff run` on each kit's configuration. The kit median "
              "error is the median of the delays and slews of the written tables against the kit's own tables at the "
              "same points, and the worst arc error is the furthest that one table entry lies outside ngspice's "
              "values, on and between grid points. signoff drives every arc with the kit's driver waveform, declared "
              "in its configuration. The locked bound of the kit median is 10 % for the extracted sky130 netlists and "
              "25 % for netlists that signoff classes as plain (sg13g2 and every ASAP7 flavour). The project's own aim "
              "is 10 % on every library.", ""]
    rows = []
    for name in kits.built():
        figures = signoff_figures(build, name)
        median = next(iter(figures["medians"].values()))
        rows.append({"kit": name, "kit median error %": f"{median:.2f}", "bound %": "10" if kits.kit(name).extracted else "25",
                     "aim %": f"{MEDIAN_AIM_PCT:g}", "within aim": "yes" if median <= MEDIAN_AIM_PCT else "no",
                     "delay and slew items": f"{figures['passed']} of {figures['items']} pass",
                     "worst arc error": f"{figures['worst_pct']:.2f} % ({figures['worst_ps']:.2f} ps)",
                     "worst item": figures["worst"]})
    lines += markdown(pd.DataFrame(rows))
    lines += comparison_section(build, run, ci, baseline)
    lines += references_section(build)
    lines += settle_section(build)
    lines += ring_section(build)
    lines += sta_section(build)
    lines += vro_section(build)
    lines += reliability_section(root / RELIABILITY)
    lines += speed_section(root / CALCULATOR, root / LOADER)
    lines += miller_section(build)
    return "\n".join(lines) + "\n"


def miller_figures(build: Path) -> pd.DataFrame:
    """Ring-state switching C, nearest held C and the Miller part of every pin and edge of every cell in the build."""
    rows = []
    for name in kits.built():
        kit = kits.kit(name)
        folder = build / "results" / name / kits.corner(kit, None).name
        for cell in kit.built:
            path = folder / f"{cell}.csv"
            if not path.is_file():
                continue
            table = pd.read_csv(path, dtype={"state": str}, keep_default_na=False)
            figures = {}
            for kind in ("ring_switching", "nearest_held", "miller_part", "miller_percent"):
                for _, row in table[table["kind"] == kind].iterrows():
                    figures.setdefault((row["pin"], row["edge"]), {})[kind] = (row["state"], float(row["value"]),
                                                                              float(row["slew_ps"]))
            for (pin, edge), found in figures.items():
                missing = [kind for kind in ("ring_switching", "nearest_held", "miller_part", "miller_percent")
                           if kind not in found]
                if missing:
                    raise OpalError(f"{path} gives {pin} {edge} no {', '.join(missing)}; run opal-ring caps --kit "
                                    f"{name} --cell {cell}")
                rows.append({"kit": name, "cell": cell, "pin": pin, "edge": edge,
                             "ring state": found["ring_switching"][0], "held state": found["nearest_held"][0],
                             "slew ps": found["ring_switching"][2], "switching fF": found["ring_switching"][1],
                             "held fF": found["nearest_held"][1], "Miller fF": found["miller_part"][1],
                             "Miller %": found["miller_percent"][1]})
    return pd.DataFrame(rows)


def miller_section(build: Path) -> list[str]:
    found = miller_figures(build)
    lines = ["", "## 14 Miller parts", "",
             "The table below gives, for every pin and edge of every cell that the run characterised, the switching C "
             "in the pin's ring state, the held C in the nearest holding state and their difference, the Miller part, "
             "at the self-loaded slew, as `opal-ring caps` prints them.", ""]
    if found.empty:
        return lines[:-1] + ["No results file of a characterised cell was found in this build."]
    shown = found.copy()
    for column, digits in (("slew ps", 1), ("switching fF", 3), ("held fF", 3), ("Miller fF", 3), ("Miller %", 1)):
        shown[column] = shown[column].map(lambda value, digits=digits: f"{value:.{digits}f}")
    lines += markdown(shown)

    # The threshold flavours of one library, cell by cell
    flavours = [name for name in kits.built() if getattr(kits.kit(name), "flavour", "") and (found["kit"] == name).any()]
    found["base"] = [kits.kit(kit).base_cell(cell) for kit, cell in zip(found["kit"], found["cell"])]
    side = found[found["kit"].isin(flavours)].pivot_table(index=["base", "pin", "edge"], columns="kit",
                                                          values="Miller %", aggfunc="first")
    side = side.dropna()
    if len(flavours) > 1 and not side.empty:
        side = side[flavours].reset_index()
        for name in flavours:
            side[name] = side[name].map(lambda value: f"{value:.1f}")
        side.columns = ["cell", "pin", "edge", *(f"{name} Miller %" for name in flavours)]
        lines += ["", "The threshold flavours are set side by side below, as the Miller part's share of the switching C "
                  "of each pin and edge that every flavour's run characterised.", ""]
        lines += markdown(side)
    return lines


def generated_table(path: Path, columns: tuple) -> tuple[str, pd.DataFrame]:
    """(the generator line, the table) of a committed CSV whose first line names the run that wrote it."""
    if not path.is_file():
        raise OpalError(f"{path} is missing; its generator writes it")
    first = path.read_text().splitlines()[:1]
    if not first or not first[0].startswith("# generated by "):
        raise OpalError(f"{path} does not begin with the line that names its run")
    try:
        table = pd.read_csv(path, comment="#", dtype=str, keep_default_na=False)
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise OpalError(f"{path} does not parse: {error}") from None
    missing = [column for column in columns if column not in table.columns]
    if missing or table.empty:
        raise OpalError(f"{path} lacks {', '.join(missing) or 'rows'}")
    return first[0][2:].removeprefix("generated by "), table


def reliability_section(path: Path) -> list[str]:
    run, table = generated_table(path, ("case", "command", "expected_exit", "exit", "message", "outcome"))
    counts = table["outcome"].value_counts()
    lines = ["", "## 12 Reliability", "",
             "Every bad input of the list below is run as a subprocess with stand-ins for ngspice, Magic, OpenSTA and "
             "Yosys that record any start, and is held to its exit status and one line of message with no traceback, "
             "before any simulation. The other cases are held by tests of their own, and the message column says "
             "what each stood in: `ring` into a read-only build, which must stop before its table, `probe` far outside "
             "its table, which must exit 0 and flag the point in a column of its own, narrowed and failed `check` runs, "
             "which must keep every row that they did not replace byte for byte, a cache that turns read-only during a "
             "`caps` session, a results file unlike its session, and OpenSTA in a build whose path holds a space. "
             "Interrupts (SIGINT and SIGTERM on a running session), damaged cache entries and two runs of one cell at "
             "once are held by their own tests in the suite and are not listed here. The table is written by "
             "`OPAL_RING_OUTCOMES=doc/reliability.csv python3 -m pytest tests/test_inputs.py tests/test_check_rows.py "
             "tests/test_montecarlo.py tests/test_runs.py tests/test_kept.py tests/test_sta.py`. The "
             f"outcomes come from {run}: {counts.get('pass', 0)} of {len(table)} cases come out right, "
             f"{counts.get('listed miss', 0)} are listed misses and {counts.get('FAIL', 0)} fail.", ""]
    skipped = len(table) - sum(counts.get(outcome, 0) for outcome in ("pass", "listed miss", "FAIL"))
    if skipped:
        lines[-2] += f" {skipped} could not run on the machine of that run, for the reason given in the table."
    shown = table[["case", "command", "expected_exit", "exit", "outcome", "message"]].copy()
    shown["command"] = shown["command"].map(lambda text: f"`{text}`")
    shown.columns = ["case", "command", "exit due", "exit", "outcome", "message"]
    return lines + markdown(shown)


def speed_section(calculator: Path, loader: Path) -> list[str]:
    run, table = generated_table(calculator, ("figure", "before_s", "after_s", "aim"))
    lines = ["", "## 13 Answer time and model loading", "",
             "The ring calculator reads each cell's assembled stage figures from a file kept beside its results, and "
             "the command imports the Liberty reader, pandas and matplotlib only where they are used. The times "
             f"below come from {run}. Each is the best of its runs.", ""]
    lines += markdown(table)
    run, table = generated_table(loader, ("item", "section_s", "combined_s", "saved_s", "identical"))
    lines += ["", "Every sky130 run includes the tt section of the kit's combined model library from a file of its "
              "own under build/models, because ngspice reads every section of the whole library whichever section "
              f"a deck calls. The times below come from {run}, with the result of each pair compared bit for bit.", ""]
    table.columns = ["run", "section file s", "whole library s", "saved s", "bit-identical"]
    return lines + markdown(table)


def waveform_section() -> list[str]:
    lines = ["", "## 3 Driver waveform", "",
             "Every input edge of a session, a reference bench and a direct run is the kit's driver waveform, read "
             "from opal_ring/waveforms/KIT.csv, which `opal-ring waveform` writes. It is the mean of the rising and "
             "the falling output edge of the fifth of nine enable gates up to 0.8 of swing, each gate driven on its "
             "top input (named in the chain column) with the other input at its enabling level, and the edge is "
             "closed by a straight segment to the rail. The segment's length is fitted by bisection so that one "
             "enable gate driven by the waveform at the chain's input slews has the chain stage's mean of rise and "
             "fall delay within 0.5 %. That gate is loaded as the ring calculator loads a stage for its delay, by "
             "the charge that the chain's sixth stage takes from the rail to the delay threshold (the delay load). "
             "The window load is the same input's charge between the slew thresholds, its switching C. The "
             "figures below are those of the generated file of each kit.", ""]
    rows = []
    for name in kits.built():
        facts = driver.load(name).facts
        try:
            rows.append({"kit": name, "chain": facts["chain"],
                         "chain delay rise / fall ps": f"{float(facts['chain_delay_rise_ps']):.2f} / "
                                                       f"{float(facts['chain_delay_fall_ps']):.2f}",
                         "chain slew rise / fall ps": f"{float(facts['chain_slew_rise_ps']):.2f} / "
                                                      f"{float(facts['chain_slew_fall_ps']):.2f}",
                         "window load rise / fall fF": f"{float(facts['load_rise_ff']):.3f} / "
                                                       f"{float(facts['load_fall_ff']):.3f}",
                         "delay load rise / fall fF": f"{float(facts['delay_load_rise_ff']):.3f} / "
                                                      f"{float(facts['delay_load_fall_ff']):.3f}",
                         "segment slews": f"{float(facts['segment_slews']):.4f}",
                         "stage against chain %": f"{float(facts['stage_error_pct']):+.3f}",
                         "trial runs": facts["trials"]})
        except (KeyError, ValueError):
            raise OpalError(f"{driver.path(name)} lacks a chain figure; run opal-ring waveform --kit {name}") from None
    return lines + markdown(pd.DataFrame(rows))


def comparison_section(build: Path, run: str, ci: tuple | None, baseline: Path) -> list[str]:
    before_run, before = read_figures(baseline)
    after = run_figures(build, ci[0] if ci else None)
    lines = ["", "## 5 Ramp and driver waveform", "",
             f"The figures below set the run of this datasheet, driven by the kit's driver waveform, beside "
             f"{before_run}. Each self-loaded slew error is the written figure against the "
             "bench's slew, and the median is that of the absolute errors. The two CI times cover different work, "
             "because the ramp-driven run had no ring transient, OpenSTA run, variable-length ring or study.", ""]
    sourced(lines, build, ("stage", "chain"), "The single stage and chain bench figures below")
    return lines + markdown(side_by_side(before, after))


def ring_section(build: Path) -> list[str]:
    found = comparisons(build)
    rings = found[found["reference"] == "ring"]
    lines = ["", "## 9 Rings", "",
             "Each ring below was run by the ring transient reference of `opal-ring check --spice` and set against "
             "the ring calculator's default load model. The period is bounded at 10 %, the rise plus fall delay of "
             "the stages of the cell under test (their mean) and of the enable gate at 10 %, and the mean rise and "
             "the mean fall delay of the stages on their own at 20 %. Every stage's input and stack position was "
             "traced from the simulated deck. The seconds are those of one ngspice run on one core.", ""]
    sourced(lines, build, ("ring",))
    if rings.empty:
        return lines + ["No check run holds a ring transient."]
    rows = []
    for (kit, name), group in rings.groupby(["kit", "cell"], sort=False):
        role = {(row.role, row.edge): row for row in group.itertuples(index=False)}
        period = role[("period", "-")]
        rows.append({"kit": kit, "ring": name, "n/p": period.position, "state": period.state,
                     "calculated ps": f"{period.project:.1f}", "transient ps": f"{period.reference_value:.1f}",
                     "period error %": f"{period.error_pct:+.2f}",
                     "stage rise+fall %": f"{role[('stage rise+fall', '-')].error_pct:+.2f}",
                     "enable rise+fall %": f"{role[('enable rise+fall', '-')].error_pct:+.2f}",
                     "rise %": f"{role[('stage edge', 'rise')].error_pct:+.2f}",
                     "fall %": f"{role[('stage edge', 'fall')].error_pct:+.2f}",
                     "result": "pass" if group["passed"].all() else "FAIL", "s": f"{period.seconds:.0f}"})
    lines += markdown(pd.DataFrame(rows))
    seconds = rings[rings["role"] == "period"].groupby("kit", sort=False)["seconds"].sum()
    lines += ["", "The ring transients took " + ", ".join(f"{value / 60:.1f} core-minutes on {kit}"
                                                         for kit, value in seconds.items())
              + f", {seconds.sum() / 60:.1f} in all."]
    from ..ring import transient

    whole = transient.read_list(transient.LIST_FOLDER / "all.txt")
    missing = [f"{req.kit} {transient.label(req)}" for req in whole
               if not ((rings["kit"] == req.kit) & (rings["cell"] == transient.label(req))).any()]
    if missing:
        lines[-1] += (f" This run left out {len(missing)} of the {len(whole)} rings of the ring list: "
                      + ", ".join(missing) + ".")
    else:
        lines[-1] += f" This run holds every one of the {len(whole)} rings of the ring list."
    return lines


def vro_section(build: Path) -> list[str]:
    found = comparisons(build)
    rows_vro = found[found["reference"] == "vro"]
    lines = ["", "## 11 Variable-length rings", "",
             "Each family below is a set of loops that differ by a fixed count of stages, as in \"Fixed- and "
             "Variable-Length Ring Oscillators for Variability Characterization in 45nm CMOS\" (Section II.B). The "
             "unit delay t = 1/f(i+1) - 1/f(i) is the period that one step adds (Section III.D). The calculator's "
             "unit delay is 2 x step x its stage delay of the shorter loop, set against the difference of the two transient periods, within 10 %. Each loop's period is "
             "held to its transient within 10 % as well.", ""]
    sourced(lines, build, ("vro",))
    if rows_vro.empty:
        return lines + ["No check run holds a variable-length ring."]
    rows = []
    for item in rows_vro.itertuples(index=False):
        rows.append({"kit": item.kit, "family": item.cell, "figure": item.role, "loops": item.edge,
                     "calculated ps": f"{item.project:.1f}", "transient ps": f"{item.reference_value:.1f}",
                     "error %": f"{item.error_pct:+.2f}", "result": "pass" if item.passed else "FAIL",
                     "s": f"{item.seconds:.0f}" if item.role == "loop period" else ""})
    return lines + markdown(pd.DataFrame(rows))


def sta_section(build: Path) -> list[str]:
    found = comparisons(build)
    rows_sta = found[found["reference"] == "sta"]
    lines = ["", "## 10 OpenSTA", "",
             "Each ring of the run was opened at its enable gate into a path from an input port to a second enable "
             "gate and timed by OpenSTA with the written Liberty. Every arc's report_dcalc delay and slew is set "
             "against the ring calculator in its Liberty mode at the same slews (1 % or 0.5 ps), the path's arrival "
             "against an ngspice transient of the same path driven at the same slew (10 %), and the arrival read "
             "back from the written SDF against the first (0.5 ps). The figures below are the worst of each kind per "
             "kit.", ""]
    sourced(lines, build, ("sta",))
    if rows_sta.empty:
        return lines + ["No check run holds an OpenSTA reference."]
    rows = []
    for kit, group in rows_sta.groupby("kit", sort=False):
        for kind, chosen in (("arc delay and slew", group[group["role"].str.startswith("stage ")]),
                             ("timed path", group[group["role"] == "timed path"]),
                             ("path from SDF", group[group["role"] == "path from SDF"])):
            if chosen.empty:
                raise OpalError(f"the run has no {kind} row of {kit}")
            share = (chosen["project"] - chosen["reference_value"]).abs() / chosen["allowed"]
            worst = chosen.loc[share.idxmax()]
            rows.append({"kit": kit, "comparison": kind, "passed": f"{int(chosen['passed'].sum())} of {len(chosen)}",
                         "worst": f"{worst['cell']} {worst['role']} {worst['edge']}",
                         "error": f"{worst['error_pct']:+.3f} % ({worst['project'] - worst['reference_value']:+.3f} ps)",
                         "share of bound %": f"{100 * share.max():.0f}"})
    return lines + markdown(pd.DataFrame(rows))


def settle_section(build: Path) -> list[str]:
    files = sorted((build / "settle").glob("*/*.csv"))
    lines = ["", "## 8 Index settling", "",
             "The ring arcs below were run directly at every point half way between index entries (in slew, in "
             "load and in both) with `opal-ring settle`, and each table entry was compared with the bilinear "
             "value there. The indexes are settled when no value passes the bound of 5 % or 2 ps. CI does not "
             "run `opal-ring settle`, so these runs were made apart from it, on the same indexes.", ""]
    if not files:
        return lines + ["No settle run was found in this build, so this section holds no figure."]
    rows = []
    for path in files:
        found = pd.read_csv(path)
        if found.empty or "share_of_bound" not in found:
            raise OpalError(f"{path} holds no settle figure")
        worst = found.loc[found["share_of_bound"].idxmax()]
        cell, pin = path.stem.rsplit(".", 1)
        rows.append({"kit": path.parent.name, "cell": cell, "pin": pin, "points": len(found),
                     "worst table": worst["table"], "at slew ps": f"{worst['slew_ps']:.1f}",
                     "at load fF": f"{worst['load_ff']:.2f}", "error %": f"{worst['error_pct']:+.2f}",
                     "share of bound %": f"{100 * worst['share_of_bound']:.0f}"})
    return lines + markdown(pd.DataFrame(rows))


REFERENCE_TEXT = {
    "ac": "small-signal AC capacitance against the slow-ramp charge (5 % or 0.1 fF)",
    "edge": "per-edge charge from ngspice's own integration against the written Liberty (1 %)",
    "stage": "self-loaded slew against the driver waveform at the self-loaded slew into a next stage loaded as in a "
             "ring (listed, aim 5 %)",
    "chain": "self-loaded slew against a chain of the same cell (listed, aim 10 %)",
    "ring": "ring calculator against the ring transient: period and rise plus fall stage delays (10 %), single edges (20 %)",
    "vro": "variable-length ring families: each loop's period and the unit delay between loops (10 %)",
    "sta": "report_dcalc of every arc against the calculator's Liberty mode (1 % or 0.5 ps), the OpenSTA path "
           "against ngspice (10 %) and read back from SDF (0.5 ps)",
}


def references_section(build: Path) -> list[str]:
    found = comparisons(build)
    lines = ["", "## 6 References", "",
             "The references of `opal-ring check --spice` gave the figures below. A held state in which a stack node "
             "floats is compared but not gated, because its DC operating point rests on leakage while the transient "
             "keeps the node's charge. The single stage and chain benches are listed, not gated, because a real next "
             "stage still loads some rising nodes a few percent more than its switching C does as a lumped load, "
             "and a real stage's edge differs from the driver waveform. Their "
             "misses, with those of the floating held states, are listed in section 7.", ""]
    sourced(lines, build, check.REFERENCES)
    rows = []
    for (kit, reference), group in found.groupby(["kit", "reference"], sort=False):
        gated = group[group["gated"]]
        worst = gated.loc[gated["error_pct"].abs().idxmax()] if len(gated) else None
        rows.append({"kit": kit, "reference": REFERENCE_TEXT.get(reference, reference),
                     "gated": f"{int(gated['passed'].sum())} of {len(gated)} pass",
                     "worst gated error %": f"{worst['error_pct']:+.2f}" if worst is not None else "-",
                     "worst item": f"{worst['cell']} {worst['pin']} {worst['edge']} {worst['role']}" if worst is not None else "-",
                     "not gated": int((~group["gated"]).sum())})
    lines += markdown(pd.DataFrame(rows))
    listed = found[~found["gated"] & ~found["passed"]]
    lines += ["", "## 7 Listed misses", "",
              "Each comparison below missed its bound or aim and does not fail CI, for the reason given in section 6. "
              "Its rows come from the same check runs as those of section 6.", ""]
    if listed.empty:
        lines.append("There is none in these runs.")
    else:
        shown = listed[["kit", "reference", "cell", "pin", "state", "edge", "role", "project", "reference_value",
                        "error_pct", "unit", "note"]].copy()
        for column in ("project", "reference_value", "error_pct"):
            shown[column] = shown[column].map(lambda value: f"{value:.3f}")
        shown["note"] = shown["note"].fillna("")
        lines += markdown(shown)
    return lines


def write(build: Path, root: Path, path: Path, ci: tuple | None = None, run: str | None = None,
          baseline: Path = BASELINE) -> Path:
    text = datasheet(build, root, ci, run, baseline)
    with files.atomic(path) as temporary:
        temporary.write_text(text)
    return path


# ----------------------------------------------------------------------
# Ring studies
# ----------------------------------------------------------------------

STUDIES = Path("doc") / "studies.md"


def studies_sheet(build: Path, root: Path, run: str | None = None) -> str:
    from ..characterise.stages import cell_plan
    from ..ring import studies, transient

    run = run or run_name(root)
    found = comparisons(build)
    whole = transient.read_list(transient.LIST_FOLDER / "all.txt")
    present = [req for req in whole if ((found["reference"] == "share") & (found["kit"] == req.kit)
                                        & found["cell"].map(lambda name: studies.same_ring(name, transient.label(req)))).any()]
    if not present:
        raise OpalError(f"{comparisons_path(build)} holds no share study; "
                        "run opal-ring check --spice with the share reference")
    shares = studies.share_table(found, present)
    # A built kit whose rings no check run has held yet has no stack to compare
    ringed = tuple(name for name in kits.built() if ((found["reference"] == "ring") & (found["kit"] == name)).any())
    unringed = [name for name in kits.built() if name not in ringed]
    compared = studies.compared_stacks(ringed)
    positions = {(kit, cell): cell_plan(kit, cell, kits.corner(kits.kit(kit), None).name).positions
                 for kit, cell, _ in compared}
    stacks = studies.top_bottom(found, positions, compared)

    failing = shares[shares["13 stages keep below 10 %"] == "no"]
    lines = [
        "# Ring studies",
        "",
        f"This datasheet is generated by `opal-ring report --studies` from {run}. Every figure is the ring "
        "calculator's or that of an ngspice transient of the same ring, each ring held to the ring reference's "
        "bounds. Rerun `opal-ring check --spice` and `opal-ring report --studies` to renew it.",
        "",
        "## 1 Enable share",
        "",
        "A ring of N stages holds the enable gate (the kit's nand2_1 on A) and N - 1 stages of the cell under test. "
        "The enable share is the enable gate's rise plus fall delay as a share of the period. The table gives it at "
        "13 stages from the calculator and from the transient, the least odd N at which the calculator keeps it "
        f"below 10 % (searched up to {studies.SEARCH_LIMIT}, a length too short to swing rail to rail counting as "
        "one where it cannot hold), and the transient's share at that N and two stages shorter.",
        "",
    ]
    sourced(lines, build, ("share",))
    lines += markdown(shares)
    if failing.empty:
        lines += ["", f"Thirteen stages keep the transient's share below 10 % on every one of the {len(shares)} rings."]
    else:
        named = ", ".join(f"{row['kit']} {row['ring']} ({row['transient share %']} %)" for _, row in failing.iterrows())
        lines += ["", f"Thirteen stages keep the transient's share below 10 % on {len(shares) - len(failing)} of the "
                  f"{len(shares)} rings. They do not on {named}."]
    lines += ["", "\"Fixed- and Variable-Length Ring Oscillators for Variability Characterization in 45nm CMOS\" "
              "(Section II.A) chose thirteen stages so that the enabling NAND stays below 10 % of the total delay, for its own 45 nm gates. The table recomputes that "
              "share for each kit's cells rather than assuming it."]

    lines += ["", "## 2 Top against bottom switching", "",
              "Each stack below is driven once on its top input and once on its bottom input, with the positions "
              "traced from the simulated decks (n/p, 0 next to the output). Top minus bottom is given for the period "
              "and the mean rise and fall stage delays, from the calculator and from the transient.", ""]
    sourced(lines, build, ("ring",))
    lines += markdown(stacks)
    period = stacks[(stacks["figure"] == "period") & (stacks["source"] == "transient")]
    gains = {(row["kit"], row["stack"]): float(row["top - bottom %"]) for _, row in period.iterrows()}
    sentences = [f"On {kit} the {stack} stack's top input gives a period {abs(gain):.1f} % "
                 f"{'shorter' if gain < 0 else 'longer'} than its bottom input" for (kit, stack), gain in gains.items()]
    lines += ["", ". ".join(sentences) + "."]
    if unringed:
        lines += ["", f"No ring of {', '.join(unringed)} was held by a check run of this build, so "
                  f"{'its stacks are' if len(unringed) == 1 else 'their stacks are'} not compared here."]
    if ("sky130", "NMOS") in gains and ("sky130", "PMOS") in gains:
        larger = abs(gains[("sky130", "PMOS")]) > abs(gains[("sky130", "NMOS")])
        lines += ["", "\"Fixed- and Variable-Length Ring Oscillators for Variability Characterization in 45nm CMOS\" "
                  "(Section III.B) finds top switching faster and its "
                  "speed gain larger in the PMOS stack than in the NMOS stack, because the PMOS stack has more "
                  f"internal capacitance. On sky130 the PMOS gain is {'larger' if larger else 'not larger'} here "
                  f"({abs(gains[('sky130', 'PMOS')]):.1f} % against {abs(gains[('sky130', 'NMOS')]):.1f} %). The "
                  "paper's subject there is the spread of the frequency (sigma over mean), which is left to the "
                  "Monte Carlo release."]
    return "\n".join(lines) + "\n"


def write_studies(build: Path, root: Path, path: Path, run: str | None = None) -> Path:
    text = studies_sheet(build, root, run)
    with files.atomic(path) as temporary:
        temporary.write_text(text)
    return path
