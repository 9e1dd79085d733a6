# ----------------------------------------------------------------------
# cli.py    The opal-ring command
# ----------------------------------------------------------------------

from __future__ import annotations

import argparse
import collections.abc
import functools
import importlib
import math
import os
import sys
from pathlib import Path

from . import files
from .characterise import cache, characterise, driver, runs, stages
from .errors import OpalError
from .kit import kits, logic
from .ring import ring

RINGS    = Path(__file__).parent / "rings"
UNCACHED = 3          # exit status of a run that wrote every output but left a finished run out of the cache


# ----------------------------------------------------------------------
# Modules of the longer commands
# ----------------------------------------------------------------------

class Deferred:
    """A command's module, imported when a command first reads from it.

    check, mapping and report bring in sympy, pandas and matplotlib, most of two seconds, which the ring
    calculator must not wait for, and every module is compiled afresh where no bytecode is written.
    """

    def __init__(self, module: str):
        self._module = module

    def __getattr__(self, attribute: str):
        return getattr(importlib.import_module(f"{__package__}.{self._module}"), attribute)


class DeferredChoices(collections.abc.Sequence):
    """An option's choices, read from their module only when an argument or the help is checked against them."""

    def __init__(self, read):
        self._read = read

    def __getitem__(self, index):
        return self._read()[index]

    def __len__(self) -> int:
        return len(self._read())


check, liberty, mapping, pending, report, results, settle, transient, vro, waveform = (
    Deferred(name) for name in ("check.check", "characterise.liberty", "check.mapping", "check.pending", "check.report",
                                "characterise.results", "check.settle", "ring.transient", "ring.vro",
                                "characterise.waveform"))


def with_kept_facts(command):
    """COMMAND with the kit facts that it reads kept in the build, so a later run parses no Liberty."""
    @functools.wraps(command)
    def run(arguments) -> int:
        with kits.kept_facts(characterise.BUILD / "kits"):
            return command(arguments)
    return run


# ----------------------------------------------------------------------
# caps
# ----------------------------------------------------------------------

def pin_table(cell: results.CellResults) -> str:
    plan, entry = cell.plan, cell.entry
    lines = [f"{plan.cell.name}  {plan.kit.name} {plan.corner.name}  "
             f"({entry['points']} points in {entry['transients']} transients, {entry['seconds']:.1f} s)",
             f"{'pin':<5}{'stack n/p':>10}{'edge':>6}{'switching':>11}{'held':>9}{'Miller':>9}{'Miller':>8}"
             f"{'slew':>9}  ring state / held state",
             f"{'':<5}{'':>10}{'':>6}{'fF':>11}{'fF':>9}{'fF':>9}{'%':>8}{'ps':>9}"]
    for pin, figure in cell.pins.items():
        for edge in ("rise", "fall"):
            miller, percent = figure.miller[edge]
            lines.append(f"{pin:<5}{figure.positions['n']:>6}/{figure.positions['p']:<3}{edge:>6}"
                         f"{figure.switching[edge] * 1e15:>11.3f}{figure.held[edge] * 1e15:>9.3f}"
                         f"{miller * 1e15:>9.3f}{percent:>8.1f}{figure.self_loaded[edge] * 1e12:>9.1f}  "
                         f"{logic.state_text(figure.ring_state)} / {logic.state_text(figure.held_state[edge])}")
    return "\n".join(lines)


