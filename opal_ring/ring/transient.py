# ----------------------------------------------------------------------
# transient.py    Ring transient: deck, crossings and traced inputs
# ----------------------------------------------------------------------

import contextlib
import dataclasses
import re
from pathlib import Path
from string import Template

import numpy as np

from .. import files
from ..characterise import characterise, driver, measure
from ..characterise.characterise import instance
from ..characterise.stages import from_sessions
from ..errors import OpalError
from ..kit import kits, logic
from . import ring

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

STOP_PERIODS    = 28         # predicted periods after the enable edge
STEPS_PER_PERIOD = 400       # least time steps of one predicted period
SKIP_CYCLES     = 5          # start-up cycles left out
LEAST_CYCLES    = 20         # cycles averaged at least
RETRY_LENGTH    = 2          # one repeat at this many times the length, where too few cycles were seen
ENABLE_AT       = 100e-12    # s, start of the enable edge
ENABLE_SLEW     = 50e-12     # s


class TooFewCycles(OpalError):
    """The transient stopped before enough cycles were seen."""


@dataclasses.dataclass(frozen=True)
class Measured:
    """Node crossings of a ring transient, averaged over the same cycles."""
    period: float
    cycles: int               # cycles averaged
    delay: list               # per stage: {output edge: s}
    seconds: float

    def mean(self, edge: str | None = None) -> float:
        chosen = self.delay[1:]
        if edge is None:
            return sum((stage["rise"] + stage["fall"]) / 2 for stage in chosen) / len(chosen)
        return sum(stage[edge] for stage in chosen) / len(chosen)


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def node(k: int) -> str:
    return f"n{k}"


def enable_levels(plan: characterise.Plan, pin: str, state) -> tuple[str, int, dict]:
    """(the side input that enables, its enabling level, every side level when enabled).

    The enabled levels are the ring state's; the enable input is the side input whose flip holds the output.
    """
    function = plan.functions[plan.cell.outputs[0]]
    levels = dict(state)
    for name in sorted(levels):
        flipped = levels | {name: 1 - levels[name]}
        if function(flipped | {pin: 0}) == function(flipped | {pin: 1}):
            return name, levels[name], levels
    raise OpalError(f"{plan.cell.name}: no single side input of {pin} holds the output, so the ring cannot be "
                    "held still before it starts")


def parts(req: ring.Request, found: dict) -> tuple[list[str], list[str], float]:
    """(enable source lines, stage instance lines, end of the enable edge) of the ring of REQ."""
    cell, pin, state = req.stage
    gate, gate_pin = req.enable
    plan, gate_plan = found[cell].plan, found[gate].plan
    stage_state = found[cell].pins[pin].ring_state if state is None else state
    gate_state = found[gate].pins[gate_pin].ring_state
    vdd, header = plan.corner.vdd, plan.header

    enable, level, gate_levels = enable_levels(gate_plan, gate_pin, gate_state)
    edge = "rise" if level else "fall"
    points = plan.driver.edge(ENABLE_AT, ENABLE_SLEW, header, edge, vdd)
    rail = 0.0 if level else vdd
    lines = [f"ven en 0 pwl(0 {rail:g} {driver.pwl(points)})"]

    def level_net(value: int) -> str:
        return "vdd" if value else "0"

    ring_lines = []
    nets = {name: level_net(value) for name, value in gate_levels.items()} | {enable: "en"}
    nets |= {gate_pin: node(req.stages - 1), gate_plan.cell.outputs[0]: node(0)}
    ring_lines.append(instance(gate_plan, "xs0", nets))
    for k in range(1, req.stages):
        nets = {name: level_net(value) for name, value in stage_state}
        nets |= {pin: node(k - 1), plan.cell.outputs[0]: node(k)}
        ring_lines.append(instance(plan, f"xs{k}", nets))
    return lines, ring_lines, points[-1][0]


