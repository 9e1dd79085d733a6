# ----------------------------------------------------------------------
# characterise.py    One cell at one corner in one session
# ----------------------------------------------------------------------

import dataclasses
import os
from pathlib import Path
from string import Template

import numpy as np

from ..errors import OpalError
from ..kit import kits, logic, netlist
from ..kit.logic import CLAMPED, State
from . import cache, driver, measure

DECKS = Path(__file__).parents[1] / "decks"
BUILD = Path(os.environ.get("OPAL_RING_BUILD", "build"))

# ----------------------------------------------------------------------
# Grid and window settings
# ----------------------------------------------------------------------

SLEW_POINTS     = 10         # input slews of the geometric base index
SLEW_SPLIT      = (7, 8)     # base intervals split in two, where delay bends most against slew
LOAD_STEP       = 2.2        # largest ratio between neighbouring loads, unless the kit row sets a finer one
LOAD_POINTS     = 8          # least loads of each NLDM index
HELD_SLEW_EVERY = 2          # held states take every second slew of the index
FIRST_SLEW      = 5e-12      # s
SLOW_SLEW       = 6e-9       # s, the quasi-static capacitance point
LEAD_TIME       = 50e-12     # s, before the first edge
WINDOW_OHMS     = 12e3       # bound on drive resistance, sizes the settle window
SETTLE_TAUS     = 6
SETTLE_FLOOR    = 0.3e-9     # s
PARASITIC_LOAD  = 5e-15      # F, added to the load when sizing the window
STEPS_PER_RUN   = 500        # least time points of one transient
CLAMP_STEP      = 20e-12     # s, the clamped output's move between edges
SETTLED_SHARE   = 0.02       # of the supply, output level before the next edge
CAP_CYCLES      = 2          # rise-fall cycles of a capacitance point, the last one measured



@dataclasses.dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    state: State
    sense: str


@dataclasses.dataclass(frozen=True)
class Point:
    name: str
    kind: str                 # "arc" or "cap"
    pin: str
    state: State
    slew: float
    load: float = 0.0
    output: str = ""
    sense: str = ""
    holding: bool = False
    clamped: bool = False
    copy: int = 0             # arc points: the arc bench copy, the index of the arc in the plan


@dataclasses.dataclass
class Plan:
    kit: kits.Kit
    corner: kits.Corner
    header: kits.Header
    cell: kits.KitCell
    netlist: Path
    subckt: netlist.Subckt
    functions: dict
    states: dict              # pin -> logic.PinStates
    positions: dict           # pin -> {"n": int, "p": int}
    slews: np.ndarray
    loads: np.ndarray
    cap_slews: np.ndarray
    arcs: list
    points: list
    dc_vectors: list

    @property
    def label(self):
        return f"{self.kit.name} {self.cell.name} {self.corner.name}"

    @property
    def driver(self) -> driver.Waveform:
        return driver.load(self.kit.name)


# ----------------------------------------------------------------------
# Planning
# ----------------------------------------------------------------------

def geometric(first: float, last: float, count: int) -> np.ndarray:
    values = np.geomspace(first, last, count)
    values[0], values[-1] = first, last
    return values


def slew_index(first: float, last: float) -> np.ndarray:
    base = geometric(first, last, SLEW_POINTS)
    splits = [float(np.sqrt(base[index] * base[index + 1])) for index in SLEW_SPLIT]
    return np.array(sorted([*base, *splits]))


def load_index(first: float, last: float, step: float = LOAD_STEP) -> np.ndarray:
    count = max(LOAD_POINTS, int(np.ceil(np.log(last / first) / np.log(step))) + 1)
    return geometric(first, last, count)


def halved(slews: np.ndarray) -> np.ndarray:
    """The index with the geometric middle of every interval added."""
    middles = np.sqrt(slews[:-1] * slews[1:])
    return np.array(sorted([*slews, *middles]))