def caps(arguments) -> int:
    from .characterise import library

    if arguments.stale:
        if arguments.cell or arguments.built or arguments.cells or arguments.commit or arguments.corner:
            raise OpalError("--stale judges the committed library and takes --kit alone")
        names = None if arguments.kit in (None, "all") else [kits.kit(arguments.kit).name]
        return library.stale(names)
    if arguments.kit is None:
        raise OpalError(f"caps needs --kit, one of {', '.join(kits.KITS)}, or all with --built or --cells")
    listed = library.read_cells(Path(arguments.cells)) if arguments.cells else []
    if arguments.kit == "all":
        if not (arguments.built or arguments.cells) or arguments.cell or arguments.corner:
            raise OpalError("--kit all takes --built or --cells alone, at each kit's typical corner")
        names = list(kits.built())
    else:
        names = [arguments.kit]
    jobs = []
    for name in names:
        kit = kits.kit(name)
        corner = kits.corner(kit, arguments.corner)
        if arguments.extracted and not kit.extracted:
            raise OpalError(f"{kit.name} cells are simulated from the kit's plain netlists; --extracted is for "
                            f"{', '.join(other for other in kits.KITS if kits.kit(other).extracted)}")
        if arguments.built and not kit.built and arguments.kit != "all":
            raise OpalError(f"no {kit.name} cell is characterised yet, so --built takes none; give --cell, one of "
                            f"{', '.join(kit.cells)}")
        cells = [*(arguments.cell or []), *(kit.built if arguments.built else ()),
                 *(cell for listed_kit, cell in listed if listed_kit == kit.name)]
        if not cells and arguments.kit != "all":
            raise OpalError(f"give --built, --cells or at least one --cell; the {kit.name} cells are "
                            f"{', '.join(kit.cells)}")
        jobs += [characterise.session(kit.name, cell, corner.name) for cell in dict.fromkeys(cells)]
    if not jobs:
        raise OpalError(f"{arguments.cells} lists no cell of {', '.join(names)}")

    # The committed library must take every file before the first session
    if arguments.commit:
        for job in jobs:
            target = library.committed(job.plan.kit.name, job.plan.corner.name, job.plan.cell.name)
            files.writable(target.parent, f"{target} cannot be committed; no session was started")

    # One pool for every session, so the longest start first across the kits
    for job, entry, _ in runs.run_all(jobs, arguments.jobs):
        cell = results.assemble(job.plan, entry)
        plan, base = job.plan, characterise.BUILD
        csv = results.write_csv(cell, base / "results" / plan.kit.name / plan.corner.name / f"{plan.cell.name}.csv")
        lib = liberty.write(cell, library.built(plan.kit.name, plan.corner.name, plan.cell.name),
                            characterise.key(job))
        print(pin_table(cell))
        print(f"wrote {lib} and {csv}")
        if arguments.commit:
            print(f"wrote {library.commit(plan.kit.name, plan.corner.name, plan.cell.name)}")
        print()
    return 0


# ----------------------------------------------------------------------
# pending
# ----------------------------------------------------------------------

def pending_list(arguments) -> int:
    rows = pending.read(Path(arguments.file))
    width = max((len(row.key) for row in rows), default=0)
    print(f"{arguments.file}: {len(rows)} open rows")
    for row in rows:
        print(f"  {row.key:<{width}}  {row.reason}")
    parked = pending.accuracy_rows(rows)
    for row in parked:
        print(f"opal-ring: error: {arguments.file}:{row.line}: {row.key} parks an accuracy check", file=sys.stderr)
    return 1 if parked else 0


