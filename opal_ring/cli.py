# ----------------------------------------------------------------------
# cli.py    The opal-ring command
# ----------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from . import (characterise, check, driver, kits, liberty, logic, mapping, pending, report, results, ring, runs, settle,
               transient, vro, waveform)
from .errors import OpalError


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
    if arguments.kit == "all":
        if not arguments.built or arguments.cell or arguments.corner:
            raise OpalError("--kit all takes --built alone, at each kit's typical corner")
        names = list(kits.KITS)
    else:
        names = [arguments.kit]
    jobs = []
    for name in names:
        kit = kits.kit(name)
        corner = kits.corner(kit, arguments.corner)
        if arguments.extracted and not kit.extracted:
            raise OpalError(f"{kit.name} cells are simulated from the kit's plain netlists; --extracted is for "
                            f"{', '.join(other for other in kits.KITS if kits.kit(other).extracted)}")
        cells = [*(arguments.cell or []), *(characterise.BUILT[kit.name] if arguments.built else ())]
        if not cells:
            raise OpalError(f"give --built or at least one --cell; the {kit.name} cells are {', '.join(kit.cells)}")
        jobs += [characterise.session(kit.name, cell, corner.name) for cell in dict.fromkeys(cells)]

    # One pool for every session, so the longest start first across the kits
    for job, entry, _ in runs.run_all(jobs, arguments.jobs):
        cell = results.assemble(job.plan, entry)
        plan, base = job.plan, characterise.BUILD
        csv = results.write_csv(cell, base / "results" / plan.kit.name / plan.corner.name / f"{plan.cell.name}.csv")
        lib = liberty.write(cell, base / "lib" / plan.kit.name / plan.corner.name / f"{plan.cell.name}.lib")
        print(pin_table(cell))
        print(f"wrote {lib} and {csv}\n")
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
    if not (arguments.spice or arguments.sta):
        raise OpalError("give --spice (the ngspice references), --sta (OpenSTA on the opened rings), or both")
    allowed = (check.SPICE_REFERENCES if arguments.spice else ()) + (("sta",) if arguments.sta else ())
    for reference in arguments.reference or ():
        if reference not in allowed:
            raise OpalError(f"--reference {reference} needs {'--sta' if reference == 'sta' else '--spice'}")
    names = [arguments.kit] if arguments.kit else list(kits.KITS)
    cells = []
    for name in names:
        kit = kits.kit(name)
        chosen = arguments.cell or list(characterise.BUILT[kit.name])
        for cell in chosen:
            if cell not in kit.cells:
                raise OpalError(f"{cell} is not in the {kit.name} cell set; known cells: {', '.join(kit.cells)}")
        cells += [(kit.name, cell) for cell in chosen if cell in characterise.BUILT[kit.name]]
    if not cells:
        raise OpalError("no characterised cell is chosen")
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
        at.append(("point", slew, load))
    misses = settle.compare(arguments.kit, arguments.cell, arguments.pin, at, "all")
    print(f"{'state':<16}{'table':<17}{'slew ps':>9}{'load fF':>9}{'table ps':>10}{'ngspice ps':>11}{'error %':>9}")
    for miss in misses:
        print(f"{miss.state:<16}{miss.table:<17}{miss.slew * 1e12:>9.1f}{miss.load * 1e15:>9.2f}"
              f"{miss.table_value * 1e12:>10.2f}{miss.direct_value * 1e12:>11.2f}{miss.error_pct:>9.2f}")
    return 0


def map_library(arguments) -> int:
    kit = kits.kit(arguments.kit)
    corner = kits.corner(kit, arguments.corner)
    folder = characterise.BUILD / "lib" / kit.name / corner.name
    libraries = sorted(folder.glob("*.lib"))
    if not libraries:
        raise OpalError(f"{folder} holds no Liberty file; run opal-ring caps --kit {kit.name} --built first")
    found = mapping.map_design(kit.name, libraries, Path(arguments.design), arguments.top)
    print(f"{kit.name} {corner.name}: {arguments.top} mapped with {len(libraries)} written cells")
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
    ci = None
    if arguments.ci_log:
        ci = (report.ci_seconds(Path(arguments.ci_log)), arguments.ci_cores, arguments.ci_name)
    if arguments.studies:
        path = report.write_studies(characterise.BUILD, Path.cwd(), Path(arguments.out or report.STUDIES),
                                    arguments.run_name)
        print(f"wrote {path}")
        return 0
    if arguments.figures_out:
        run = arguments.run_name or report.run_name(Path.cwd())
        path = report.write_figures(report.run_figures(characterise.BUILD, ci[0] if ci else None), run,
                                    Path(arguments.figures_out))
    else:
        path = report.write(characterise.BUILD, Path.cwd(), Path(arguments.out or "doc/characterisation.md"), ci,
                            arguments.run_name,
                            Path(arguments.baseline))
    print(f"wrote {path}")
    return 0