def held_slews(slews: np.ndarray) -> np.ndarray:
    """Every second slew and the last; held capacitance hardly moves with slew, because the output stands."""
    chosen = list(slews[::HELD_SLEW_EVERY])
    if chosen[-1] != slews[-1]:
        chosen.append(slews[-1])
    return np.array(chosen)


def plan(kit: kits.Kit, corner: kits.Corner, cell_name: str) -> Plan:
    header = kits.corner_header(kit, corner)
    cell = kits.kit_cell(kit, corner, cell_name)
    path = kit.cell_netlist(cell_name, BUILD)
    subckt = netlist.read_subckt(path, cell_name)
    if len(cell.outputs) != 1:
        raise OpalError(f"{cell_name}: only single-output cells are characterised, it has {', '.join(cell.outputs)}")
    output = cell.outputs[0]
    function = logic.Function(cell.functions[output])
    unknown = set(function.inputs) - set(cell.inputs)
    if unknown:
        raise OpalError(f"{cell_name}: function {function.text!r} names {', '.join(sorted(unknown))}, which are no inputs")

    states = {pin: logic.side_states(function, list(cell.inputs), pin) for pin in cell.inputs}
    positions = netlist.stack_positions(subckt, output, list(cell.inputs), set(kit.power), set(kit.ground))

    slews = slew_index(FIRST_SLEW, max(cell.slew_range[1], FIRST_SLEW * 10))
    loads = load_index(*cell.load_range, kit.load_steps.get(cell_name, LOAD_STEP))
    # Switching C bends sharply with slew and peaks where the output swings inside the threshold window
    # (sky130 nor3_2 C rising, between 119 and 422 ps), so it is measured half way between index slews too.
    cap_slews = halved(slews)

    arcs, points = [], []
    for pin in cell.inputs:
        pin_states = states[pin]
        if pin_states.sense == "non_unate":
            raise OpalError(f"{cell_name}: {pin} is non-unate, which the arc bench does not drive")
        for state in pin_states.sensitizing:
            arc = Arc(pin, output, state, pin_states.sense)
            arcs.append(arc)
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    points.append(Point(f"a{len(points)}", "arc", pin, state, float(slew), float(load), output, arc.sense,
                                        copy=len(arcs) - 1))
        for holding, group in ((False, pin_states.sensitizing), (True, pin_states.holding or (CLAMPED,))):
            for state in group:
                for slew in [*(held_slews(slews) if holding else cap_slews), SLOW_SLEW]:
                    points.append(Point(f"c{len(points)}", "cap", pin, state, float(slew), 0.0, output,
                                        pin_states.sense, holding, state == CLAMPED))

    functions = {output: function}
    dc_vectors = list(logic.vectors(list(cell.inputs)))
    return Plan(kit, corner, header, cell, path, subckt, functions, states, positions, slews, loads, cap_slews,
                arcs, points, dc_vectors)


# ----------------------------------------------------------------------
# Deck rendering
# ----------------------------------------------------------------------

def settle_time(load: float) -> float:
    return SETTLE_FLOOR + SETTLE_TAUS * WINDOW_OHMS * (load + PARASITIC_LOAD)


def edge_window(plan: Plan, slew: float, edge: str, settle: float) -> float:
    """Time from an input edge's start until the next edge may start.

    The output crosses before the input passes its far slew threshold, or within SETTLE of it under a heavy
    load, so the window follows that crossing rather than the end of the input's tail. The input still
    rests at its rail for SETTLE_FLOOR before it moves again.
    """
    wave, header = plan.driver, plan.header
    far = header.slew_upper[edge] if edge == "rise" else header.slew_lower[edge]
    return max(wave.duration(slew, header, edge) + SETTLE_FLOOR, wave.reach(slew, header, edge, far) + settle)