def check_references(arguments) -> int:
    if arguments.mc or arguments.report or arguments.nominal:
        from .check import montecarlo
        return montecarlo.check_command(arguments)
    if not (arguments.spice or arguments.sta):
        raise OpalError("give --spice (the ngspice references), --sta (OpenSTA on the opened rings), or both")
    allowed = (check.SPICE_REFERENCES if arguments.spice else ()) + (("sta",) if arguments.sta else ())
    for reference in arguments.reference or ():
        if reference not in allowed:
            raise OpalError(f"--reference {reference} needs {'--sta' if reference == 'sta' else '--spice'}")
    names = [arguments.kit] if arguments.kit else list(kits.built())
    from .characterise import library
    listed = library.read_cells(Path(arguments.cells)) if arguments.cells else None
    cells = []
    for name in names:
        kit = kits.kit(name)
        chosen = arguments.cell or list(kit.built)
        for cell in chosen:
            kit.check_cell(cell)
        cells += [(kit.name, cell) for cell in chosen if cell in kit.built
                  and (listed is None or (kit.name, cell) in listed)]
    if not cells:
        raise OpalError("no characterised cell is chosen" + (f" that {arguments.cells} lists" if listed else ""))
    chosen = tuple(arguments.reference or allowed)
    def ring_list(lists: list[str]) -> list:
        found = [req for path in lists for req in transient.read_list(Path(path))
                 if req.kit in names and (not arguments.cell or req.stage[0] in arguments.cell)]
        if not found:
            raise OpalError(f"{', '.join(lists)} list no ring of the chosen kits and cells")
        return found

    lists = arguments.rings or [str(transient.LIST_FOLDER / "all.txt")]
    rings = ring_list(lists) if any(reference in chosen for reference in ("ring", "sta")) else []
    study_rings = ring_list(arguments.study_rings or lists) if "share" in chosen else []
    families = []
    if "vro" in chosen:
        families = [item for path in arguments.families or [str(vro.LIST)] for item in vro.read_list(Path(path))
                    if item.first.kit in names and (not arguments.cell or item.first.stage[0] in arguments.cell)]
        if not families and arguments.reference:
            raise OpalError("the family lists hold no family of the chosen kits and cells")

    # A ring starts the session of every cell that it needs, so with a cell list each ring must keep to it
    if listed is not None:
        needed = [(req.kit, cell, transient.label(req)) for req in [*rings, *study_rings]
                  for cell in (req.stage[0], req.enable[0])]
        needed += [(req.kit, cell, chosen_family.label) for chosen_family in families for req in chosen_family.loops
                   for cell in (req.stage[0], req.enable[0])]
        for kit, cell, label in needed:
            if (kit, cell) not in listed:
                raise OpalError(f"{kit} {label} needs {cell}, which {arguments.cells} does not list; check would "
                                f"characterise it unasked")

    # Every input of the runs, before the first of them
    runs.workers(arguments.jobs, 1)
    for name in names:
        driver.load(name)
    written = {}
    if "edge" in chosen:
        written |= {(kit, kits.corner(kits.kit(kit), None).name, cell): None for kit, cell in cells}
    if "sta" in chosen:
        written |= {(req.kit, req.corner, cell): None for req in rings for cell in (req.stage[0], req.enable[0])}

    missing = [item for item in written if not library.built(*item).is_file()]
    if missing:
        groups = {}
        for kit, _, cell in missing:
            groups.setdefault(kit, []).append(cell)
        paths = ", ".join(str(library.built(*item)) for item in missing)
        commands = " and ".join(f"opal-ring caps --kit {kit} " + " ".join(f"--cell {cell}" for cell in group)
                                for kit, group in groups.items())
        readers = " and ".join(name for name in ("edge", "sta") if name in chosen)
        raise OpalError(f"the {readers} reference reads the written Liberty, and {paths} "
                        f"{'is' if len(missing) == 1 else 'are'} missing; run {commands} first")

    # A cut file would otherwise be found only when its reader comes up, after the other cells have run
    library.whole([(library.built(*item), *item, False) for item in written])

    runs.cache_writable("check")

    comparisons, failures = check.run(cells, chosen, arguments.jobs, rings=rings, families=families,
                                      study_rings=study_rings)
    status = check.summary(comparisons, failures, check.expected(cells, chosen, rings, families, study_rings),
                           characterise.BUILD / "check")
    return max(status, check.study_tables(comparisons, chosen, rings, study_rings))


def probe(arguments) -> int:
    at = []
    for text in arguments.at:
        try:
            slew, load = (float(value) for value in text.split(":"))
        except ValueError:
            raise OpalError(f"--at takes SLEW:LOAD in seconds and farads, not {text!r}") from None
        if not (math.isfinite(slew) and math.isfinite(load) and slew > 0 and load > 0):
            raise OpalError(f"--at takes a positive slew and load in seconds and farads, not {text!r}")
        at.append(("point", slew, load))
    print(settle.probe_text(settle.compare(arguments.kit, arguments.cell, arguments.pin, at, "all")))
    return 0


def map_library(arguments) -> int:
    kit = kits.kit(arguments.kit)
    corner = kits.corner(kit, arguments.corner)
    from .characterise import library

    # The cells just built, and the committed library for the rest, as signoff reads them
    chosen = library.liberty_files(kit.name, corner.name)
    libraries = [path for path, _ in chosen]
    found = mapping.map_design(kit.name, libraries, Path(arguments.design), arguments.top)
    fresh = sum(origin == "built" for _, origin in chosen)
    print(f"{kit.name} {corner.name}: {arguments.top} mapped with {len(libraries)} written cells, {fresh} built "
          f"under {characterise.BUILD / 'lib'} and {len(libraries) - fresh} committed under {library.LIBRARY}")
    print(mapping.report(found))
    return 0