def measure_waveform(arguments) -> int:
    names = list(kits.KITS) if arguments.kit == "all" else [kits.kit(arguments.kit).name]
    configurations = {name: Path(arguments.signoff_folder) / f"{name}.toml" for name in names}
    for path in configurations.values():
        if not path.is_file():
            raise OpalError(f"{path} is missing; give --signoff-folder the folder of the signoff configurations")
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
        waveform.write_signoff(found, configurations[name])
        print(f"{name}: closing segment {float(found.facts['segment_slews']):.4f} slews, stage mean "
              f"{found.facts['stage_error_pct']} % against the chain; wrote {path} and {configurations[name]}")
    return status


def vro_command(arguments) -> int:
    chosen = vro.family(arguments.kit, arguments.stage, arguments.loops, arguments.step, arguments.stages,
                        arguments.enable, arguments.caps, arguments.side)
    found, rings = vro.calculate(chosen)
    measured = None
    if not arguments.no_transient:
        print(f"running the transients of {len(chosen.loops)} loops", file=sys.stderr, flush=True)
        measured = vro.simulate(chosen, found, rings, runs.workers(arguments.jobs, len(chosen.loops)))
    print(vro.text(chosen, rings, measured))
    return 0


def ring_command(arguments) -> int:
    req = ring.request(arguments.kit, arguments.stage, arguments.stages, arguments.enable, arguments.caps,
                       arguments.side, arguments.corner)
    found = ring.results(req, progress=lambda line: print(line, file=sys.stderr, flush=True))
    solved = ring.calculate(req, found)
    print(ring.text(solved, req))
    print(f"wrote {ring.write(solved, req)}")
    return 0


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="opal-ring", description="Pin capacitance, NLDM tables and ring-oscillator prediction")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("caps", help="characterise cells and write per-cell Liberty")
    command.add_argument("--kit", required=True, help=f"one of {', '.join(kits.KITS)}, or all with --built")
    command.add_argument("--cell", action="append", help="cell name; may repeat")
    command.add_argument("--built", action="store_true", help="every cell of the kit built so far")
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
    command.add_argument("--kit", help=f"one of {', '.join(kits.KITS)}; both by default")
    command.add_argument("--cell", action="append", help="cell name; may repeat")
    command.add_argument("--reference", action="append", choices=check.REFERENCES, help=f"one of {', '.join(check.REFERENCES)}; every one by default")
    command.add_argument("--rings", action="append",
                         help="a ring list that the ring reference judges; may repeat; every ring of both kits "
                              "(opal_ring/rings/all.txt) by default")
    command.add_argument("--study-rings", action="append",
                         help="a ring list that the enable-share study runs on; may repeat; the --rings lists by default")
    command.add_argument("--families", action="append",
                         help="a list of variable-length ring families; may repeat; opal_ring/rings/families.txt "
                              "by default")
    command.add_argument("--jobs", type=int, help="cells and rings at once; the core count by default")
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
    command.add_argument("--ci-cores", type=int, default=2, help="cores that run had")
    command.add_argument("--run-name", help="names the run that made the build, in place of the commit and core count")
    command.add_argument("--ci-name", default="a clean clone with an empty HOME under taskset -c 0,1",
                         help="how that run was made")
    command.add_argument("--baseline", default=str(report.BASELINE),
                         help="figures of the ramp-driven run, set beside this run's")
    command.add_argument("--figures-out", help="write only this run's figures to FILE, for a later side-by-side table")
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

    command = commands.add_parser("vro", help="variable-length rings: every loop's report and the unit delay between loops")
    command.add_argument("--kit", required=True, help=f"one of {', '.join(kits.KITS)}")
    command.add_argument("--stage", required=True, help="CELL:PIN, the cell under test and the pin that the ring drives")
    command.add_argument("--loops", type=int, required=True, help="count of loops, at least 2")
    command.add_argument("--step", type=int, required=True, help="stages added from one loop to the next, even")
    command.add_argument("--stages", type=int, default=vro.FIRST_STAGES, help="stages of the shortest loop")
    command.add_argument("--enable", help="CELL[:PIN], the enable gate; the kit's nand2_1 on its top input by default")
    command.add_argument("--caps", default="measured", choices=ring.CAPS_MODES, help="the calculator's load model")
    command.add_argument("--side", help="PIN=V,... side levels of the stage cell")
    command.add_argument("--jobs", type=int, help="loop transients at once; the core count by default")
    command.add_argument("--no-transient", action="store_true", help="the calculator alone, without the transients")
    command.set_defaults(handler=vro_command)
    return top


def main(argv=None) -> int:
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except OpalError as error:
        print(f"opal-ring: error: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("opal-ring: stopped; finished sessions are cached and no half file was written", file=sys.stderr)
        return 130
    except BrokenPipeError:
        # A reader such as head closed the pipe, so the rest of the report goes nowhere
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        return 141


if __name__ == "__main__":
    sys.exit(main())