def cycles(plan: Plan, slews: dict, settle: float, count: int = 1, start: float = LEAD_TIME) -> list[tuple]:
    """[(rising edge start, falling edge start, end)] of COUNT rise-fall cycles of the driver waveform."""
    found = []
    for _ in range(count):
        second = start + edge_window(plan, slews["rise"], "rise", settle)
        stop = second + edge_window(plan, slews["fall"], "fall", settle)
        found.append((start, second, stop))
        start = stop
    return found


def edges(plan: Plan, slews: dict, settle: float, start: float = LEAD_TIME, count: int = 1):
    """(last rising edge start, last falling edge start, stop time, PWL text) of COUNT rise-fall cycles."""
    vdd, header, wave = plan.corner.vdd, plan.header, plan.driver
    points = []
    found = cycles(plan, slews, settle, count, start)
    for first, second, _ in found:
        points += wave.edge(first, slews["rise"], header, "rise", vdd) + wave.edge(second, slews["fall"], header, "fall", vdd)
    first, second, stop = found[-1]
    return first, second, stop, f"0 0 {driver.pwl(points)} {stop * 2:.6e} 0"


def pulse(plan: Plan, point: Point):
    """(times of the measured rising and falling edge starts, stop time, PWL text of the pulse).

    A capacitance point measures the second of two cycles, because a floating stack node keeps the charge of
    the edge before: sg13g2_a21oi_1 A2 took 3.29 fF on a first rising edge from its DC operating point and
    3.19 fF on every later one, as in a ring.
    """
    settle = settle_time(point.load if point.kind == "arc" else PARASITIC_LOAD * 2)
    return edges(plan, {"rise": point.slew, "fall": point.slew}, settle, count=CAP_CYCLES if point.kind == "cap" else 1)


def constant(level: float) -> str:
    return f"0 {level} 1 {level}"


def node(bench: str, pin: str) -> str:
    """Net of an input or output in a bench: "nK" is the copy of arc K, "c_PIN" the capacitance bench of PIN."""
    return f"{bench}__{pin.lower()}"


def bench(point: Point) -> str:
    if point.kind == "arc":
        return f"n{point.copy}"
    return f"{'h' if point.clamped else 'c'}_{point.pin.lower()}"


def instance(plan: Plan, name: str, mapping: dict) -> str:
    ports = []
    for port in plan.subckt.ports:
        if port in mapping:
            ports.append(mapping[port])
        elif port in plan.kit.power:
            ports.append("vdd")
        elif port in plan.kit.ground:
            ports.append("0")
        else:
            raise OpalError(f"{plan.cell.name}: port {port} is neither a pin nor a supply of {plan.kit.name}")
    return f"{name} {' '.join(ports)} {plan.cell.name}"


def output_edge(sense: str, input_edge: str) -> str:
    if sense == "positive_unate":
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


def benches(plan: Plan) -> list[str]:
    """A copy of the arc bench for every arc, then the capacitance benches of the points."""
    return [f"n{index}" for index in range(len(plan.arcs))] + sorted(
        {bench(point) for point in plan.points if point.kind == "cap"})


def groups(plan: Plan) -> list[list[Point]]:
    """The points of each transient, in plan order.

    Every device of the deck is evaluated at every time point, the benches that rest too, so one transient
    drives every bench that has a point of the same kind, slew and load: each arc's copy at one (slew, load),
    and each pin's capacitance bench, or clamped copy, at one slew. The points of a group have the same edges
    and stop time, so each is measured as it would be alone, within the solver's tolerance.
    """
    keyed = {}
    for point in plan.points:
        keyed.setdefault((point.kind, point.slew, point.load), {}).setdefault(bench(point), []).append(point)
    found = []
    for by_bench in keyed.values():
        for index in range(max(len(points) for points in by_bench.values())):
            found.append([points[index] for points in by_bench.values() if index < len(points)])
    return found