def settle_grid(arguments) -> int:
    misses = settle.between(arguments.kit, arguments.cell, arguments.pin)
    job = characterise.session(arguments.kit, arguments.cell)
    slew_bad, load_bad = settle.intervals(misses, job.plan.slews, job.plan.loads)
    print(f"{arguments.cell} {arguments.pin}: {len(misses)} values between index entries, worst first")
    print(settle.text(misses))
    print(f"slew intervals past {100 * settle.MARGIN:.0f} % of the bound: {slew_bad or 'none'}")
    print(f"load intervals past {100 * settle.MARGIN:.0f} % of the bound: {load_bad or 'none'}")
    path = settle.write_csv(misses, characterise.BUILD / "settle" / arguments.kit / f"{arguments.cell}.{arguments.pin}.csv")
    print(f"wrote {path}")
    return 1 if misses[0].share > 1 else 0


def report_sheet(arguments) -> int:
    if arguments.monte_carlo or arguments.report:
        from .check import montecarlo
        return montecarlo.report_command(arguments)

    # Every option and input file before the build is read
    if arguments.ci_cores is not None and arguments.ci_cores < 1:
        raise OpalError(f"--ci-cores must be at least 1, not {arguments.ci_cores}")
    if arguments.figures_out:
        out = Path(arguments.figures_out)
        files.target(out, "--figures-out")
    else:
        out = Path(arguments.out or (report.STUDIES if arguments.studies else "doc/characterisation.md"))
        files.target(out, "--out")
    ci = None
    if arguments.ci_log:
        ci = (report.ci_seconds(Path(arguments.ci_log)), arguments.ci_cores, arguments.ci_name,
              report.ci_phases(Path(arguments.ci_log)))
        if arguments.ci_cores is None:
            raise OpalError("--ci-log needs --ci-cores N, the cores of the logged run, because a .ci/run log does not "
                            "name them")
    baseline = Path(arguments.baseline or report.BASELINE)
    if not (arguments.studies or arguments.figures_out):
        report.read_figures(baseline)
    run = arguments.run_name or report.run_name(Path.cwd(), arguments.ci_cores)

    if arguments.studies:
        path = report.write_studies(characterise.BUILD, Path.cwd(), out, run)
    elif arguments.figures_out:
        path = report.write_figures(report.run_figures(characterise.BUILD, ci[0] if ci else None), run, out)
    else:
        path = report.write(characterise.BUILD, Path.cwd(), out, ci, run, baseline)
    print(f"wrote {path}")
    return 0


def measure_waveform(arguments) -> int:
    names = list(kits.built()) if arguments.kit == "all" else [kits.kit(arguments.kit).name]
    # The study's configuration signs off the same Liberty, so it carries the same waveform
    folder = Path(arguments.signoff_folder)
    configurations = {name: [folder / f"{name}.toml", *([folder / f"{name}-mc.toml"] if kits.kit(name).mismatch
                                                        else [])] for name in names}
    for path in (path for paths in configurations.values() for path in paths):
        if not path.is_file():
            raise OpalError(f"{path} is missing; give --signoff-folder the folder of the signoff configurations")
    runs.cache_writable("waveform")
    status = 0
    for name in names:
        found = waveform.fit(name, progress=lambda line: print(line, file=sys.stderr, flush=True))
        if arguments.check:
            differences = waveform.differences(driver.load(name), found)
            for line in differences:
                print(f"opal-ring: error: {driver.path(name)}: {line}", file=sys.stderr)
            print(f"{name}: the committed waveform {'differs from' if differences else 'equals'} the one measured now")
            status = max(status, 1 if differences else 0)
            continue
        path = waveform.write(name, found)

        # The configuration takes the points as the file rounds them, so the two stay equal
        found = driver.load(name, path.parent)
        for configuration in configurations[name]:
            waveform.write_signoff(found, configuration)
        print(f"{name}: closing segment {float(found.facts['segment_slews']):.4f} slews, stage mean "
              f"{found.facts['stage_error_pct']} % against the chain; wrote {path} and "
              f"{' and '.join(str(path) for path in configurations[name])}")
    return status


