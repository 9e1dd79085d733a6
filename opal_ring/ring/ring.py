# ----------------------------------------------------------------------
# ring.py    Ring-oscillator period from the written tables
# ----------------------------------------------------------------------

import dataclasses
import json
import math
from typing import Callable

from .. import files
from ..characterise import characterise
from ..characterise.stages import cell_plan, from_sessions, ring_state
from ..errors import OpalError
from ..kit import kits, logic
from ..kit.logic import State

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

PASSES          = 100        # fixed-point passes before a ring counts as unsettled
TOLERANCE       = 0.01e-12   # s, largest slew change of a settled pass
START_SLEW      = 20e-12     # s, every node's slew before the first pass
# The share limit is the enable rule of "Fixed- and Variable-Length Ring Oscillators for Variability
# Characterization in 45nm CMOS", Section II.A
SHARE_LIMIT     = 0.10       # enable share of the period
SWING_SHARE     = 0.9        # share of its swing that a node must pass between its edges
# The enable-share study searches up to 101 stages (studies.SEARCH_LIMIT), past every ring of the ring and
# family lists (29 stages at most, the longest sg13g2 nand3_1 loop), so no study asks for a longer ring
LONGEST_RING    = 101        # stages
CAPS_MODES      = ("measured", "liberty", "kit")
EDGES           = ("rise", "fall")


# ----------------------------------------------------------------------
# Stages and result
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class StageModel:
    """One inverting stage: its tables, and the capacitance that its input shows the node driving it.

    The driver's slew is read at the charge that the input takes between the slew thresholds, and its delay at
    the charge that the input takes from the rail to the delay threshold, each as a lumped capacitor.
    """
    role: str                                  # "enable" or "stage"
    cell: str
    pin: str
    position: dict                             # {"n": int, "p": int}
    state: State
    tables: dict                               # cell_rise, cell_fall, rise_transition, fall_transition
    capacitance: Callable[[str, float], float] # (node edge, node slew) -> F, for the slew
    delay_capacitance: Callable[[str, float], float] | None = None   # the same for the delay; capacitance if None

    def load(self, purpose: str, edge: str, slew: float) -> float:
        chosen = self.delay_capacitance if purpose == "delay" and self.delay_capacitance else self.capacitance
        farads = chosen(edge, slew)
        if not (math.isfinite(farads) and farads > 0):
            raise OpalError(f"{self.cell} {self.pin} shows a {edge} {purpose} capacitance of {farads!r} F")
        return farads


@dataclasses.dataclass(frozen=True)
class StageFigures:
    role: str
    cell: str
    pin: str
    position: dict
    state: State
    load: dict                # output edge -> F, the slew's load
    delay_load: dict          # output edge -> F, the delay's load
    input_slew: dict          # input node edge -> s
    output_slew: dict         # output edge -> s
    delay: dict               # output edge -> s
    extrapolated: bool

    @property
    def mean_delay(self) -> float:
        return (self.delay["rise"] + self.delay["fall"]) / 2


@dataclasses.dataclass(frozen=True)
class Ring:
    kit: str
    corner: str
    caps: str
    stages: tuple
    passes: int

    @property
    def period(self) -> float:
        return sum(stage.delay["rise"] + stage.delay["fall"] for stage in self.stages)

    @property
    def frequency(self) -> float:
        return 1.0 / self.period

    @property
    def enable(self) -> StageFigures:
        return self.stages[0]

    @property
    def enable_share(self) -> float:
        return (self.enable.delay["rise"] + self.enable.delay["fall"]) / self.period

    def mean(self, edge: str | None = None) -> float:
        """Mean delay of the stages of the cell under test, on one output edge or both."""
        chosen = [stage for stage in self.stages if stage.role == "stage"]
        if edge is None:
            return sum(stage.mean_delay for stage in chosen) / len(chosen)
        return sum(stage.delay[edge] for stage in chosen) / len(chosen)

    @property
    def extrapolated(self) -> bool:
        return any(stage.extrapolated for stage in self.stages)


# ----------------------------------------------------------------------
# Fixed point
# ----------------------------------------------------------------------

class NotFullSwing(OpalError):
    """A node's edges follow each other too closely to reach the rails, which the tables assume."""


