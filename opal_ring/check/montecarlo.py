# ----------------------------------------------------------------------
# montecarlo.py    Ring-period spread from signoff's mismatch samples
# ----------------------------------------------------------------------

import csv
import dataclasses
import io
import json
import math
import os
import subprocess
import sys
import time
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import pandas as pd
from scipy import stats

from .. import files
from ..characterise import characterise, runs
from ..characterise.stages import cell_plan, from_sessions
from ..errors import OpalError
from ..kit import kits
from ..ring import bench, ring, studies, transient
from . import check

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

NOMINAL_BOUND_PCT = 0.1        # signoff's nominal period against the ring transient reference
MEAN_BOUND_PCT    = 1.0        # sample mean against the nominal period
# Local mismatch spreads a ring's period by a few percent at most, and a reported σ/μ past half of the mean
# can only be a garbled figure, so it fails as an absent one does
SIGMA_LIMIT       = 0.5        # σ/μ of the period
LEVEL             = 0.05       # two-sided, for the F test and every interval
REFERENCE         = "mc"       # reference name of the check rows
LIMITS_FOLDER     = Path("signoff")
SHEET             = Path("doc") / "monte_carlo.md"
ROW_KINDS         = {"nominal": None, "mean": "mean", "sigma": "sigma/mean"}   # row suffix: statistic
NETWORKS          = {"n": "NMOS", "p": "PMOS"}
PAPER             = ("\"Fixed- and Variable-Length Ring Oscillators for Variability Characterization in 45nm CMOS\" "
                     "(Section III.B)")

PAIRING = ("signoff's seed of sample k does not depend on the bench, so sample k of every bench of a cell draws the "
           "same mismatch device for device, and the samples of a cell's rings are paired. The F test, taken as for "
           "independent samples, is conservative under that positive pairing: a decided verdict stands, and "
           "\"not decided\" comes more often than a paired test would give.")


# ----------------------------------------------------------------------
# Intervals and the F test
# ----------------------------------------------------------------------

def _counted(samples) -> int:
    if not isinstance(samples, int) or isinstance(samples, bool) or samples < 2:
        raise OpalError(f"a spread needs at least 2 samples, not {samples!r}")
    return samples


def _positive(value) -> bool:
    return (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
            and value > 0)


def interval(value: float, samples: int) -> tuple[float, float]:
    """95 % interval of σ/μ from the chi-square distribution of the sample variance."""
    degrees = _counted(samples) - 1
    return (value * math.sqrt(degrees / stats.chi2.ppf(1 - LEVEL / 2, degrees)),
            value * math.sqrt(degrees / stats.chi2.ppf(LEVEL / 2, degrees)))


@dataclasses.dataclass(frozen=True)
class FTest:
    ratio: float              # σ/μ of the first ring over the second's
    low: float                # 95 % interval of the ratio
    high: float
    statistic: float          # F, the squared ratio
    p: float                  # two-sided

    @property
    def rejects(self) -> bool:
        return self.p < LEVEL

    @property
    def verdict(self) -> str:
        """The verdict on the claim that the first ring has the larger σ/μ."""
        if not self.rejects:
            return "not decided"
        return "holds" if self.ratio > 1 else "does not hold"


def f_test(first: float, first_samples: int, second: float, second_samples: int) -> FTest:
    """Equal variance of each ring's periods over its own mean, two-sided, with (n - 1, n - 1) degrees of freedom."""
    if not (_positive(first) and _positive(second)):
        raise OpalError(f"the F test takes two positive σ/μ, not {first!r} and {second!r}")
    numerator, denominator = _counted(first_samples) - 1, _counted(second_samples) - 1
    statistic = (first / second) ** 2
    p = 2 * min(stats.f.cdf(statistic, numerator, denominator), stats.f.sf(statistic, numerator, denominator))
    return FTest(first / second, math.sqrt(statistic / stats.f.ppf(1 - LEVEL / 2, numerator, denominator)),
                 math.sqrt(statistic / stats.f.ppf(LEVEL / 2, numerator, denominator)), statistic, min(1.0, float(p)))


def least_decided(samples: int) -> float:
    """The least ratio of σ/μ above 1 that the F test decides between two rings of SAMPLES each."""
    degrees = _counted(samples) - 1
    return math.sqrt(stats.f.ppf(1 - LEVEL / 2, degrees, degrees))


def combined(verdicts: list[str]) -> str:
    """One verdict of a claim tested on several pairs: it holds where every pair holds, and a decided reversal
    on any pair outweighs the rest."""
    if not verdicts:
        raise OpalError("a claim needs at least one compared pair")
    if "does not hold" in verdicts:
        return "does not hold"
    return "holds" if all(verdict == "holds" for verdict in verdicts) else "not decided"


# ----------------------------------------------------------------------
# signoff's report and the locked limits
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Figures:
    nominal: float            # s
    mean: float               # s
    sigma: float              # σ/μ of the period
    mean_samples: int
    samples: int              # behind σ/μ


@dataclasses.dataclass(frozen=True)
class Report:
    kit: str
    name: str                 # the configuration's name, KIT or KIT-mc
    path: Path
    seconds: float | None     # signoff's time of the spec check
    figures: dict             # {ring.Request: Figures}
    written: float            # modification time of report.json


def listing(names) -> str:
    names = list(names)
    return " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)


def report_kit(name) -> str | None:
    for kit in kits.studied():
        if name in (kit, f"{kit}-mc"):
            return kit
    return None