def deck(req: ring.Request, found: dict, period: float, length: int = 1) -> str:
    """The ring of REQ, held by its enable gate, started by the driver waveform on the enable input."""
    kit = kits.kit(req.kit)
    cell, pin, _ = req.stage
    gate, gate_pin = req.enable
    plan = found[cell].plan
    vdd = plan.corner.vdd
    lines, ring_lines, end = parts(req, found)
    stop = end + STOP_PERIODS * period * length
    step = period / STEPS_PER_PERIOD
    netlists = sorted({str(found[name].plan.netlist.resolve()) for name in (cell, gate)})
    return Template((characterise.DECKS / "ring.sp").read_text()).substitute(
        stages=req.stages, cell=cell, pin=pin, gate=f"{gate} {gate_pin}", kit=kit.name, corner=plan.corner.name,
        models="\n".join(plan.kit.model_lines(plan.corner, characterise.BUILD)),
        netlists="\n".join(f'.include "{path}"' for path in netlists),
        temperature=f"{plan.corner.temperature:g}", supplies=f"vvdd vdd 0 {vdd}", enable="\n".join(lines),
        ring="\n".join(ring_lines), step=f"{step / 10:.4e}", stop=f"{stop:.6e}", step_max=f"{step:.4e}",
        nodes=" ".join(f"v({node(k)})" for k in range(req.stages)))


# ----------------------------------------------------------------------
# Tracing the simulated deck
# ----------------------------------------------------------------------

_INSTANCE = re.compile(r"^(xs(\d+))\s+(.*)$", re.M | re.I)


def traced(text: str, found: dict, stages: int) -> list[tuple[str, str, dict]]:
    """(cell, pin, stack position) of every stage, read from the deck: the pin on the previous stage's output net."""
    cells = {name: results.plan for name, results in found.items()}
    seen = {}
    for match in _INSTANCE.finditer(text):
        tokens = match.group(3).split()
        cell = tokens[-1]
        if cell not in cells:
            raise OpalError(f"stage {match.group(1)} instantiates {cell}, which is not a characterised cell here")
        plan = cells[cell]
        ports = plan.subckt.ports
        if len(tokens) - 1 != len(ports):
            raise OpalError(f"stage {match.group(1)} gives {len(tokens) - 1} nets for the {len(ports)} ports of {cell}")
        k = int(match.group(2))
        previous = node((k - 1) % stages)
        driven = [port for port, net in zip(ports, tokens[:-1]) if net == previous]
        if len(driven) != 1 or driven[0] not in plan.cell.inputs:
            raise OpalError(f"stage {k} takes the previous output {previous} on {driven or 'no port'}")
        seen[k] = (cell, driven[0], plan.positions[driven[0]])
    if sorted(seen) != list(range(stages)):
        raise OpalError(f"the deck holds stages {sorted(seen)}, where 0 to {stages - 1} are due")
    return [seen[k] for k in range(stages)]


def check_trace(req: ring.Request, found: dict, text: str) -> list[tuple[str, str, dict]]:
    """The traced inputs, or an error naming the first stage whose input or stack position was not the one asked."""
    stages = traced(text, found, req.stages)
    cell, pin, _ = req.stage
    wanted = found[cell].plan.positions[pin]
    gate, gate_pin = req.enable
    for k, (traced_cell, traced_pin, position) in enumerate(stages):
        due = (gate, gate_pin, found[gate].plan.positions[gate_pin]) if k == 0 else (cell, pin, wanted)
        if (traced_cell, traced_pin, position) != due:
            raise OpalError(f"stage {k} is traced to {traced_cell} {traced_pin} at stack position "
                            f"{ring.position(position)}, where {due[0]} {due[1]} at {ring.position(due[2])} was asked")
    return stages


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

def crossings(time: np.ndarray, volts: np.ndarray, level: float, edge: str) -> np.ndarray:
    """Every crossing of LEVEL on EDGE, interpolated linearly."""
    before, after = volts[:-1], volts[1:]
    found = np.flatnonzero((before < level) & (after >= level) if edge == "rise" else (before > level) & (after <= level))
    return time[found] + (level - volts[found]) / (volts[found + 1] - volts[found]) * (time[found + 1] - time[found])