def solve(stages: list[StageModel], kit: str = "", corner: str = "", caps: str = "measured",
          passes: int = PASSES, tolerance: float = TOLERANCE, swing: tuple | None = None) -> Ring:
    """Slews of every node iterated until none moves by more than TOLERANCE, then the stage delays.

    Node k is the output of stage k, whose input is node k - 1; stage 0 is the enable gate. Every stage
    inverts, so a rising input node makes a falling output node.
    """
    count = len(stages)
    if count < 3 or count % 2 == 0:
        raise OpalError(f"a ring needs an odd count of at least 3 stages, not {count}")
    slews = [{edge: START_SLEW for edge in EDGES} for _ in stages]

    def load(k: int, edge: str, purpose: str = "slew") -> float:
        return stages[(k + 1) % count].load(purpose, edge, slews[k][edge])

    for number in range(1, passes + 1):
        moved = 0.0
        for k, stage in enumerate(stages):
            before = slews[k - 1]
            found = {"fall": stage.tables["fall_transition"].lookup(before["rise"], load(k, "fall"))[0],
                     "rise": stage.tables["rise_transition"].lookup(before["fall"], load(k, "rise"))[0]}
            for edge, value in found.items():
                if not (math.isfinite(value) and value > 0):
                    raise OpalError(f"stage {k} ({stage.cell} {stage.pin}) {edge} slew became {value!r} s on pass {number}")
                moved = max(moved, abs(value - slews[k][edge]))
            slews[k] = found
        if moved <= tolerance:
            break
    else:
        raise OpalError(f"the ring's slews did not settle within {tolerance * 1e12:g} ps in {passes} passes "
                        f"(last change {moved * 1e12:.4g} ps)")

    figures = []
    for k, stage in enumerate(stages):
        before = slews[k - 1]
        loads = {edge: load(k, edge) for edge in EDGES}
        delay_loads = {edge: load(k, edge, "delay") for edge in EDGES}
        delay, outside = {}, False
        for edge, input_edge in (("fall", "rise"), ("rise", "fall")):
            delay[edge], extrapolated = stage.tables[f"cell_{edge}"].lookup(before[input_edge], delay_loads[edge])
            _, slewed = stage.tables[f"{edge}_transition"].lookup(before[input_edge], loads[edge])
            outside = outside or extrapolated or slewed
        figures.append(StageFigures(stage.role, stage.cell, stage.pin, stage.position, stage.state, loads,
                                    delay_loads, dict(before), dict(slews[k]), delay, outside))
    found = Ring(kit, corner, caps, tuple(figures), number)
    if swing is not None:
        full_swing(found, *swing)
    return found


def full_swing(found: Ring, waveform, header) -> None:
    """Every node must come within a tenth of its rail between its edges, or the tables, measured from rail to
    rail, do not time the ring.

    A node stays high from its rising to its falling delay threshold, the delays of one trip round the ring, and
    low for the rest of the period. Within that time the driver waveform must pass SWING_SHARE of the swing and
    come back to the threshold. The share was set on rings run against their transients: sky130 inv_8 at 5 stages
    and nor3_2 C at 3 missed by 8 to 10 % and are refused, inv_8 at 7, 9 and 13 stages passed and are kept.
    """
    count = len(found.stages)
    low_share, high_share = 1.0 - SWING_SHARE, SWING_SHARE
    for k, stage in enumerate(found.stages):
        high = sum(found.stages[(k + j) % count].delay["fall" if j % 2 else "rise"] for j in range(1, count + 1))
        times = {"high": high, "low": found.period - high}
        for rest, first, second in (("high", "rise", "fall"), ("low", "fall", "rise")):
            threshold = {edge: waveform.share(header.input_threshold[edge], edge) for edge in EDGES}
            tail = (waveform.time_at(high_share) - waveform.time_at(threshold[first])) \
                * waveform.scale(stage.output_slew[first], header, first)
            head = (waveform.time_at(threshold[second]) - waveform.time_at(low_share)) \
                * waveform.scale(stage.output_slew[second], header, second)
            if tail + head > times[rest]:
                raise NotFullSwing(f"node {k} ({stage.cell} {stage.pin} output) needs {(tail + head) * 1e12:.1f} ps to "
                                   f"pass {100 * SWING_SHARE:.0f} % of its swing and come back to its delay threshold, "
                                   f"more than the {times[rest] * 1e12:.1f} ps that it stays {rest}, so its edges do "
                                   "not swing rail to rail and the tables cannot time this ring")


# ----------------------------------------------------------------------
# Stage models from the characterisation
# ----------------------------------------------------------------------

def top_input(positions: dict) -> str:
    """The input nearest the output in its series stack; the first by name among equals."""
    return min(positions, key=lambda pin: (max(positions[pin]["n"], positions[pin]["p"]), pin))


def parse_side(text: str | None) -> dict:
    if not text:
        return {}
    levels = {}
    for part in text.split(","):
        name, _, value = part.partition("=")
        if not name.strip() or value.strip() not in ("0", "1"):
            raise OpalError(f"--side takes PIN=0 or PIN=1, separated by commas, not {part!r}")
        if name.strip() in levels:
            raise OpalError(f"--side {text} names {name.strip()} twice; give each pin one level")
        levels[name.strip()] = int(value)
    return levels


