# ----------------------------------------------------------------------
# sta.py    OpenSTA on the opened ring, and its timed path
# ----------------------------------------------------------------------

import dataclasses
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

from liberty.parser import parse_liberty

from .. import files
from ..characterise import characterise
from ..characterise.characterise import instance
from ..characterise.stages import from_sessions
from ..errors import OpalError
from ..kit import logic
from . import ring, transient

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

DIGITS          = 5          # decimals that report_dcalc and report_checks print, in the library time unit
DCALC_BOUND_PCT = 1.0        # each arc's delay and slew against the calculator
DCALC_BOUND_PS  = 0.5
PATH_BOUND_PCT  = 10.0       # whole path against ngspice
SDF_BOUND_PS    = 0.5        # path read back from the written SDF
FINEST_SHARE    = 0.2        # printed resolution at most this share of the absolute bound

_NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
_LINES = {
    "library":   re.compile(r"^Library: (\S+)$"),
    "cell":      re.compile(r"^Cell: (\S+)$"),
    "sense":     re.compile(r"^Arc sense: (\S+)$"),
    "type":      re.compile(r"^Arc type: (\S+)$"),
    "arc":       re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$"),
    "pvt":       re.compile(rf"^P = {_NUMBER} V = {_NUMBER} T = {_NUMBER}$"),
    "slew":      re.compile(rf"^------- input_net_transition = ({_NUMBER})$"),
    "load":      re.compile(rf"^\|\s+total_output_net_capacitance = ({_NUMBER})$"),
    "columns":   re.compile(rf"^\|((?:\s+{_NUMBER})+)$"),
    "rule":      re.compile(r"^v\s+-+$"),
    "row":       re.compile(rf"^({_NUMBER}) \|((?:\s+{_NUMBER})+)$"),
    "value":     re.compile(rf"^Table value = ({_NUMBER})$"),
    "scale":     re.compile(rf"^PVT scale factor = {_NUMBER}$"),
    "delay":     re.compile(rf"^Delay = ({_NUMBER})$"),
    "result":    re.compile(rf"^Slew = ({_NUMBER})$"),
    "driver":    re.compile(rf"^Driver waveform slew = {_NUMBER}$"),
    "separator": re.compile(r"^\.+$"),
}
_ARRIVAL = re.compile(rf"^\s*({_NUMBER})\s+data arrival time$")
_PROBLEM = re.compile(r"^\s*(warning|error)\b", re.I)
EDGES = {"^": "rise", "v": "fall"}
_TCL_SPECIAL = set('\\{}[]$";')


# ----------------------------------------------------------------------
# Opened path
# ----------------------------------------------------------------------

def stage_nets(req: ring.Request, found: dict) -> list[tuple]:
    """(instance, plan, ring pin, side levels, input net, output net) along the opened ring, load gate last."""
    cell, pin, state = req.stage
    gate, gate_pin = req.enable
    stage_state = found[cell].pins[pin].ring_state if state is None else state
    gate_state = found[gate].pins[gate_pin].ring_state
    count = req.stages
    nets = [("s0", found[gate].plan, gate_pin, dict(gate_state), "in", "n0" if count > 1 else "out")]
    for k in range(1, count):
        nets.append((f"s{k}", found[cell].plan, pin, dict(stage_state), f"n{k - 1}", "out" if k == count - 1 else f"n{k}"))
    nets.append(("load", found[gate].plan, gate_pin, dict(gate_state), "out", "spare"))
    return nets