def node_crossings(columns: np.ndarray, vdd: float, header) -> list[dict]:
    """Per node: crossing times of the input thresholds (as the next stage's input) and the output thresholds."""
    time, found = columns[0], []
    for volts in columns[1:]:
        found.append({f"{role}_{edge}": crossings(time, volts, vdd * getattr(header, f"{role}_threshold")[edge], edge).tolist()
                      for role in ("input", "output") for edge in ("rise", "fall")})
    return found


def average(nodes: list[dict], seconds: float = 0.0) -> Measured:
    """Period and stage delays over the cycles of node 0 after the start-up cycles.

    Stage k's output edge is matched with the last edge of its input node before it, so each cycle gives one
    rising and one falling delay.
    """
    starts = np.array(nodes[0]["output_rise"])
    cycles = len(starts) - 1 - SKIP_CYCLES
    if cycles < LEAST_CYCLES:
        raise TooFewCycles(f"the ring ran {max(len(starts) - 1, 0)} cycles, where {SKIP_CYCLES} start-up and "
                        f"{LEAST_CYCLES} averaged cycles are due")
    first, last = starts[SKIP_CYCLES], starts[-1]
    period = (last - first) / cycles

    delays = []
    count = len(nodes)
    for k in range(count):
        inputs, outputs = nodes[(k - 1) % count], nodes[k]
        figure = {}
        for edge, input_edge in (("fall", "rise"), ("rise", "fall")):
            found = []
            for moment in outputs[f"output_{edge}"]:
                if not first <= moment < last:
                    continue
                earlier = [value for value in inputs[f"input_{input_edge}"] if value <= moment]
                if not earlier or moment - earlier[-1] > period:
                    raise OpalError(f"stage {k} {edge} output edge at {moment:.4e} s has no input edge in the period "
                                    "before it, so a crossing is missing")
                found.append(moment - earlier[-1])
            if len(found) < LEAST_CYCLES:
                raise OpalError(f"stage {k} gives {len(found)} {edge} delays, where {LEAST_CYCLES} are due")
            figure[edge] = float(np.mean(found))
        delays.append(figure)
    return Measured(float(period), cycles, delays, seconds)


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def run_folder(req: ring.Request) -> Path:
    return characterise.BUILD / "check" / "runs" / req.kit / req.corner / f"ring.{req.name}"


def simulate(req: ring.Request, found: dict, period: float) -> tuple[Measured, str]:
    """(averaged crossings, the deck that gave them), from the cache where the same deck ran before."""
    from ..characterise import session as spice

    cell = req.stage[0]
    plan = found[cell].plan
    kit = plan.kit
    for length in (1, RETRY_LENGTH):
        text = deck(req, found, period, length)
        folder = run_folder(req)
        key, entries = characterise.deck_key(text, kit, folder), characterise.store()
        entry = entries.get(key)
        with spice.locked(folder) if entry is None else contextlib.nullcontext():
            entry = entry or entries.get(key)
            if entry is None:
                log, seconds = spice.run(text, folder, list(kit.spiceinit), kit.environment)
                spice.parse_values(log, [], f"{folder}/session.log")
                columns = measure.read_wrdata(folder / "ring.txt", req.stages)
                entry = {"nodes": node_crossings(columns, plan.corner.vdd, plan.header), "seconds": seconds}
                entries.keep(key, entry, f"the ring transient of {req.name}")
                (folder / "ring.txt").unlink()
        try:
            return average(entry["nodes"], entry["seconds"]), text
        except TooFewCycles:
            # The longer run is the last try, so its shortfall stands as the error
            if length == RETRY_LENGTH:
                raise


# ----------------------------------------------------------------------
# Ring list and reference
# ----------------------------------------------------------------------

LIST_FOLDER     = Path(__file__).parents[1] / "rings"
RING_STAGES     = 13
PERIOD_BOUND_PCT = 10.0
STAGE_BOUND_PCT = 10.0
# One waveform serves both edges while a real stage's rising and falling tails differ, so a single edge
# lies up to 14 % from its chain where the rise plus fall delay holds 10 % (sg13g2_nor2_1 B)
EDGE_BOUND_PCT  = 20.0
ROWS_PER_RING   = 5