def stage_count(stages: int, given: str | None = None) -> int:
    """STAGES, if a ring of that many stages can be timed; GIVEN names it as the user wrote it."""
    given = given or f"--stages {stages}"
    if stages < 1:
        raise OpalError(f"{given} is not a positive count of stages")
    if stages < 3:
        raise OpalError(f"{given} is below 3: a ring needs the enable gate and at least two stages of the "
                        "cell under test")
    if stages % 2 == 0:
        raise OpalError(f"{given} is even, and an even ring latches; give an odd count")
    if stages > LONGEST_RING:
        raise OpalError(f"{given} is more than {LONGEST_RING}, the longest ring that the studies use "
                        "(the enable-share search ends there)")
    return stages


def split(text: str, what: str, needs_pin: bool) -> tuple[str, str | None]:
    cell, colon, pin = text.partition(":")
    if not cell or (colon and not pin) or (needs_pin and not colon):
        raise OpalError(f"{what} takes CELL{':PIN' if needs_pin else '[:PIN]'}, not {text!r}")
    return cell, pin or None


def known_cell(kit: kits.Kit, cell: str) -> None:
    kit.check_cell(cell)
    if cell not in kit.built:
        raise OpalError(f"{cell} is not characterised yet; built cells: {', '.join(kit.built) or 'none'}")


@dataclasses.dataclass(frozen=True)
class Request:
    """A checked ring: every name, level and count is known before any simulation.

    A state of None stands for the pin's ring state, the slowest sensitizing state of its session.
    """
    kit: str
    corner: str
    stage: tuple               # (cell, pin, state or None)
    enable: tuple              # (cell, pin)
    stages: int
    caps: str

    @property
    def name(self) -> str:
        cell, pin, state = self.stage
        side = "".join(f"_{name}{level}" for name, level in state or ())
        return f"{self.kit}_{cell}_{pin}{side}_{self.stages}_{self.enable[0]}_{self.enable[1]}_{self.caps}"


def request(kit_name: str, stage: str, stages: int, enable: str | None = None, caps: str = "measured",
            side: str | None = None, corner: str | None = None) -> Request:
    kit = kits.kit(kit_name)
    corner_name = kits.corner(kit, corner).name

    # An empty value is a slip of the command line, never a request for the default
    for option, given in (("--enable", enable), ("--side", side)):
        if given is not None and not given.strip():
            raise OpalError(f"{option} has no value; leave the option out to take its default")
    if caps not in CAPS_MODES:
        raise OpalError(f"--caps takes {', '.join(CAPS_MODES)}, not {caps!r}")
    stage_count(stages)

    cell, pin = split(stage, "--stage", True)
    known_cell(kit, cell)
    plan = cell_plan(kit.name, cell, corner_name)
    characterise.input_pin(plan, pin)
    if plan.states[pin].sense != "negative_unate":
        raise OpalError(f"{cell} {pin} is {plan.states[pin].sense}, and every stage of a ring must invert")
    levels = parse_side(side)
    state = ring_state(plan, pin, levels, None) if levels else None

    enable_cell, enable_pin = split(enable or kit.enable, "--enable", False)
    known_cell(kit, enable_cell)
    gate = cell_plan(kit.name, enable_cell, corner_name)
    if len(gate.cell.inputs) < 2:
        raise OpalError(f"{enable_cell} has one input, so no level of another input can enable it")
    enable_pin = enable_pin or top_input(gate.positions)
    characterise.input_pin(gate, enable_pin)
    if gate.states[enable_pin].sense != "negative_unate":
        raise OpalError(f"{enable_cell} {enable_pin} is {gate.states[enable_pin].sense}, and the enable gate must "
                        "invert the ring")
    return Request(kit.name, corner_name, (cell, pin, state), (enable_cell, enable_pin), stages, caps)


def models(req: Request, results: dict) -> list[StageModel]:
    """The enable gate and stages - 1 copies of the cell under test, from each cell's results."""
    kit = kits.kit(req.kit)
    corner = kits.corner(kit, req.corner)

    def model(role: str, cell: str, pin: str, state: State | None) -> StageModel:
        found = results[cell]
        state = found.pins[pin].ring_state if state is None else state
        arc = next((arc for arc in found.tables if arc.pin == pin and arc.state == state), None)
        if arc is None:
            raise OpalError(f"{cell} {pin}: {logic.state_text(state)} has no arc in the session")
        return StageModel(role, cell, pin, found.plan.positions[pin], state, found.tables[arc],
                          capacitance(req.caps, found, pin, state, kit, corner),
                          capacitance(req.caps, found, pin, state, kit, corner, "delay"))

    cell, pin, state = req.stage
    gate, gate_pin = req.enable
    return [model("enable", gate, gate_pin, None)] + [model("stage", cell, pin, state) for _ in range(req.stages - 1)]