def default_report(build: Path, kit: str, study: bool = False) -> Path:
    return build / "signoff" / (f"{kit}-mc" if study else kit) / "report.json"


def limits(name: str, folder: Path) -> dict:
    """{row name: row} of the [[spec]] rows of the locked limits file of the configuration NAME."""
    path = Path(folder) / f"{name}.limits.toml"
    if not path.is_file():
        raise OpalError(f"{path} is missing, so the sample counts of the {name} report are unknown")
    try:
        found = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise OpalError(f"{path} does not parse: {error}") from None
    rows = found.get("spec", [])
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise OpalError(f"{path}: spec is not a list of [[spec]] rows")
    named = {}
    for row in rows:
        if row.get("name") in named:
            raise OpalError(f"{path}: the row {row.get('name')} stands twice")
        named[row.get("name")] = row
    return named


def sample_count(rows: dict, row_name: str, statistic: str | None, bench_name: str, path: Path) -> int:
    """The row's sample count, 0 for the nominal row; a missing row or one that measures something else fails."""
    row = rows.get(row_name)
    if row is None:
        raise OpalError(f"{path} has no row {row_name}")
    if row.get("figure") != f"{bench_name}.period":
        raise OpalError(f"{path}: row {row_name} measures {row.get('figure')!r}, where {bench_name}.period is due")
    if statistic is None:
        if "samples" in row or "statistic" in row:
            raise OpalError(f"{path}: row {row_name} is sampled, where the nominal period is due")
        return 0
    if row.get("statistic") != statistic:
        raise OpalError(f"{path}: row {row_name} has the statistic {row.get('statistic')!r}, where {statistic!r} is due")
    samples = row.get("samples")
    if not isinstance(samples, int) or isinstance(samples, bool) or samples < 2:
        raise OpalError(f"{path}: row {row_name} has samples = {samples!r}, where at least 2 are due")
    return samples


def sim_values(path: Path) -> dict:
    """The figures of `signoff sim CONFIG BENCH` (its spec/values.csv) as a report body.

    The configuration's name is read from the run folder, build/signoff/CONFIG.sim.BENCH.
    """
    run = path.parent.parent.name
    if path.parent.name != "spec" or ".sim." not in run:
        raise OpalError(f"{path} is not the spec/values.csv of a signoff sim run folder (CONFIG.sim.BENCH)")
    try:
        text = path.read_text()
        header = next(csv.reader(io.StringIO(text)), [])
        rows = list(csv.DictReader(io.StringIO(text)))
    except (UnicodeDecodeError, csv.Error) as error:
        raise OpalError(f"{path} does not parse: {error}") from None

    # A table with its header alone is what signoff sim leaves when the bench's measure found nothing
    if not {"row", "value"} <= set(header):
        raise OpalError(f"{path} has no row and value columns")
    figures = {}
    for row in rows:
        try:
            figures[f"spec.{row['row']}"] = float(row["value"])
        except (TypeError, ValueError):
            raise OpalError(f"{path}: row {row['row']} reads {row['value']!r}, not a number") from None
    return {"name": run.split(".sim.", 1)[0], "checks": {"spec": {"figures": figures}}}


def read_report(path: Path, rings: list, kit: str | None = None, folder: Path = LIMITS_FOLDER,
                kinds: tuple = tuple(ROW_KINDS)) -> tuple:
    """(the Report or None, every failure): each figure that the rings of its kit expect and the report lacks,
    a figure that is not a finite positive number, and a row that the limits file lacks."""
    path = Path(path)
    if not path.is_file():
        return None, [f"{path} is missing; signoff run writes it"]
    try:
        body = sim_values(path) if path.suffix == ".csv" else json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        return None, [f"{path} does not parse: {error}"]
    except OpalError as error:
        return None, [str(error)]
    name = body.get("name") if isinstance(body, dict) else None
    found_kit = report_kit(name)
    if found_kit is None:
        known = ", ".join(f"{known} or {known}-mc" for known in kits.studied())
        return None, [f"{path} is the report of {name!r}, which is no kit's configuration ({known}; "
                      f"{listing(kits.unstudied())} have no mismatch models)"]
    if kit is not None and found_kit != kit:
        return None, [f"{path} is the report of {name}, where one of {kit} is due"]
    chosen = [req for req in rings if req.kit == found_kit]
    if not chosen:
        return None, [f"{path} is a {found_kit} report, and the ring list holds no {found_kit} ring"]

    checks = body.get("checks")
    spec = checks.get("spec") if isinstance(checks, dict) else None
    if not isinstance(spec, dict):
        return None, [f"{path} has no spec check, so signoff ran no ring bench of {name}"]
    measured = spec.get("figures", {})
    if not isinstance(measured, dict):
        return None, [f"{path}: the spec check's figures are not a table of figures"]
    seconds = spec.get("seconds")

    failures = []
    try:
        rows = limits(name, folder)
    except OpalError as error:
        failures.append(str(error))
        rows = None
    limits_path = Path(folder) / f"{name}.limits.toml"

    found = {}
    for req in chosen:
        bench_name = bench.name(req)
        values, counts = {}, {}
        for kind, statistic in ((kind, ROW_KINDS[kind]) for kind in kinds):
            row_name = f"{bench_name}_{kind}"
            key = f"spec.{row_name}"
            if key not in measured:
                failures.append(f"{path}: {found_kit} {transient.label(req)} has no figure {key}")
            else:
                entry = measured[key]
                value = entry.get("value") if isinstance(entry, dict) else entry
                if not _positive(value):
                    failures.append(f"{path}: {key} is {value!r}, not a finite positive number")
                elif kind == "sigma" and value > SIGMA_LIMIT:
                    failures.append(f"{path}: {key} is {value!r}, past {SIGMA_LIMIT:g}, a σ/μ of "
                                    f"{100 * SIGMA_LIMIT:g} % that no ring reaches")
                else:
                    values[kind] = float(value)
            if rows is not None:
                try:
                    counts[kind] = sample_count(rows, row_name, statistic, bench_name, limits_path)
                except OpalError as error:
                    failures.append(str(error))
        if len(values) == len(counts) == len(kinds):
            found[req] = Figures(values["nominal"], values.get("mean"), values.get("sigma"), counts.get("mean", 0),
                                 counts.get("sigma", 0))
    seconds = float(seconds) if _positive(seconds) else None
    return Report(found_kit, name, path, seconds, found, path.stat().st_mtime), failures