def verilog(req: ring.Request, found: dict) -> tuple[str, str]:
    """(Verilog text, top name) of the ring opened at its enable gate; constants come in on ports tie_hi and tie_lo."""
    top = "opened_" + re.sub(r"\W", "_", req.name)
    stages = stage_nets(req, found)
    levels = sorted({level for *_, sides, _, _ in stages for level in sides.values()})
    ties = [f"tie_{'hi' if level else 'lo'}" for level in levels]
    wires = sorted({net for *_, net_in, net_out in stages for net in (net_in, net_out)} - {"in", "out"})
    lines = [f"// {req.name}, opened at its enable gate; written by opal-ring check --sta",
             f"module {top} (in, {', '.join(ties + ['out'])});",
             f"  input in{''.join(', ' + tie for tie in ties)};",
             "  output out;",
             f"  wire {', '.join(wires)};"]
    for name, plan, pin, sides, net_in, net_out in stages:
        ports = {pin: net_in, plan.cell.outputs[0]: net_out} | {side: f"tie_{'hi' if level else 'lo'}"
                                                                  for side, level in sides.items()}
        connections = ", ".join(f".{port}({net})" for port, net in ports.items())
        lines.append(f"  {plan.cell.name} {name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n", top


def tcl_word(path: Path) -> str:
    """PATH as one Tcl word: in braces, or with each special character escaped where braces cannot hold it."""
    text = str(path)
    if text and not re.search(r"[{}\\]", text):
        return f"{{{text}}}"
    return "".join("\\n" if char == "\n" else f"\\{char}" if char in _TCL_SPECIAL or char.isspace() else char
                   for char in text)


def script(req: ring.Request, found: dict, libraries: list[Path], netlist: Path, top: str, slews: dict,
           time_unit: float, sdf_in: Path | None = None, sdf_out: Path | None = None, digits: int = DIGITS) -> str:
    stages = stage_nets(req, found)
    levels = sorted({level for *_, sides, _, _ in stages for level in sides.values()})
    disables = []
    for name, plan, pin, sides, _, _ in stages:
        disables += [f"set_disable_timing [get_pins {name}/{side}]" for side in sides]
        if len(plan.states[pin].sensitizing) > 1:
            when = logic.when_text(tuple(sorted(sides.items(), key=lambda item: plan.cell.inputs.index(item[0]))))
            disables += [f"foreach edge [get_timing_edges -from [get_pins {name}/{pin}] -to [get_pins {name}/{plan.cell.outputs[0]}]] {{",
                         f'  if {{[string map {{* & " " "" ( "" ) ""}} [sta::Edge_cond $edge]] != "{when}"}} {{ set_disable_timing $edge }}',
                         "}"]
    dcalc = []
    for name, plan, pin, _, _, _ in stages[:-1]:
        dcalc += [f'puts "opal: dcalc {name}"',
                  f"report_dcalc -digits {digits} -from [get_pins {name}/{pin}] -to [get_pins {name}/{plan.cell.outputs[0]}]"]
    return Template((characterise.DECKS / "sta_ring.tcl").read_text()).substitute(
        name=req.name, libraries="\n".join(f"read_liberty {tcl_word(Path(path).resolve())}" for path in libraries),
        netlist=tcl_word(netlist), top=top,
        sdf_in=f"read_sdf {tcl_word(sdf_in)}" if sdf_in else "",
        cases="\n".join(f"set_case_analysis {level} [get_ports tie_{'hi' if level else 'lo'}]" for level in levels),
        disables="\n".join(disables),
        rise=f"{slews['rise'] / time_unit:.6g}", fall=f"{slews['fall'] / time_unit:.6g}", dcalc="\n".join(dcalc),
        digits=digits, sdf_out=f"write_sdf -digits {digits} {tcl_word(sdf_out)}" if sdf_out else "")


def run_sta(text: str, folder: Path, name: str) -> str:
    """The log of one OpenSTA run; a warning, an error or a failed exit stops the check."""
    if shutil.which("sta") is None:
        raise OpalError("OpenSTA (sta) is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.tcl"
    path.write_text(text)
    done = subprocess.run(["sta", "-no_init", "-exit", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line.strip() for line in log.splitlines() if _PROBLEM.match(line)]
    if problems:
        raise OpalError(f"OpenSTA reported {problems[0]!r}" + (f" and {len(problems) - 1} more" if len(problems) > 1 else "")
                        + f" in {folder / name}.log")
    if done.returncode != 0:
        raise OpalError(f"OpenSTA exited with {done.returncode}; see {folder / name}.log")
    if "opal: end" not in log:
        raise OpalError(f"OpenSTA stopped before the end of {path}; see {folder / name}.log")
    return log


# ----------------------------------------------------------------------
# Reading the log
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Table:
    slew: float
    load: float = 0.0
    columns: list = dataclasses.field(default_factory=list)
    rows: list = dataclasses.field(default_factory=list)       # (index_1 value, [values])
    value: float | None = None


@dataclasses.dataclass
class Block:
    """One arc as report_dcalc prints it, in library units."""
    group: int
    pin: str
    in_edge: str
    output: str
    out_edge: str
    tables: list = dataclasses.field(default_factory=list)
    delay: float | None = None
    slew: float | None = None
    decimals: int = 0


def sections(log: str) -> dict:
    """{marker: lines} between the 'opal: ...' lines of the script."""
    found, current = {}, None
    for line in log.splitlines():
        if line.startswith("opal: "):
            current = line[len("opal: "):].strip()
            if current in found:
                raise OpalError(f"the OpenSTA log holds the marker {current!r} twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    return found


def decimals(text: str) -> int:
    return len(text.split(".", 1)[1]) if "." in text and "e" not in text.lower() else 0


def read_dcalc(lines: list[str], where: str) -> list[Block]:
    """Every arc block of one report_dcalc; a line of any other form fails."""
    blocks, group, table = [], -1, None
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line:
            continue
        kind, match = next(((kind, pattern.match(line)) for kind, pattern in _LINES.items() if pattern.match(line)),
                           (None, None))
        if kind is None:
            raise OpalError(f"{where}, line {number}: cannot read {line!r}")
        if kind == "library":
            group += 1
        elif kind == "arc":
            if group < 0:
                raise OpalError(f"{where}, line {number}: an arc before its library line")
            blocks.append(Block(group, match[1], EDGES[match[2]], match[3], EDGES[match[4]]))
        elif kind in ("slew", "load", "columns", "row", "value", "delay", "result") and not blocks:
            raise OpalError(f"{where}, line {number}: {line!r} before any arc")
        elif kind == "slew":
            table = Table(float(match[1]))
            blocks[-1].tables.append(table)
        elif kind in ("load", "columns", "row", "value") and table is None:
            raise OpalError(f"{where}, line {number}: {line!r} outside a table")
        elif kind == "load":
            table.load = float(match[1])
        elif kind == "columns":
            table.columns = [float(value) for value in match[1].split()]
        elif kind == "row":
            table.rows.append((float(match[1]), [float(value) for value in match[2].split()]))
        elif kind == "value":
            table.value = float(match[1])
        elif kind == "delay":
            blocks[-1].delay, blocks[-1].decimals = float(match[1]), decimals(match[1])
        elif kind == "result":
            blocks[-1].slew = float(match[1])
            blocks[-1].decimals = min(blocks[-1].decimals, decimals(match[1]))
    for block in blocks:
        if block.delay is None or block.slew is None or len(block.tables) != 2:
            raise OpalError(f"{where}: the {block.pin} {block.in_edge} arc lacks its delay, slew or tables")
    if not blocks:
        raise OpalError(f"{where}: report_dcalc printed no arc")
    return blocks


def read_arrival(lines: list[str], where: str) -> tuple[float, int]:
    """(data arrival time, its decimals) of one report_checks."""
    found = [_ARRIVAL.match(line) for line in lines]
    found = [match for match in found if match]
    if len(found) != 1:
        raise OpalError(f"{where}: report_checks gave {len(found)} data arrival times, where one is due")
    return float(found[0][1]), decimals(found[0][1])


def fine_enough(decimal_count: int, time_unit: float, bound: float, where: str) -> None:
    """The printed resolution must be at most a fifth of the bound, or a miss could hide in the rounding."""
    resolution = 10.0 ** -decimal_count * time_unit
    if resolution > FINEST_SHARE * bound * (1 + 1e-9):
        raise OpalError(f"{where}: OpenSTA printed {decimal_count} decimals, a resolution of "
                        f"{resolution * 1e12:g} ps, coarser than a fifth of the {bound * 1e12:g} ps bound")


# ----------------------------------------------------------------------
# Which when arc a block is
# ----------------------------------------------------------------------

def liberty_groups(path: Path, cell: str, pin: str) -> list[dict]:
    """[{"when": text or "", "tables": {name: (index_1, index_2, values)}}] of PIN's timing groups, in file order."""
    library = parse_liberty(path.read_text())
    groups = []
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') != cell:
            continue
        for output in group.get_groups("pin"):
            for timing in output.get_groups("timing"):
                if str(timing["related_pin"]).strip('"') != pin:
                    continue
                tables = {}
                for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    table = timing.get_groups(name)[0]
                    tables[name] = (table.get_array("index_1").ravel().tolist(), table.get_array("index_2").ravel().tolist(),
                                    table.get_array("values").tolist())
                when = timing.get_attributes("when")
                groups.append({"when": str(when[0]).strip('"') if when else "", "tables": tables})
    if not groups:
        raise OpalError(f"{path} has no timing group of {cell} related to {pin}")
    return groups


def matches(printed: Table, table: tuple, tolerance: float) -> bool:
    """Whether the corners that OpenSTA printed are those of TABLE."""
    index_1, index_2, values = table

    def position(index: list, value: float) -> int | None:
        found = [i for i, entry in enumerate(index) if abs(entry - value) <= tolerance * max(1.0, abs(value))]
        return found[0] if len(found) == 1 else None

    columns = [position(index_2, value) for value in printed.columns]
    if not printed.rows or None in columns:
        return False
    for slew, row in printed.rows:
        i = position(index_1, slew)
        if i is None or len(row) != len(columns):
            return False
        if any(abs(values[i][j] - value) > tolerance for j, value in zip(columns, row)):
            return False
    return True


def pick(blocks: list[Block], groups: list[dict], when: str, decimal_count: int, where: str) -> dict:
    """{out_edge: Block} of the timing group whose when is WHEN, each printed group matched by its table corners."""
    tolerance = 0.6 * 10.0 ** -decimal_count
    chosen = {}
    for group in sorted({block.group for block in blocks}):
        members = [block for block in blocks if block.group == group]
        found = [candidate for candidate in groups
                 if all(matches(block.tables[0], candidate["tables"][f"cell_{block.out_edge}"], tolerance)
                        and matches(block.tables[1], candidate["tables"][f"{block.out_edge}_transition"], tolerance)
                        for block in members)]
        if len(found) != 1:
            raise OpalError(f"{where}: printed arc group {group + 1} matches {len(found)} timing groups of the Liberty")
        if found[0]["when"] == when:
            for block in members:
                if block.out_edge in chosen:
                    raise OpalError(f"{where}: two printed arcs give the {block.out_edge} edge of the {when or 'only'} arc")
                chosen[block.out_edge] = block
    if sorted(chosen) != ["fall", "rise"]:
        raise OpalError(f"{where}: report_dcalc printed no {'/'.join(sorted({'rise', 'fall'} - set(chosen)))} arc "
                        f"for {when or 'the unconditional timing group'}")
    return chosen


# ----------------------------------------------------------------------
# Timed path in ngspice
# ----------------------------------------------------------------------

def path_deck(req: ring.Request, found: dict, slews: dict, period: float) -> tuple[str, list[str]]:
    """The opened ring driven at its port by the driver waveform at SLEWS, both edges, into its second enable gate."""
    plan = found[req.stage[0]].plan
    vdd, header = plan.corner.vdd, plan.header
    settle = period + characterise.SETTLE_FLOOR
    start, second, stop, wave = characterise.edges(plan, slews, settle)
    lines = []
    for name, stage_plan, pin, sides, net_in, net_out in stage_nets(req, found):
        nets = {pin: net_in, stage_plan.cell.outputs[0]: net_out} | {side: "vdd" if level else "0"
                                                                      for side, level in sides.items()}
        lines.append(instance(stage_plan, f"x{name}", nets))
    measures, names = [], []
    for tag, in_edge, begin in (("rise", "rise", start), ("fall", "fall", second)):
        out_edge = in_edge if req.stages % 2 == 0 else ("fall" if in_edge == "rise" else "rise")
        trig, targ = header.input_threshold[in_edge] * vdd, header.output_threshold[out_edge] * vdd
        measures.append(f"meas tran path_{tag} trig v(in) val={trig:.6g} {in_edge}=1 td={begin:.6e} "
                        f"targ v(out) val={targ:.6g} {out_edge}=1 td={begin:.6e}")
        names.append(f"path_{tag}")
    step = period / transient.STEPS_PER_PERIOD
    netlists = sorted({str(found[name].plan.netlist.resolve()) for name in (req.stage[0], req.enable[0])})
    deck = Template((characterise.DECKS / "sta_path.sp").read_text()).substitute(
        name=req.name, kit=req.kit, corner=req.corner,
        models="\n".join(plan.kit.model_lines(plan.corner, characterise.BUILD)),
        netlists="\n".join(f'.include "{path}"' for path in netlists), temperature=f"{plan.corner.temperature:g}",
        supplies=f"vvdd vdd 0 {vdd}", source=f"vin in 0 pwl({wave})", path="\n".join(lines),
        step=f"{step / 10:.4e}", stop=f"{stop:.6e}", step_max=f"{step:.4e}", measures="\n".join(measures))
    return deck, names


# ----------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------

def folder(req: ring.Request) -> Path:
    return characterise.BUILD / "check" / "sta" / req.kit / req.corner / req.name


def libraries(req: ring.Request) -> list[Path]:
    paths = [characterise.BUILD / "lib" / req.kit / req.corner / f"{cell}.lib"
             for cell in dict.fromkeys((req.stage[0], req.enable[0]))]
    for path in paths:
        if not path.is_file():
            raise OpalError(f"{path} is missing; run opal-ring caps --kit {req.kit} --built first")
    return paths


def sta_reference(req: ring.Request) -> list:
    """report_dcalc of every arc against the calculator in its Liberty mode, the path against ngspice, and the
    path read back from the written SDF."""
    from ..characterise.comparison import Comparison, run_cached

    found = from_sessions(req)
    solved = ring.calculate(req, found, "liberty")
    plan = found[req.stage[0]].plan
    unit = plan.header.time_unit
    here = folder(req)
    here.mkdir(parents=True, exist_ok=True)
    text, top = verilog(req, found)
    netlist = here / "opened.v"
    with files.atomic(netlist) as temporary:
        temporary.write_text(text)
    slews = solved.stages[0].input_slew
    paths = libraries(req)
    log = run_sta(script(req, found, paths, netlist.resolve(), top, slews, unit, sdf_out=(here / "opened.sdf").resolve()),
                  here, "opened")
    parts = sections(log)

    cell, pin, _ = req.stage
    common = dict(kit=req.kit, reference="sta", cell=transient.label(req), pin=pin,
                  position=ring.position(found[cell].plan.positions[pin]), unit="ps")
    rows = []
    by_cell = {cell: path for cell, path in zip(dict.fromkeys((req.stage[0], req.enable[0])), paths)}
    for k, (name, stage_plan, stage_pin, _, _, _) in enumerate(stage_nets(req, found)[:-1]):
        where = f"{req.name} {name}"
        if f"dcalc {name}" not in parts:
            raise OpalError(f"{where}: the OpenSTA log has no report_dcalc of this stage")
        blocks = read_dcalc(parts[f"dcalc {name}"], where)
        groups = liberty_groups(by_cell[stage_plan.cell.name], stage_plan.cell.name, stage_pin)
        stage = solved.stages[k]
        when = logic.when_text(stage.state) if len(groups) > 1 else ""
        least = min(block.decimals for block in blocks)
        fine_enough(least, unit, DCALC_BOUND_PS * 1e-12, where)
        for edge, block in pick(blocks, groups, when, least, where).items():
            for role, project, value in ((f"stage {k} delay", stage.delay[edge], block.delay * unit),
                                         (f"stage {k} slew", stage.output_slew[edge], block.slew * unit)):
                rows.append(Comparison(**common, state=logic.state_text(stage.state), edge=edge, role=role,
                                       project=project, value=value, bound_pct=DCALC_BOUND_PCT,
                                       bound_abs=DCALC_BOUND_PS * 1e-12))

    arrival = {}
    for edge in ("rise", "fall"):
        where = f"{req.name} path {edge}"
        if f"path {edge}" not in parts:
            raise OpalError(f"{where}: the OpenSTA log has no report_checks of this edge")
        arrival[edge], places = read_arrival(parts[f"path {edge}"], where)
        fine_enough(places, unit, SDF_BOUND_PS * 1e-12, where)

    deck, names = path_deck(req, found, slews, solved.period)
    simulated = run_cached(deck, plan, here / "path", names)
    state = logic.state_text(solved.stages[1].state)
    for edge in ("rise", "fall"):
        rows.append(Comparison(**common, state=state, edge=edge, role="timed path", project=arrival[edge] * unit,
                               value=simulated["values"][f"path_{edge}"], bound_pct=PATH_BOUND_PCT, bound_abs=0.0,
                               seconds=simulated["seconds"]))

    again = sections(run_sta(script(req, found, paths, netlist.resolve(), top, slews, unit,
                                    sdf_in=(here / "opened.sdf").resolve()), here, "sdf"))
    for edge in ("rise", "fall"):
        where = f"{req.name} SDF path {edge}"
        if f"path {edge}" not in again:
            raise OpalError(f"{where}: the OpenSTA log has no report_checks of this edge")
        value, _ = read_arrival(again[f"path {edge}"], where)
        rows.append(Comparison(**common, state=state, edge=edge, role="path from SDF", project=value * unit,
                               value=arrival[edge] * unit, bound_pct=0.0, bound_abs=SDF_BOUND_PS * 1e-12))
    return rows