def clamp_wave(plan: Plan, point: Point) -> str:
    """The output held at its level before each edge, moved between the edges."""
    vdd, function = plan.corner.vdd, plan.functions[point.output]
    settle = settle_time(PARASITIC_LOAD * 2)
    before, after = vdd * function({point.pin: 0}), vdd * function({point.pin: 1})
    points, level, moves = [(0.0, before)], before, []
    for first, second, stop in cycles(plan, {"rise": point.slew, "fall": point.slew}, settle, CAP_CYCLES):
        rise_end = first + plan.driver.duration(point.slew, plan.header, "rise")
        fall_end = second + plan.driver.duration(point.slew, plan.header, "fall")
        moves += [((rise_end + second) / 2, after), ((fall_end + stop) / 2, before)]
    for middle, new in moves[:-1]:
        points += [(middle, level), (middle + CLAMP_STEP, new)]
        level = new
    points.append((points[-1][0] * 2, level))
    return " ".join(f"{time:.6e} {volts:g}" for time, volts in points)


def resting_clamp(plan: Plan) -> str:
    """The clamp source of a clamped bench that rests: the output level with every input low."""
    function = plan.functions[plan.cell.outputs[0]]
    return constant(plan.corner.vdd * function({pin: 0 for pin in plan.cell.inputs}))


def group_lines(plan: Plan, group: list[Point], sources: dict) -> tuple[list[str], list[str]]:
    """(control lines, names of the printed values) of one transient and its points."""
    vdd = plan.corner.vdd
    first, second, stop, wave = pulse(plan, group[0])
    if any(pulse(plan, point)[2:] != (stop, wave) for point in group[1:]):
        raise OpalError(f"{plan.label}: the points {', '.join(point.name for point in group)} differ in their edges")
    lines = [f"* {point.name} {point.kind} {point.pin} {logic.state_text(point.state)} slew {point.slew:.4e} "
             f"load {point.load:.4e}" for point in group]

    # Benches outside the group rest with their inputs low and any clamp at the level that this gives
    wanted = {f"v{node(name, pin)}": constant(0) for name in benches(plan) for pin in plan.cell.inputs}
    wanted |= {f"vclamp_{name[2:]}": resting_clamp(plan) for name in benches(plan) if name.startswith("h_")}
    for point in group:
        levels = dict(point.state)
        for pin in plan.cell.inputs:
            wanted[f"v{node(bench(point), pin)}"] = wave if pin == point.pin else constant(vdd * levels[pin])
        if point.clamped:
            wanted[f"vclamp_{point.pin.lower()}"] = clamp_wave(plan, point)
    for source, text in wanted.items():
        if sources.get(source) != text:
            lines.append(f"alter @{source}[pwl] = [ {text} ]")
            sources[source] = text
    for point in group:
        load = f"c{bench(point)}"
        if point.kind == "arc" and sources.get(load) != point.load:
            lines.append(f"alter {load} = {point.load:.6e}")
            sources[load] = point.load

    step = stop / STEPS_PER_RUN
    lines.append(f"tran {step / 10:.4e} {stop + LEAD_TIME:.6e} 0 {step:.4e}")
    names = []
    for point in group:
        point_lines, point_names = measure_lines(plan, point, first, second, stop)
        lines += point_lines
        names += point_names
    lines.append("destroy all")
    return lines, names