def read_reports(rings: list, given: list, build: Path, folder: Path = LIMITS_FOLDER, study: bool = False,
                 kinds: tuple = tuple(ROW_KINDS)) -> tuple:
    """({kit: Report}, failures) for every kit of RINGS: a given report names its kit, and every other kit takes
    the report of its last signoff run."""
    found, failures = {}, []
    for path in given:
        report, missed = read_report(Path(path), rings, None, folder, kinds)
        failures += missed
        if report is None:
            continue
        if report.kit in found:
            failures.append(f"{found[report.kit].path} and {path} are both {report.kit} reports; give one a kit")
            continue
        found[report.kit] = report
    for kit in dict.fromkeys(req.kit for req in rings):
        if kit in found:
            continue
        report, missed = read_report(default_report(build, kit, study), rings, kit, folder, kinds)
        failures += missed
        if report is not None:
            found[kit] = report
    return found, failures


# ----------------------------------------------------------------------
# Ring transient reference
# ----------------------------------------------------------------------

def reference_period(req: ring.Request) -> tuple[float, float]:
    """(period, simulation seconds) of the ring transient reference of REQ, from the cache where check --spice
    ran it."""
    found = from_sessions(req)
    period = ring.calculate(req, found, "measured").period
    measured, text = transient.simulate(req, found, period)
    transient.check_trace(req, found, text)
    return measured.period, measured.seconds


def reference_periods(rings: list, workers: int | None = None, stream=None) -> tuple[dict, list]:
    """({req: (period, seconds)}, failures) of every ring, in a pool where several run at once."""
    stream = stream or sys.stderr
    found, failures = {}, []
    count = runs.workers(workers, len(rings))
    started = time.monotonic()
    for index, outcome in runs.finished([(reference_period, (req,)) for req in rings], count, in_process=count == 1):
        req = rings[index]
        name = f"{req.kit} {transient.label(req)}"
        if isinstance(outcome, OpalError):
            failures.append(f"{name}: the ring transient reference failed: {outcome}")
            state = "failed"
        else:
            found[req] = outcome
            state = "done"
        print(f"[{len(found) + len(failures)}/{len(rings)}] check --mc reference {name}: {state}, "
              f"{time.monotonic() - started:.0f} s elapsed", file=stream, flush=True)
    return found, failures


# ----------------------------------------------------------------------
# Rings and stacks
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Ring:
    req: ring.Request
    positions: dict           # {pin: {"n", "p"}} of every input of the cell
    figures: Figures
    reference: float | None   # s, the ring transient reference's period
    seconds: float = 0.0

    @property
    def cell(self) -> str:
        return self.req.stage[0]

    @property
    def pin(self) -> str:
        return self.req.stage[1]

    @property
    def position(self) -> dict:
        return self.positions[self.pin]

    @property
    def label(self) -> str:
        return transient.label(self.req)

    @property
    def short(self) -> str:
        """nand3_1:A, the cell without its library prefix."""
        return f"{bench.name(self.req)[len('ring_'):].rsplit('_', 1)[0]}:{self.pin}"

    @property
    def interval(self) -> tuple[float, float]:
        return interval(self.figures.sigma, self.figures.samples)

    def comparisons(self, report_name: str) -> list:
        from ..characterise.comparison import Comparison

        common = dict(kit=self.req.kit, reference=REFERENCE, cell=self.label, pin=self.pin,
                      position=ring.position(self.position), state="-", edge="-", bound_abs=0.0, unit="ps")
        rows = []
        if self.reference is not None:
            rows.append(Comparison(**common, role="nominal period", project=self.figures.nominal, value=self.reference,
                                   bound_pct=NOMINAL_BOUND_PCT, note=f"signoff {report_name} against the ring transient",
                                   seconds=self.seconds))
        rows.append(Comparison(**common, role="sample mean", project=self.figures.mean, value=self.figures.nominal,
                               bound_pct=MEAN_BOUND_PCT,
                               note=f"{self.figures.mean_samples} samples, sigma/mean {100 * self.figures.sigma:.3f} %"))
        return rows


@dataclasses.dataclass(frozen=True)
class Pair:
    first: Ring               # the ring that the claim gives the larger σ/μ
    second: Ring
    network: str              # "n" or "p"
    test: FTest

    @property
    def speed_pct(self) -> float:
        """Nominal period of the first ring against the second's, in percent."""
        return 100 * (self.first.figures.nominal / self.second.figures.nominal - 1)


def cell_positions(req: ring.Request) -> dict:
    return cell_plan(req.kit, req.stage[0], req.corner).positions