@with_kept_facts
def vro_command(arguments) -> int:
    first = vro.FIRST_STAGES if arguments.stages is None else arguments.stages
    chosen = vro.family(arguments.kit, arguments.stage, arguments.loops, arguments.step, first,
                        arguments.enable, arguments.caps, arguments.side)
    jobs = runs.workers(arguments.jobs, len(chosen.loops))
    if not arguments.no_transient:
        runs.cache_writable("vro")
    found, rings = vro.calculate(chosen)
    measured = None
    if not arguments.no_transient:
        print(f"running the transients of {len(chosen.loops)} loops", file=sys.stderr, flush=True)
        measured = vro.simulate(chosen, found, rings, jobs)
    print(vro.text(chosen, rings, measured))
    return 0


def bench_command(arguments) -> int:
    from .ring import bench

    names = list(kits.studied()) if arguments.kit == "all" else [kits.kit(arguments.kit).name]
    for name in names:
        if not kits.kit(name).mismatch:
            raise OpalError(f"{name} has no mismatch models, so the Monte Carlo study has no bench of it; the study "
                            f"covers {', '.join(kits.studied())}")

    # The signoff configurations name the benches in place, so a missing folder is a slip, not one to make
    folder = Path(arguments.folder)
    wanted = f"give the folder that holds a folder of benches for each kit ({bench.FOLDER})"
    if not folder.exists():
        raise OpalError(f"--folder {folder} does not exist; {wanted}")
    if not folder.is_dir():
        raise OpalError(f"--folder {folder} is a file, not a folder; {wanted}")
    for name in names:
        files.writable(folder / name, f"the {name} benches cannot be written; no ring was calculated",
                       "make it writable, or give --folder another folder")

    rings = [req for req in bench.read_list(Path(arguments.rings)) if req.kit in names]
    if not rings:
        raise OpalError(f"{arguments.rings} lists no ring of {', '.join(names)}")
    for req in rings:
        path, period = bench.write(req, folder, progress=lambda line: print(line, file=sys.stderr, flush=True))
        print(f"{req.kit} {transient.label(req)}: calculator period {period * 1e12:.2f} ps, wrote {path}")
    return 0


@with_kept_facts
def ring_command(arguments) -> int:
    # Checked ahead of the request, because reading the kit keeps its facts in the build and notes every file
    # that a read-only build refuses
    folder = characterise.BUILD / "rings"
    files.writable(folder, f"the ring's report cannot be written in {folder}; nothing was calculated")
    req = ring.request(arguments.kit, arguments.stage, arguments.stages, arguments.enable, arguments.caps,
                       arguments.side, arguments.corner)
    found = stages.ring_results(req, progress=lambda line: print(line, file=sys.stderr, flush=True))
    solved = ring.calculate(req, found)
    print(ring.text(solved, req))
    print(f"wrote {ring.write(solved, req)}")
    return 0