def measure_lines(plan: Plan, point: Point, first: float, second: float, stop: float) -> tuple[list[str], list[str]]:
    """(meas and wrdata lines, names of the printed values) of one point after its transient."""
    vdd, header = plan.corner.vdd, plan.header
    lines, names = [], []
    source, out = node(bench(point), point.pin), node(bench(point), point.output)
    if point.kind == "arc":
        for tag, in_edge, start in (("1", "rise", first), ("2", "fall", second)):
            out_edge = output_edge(point.sense, in_edge)
            count = "rise=1" if in_edge == "rise" else "fall=1"
            out_count = f"{out_edge}=1"
            trig = header.input_threshold[in_edge] * vdd
            targ = header.output_threshold[out_edge] * vdd
            lines += [
                f"meas tran {point.name}_d{tag} trig v({source}) val={trig:.6g} {count} td={start - LEAD_TIME / 2:.6e} "
                f"targ v({out}) val={targ:.6g} {out_count} td={start:.6e}",
                slew_measure(plan, f"{point.name}_t{tag}", out, out_edge, start),
            ]
            names += [f"{point.name}_d{tag}", f"{point.name}_t{tag}"]
        lines += [f"meas tran {point.name}_v1 find v({out}) at={second:.6e}",
                  f"meas tran {point.name}_v2 find v({out}) at={stop:.6e}"]
        names += [f"{point.name}_v1", f"{point.name}_v2"]
    else:
        lines.append(f"wrdata {point.name}.txt v({source}) i(v{source}) v({out})")
        if not point.clamped:
            lines += [f"meas tran {point.name}_v1 find v({out}) at={second:.6e}",
                      f"meas tran {point.name}_v2 find v({out}) at={stop:.6e}"]
            names += [f"{point.name}_v1", f"{point.name}_v2"]
    return lines, names


def slew_measure(plan: Plan, name: str, node: str, edge: str, begin: float) -> str:
    """A meas line of NODE's transition between the slew thresholds on EDGE, after BEGIN."""
    vdd, header = plan.corner.vdd, plan.header
    low, high = header.slew_lower[edge] * vdd, header.slew_upper[edge] * vdd
    first, last = (low, high) if edge == "rise" else (high, low)
    return (f"meas tran {name} trig v({node}) val={first:.6g} {edge}=1 td={begin:.6e} "
            f"targ v({node}) val={last:.6g} {edge}=1 td={begin:.6e}")


def dc_lines(plan: Plan, sources: dict) -> tuple[list[str], list[str]]:
    vdd, lines, names = plan.corner.vdd, [], []
    output = plan.cell.outputs[0]
    for index, vector in enumerate(plan.dc_vectors):
        lines.append(f"* dc{index} {' '.join(f'{pin}={level}' for pin, level in vector.items())}")
        for pin, level in vector.items():
            source, text = f"v{node('n0', pin)}", constant(vdd * level)
            if sources.get(source) != text:
                lines.append(f"alter @{source}[pwl] = [ {text} ]")
                sources[source] = text
        name = f"dc{index}_{output.lower()}"
        lines += ["op", f"let {name} = v({node('n0', output)})", f"print {name}", "destroy all"]
        names.append(name)
    return lines, names


def render(plan: Plan) -> tuple[str, list[str], list[str]]:
    """(deck, names of printed values, wrdata files)."""
    kit, corner, cell = plan.kit, plan.corner, plan.cell
    output = cell.outputs[0]
    supplies = [f"vvdd vdd 0 {corner.vdd}"]
    sources = [f"v{node(name, pin)} {node(name, pin)} 0 pwl({constant(0)})" for name in benches(plan) for pin in cell.inputs]
    arc_bench = []
    for index in range(len(plan.arcs)):
        name = f"n{index}"
        arc_bench += [instance(plan, f"x{name}", {pin: node(name, pin) for pin in cell.inputs} | {output: node(name, output)}),
                      f"c{name} {node(name, output)} 0 1f"]

    # Each pin has its own pair, because the load copy is driven on the measured pin.
    cap_bench = []
    for name in benches(plan)[len(plan.arcs):]:
        pin = next(pin for pin in cell.inputs if name[2:] == pin.lower())
        inputs = {other: node(name, other) for other in cell.inputs}
        if name.startswith("h_"):
            cap_bench.append(instance(plan, f"xclamped_{pin.lower()}", inputs | {output: node(name, output)}))
            cap_bench.append(f"vclamp_{pin.lower()} {node(name, output)} 0 pwl({resting_clamp(plan)})")
            continue
        cap_bench.append(instance(plan, f"xcap_{pin.lower()}", inputs | {output: node(name, output)}))
        cap_bench.append(instance(plan, f"xload_{pin.lower()}", inputs | {pin: node(name, output), output: node(name, "load")}))

    state = {}
    control, names = dc_lines(plan, state)
    files = []
    for group in groups(plan):
        lines, group_names = group_lines(plan, group, state)
        control += lines
        names += group_names
        files += [f"{point.name}.txt" for point in group if point.kind == "cap"]

    template = Template((DECKS / "session.sp").read_text())
    deck = template.substitute(
        cell=cell.name, kit=kit.name, corner=corner.name,
        models="\n".join(kit.model_lines(corner, BUILD)), netlist=str(plan.netlist.resolve()), temperature=f"{corner.temperature:g}",
        supplies="\n".join(supplies), sources="\n".join(sources), arc_bench="\n".join(arc_bench),
        cap_bench="\n".join(cap_bench), points="\n".join(control))
    return deck, names, files