def capacitance(mode: str, found, pin: str, state: State, kit: kits.Kit, corner: kits.Corner,
                purpose: str = "slew") -> Callable:
    """(edge, slew) -> F that PIN shows the node driving it, in the load model MODE, for the slew or the delay.

    Only the measured model tells the two apart. The Liberty and the kit's library hold one figure an edge,
    which OpenSTA and today's flow take for both.
    """
    if mode == "measured":
        curves = {edge: found.curve(purpose, (pin, state, edge)) for edge in EDGES}
        return lambda edge, slew: curves[edge](slew)
    if mode == "liberty":
        figure = found.pins[pin]
        values = {"rise": figure.rise_capacitance, "fall": figure.fall_capacitance}
        return lambda edge, slew: values[edge]
    value = kits.kit_cell(kit, corner, found.plan.cell.name).capacitance[pin]
    return lambda edge, slew: value


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def text(ring: Ring, req: Request) -> str:
    cell, pin, _ = req.stage
    enable = ring.enable
    lines = [f"{ring.kit} {ring.corner}: {req.stages}-stage ring of {cell} on {pin} "
             f"(stack n/p {position(ring.stages[1].position)}), enable {enable.cell} on {enable.pin} "
             f"(stack n/p {position(enable.position)}) with {logic.state_text(enable.state)}, caps {ring.caps}",
             f"period     {ring.period * 1e12:10.2f} ps",
             f"frequency  {ring.frequency / 1e6:10.2f} MHz",
             f"stage delay {ring.mean() * 1e12:9.2f} ps, mean of rise and fall of the {cell} stages",
             f"enable share {100 * ring.enable_share:8.2f} % of the period",
             f"settled in {ring.passes} passes",
             "",
             f"{'stage':>5}  {'cell':<26}{'pin':<5}{'n/p':<5}{'state':<16}"
             f"{'load r fF':>10}{'load f fF':>10}{'dload r':>9}{'dload f':>9}{'in r ps':>9}{'in f ps':>9}"
             f"{'d r ps':>9}{'d f ps':>9}"]
    for number, stage in enumerate(ring.stages):
        lines.append(f"{number:>5}  {stage.cell:<26}{stage.pin:<5}{position(stage.position):<5}"
                     f"{logic.state_text(stage.state):<16}{stage.load['rise'] * 1e15:>10.3f}{stage.load['fall'] * 1e15:>10.3f}"
                     f"{stage.delay_load['rise'] * 1e15:>9.3f}{stage.delay_load['fall'] * 1e15:>9.3f}"
                     f"{stage.input_slew['rise'] * 1e12:>9.2f}{stage.input_slew['fall'] * 1e12:>9.2f}"
                     f"{stage.delay['rise'] * 1e12:>9.2f}{stage.delay['fall'] * 1e12:>9.2f}"
                     f"{'  extrapolated' if stage.extrapolated else ''}")
    lines.append("load is the next input's charge between the slew thresholds, which sets the slew; dload its charge "
                 "from the rail to the delay threshold, which sets the delay.")
    if ring.extrapolated:
        lines.append("A flagged stage was read outside its table's grid, by linear extrapolation as OpenSTA does.")
    return "\n".join(lines)


def position(positions: dict) -> str:
    return f"{positions['n']}/{positions['p']}"


def as_json(ring: Ring, req: Request) -> dict:
    return {
        "kit": ring.kit, "corner": ring.corner, "caps": ring.caps, "stages": req.stages,
        "stage": {"cell": req.stage[0], "pin": req.stage[1]}, "enable": {"cell": req.enable[0], "pin": req.enable[1]},
        "period_s": ring.period, "frequency_hz": ring.frequency, "stage_delay_s": ring.mean(),
        "enable_share": ring.enable_share, "passes": ring.passes, "extrapolated": ring.extrapolated,
        "table": [{"role": stage.role, "cell": stage.cell, "pin": stage.pin, "position": stage.position,
                   "state": logic.state_text(stage.state), "load_f": stage.load, "delay_load_f": stage.delay_load,
                   "input_slew_s": stage.input_slew,
                   "output_slew_s": stage.output_slew, "delay_s": stage.delay, "extrapolated": stage.extrapolated}
                  for stage in ring.stages],
    }


def write(ring: Ring, req: Request) -> str:
    path = characterise.BUILD / "rings" / f"{req.name}.json"
    with files.atomic(path) as temporary:
        temporary.write_text(json.dumps(as_json(ring, req), indent=1) + "\n")
    return str(path)


# ----------------------------------------------------------------------
# Calculation
# ----------------------------------------------------------------------

def calculate(req: Request, found: dict | None = None, caps: str | None = None) -> Ring:
    found = found or from_sessions(req)
    chosen = dataclasses.replace(req, caps=caps or req.caps)
    plan = found[req.stage[0]].plan
    return solve(models(chosen, found), req.kit, req.corner, chosen.caps, swing=(plan.driver, plan.header))