def evaluate(report: Report, rings: list, references: dict) -> list[Ring]:
    """The rings of the report's kit, in list order, with their figures and reference periods."""
    found = []
    for req in rings:
        if req.kit != report.kit:
            continue
        period, seconds = references.get(req, (None, 0.0))
        found.append(Ring(req, cell_positions(req), report.figures[req], period, seconds))
    return found


def series_network(positions: dict) -> str | None:
    """The network whose inputs stand at different stack positions, where exactly one does."""
    varying = [network for network in NETWORKS if len({place[network] for place in positions.values()}) > 1]
    return varying[0] if len(varying) == 1 else None


def stack_pairs(rings: list[Ring]) -> tuple[list[Pair], list[str]]:
    """(top against bottom of each series stack, a line for each stack that is not compared)."""
    pairs, notes = [], []
    cells = {}
    for item in rings:
        cells.setdefault((item.req.kit, item.cell), {})[item.pin] = item
    for (kit, cell), listed in cells.items():
        positions = next(iter(listed.values())).positions
        if len(positions) == 1:
            continue
        network = series_network(positions)
        if network is None:
            notes.append(f"the {kit} cell {cell} has no single series stack, so no top and bottom ring are compared")
            continue
        top, bottom = studies.ends(positions, network)
        absent = [pin for pin in (top, bottom) if pin not in listed]
        if absent:
            notes.append(f"the ring list holds no ring of {kit} {cell}:{' or '.join(absent)}, so its "
                         f"{NETWORKS[network]} stack is not compared")
            continue
        first, second = listed[top], listed[bottom]
        pairs.append(Pair(first, second, network, f_test(first.figures.sigma, first.figures.samples,
                                                         second.figures.sigma, second.figures.samples)))
    return pairs, notes


def height(positions: dict) -> int | None:
    """Height of the NMOS series stack: 1 for an inverter, the input count of a NAND, None for other cells."""
    if len(positions) == 1:
        return 1
    if series_network(positions) == "n":
        return max(place["n"] for place in positions.values()) + 1
    return None


def drive(cell: str) -> int:
    strength = cell.rsplit("_", 1)[-1]
    return int(strength) if strength.isdigit() else 0


def height_pairs(rings: list[Ring]) -> tuple[list[Pair], list[str]]:
    """(the top ring of each NMOS stack height against the next lower height's, the cells left out). Each height
    takes its cell of the smallest drive."""
    tops = {}
    for item in rings:
        found = height(item.positions)
        if found is not None and item.position["n"] == 0:
            tops.setdefault(found, []).append(item)
    chosen, left = {}, []
    for found, group in tops.items():
        group = sorted(group, key=lambda item: (drive(item.cell), item.cell))
        chosen[found] = group[0]
        left += [(found, item) for item in group[1:]]
    heights = sorted(chosen)
    pairs = []
    for lower, taller in zip(heights, heights[1:]):
        first, second = chosen[taller], chosen[lower]
        pairs.append(Pair(first, second, "n", f_test(first.figures.sigma, first.figures.samples,
                                                     second.figures.sigma, second.figures.samples)))
    notes = [f"the {item.req.kit} cell {item.cell} stands at height {found} beside {chosen[found].cell}, which has "
             "the smaller drive and is compared in its place" for found, item in left]
    return pairs, notes


# ----------------------------------------------------------------------
# check --mc
# ----------------------------------------------------------------------

def counts(values: list[int]) -> str:
    found = sorted(set(values))
    return str(found[0]) if len(found) == 1 else " to ".join(str(value) for value in (found[0], found[-1]))


def percent(value: float, low: float, high: float) -> str:
    return f"{100 * value:.3f} [{100 * low:.3f}, {100 * high:.3f}]"


def ring_lines(rings: list[Ring]) -> list[str]:
    width = max([18, *(len(item.label) + 2 for item in rings)])
    lines = [f"{'ring':<{width}}{'n/p':<5}{'nominal ps':>11}{'reference ps':>13}{'error %':>9}{'mean ps':>10}"
             f"{'error %':>9}  {'σ/μ % [95 % interval]':<26}{'n':>4}  result"]
    for item in rings:
        rows = {row.role: row for row in item.comparisons("")}
        nominal, mean = rows.get("nominal period"), rows["sample mean"]
        missed = [name for name, row in (("nominal", nominal), ("mean", mean)) if row is not None and not row.passed]
        result = ("FAIL " + " and ".join(missed)) if missed else ("pass" if nominal else "no reference")
        lines.append(f"{item.label:<{width}}{ring.position(item.position):<5}{item.figures.nominal * 1e12:>11.2f}"
                     + (f"{nominal.value * 1e12:>13.2f}{nominal.error_pct:>+9.3f}" if nominal else f"{'-':>13}{'-':>9}")
                     + f"{item.figures.mean * 1e12:>10.2f}{mean.error_pct:>+9.3f}  "
                     f"{percent(item.figures.sigma, *item.interval):<26}{item.figures.samples:>4}  {result}")
    return lines