class Parser(argparse.ArgumentParser):
    """Command line errors as one line, without the usage lines before them."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def parser() -> argparse.ArgumentParser:
    top = Parser(prog="opal-ring", description="Pin capacitance, NLDM tables and ring-oscillator prediction")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("caps", help="characterise cells and write per-cell Liberty")
    command.add_argument("--kit", help=f"one of {', '.join(kits.KITS)}, or all with --built or --cells")
    command.add_argument("--cell", action="append", help="cell name; may repeat")
    command.add_argument("--built", action="store_true", help="every cell of the kit built so far")
    command.add_argument("--cells", help="a cell list, KIT CELL a line, such as opal_ring/cells/ci.txt, the CI sample")
    command.add_argument("--commit", action="store_true", help="copy each written Liberty file into lib/KIT/CORNER")
    command.add_argument("--stale", action="store_true",
                         help="fail on every committed Liberty file under lib/ whose session key its deck no longer "
                              "gives; runs no session")
    command.add_argument("--extracted", action="store_true", help="simulate the Magic extraction (sky130 default)")
    command.add_argument("--corner", help="corner name; the kit's typical one by default")
    command.add_argument("--jobs", type=int, help="sessions at once; the core count by default")
    command.set_defaults(handler=caps)

    command = commands.add_parser("pending", help="print the list of unmet figures; fail if it parks an accuracy check")
    command.add_argument("--file", default="signoff/pending")
    command.set_defaults(handler=pending_list)

    command = commands.add_parser("check", help="run the references and print error tables and histograms")
    command.add_argument("--spice", action="store_true", help="the ngspice references")
    command.add_argument("--sta", action="store_true", help="OpenSTA on the opened rings, and their timed paths")
    command.add_argument("--kit", help=f"one of {', '.join(kits.KITS)}; every built kit by default")
    command.add_argument("--cell", action="append", help="cell name; may repeat")
    command.add_argument("--cells", help="a cell list, KIT CELL a line: the cells whose references run, and every "
                                         "cell that a ring of the lists may need")
    command.add_argument("--reference", action="append", choices=DeferredChoices(lambda: check.REFERENCES),
                         metavar="REFERENCE", help="one of %(choices)s; every one by default")
    command.add_argument("--rings", action="append",
                         help="a ring list that the ring reference judges; may repeat; every ring of both kits "
                              "(opal_ring/rings/all.txt) by default")
    command.add_argument("--study-rings", action="append",
                         help="a ring list that the enable-share study runs on; may repeat; the --rings lists by default")
    command.add_argument("--families", action="append",
                         help="a list of variable-length ring families; may repeat; opal_ring/rings/families.txt "
                              "by default")
    command.add_argument("--jobs", type=int, help="cells and rings at once; the core count by default")
    command.add_argument("--mc", action="store_true",
                         help="hold signoff's Monte Carlo figures of the --rings list to the ring transients, "
                              "and compare σ/μ top against bottom")
    command.add_argument("--report", action="append",
                         help="with --mc, a signoff report.json; may repeat; build/signoff/KIT/report.json by default")
    command.add_argument("--nominal", action="store_true",
                         help="with --mc, the nominal periods alone, as `signoff sim CONFIG BENCH --samples 0` gives")
    command.set_defaults(handler=check_references)

    command = commands.add_parser("probe", help="direct ngspice runs of one pin's arcs against its tables")
    command.add_argument("--kit", required=True)
    command.add_argument("--cell", required=True)
    command.add_argument("--pin", required=True)
    command.add_argument("--at", action="append", required=True, help="SLEW:LOAD in seconds and farads; may repeat")
    command.set_defaults(handler=probe)

    command = commands.add_parser("map", help="map a small design with Yosys onto a kit's written cells")
    command.add_argument("--kit", required=True)
    command.add_argument("--corner")
    command.add_argument("--design", default="tests/cases/mapping/adder2.v")
    command.add_argument("--top", default="adder2")
    command.set_defaults(handler=map_library)

    command = commands.add_parser("settle", help="direct runs between the index entries of one pin's ring arc")
    command.add_argument("--kit", required=True)
    command.add_argument("--cell", required=True)
    command.add_argument("--pin", required=True)
    command.set_defaults(handler=settle_grid)

    command = commands.add_parser("report", help="write the characterisation datasheet from the last run")
    command.add_argument("--out", help="doc/characterisation.md, or doc/studies.md with --studies, by default")
    command.add_argument("--studies", action="store_true", help="write the enable-share and top-against-bottom studies")
    command.add_argument("--ci-log", help="a .ci/run log whose 'ci: N s' line gives the whole run's time")
    command.add_argument("--ci-cores", type=int,
                         help="cores that the run had, which its log does not name; --ci-log needs it")
    command.add_argument("--run-name", help="names the run that made the build, in place of the commit and core count")
    command.add_argument("--ci-name", default="a clean clone with an empty HOME",
                         help="how that run was made, beside its --ci-cores")
    command.add_argument("--baseline", help="figures of the ramp-driven run, set beside this run's; "
                         "doc/ramp_figures.csv by default")
    command.add_argument("--figures-out", help="write only this run's figures to FILE, for a later side-by-side table")
    command.add_argument("--monte-carlo", action="store_true",
                         help="write doc/monte_carlo.md from the reports of signoff/KIT-mc.toml")
    command.add_argument("--report", action="append",
                         help="with --monte-carlo, a signoff report.json; may repeat; "
                              "build/signoff/KIT-mc/report.json by default")
    command.set_defaults(handler=report_sheet)

    command = commands.add_parser("waveform", help="measure the kit's driver waveform on a chain of enable gates")
    command.add_argument("--kit", required=True, help=f"one of {', '.join(kits.KITS)}, or all")
    command.add_argument("--signoff-folder", default="signoff", help="where KIT.toml takes the [models] waveform")
    command.add_argument("--check", action="store_true",
                         help="measure again and fail where the committed waveform differs, writing nothing")
    command.set_defaults(handler=measure_waveform)

    command = commands.add_parser("ring", help="ring period, frequency, stage delays and enable share from the tables")
    command.add_argument("--kit", required=True, help=f"one of {', '.join(kits.KITS)}")
    command.add_argument("--stage", required=True, help="CELL:PIN, the cell under test and the pin that the ring drives")
    command.add_argument("--stages", type=int, default=13, help="odd count of stages, the enable gate among them")
    command.add_argument("--enable", help="CELL[:PIN], the enable gate and its ring pin; the kit's nand2_1 on its top "
                         "input by default")
    command.add_argument("--caps", default="measured", choices=ring.CAPS_MODES,
                         help="load model: measured switching C, the written Liberty, or the kit's own capacitance")
    command.add_argument("--side", help="PIN=V,... side levels of the stage cell; its slowest sensitizing state by default")
    command.add_argument("--corner", help="corner name; the kit's typical one by default")
    command.set_defaults(handler=ring_command)

    command = commands.add_parser("bench", help="write the Monte Carlo ring benches that signoff runs")
    command.add_argument("--kit", required=True, help=f"one of {', '.join(kits.KITS)}, or all")
    command.add_argument("--rings", default=str(RINGS / "mc.txt"),
                         help="the study's ring list; opal_ring/rings/mc.txt by default")
    command.add_argument("--folder", default="signoff/benches", help="where KIT/ring_CELL_PIN.sp is written")
    command.set_defaults(handler=bench_command)

    command = commands.add_parser("vro", help="variable-length rings: every loop's report and the unit delay between loops")
    command.add_argument("--kit", required=True, help=f"one of {', '.join(kits.KITS)}")
    command.add_argument("--stage", required=True, help="CELL:PIN, the cell under test and the pin that the ring drives")
    command.add_argument("--loops", type=int, required=True, help="count of loops, at least 2")
    command.add_argument("--step", type=int, required=True, help="stages added from one loop to the next, even")
    command.add_argument("--stages", type=int, help="stages of the shortest loop; 13 by default")
    command.add_argument("--enable", help="CELL[:PIN], the enable gate; the kit's nand2_1 on its top input by default")
    command.add_argument("--caps", default="measured", choices=ring.CAPS_MODES, help="the calculator's load model")
    command.add_argument("--side", help="PIN=V,... side levels of the stage cell")
    command.add_argument("--jobs", type=int, help="loop transients at once; the core count by default")
    command.add_argument("--no-transient", action="store_true", help="the calculator alone, without the transients")
    command.set_defaults(handler=vro_command)
    return top


def main(argv=None) -> int:
    import errno
    import signal
    import threading

    arguments = parser().parse_args(argv)

    # SIGTERM stops a command as Ctrl-C does
    previous = None
    if threading.current_thread() is threading.main_thread():
        previous = signal.signal(signal.SIGTERM, runs.raise_stop)
    cache.unsaved.clear()
    try:
        status = arguments.handler(arguments)

        # The outputs stand, and the status still tells a script that the build is not what a clean run leaves
        count = len(cache.unsaved)
        if count:
            print(f"opal-ring: {count} finished {'run is' if count == 1 else 'runs are'} not cached, so the next "
                  f"command runs {'it' if count == 1 else 'them'} again; every output of this one was written",
                  file=sys.stderr)
        return status or (UNCACHED if count else 0)
    except OpalError as error:
        print(f"opal-ring: error: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt as stop:
        print("opal-ring: stopped; finished sessions are cached and no half file was written", file=sys.stderr)
        return 128 + getattr(stop, "signum", signal.SIGINT)
    except BrokenPipeError:
        # A reader such as head closed the pipe, so the rest of the report goes nowhere
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        return 141
    except OSError as error:
        if error.errno not in (errno.EACCES, errno.EPERM, errno.EROFS) or error.filename is None:
            raise
        print(f"opal-ring: error: {error.filename}: {error.strerror}", file=sys.stderr)
        return 2
    finally:
        if previous is not None:
            signal.signal(signal.SIGTERM, previous)


if __name__ == "__main__":
    sys.exit(main())