# ----------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Session:
    plan: Plan
    deck: str
    names: list
    files: list
    folder: Path

    @property
    def transients(self):
        return len(groups(self.plan))

    @property
    def weight(self):
        """Transients times the benches of the deck, the cost of a session on either kit."""
        return self.transients * len(benches(self.plan))


def session(kit_name: str, cell: str, corner_name: str | None = None) -> Session:
    kit = kits.kit(kit_name)
    corner = kits.corner(kit, corner_name)
    kit.check_cell(cell)
    cell_plan = plan(kit, corner, cell)
    deck, names, files = render(cell_plan)
    folder = BUILD / "runs" / kit.name / corner.name / cell
    return Session(cell_plan, deck, names, files, folder)


def deck_key(deck: str, kit: kits.Kit, folder: Path) -> str:
    """Cache key of a deck run in FOLDER with the kit's .spiceinit."""
    environment = dict(os.environ) | kit.environment
    spiceinit = "\n".join(kit.spiceinit) + "\n"
    folders = cache.source_folders(folder.resolve(), spiceinit, environment)
    return cache.session_key(deck, spiceinit, environment, folders, root=BUILD, roots=kits.roots())


def store() -> cache.Store:
    return cache.Store(BUILD / "cache")


def key(job: Session) -> str:
    return deck_key(job.deck, job.plan.kit, job.folder)


def run(job: Session) -> tuple[dict, bool]:
    """(entry, taken from the cache). The entry holds every measurement of the session."""
    from .. import files
    from . import session as spice

    # A stored entry is read without the lock, so a read-only build still serves it
    entries = store()
    entry_key = key(job)
    entry = entries.get(entry_key, cache.SESSION)
    if entry is not None:
        return entry, True

    purpose = f"the session of {job.plan.label} could not be cached"
    for folder in (entries.path(entry_key).parent, job.folder, job.folder.parent):
        files.writable(folder, purpose)
    with spice.locked(job.folder) as held:
        # Read again, because another process may have stored it while this one waited
        entry = entries.get(entry_key, cache.SESSION)
        if entry is not None:
            return entry, True
        return run_session(job, entries, entry_key, held), False


def run_session(job: Session, entries: cache.Store, entry_key: str, held=lambda: True) -> dict:
    from . import session as spice

    kit = job.plan.kit
    log, seconds = spice.run(job.deck, job.folder, list(kit.spiceinit), kit.environment)
    values = spice.parse_values(log, job.names, f"{job.folder}/session.log")
    slew_charges, delay_charges = charges(job)
    entry = {"cell": job.plan.cell.name, "kit": kit.name, "corner": job.plan.corner.name, "seconds": seconds,
             "transients": job.transients, "points": len(job.plan.points), "values": values,
             "charges": slew_charges, "delay_charges": delay_charges}
    settled(job.plan, values)

    # Once the lock file is gone another process may have used the folder, so its files may not be this session's
    if not held():
        raise OpalError(f"the lock file beside {job.folder} was removed while the session ran, so its results are "
                        f"not cached; run it again")
    entries.keep(entry_key, entry, f"the session of {job.plan.label}")
    for name in job.files:
        (job.folder / name).unlink()

    # The key that the folder last ran under, so that a later miss can tell a changed key from a lost entry
    (job.folder / "session.key").write_text(entry_key + "\n")
    return entry