def pair_lines(pairs: list[Pair], first: str, second: str, claim: str) -> list[str]:
    def named(item: Ring) -> str:
        return f"{item.label} ({ring.position(item.position)})"

    width = max([10, *(len(named(item)) + 2 for pair in pairs for item in (pair.first, pair.second))])
    lines = [f"{first:<{width}}{second:<{width}}{'stack':<7}{'σ/μ % ' + first:>12}{'σ/μ % ' + second:>14}{'ratio':>8}"
             f"  {'95 % interval':<16}{'F':>7}{'p':>8}  {claim}"]
    for pair in pairs:
        test = pair.test
        lines.append(f"{named(pair.first):<{width}}{named(pair.second):<{width}}"
                     f"{NETWORKS[pair.network]:<7}{100 * pair.first.figures.sigma:>12.3f}"
                     f"{100 * pair.second.figures.sigma:>14.3f}{test.ratio:>8.3f}  "
                     f"{f'[{test.low:.3f}, {test.high:.3f}]':<16}{test.statistic:>7.3f}{test.p:>8.4f}  {test.verdict}")
    return lines


def plot(kit: str, rings: list[Ring], path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    values = [100 * item.figures.sigma for item in rings]
    lows = [value - 100 * item.interval[0] for value, item in zip(values, rings)]
    highs = [100 * item.interval[1] - value for value, item in zip(values, rings)]
    figure, axes = pyplot.subplots(figsize=(max(4.5, 0.7 * len(rings) + 2), 3.8))
    axes.errorbar(range(len(rings)), values, yerr=[lows, highs], fmt="o", color="0.2", capsize=4)
    axes.set_xticks(range(len(rings)), [f"{item.short} ({ring.position(item.position)})" for item in rings],
                    rotation=45, ha="right")
    axes.set_ylabel("σ/μ of the period, %")
    axes.set_ylim(bottom=0)
    axes.set_title(f"{kit}: σ/μ and 95 % interval, {counts([item.figures.samples for item in rings])} samples",
                   fontsize=10)
    figure.tight_layout()
    with files.atomic(path) as temporary:
        figure.savefig(temporary, dpi=100)
    pyplot.close(figure)
    return path


def read_rings(lists: list) -> list:
    """The rings of every list, each bench once."""
    found, seen = [], {}
    for path in lists:
        for req in bench.read_list(Path(path)):
            key = (req.kit, bench.name(req))
            if key in seen:
                raise OpalError(f"{path}: {transient.label(req)} stands in {seen[key]} too")
            seen[key] = path
            found.append(req)
    return found


def run_check(lists: list, given: list = (), workers: int | None = None, build: Path | None = None,
              folder: Path = LIMITS_FOLDER, stream=None, run: check.Run | None = None) -> int:
    """Hold each ring's nominal period to its ring transient and its sample mean to its nominal, print σ/μ and
    the top-against-bottom F tests; 1 on a missed bound, an absent figure or a reference that cannot run."""
    stream = stream or sys.stdout
    build = build or characterise.BUILD
    rings = read_rings(lists)
    chosen_kits = list(dict.fromkeys(req.kit for req in rings))
    out = build / "check"
    run = run or check.this_run()
    row_pairs = {(kit, REFERENCE) for kit in chosen_kits}
    chosen = [(req.kit, REFERENCE, transient.label(req)) for req in rings]
    reports, failures = read_reports(rings, list(given), build, folder)

    # Every absent figure is listed before any transient runs, and every ring keeps its older rows
    if failures:
        for line in failures:
            print(f"check: error: {line}", file=sys.stderr)
        try:
            check.write_rows([], row_pairs, out, run, chosen)
            check.write_union(out)
        except OpalError as error:
            print(f"check: error: {error}", file=sys.stderr)
        return 1

    runs.cache_writable("check --mc")
    references, failures = reference_periods(rings, workers)
    status = 1 if failures else 0
    comparisons = []
    for kit in chosen_kits:
        report = reports[kit]
        found = evaluate(report, rings, references)
        rows = [row for item in found for row in item.comparisons(report.name)]
        comparisons += rows
        passed = sum(row.passed for row in rows)
        status = max(status, 0 if passed == len(rows) else 1)
        print(f"\n{kit} Monte Carlo rings from {report.path} ({report.name}): {passed} of {len(rows)} checks within "
              f"bound (nominal against the ring transient {NOMINAL_BOUND_PCT:g} %, sample mean against the nominal "
              f"{MEAN_BOUND_PCT:g} %)", file=stream)
        print("\n".join(ring_lines(found)), file=stream)
        missed = [f"{kit} {row.cell}: {row.role} {row.project * 1e12:.2f} ps lies {row.error_pct:+.3f} % from "
                  f"{'the ring transient' if row.role == 'nominal period' else 'the nominal'} "
                  f"{row.value * 1e12:.2f} ps, past {row.bound_pct:g} %" for row in rows if not row.passed]
        for line in missed:
            print(line, file=stream)
        failures += missed

        pairs, notes = stack_pairs(found)
        if pairs:
            print(f"\n{kit} top against bottom: F test on the ratio of squared σ/μ, (n - 1, n - 1) degrees of freedom, "
                  "two-sided at 5 %", file=stream)
            print("\n".join(pair_lines(pairs, "top", "bottom", "top has the larger σ/μ")), file=stream)
        for note in notes:
            print(note, file=stream)
        print(f"wrote {plot(kit, found, out / f'{kit}_{REFERENCE}.png')}", file=stream)
    print(f"\n{PAIRING}", file=stream)

    for line in failures:
        print(f"check: error: {line}", file=sys.stderr)
    try:
        check.write_rows(comparisons, row_pairs, out, run, chosen)
        print(f"wrote {check.write_union(out)}", file=stream)
    except OpalError as error:
        print(f"check: error: {error}", file=sys.stderr)
        status = 1
    return status


def run_nominal(lists: list, given: list = (), workers: int | None = None, build: Path | None = None,
                folder: Path = LIMITS_FOLDER, stream=None) -> int:
    """Hold each ring's nominal period alone to its ring transient, as after `signoff sim ... --samples 0`;
    1 on a missed bound, an absent figure or a reference that cannot run."""
    stream = stream or sys.stdout
    rings = read_rings(lists)
    reports, failures = read_reports(rings, list(given), build or characterise.BUILD, folder, kinds=("nominal",))
    if not failures:
        references, failures = reference_periods(rings, workers)
        for req in rings:
            if req not in references:
                continue
            nominal, reference = reports[req.kit].figures[req].nominal, references[req][0]
            error = 100 * (nominal / reference - 1)
            passed = abs(error) <= NOMINAL_BOUND_PCT
            print(f"{req.kit} {transient.label(req)}  nominal {nominal * 1e12:.2f} ps  ring transient "
                  f"{reference * 1e12:.2f} ps  {error:+.3f} %  {'within' if passed else 'past'} "
                  f"{NOMINAL_BOUND_PCT:g} %", file=stream)
            if not passed:
                failures.append(f"{req.kit} {transient.label(req)}: nominal period {nominal * 1e12:.2f} ps lies "
                                f"{error:+.3f} % from the ring transient {reference * 1e12:.2f} ps, past "
                                f"{NOMINAL_BOUND_PCT:g} %")
    for line in failures:
        print(f"check: error: {line}", file=sys.stderr)
    return 1 if failures else 0


def check_command(arguments) -> int:
    if not arguments.mc:
        raise OpalError("--report and --nominal belong to --mc, the check of signoff's Monte Carlo report")
    others = [flag for flag, given in (("--spice", arguments.spice), ("--sta", arguments.sta),
                                       ("--kit", arguments.kit), ("--cell", arguments.cell),
                                       ("--reference", arguments.reference), ("--study-rings", arguments.study_rings),
                                       ("--families", arguments.families)) if given]
    if others:
        raise OpalError(f"--mc takes --rings, --report and --jobs, not {', '.join(others)}")
    if not arguments.rings:
        raise OpalError(f"--mc needs --rings FILE, the study's ring list ({bench.LIST}) or its CI subset "
                        f"({bench.CI_LIST})")
    if arguments.nominal:
        return run_nominal(arguments.rings, arguments.report or [], arguments.jobs)
    return run_check(arguments.rings, arguments.report or [], arguments.jobs)


# ----------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------

def markdown(table: pd.DataFrame) -> list[str]:
    from . import report

    return report.markdown(table)


def commit(root: Path) -> str:
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise OpalError("the datasheet names its commit, and git could not give one") from None


def nominal_table(reports: dict, evaluated: dict) -> tuple[pd.DataFrame, list[str]]:
    rows, missed = [], []
    for kit, found in evaluated.items():
        for item in found:
            checks = {row.role: row for row in item.comparisons(reports[kit].name)}
            nominal, mean = checks["nominal period"], checks["sample mean"]
            failed = [name for name, row in (("nominal", nominal), ("mean", mean)) if not row.passed]
            if failed:
                missed.append(f"{kit} {item.label} ({' and '.join(failed)})")
            rows.append({"kit": kit, "ring": item.label, "n/p": ring.position(item.position),
                         "nominal ps": f"{item.figures.nominal * 1e12:.2f}",
                         "reference ps": f"{nominal.value * 1e12:.2f}", "error %": f"{nominal.error_pct:+.3f}",
                         "mean ps": f"{item.figures.mean * 1e12:.2f}", "mean error %": f"{mean.error_pct:+.3f}",
                         "result": "FAIL " + " and ".join(failed) if failed else "pass"})
    return pd.DataFrame(rows), missed


def sigma_table(found: list[Ring]) -> pd.DataFrame:
    return pd.DataFrame([{"ring": item.label, "n/p": ring.position(item.position),
                          "nominal ps": f"{item.figures.nominal * 1e12:.2f}",
                          "σ/μ %": f"{100 * item.figures.sigma:.3f}",
                          "95 % interval %": f"{100 * item.interval[0]:.3f} to {100 * item.interval[1]:.3f}",
                          "samples": item.figures.samples} for item in found])


def pair_table(pairs: list[Pair], first: str, second: str, verdict: str, lead: dict, tail: dict) -> pd.DataFrame:
    rows = []
    for pair in pairs:
        test = pair.test
        rows.append({**{name: value(pair) for name, value in lead.items()},
                     first: f"{pair.first.label} ({ring.position(pair.first.position)})",
                     second: f"{pair.second.label} ({ring.position(pair.second.position)})",
                     f"σ/μ % {first}": f"{100 * pair.first.figures.sigma:.3f}",
                     f"σ/μ % {second}": f"{100 * pair.second.figures.sigma:.3f}",
                     "ratio": f"{test.ratio:.3f}", "95 % interval": f"{test.low:.3f} to {test.high:.3f}",
                     "F": f"{test.statistic:.3f}", "p": f"{test.p:.4f}", verdict: test.verdict,
                     **{name: value(pair) for name, value in tail.items()}})
    return pd.DataFrame(rows)


def kit_section(number: int, kit: str, found: list[Ring]) -> tuple[list[str], dict]:
    """The kit's section and {claim: (measured text, verdict)}."""
    stacks, stack_notes = stack_pairs(found)
    heights, height_notes = height_pairs(found)
    lines = ["", f"## {number} {kit}", "", f"### {number}.1 σ/μ per ring", "",
             f"The σ/μ of the period of each {kit} ring is given below with its 95 % interval.", ""]
    lines += markdown(sigma_table(found))

    lines += ["", f"### {number}.2 Top against bottom switching", ""]
    if stacks:
        lines += [f"The top and the bottom ring of each {kit} stack are compared below, top first. The nominal "
                  "period difference is that of the top ring against the bottom ring, from the nominal figures of "
                  "the same report.", ""]
        lines += markdown(pair_table(
            stacks, "top", "bottom", "top has the larger σ/μ",
            {"cell": lambda pair: pair.first.cell, "stack": lambda pair: NETWORKS[pair.network]},
            {"nominal period top - bottom %": lambda pair: f"{pair.speed_pct:+.2f}"}))
    else:
        lines.append(f"The {kit} rings hold no series stack whose top and bottom ring are both listed.")
    if stack_notes:
        lines += ["", " ".join(f"{note[0].upper()}{note[1:]}." for note in stack_notes)]

    lines += ["", f"### {number}.3 Stack height", ""]
    if heights:
        lines += ["The top ring of each NMOS stack height (inverter 1, nand2 2, nand3 3) is compared below with "
                  "that of the next lower height by the same F test, the taller first. Their rings are of different "
                  "cells, whose stages hold different devices, and their samples are taken as independent.", ""]
        lines += markdown(pair_table(
            heights, "taller", "shorter", "taller has the larger σ/μ",
            {"heights": lambda pair: f"{height(pair.first.positions)} against {height(pair.second.positions)}"}, {}))
        sizes = {pair.first.cell: drive(pair.first.cell) for pair in heights}
        sizes |= {pair.second.cell: drive(pair.second.cell) for pair in heights}
        if len(set(sizes.values())) > 1:
            named = ", ".join(f"{cell} (drive {size})" for cell, size in sizes.items())
            lines += ["", f"The compared cells differ in drive: {named}. Wider devices average more of their "
                      "mismatch, so this comparison mixes device size with stack height."]
    else:
        lines.append(f"The {kit} rings hold only one NMOS stack height, so no height is compared.")
    if height_notes:
        lines += ["", " ".join(f"{note[0].upper()}{note[1:]}." for note in height_notes)]

    def measured(pairs: list[Pair]) -> str:
        return ", ".join(f"{pair.first.short} against {pair.second.short} {pair.test.ratio:.3f} "
                         f"({pair.test.verdict})" for pair in pairs)

    claims = {}
    nmos = [pair for pair in stacks if pair.network == "n"]
    pmos = [pair for pair in stacks if pair.network == "p"]
    for claim, pairs in (("height", heights), ("nmos", nmos), ("pmos", pmos)):
        claims[claim] = (measured(pairs), combined([pair.test.verdict for pair in pairs])) if pairs else None
    return lines, claims


CLAIMS = (
    ("height", "a taller NMOS stack gives a larger σ/μ", "larger"),
    ("nmos", "top switching gives a larger σ/μ in the NMOS stack", "about 10 % more"),
    ("pmos", "top switching gives a larger σ/μ in the PMOS stack", "about 3 % more"),
)


def decided_text(evaluated: dict, least: dict) -> str:
    """The least ratio that the F test decides at each kit's sample count, once where the kits share it."""
    found = {}
    for kit, rings in evaluated.items():
        found.setdefault((counts([item.figures.samples for item in rings]), f"{least[kit]:.2f}",
                          f"{1 / least[kit]:.2f}"), []).append(kit)
    if len(found) == 1:
        (samples, high, low), _ = next(iter(found.items()))
        return f"At {samples} samples a ring, the test decides a ratio of σ/μ of {high} or more, or {low} or less."
    return " ".join(f"At {samples} samples a ring on {' and '.join(names)}, the test decides a ratio of σ/μ of "
                    f"{high} or more, or {low} or less." for (samples, high, low), names in found.items())


def sheet(reports: dict, evaluated: dict, name: str, cores: int) -> str:
    """The datasheet from each kit's study report and its evaluated rings."""
    samples = {kit: counts([item.figures.samples for item in found]) for kit, found in evaluated.items()}
    runs_text = " and ".join(f"`signoff run signoff/{report.name}.toml`" for report in reports.values())
    lines = [
        "# Monte Carlo study of the ring period",
        "",
        "This datasheet is generated by `opal-ring report --monte-carlo` and must not be edited by hand. Rerun "
        f"{runs_text}, then `opal-ring report --monte-carlo`, to renew it.",
        "",
        "Each ring has 13 stages, the kit's nand2_1 as enable gate on A and 12 stages of the cell under test driven on "
        "the named pin with its side inputs in the ring state, one ring to a signoff bench (`opal-ring bench`). "
        "signoff runs each bench once at the typical corner for the nominal period and once for each mismatch "
        "sample with fixed seeds, and each run gives the mean of 5 periods after 3 skipped. σ/μ is the standard "
        "deviation of a ring's sample periods over their mean, which equals σ/μ of the frequency to first order at "
        "these spreads. Stack positions are given as n/p, 0 next to the output.",
        "",
        "## 1 Run",
        "",
        f"This datasheet was written at {name} from the reports below. The study time is signoff's own time of its spec "
        f"check, which runs the samples in parallel, and the core count is that available to the run of this "
        "datasheet." + (f" The kits {listing(kits.unstudied())} have no mismatch models, so the study does not cover "
                        "them." if kits.unstudied() else ""),
        "",
    ]
    lines += markdown(pd.DataFrame([{
        "kit": kit, "configuration": report.name, "report written": datetime.fromtimestamp(
            report.written, timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "rings": len(evaluated[kit]), "samples a ring": samples[kit],
        "study s": f"{report.seconds:.0f}", "cores": cores} for kit, report in reports.items()]))

    least = {kit: least_decided(min(item.figures.samples for item in found)) for kit, found in evaluated.items()}
    lines += ["", "## 2 Method", "",
              "The 95 % interval of σ/μ from n samples of value c is c·√((n - 1)/χ²(0.975, n - 1)) to "
              "c·√((n - 1)/χ²(0.025, n - 1)), from the chi-square distribution of the sample variance. Two rings are "
              "compared by the F test on the ratio of their squared σ/μ with (n - 1, n - 1) degrees of freedom, "
              "two-sided at 5 %, which tests equal variance of each ring's periods over its own mean, so a slower "
              "ring is not called more variable for its longer period alone. The ratio of σ/μ is given with its "
              "interval from the same F distribution. A claim that one ring has the larger σ/μ holds when the test "
              "rejects and that ring's σ/μ is the larger, does not hold when it rejects and the other's is, and is "
              "not decided when the test does not reject. A claim tested on several pairs holds when every pair "
              "holds and does not hold when any pair does not.",
              "",
              PAIRING,
              "",
              decided_text(evaluated, least)]

    table, missed = nominal_table(reports, evaluated)
    lines += ["", "## 3 Nominal checks", "",
              f"Each ring's nominal period from signoff is held to the project's ring transient reference of the "
              f"same ring within {NOMINAL_BOUND_PCT:g} %, and its sample mean to its nominal period within "
              f"{MEAN_BOUND_PCT:g} %, as below.", ""]
    lines += markdown(table)
    total = len(table)
    lines += ["", f"Every one of the {total} rings passes both checks." if not missed else
              f"{total - len(missed)} of the {total} rings pass both checks. The others fail: {', '.join(missed)}."]

    verdicts = []
    for number, (kit, found) in enumerate(evaluated.items(), 4):
        section, claims = kit_section(number, kit, found)
        lines += section
        for key, claim, paper in CLAIMS:
            if claims[key] is None:
                verdicts.append({"kit": kit, "claim": claim, "paper": paper, "here (ratio of σ/μ)": "-",
                                 "verdict": "not tested: no such pair in the kit's rings"})
            else:
                text, verdict = claims[key]
                verdicts.append({"kit": kit, "claim": claim, "paper": paper, "here (ratio of σ/μ)": text,
                                 "verdict": verdict})

    number = 4 + len(evaluated)
    lines += ["", f"## {number} Claims of Section III.B", "",
              f"{PAPER} finds a larger σ/μ of the frequency for a taller NMOS stack, and a larger σ/μ for top "
              "switching, about 10 % more in the NMOS stack and about 3 % more in the PMOS stack. The verdict on "
              "each claim below follows from the F tests of the kit sections at their sample count.", ""]
    lines += markdown(pd.DataFrame(verdicts))
    smallest = min(least.values())
    lines += ["", f"A difference of 10 % or 3 % in σ/μ, as the paper's, lies below the ratio of {smallest:.2f} that "
              "these sample counts decide, so a claim decided here rests on a larger difference than the paper's, "
              "and one left not decided may still hold at the paper's size."]
    return "\n".join(lines) + "\n"


def write_sheet(path: Path, given: list = (), workers: int | None = None, build: Path | None = None,
                folder: Path = LIMITS_FOLDER, root: Path | None = None, name: str | None = None,
                rings_list: Path = bench.LIST) -> Path:
    """doc/monte_carlo.md from each kit's study report; a report that lacks a ring's figures writes nothing."""
    build = build or characterise.BUILD
    root = root or Path.cwd()
    rings = read_rings([rings_list])
    reports, failures = read_reports(rings, list(given), build, folder, study=True)
    failures += [f"{report.path} gives no time of its spec check" for report in reports.values() if report.seconds is None]
    if failures:
        raise OpalError("the Monte Carlo datasheet needs every ring's figures:\n" + "\n".join(failures))
    references, failures = reference_periods(rings, workers)
    if failures:
        raise OpalError("\n".join(failures))
    ordered = {kit: reports[kit] for kit in kits.studied() if kit in reports}
    evaluated = {kit: evaluate(report, rings, references) for kit, report in ordered.items()}
    name = name or f"commit {commit(root)}"
    text = sheet(ordered, evaluated, name, len(os.sched_getaffinity(0)))
    with files.atomic(path) as temporary:
        temporary.write_text(text)
    return path


def report_command(arguments) -> int:
    if not arguments.monte_carlo:
        raise OpalError("--report belongs to --monte-carlo, the datasheet of signoff's Monte Carlo reports")
    refused = (("--studies", arguments.studies), ("--figures-out", arguments.figures_out),
               ("--ci-log", arguments.ci_log), ("--ci-cores", arguments.ci_cores is not None))
    others = [flag for flag, given in refused if given]
    if others:
        raise OpalError(f"--monte-carlo takes --out, --report and --run-name, not {', '.join(others)}")
    out = Path(arguments.out or SHEET)
    files.target(out, "--out")
    path = write_sheet(out, arguments.report or [], name=arguments.run_name)
    print(f"wrote {path}")
    return 0