def list_options(parts: list[str], names: tuple, where: str) -> tuple[dict, list]:
    """(the NAME=VALUE options among PARTS, the other parts). An option given twice or left empty fails."""
    options, rest = {}, []
    for part in parts:
        name, equals, value = part.partition("=")
        if not equals or name not in names:
            rest.append(part)
            continue
        if name in options:
            raise OpalError(f"{where}: {name}= stands twice")
        if not value:
            raise OpalError(f"{where}: {name}= has no value; leave the option out to take its default")
        options[name] = value
    return options, rest


def read_list(path: Path) -> list[ring.Request]:
    """Rings of a list file, one a line: KIT CELL:PIN [SIDE] [enable=CELL[:PIN]] [stages=N].

    A ring has 13 stages and the kit's nand2_1 as enable gate unless the line says otherwise.
    """
    found, names = [], set()
    for number, text in files.list_lines(path):
        parts = text.split()
        options, rest = list_options(parts[2:], ("enable", "stages"), f"{path}:{number}")
        if len(parts) < 2 or len(rest) > 1:
            raise OpalError(f"{path}:{number}: a ring is KIT CELL:PIN [SIDE] [enable=CELL[:PIN]] [stages=N], "
                            f"not {text!r}")
        try:
            stages = int(options.get("stages", RING_STAGES))
        except ValueError:
            raise OpalError(f"{path}:{number}: stages={options['stages']} is not a whole number") from None
        try:
            ring.stage_count(stages, f"stages={stages}")
            req = ring.request(parts[0], parts[1], stages, enable=options.get("enable"), side=rest[0] if rest else None)
        except OpalError as error:
            raise OpalError(f"{path}:{number}: {error}") from None
        if req.name in names:
            raise OpalError(f"{path}:{number}: {text} stands twice")
        names.add(req.name)
        found.append(req)
    if not found:
        raise OpalError(f"{path} lists no ring")
    return found


def label(req: ring.Request) -> str:
    """CELL:PIN, with the side levels, a length other than 13 and an enable gate other than the kit's, where given."""
    cell, pin, state = req.stage
    text = f"{cell}:{pin}" + (f" {logic.state_text(state)}" if state else "")
    if req.stages != RING_STAGES:
        text += f" stages={req.stages}"
    if req.enable[0] != kits.kit(req.kit).enable:
        text += f" enable={req.enable[0]}:{req.enable[1]}"
    return text


def ring_reference(req: ring.Request) -> list:
    """The calculator's default mode against a transient of the same ring, with every stage's input traced."""
    from ..characterise.comparison import Comparison

    found = from_sessions(req)
    solved = ring.calculate(req, found, "measured")
    measured, text = simulate(req, found, solved.period)
    traced_stages = check_trace(req, found, text)

    cell, pin, _ = req.stage
    state = logic.state_text(solved.stages[1].state)
    where = ring.position(traced_stages[1][2])
    rows = [("period", "-", solved.period, measured.period, PERIOD_BOUND_PCT),
            ("stage rise+fall", "-", 2 * solved.mean(), 2 * measured.mean(), STAGE_BOUND_PCT),
            ("enable rise+fall", "-", solved.enable.delay["rise"] + solved.enable.delay["fall"],
             measured.delay[0]["rise"] + measured.delay[0]["fall"], STAGE_BOUND_PCT),
            ("stage edge", "rise", solved.mean("rise"), measured.mean("rise"), EDGE_BOUND_PCT),
            ("stage edge", "fall", solved.mean("fall"), measured.mean("fall"), EDGE_BOUND_PCT)]
    note = f"{measured.cycles} cycles"
    return [Comparison(kit=req.kit, reference="ring", cell=label(req), pin=pin, position=where, state=state, edge=edge,
                       role=role, project=project, value=value, bound_pct=bound, bound_abs=0.0, note=note, unit="ps",
                       seconds=measured.seconds)
            for role, edge, project, value, bound in rows]