def charges(job: Session) -> tuple[dict, dict]:
    """({point: {edge: F}} between the slew thresholds, the same from the rail to the delay threshold)."""
    plan, header, vdd = job.plan, job.plan.header, job.plan.corner.vdd
    window, delay = {}, {}
    for point in plan.points:
        if point.kind != "cap":
            continue
        time, volts, current, _ = measure.read_wrdata(job.folder / f"{point.name}.txt", 3)
        first, second, _, _ = pulse(plan, point)
        window[point.name], delay[point.name] = {}, {}
        for edge, start in (("rise", first), ("fall", second)):
            lower, upper = header.slew_lower[edge] * vdd, header.slew_upper[edge] * vdd
            window[point.name][edge] = measure.charge_capacitance(time, volts, current, lower, upper, edge,
                                                                  after=start - LEAD_TIME / 2)
            rail = 0.0 if edge == "rise" else vdd
            delay[point.name][edge] = measure.charge_from_rail(time, volts, current, start, rail,
                                                               header.input_threshold[edge] * vdd, edge)
    return window, delay


def settled(plan: Plan, values: dict) -> None:
    """Every output reaches its rail before the next edge and at the end, or the window was too short."""
    vdd = plan.corner.vdd
    function = plan.functions[plan.cell.outputs[0]]
    for point in plan.points:
        if point.clamped:
            continue
        state = dict(point.state)
        before = function(state | {point.pin: 1})
        after = function(state | {point.pin: 0})
        for tag, level in (("v1", before), ("v2", after)):
            value = values[f"{point.name}_{tag}"]
            if abs(value - level * vdd) > SETTLED_SHARE * vdd:
                raise OpalError(f"{plan.label}: {point.name} ({point.kind} {point.pin} {logic.state_text(point.state)}, slew "
                                f"{point.slew * 1e12:.4g} ps, load {point.load * 1e15:.4g} fF) output is at {value:.4g} V "
                                f"where {level * vdd:g} V is due, so its window is too short")
    for index, vector in enumerate(plan.dc_vectors):
        output = plan.cell.outputs[0]
        value = values[f"dc{index}_{output.lower()}"]
        if abs(value - function(vector) * vdd) > 0.1 * vdd:
            raise OpalError(f"{plan.label}: at {logic.state_text(tuple(vector.items()))} the output sits at {value:.4g} V, "
                            f"but the function {function.text!r} gives {function(vector)}")


# ----------------------------------------------------------------------
# Direct runs at chosen points
# ----------------------------------------------------------------------

def input_pin(plan: Plan, pin: str) -> str:
    if pin not in plan.cell.inputs:
        raise OpalError(f"{plan.cell.name} has no input {pin}; its inputs are {', '.join(plan.cell.inputs)}")
    return pin


def direct(kit_name: str, cell: str, pin: str, at: list[tuple[float, float]], state=None) -> tuple[Plan, dict]:
    """One session of arc points at the (slew, load) pairs given, in the ring state unless STATE is given."""
    job = session(kit_name, cell)
    base = job.plan
    input_pin(base, pin)
    arcs = [arc for arc in base.arcs if arc.pin == pin and (state is None or arc.state == state)]
    if not arcs:
        raise OpalError(f"{cell} {pin} has no arc in that state")
    points = [Point(f"a{index}", "arc", pin, arc.state, float(slew), float(load), arc.output, arc.sense,
                    copy=arcs.index(arc))
              for arc in arcs for index, (slew, load) in enumerate(at, start=len(at) * arcs.index(arc))]
    probe = dataclasses.replace(base, points=points, arcs=arcs)
    deck, names, files = render(probe)
    folder = BUILD / "runs" / base.kit.name / base.corner.name / f"{cell}.direct"
    entry, _ = run(Session(probe, deck, names, files, folder))
    return probe, entry["values"]
