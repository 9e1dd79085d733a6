# ----------------------------------------------------------------------
# results.py    Tables and capacitance figures from a session
# ----------------------------------------------------------------------

import dataclasses
from pathlib import Path

import numpy as np

from .. import files
from ..errors import OpalError
from ..kit import logic
from ..kit.logic import CLAMPED, State
from . import characterise, figures, nldm
from .characterise import SLOW_SLEW, Arc, Plan, output_edge

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclasses.dataclass
class PinFigures:
    pin: str
    positions: dict                 # {"n": int, "p": int}
    ring_state: State
    self_loaded: dict               # {"rise": s, "fall": s}, slews of rising and falling nodes
    switching: dict                 # {edge: F} in the ring state at the self-loaded slew
    held: dict                      # {edge: F} in the nearest holding state
    held_state: dict                # {edge: State}
    miller: dict                    # {edge: (F, percent)}
    rise_capacitance: float
    fall_capacitance: float

    @property
    def capacitance(self):
        return max(self.rise_capacitance, self.fall_capacitance)


@dataclasses.dataclass
class CellResults:
    plan: Plan
    entry: dict
    tables: dict                    # Arc -> {table name: nldm.Table}
    caps: dict                      # (pin, state, edge) -> (slews, farads) of the capacitance points
    slow: dict                      # (pin, state, edge) -> farads at the slow edge
    pins: dict                      # pin -> PinFigures
    delay_caps: dict = dataclasses.field(default_factory=dict)   # as caps, from the rail to the delay threshold

    def ring_arc(self, pin: str) -> Arc:
        state = self.pins[pin].ring_state
        return next(arc for arc in self.tables if arc.pin == pin and arc.state == state)

    def curve(self, purpose: str, key: tuple):
        """slew -> F of the capacitance points of KEY, for the slew or the delay, read as nldm.smooth_in_log does."""
        slews, values = (self.delay_caps if purpose == "delay" else self.caps)[key]
        return lambda slew: nldm.smooth_in_log(slews, values, slew)[0]


# ----------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------

def tables(plan: Plan, values: dict) -> dict:
    derate = plan.header.slew_derate
    found = {}
    index = {float(slew): i for i, slew in enumerate(plan.slews)}
    loads = {float(load): j for j, load in enumerate(plan.loads)}
    for arc in plan.arcs:
        points = {name: {} for name in TABLES}
        for point in plan.points:
            if point.kind != "arc" or (point.pin, point.state) != (arc.pin, arc.state):
                continue
            at = (index[point.slew], loads[point.load])
            for tag, in_edge in (("1", "rise"), ("2", "fall")):
                edge = output_edge(arc.sense, in_edge)
                points[f"cell_{edge}"][at] = values[f"{point.name}_d{tag}"]
                points[f"{edge}_transition"][at] = values[f"{point.name}_t{tag}"] / derate
        # A strong cell under a slow edge and a light load crosses before its input does, so a delay may be negative.
        found[arc] = {name: nldm.table_from_points(plan.slews, plan.loads, table) for name, table in points.items()}
        for name, table in found[arc].items():
            if name.endswith("_transition") and (table.values <= 0).any():
                raise OpalError(f"{plan.label}: {arc.pin} {name} has a transition at or below zero")
    return found


def capacitances(plan: Plan, charges: dict) -> tuple[dict, dict]:
    caps, slow = {}, {}
    for point in plan.points:
        if point.kind != "cap":
            continue
        for edge in ("rise", "fall"):
            key = (point.pin, point.state, edge)
            value = charges[point.name][edge]
            if point.slew == SLOW_SLEW:
                slow[key] = value
            else:
                caps.setdefault(key, []).append((point.slew, value))
    return {key: np.array(sorted(pairs)).T for key, pairs in caps.items()}, slow


def delay_capacitances(plan: Plan, entry: dict) -> dict:
    """(pin, state, edge) -> (slews, farads) of the charge from the rail to the delay threshold."""
    if "delay_charges" not in entry:
        raise OpalError(f"{plan.label}: the session entry holds no delay charges; run opal-ring caps again")
    found = {}
    for point in plan.points:
        if point.kind != "cap" or point.slew == SLOW_SLEW:
            continue
        for edge in ("rise", "fall"):
            found.setdefault((point.pin, point.state, edge), []).append((point.slew, entry["delay_charges"][point.name][edge]))
    return {key: np.array(sorted(pairs)).T for key, pairs in found.items()}


def assemble(plan: Plan, entry: dict) -> CellResults:
    arc_tables = tables(plan, entry["values"])
    caps, slow = capacitances(plan, entry["charges"])
    delay_caps = delay_capacitances(plan, entry)

    def curve(pin, state, edge):
        slews, values = caps[(pin, state, edge)]
        return lambda slew: nldm.smooth_in_log(slews, values, slew)[0]

    pins = {}
    for pin in plan.cell.inputs:
        states = plan.states[pin]
        options = []
        for state in states.sensitizing:
            arc = next(arc for arc in arc_tables if arc.pin == pin and arc.state == state)
            table = arc_tables[arc]
            rising, falling = figures.self_loaded_slew(table["rise_transition"], table["fall_transition"],
                                                       curve(pin, state, "rise"), curve(pin, state, "fall"))
            # Negative unate: a rising input makes the falling node, loaded by the next input's fall capacitance.
            if arc.sense == "negative_unate":
                delay = (table["cell_fall"].lookup(rising, curve(pin, state, "fall")(falling))[0]
                         + table["cell_rise"].lookup(falling, curve(pin, state, "rise")(rising))[0])
            else:
                delay = (table["cell_rise"].lookup(rising, curve(pin, state, "rise")(rising))[0]
                         + table["cell_fall"].lookup(falling, curve(pin, state, "fall")(falling))[0])
            options.append((delay, state, rising, falling))
        _, ring, rising, falling = max(options, key=lambda option: option[0])
        slews = {"rise": rising, "fall": falling}

        switching = {edge: curve(pin, ring, edge)(slews[edge]) for edge in ("rise", "fall")}
        liberty = {edge: max(curve(pin, state, edge)(slews[edge]) for state in states.sensitizing) for edge in ("rise", "fall")}
        held, held_state, miller = {}, {}, {}
        for edge in ("rise", "fall"):
            candidates = {state: curve(pin, state, edge)(slews[edge]) for state in states.holding}
            if not candidates:
                if (pin, CLAMPED, edge) not in caps:
                    raise OpalError(f"{plan.label}: {pin} has no holding state and no clamped measurement")
                held_state[edge], held[edge] = CLAMPED, curve(pin, CLAMPED, edge)(slews[edge])
            else:
                held_state[edge] = figures.nearest_holding(dict(ring), candidates)
                held[edge] = candidates[held_state[edge]]
            miller[edge] = figures.miller_part(switching[edge], held[edge])
        pins[pin] = PinFigures(pin, plan.positions[pin], ring, slews, switching, held, held_state, miller,
                               liberty["rise"], liberty["fall"])
    return CellResults(plan, entry, arc_tables, caps, slow, pins, delay_caps)


# ----------------------------------------------------------------------
# Results file
# ----------------------------------------------------------------------

def rows(results: CellResults) -> list[dict]:
    plan, found = results.plan, []
    for arc, named in results.tables.items():
        for name, table in named.items():
            for i, slew in enumerate(table.slews):
                for j, load in enumerate(table.loads):
                    found.append({"kind": name, "pin": arc.pin, "state": logic.state_text(arc.state), "edge": "",
                                  "slew_ps": slew * 1e12, "load_ff": load * 1e15, "value": table.values[i, j] * 1e12,
                                  "unit": "ps"})
    for (pin, state, edge), (slews, values) in results.caps.items():
        role = "switching" if state in plan.states[pin].sensitizing else "held"
        for slew, value in zip(slews, values):
            found.append({"kind": f"{role}_capacitance", "pin": pin, "state": logic.state_text(state), "edge": edge,
                          "slew_ps": slew * 1e12, "load_ff": "", "value": value * 1e15, "unit": "fF"})
        found.append({"kind": f"{role}_capacitance_slow", "pin": pin, "state": logic.state_text(state), "edge": edge,
                      "slew_ps": SLOW_SLEW * 1e12, "load_ff": "",
                      "value": results.slow[(pin, state, edge)] * 1e15, "unit": "fF"})
    for (pin, state, edge), (slews, values) in results.delay_caps.items():
        role = "switching" if state in plan.states[pin].sensitizing else "held"
        for slew, value in zip(slews, values):
            found.append({"kind": f"{role}_delay_capacitance", "pin": pin, "state": logic.state_text(state),
                          "edge": edge, "slew_ps": slew * 1e12, "load_ff": "", "value": value * 1e15, "unit": "fF"})
    for pin, figure in results.pins.items():
        for edge in ("rise", "fall"):
            common = {"pin": pin, "state": logic.state_text(figure.ring_state), "edge": edge,
                      "slew_ps": figure.self_loaded[edge] * 1e12, "load_ff": "", "unit": "fF"}
            found += [common | {"kind": "ring_switching", "value": figure.switching[edge] * 1e15},
                      common | {"kind": "nearest_held", "value": figure.held[edge] * 1e15,
                                "state": logic.state_text(figure.held_state[edge])},
                      common | {"kind": "miller_part", "value": figure.miller[edge][0] * 1e15},
                      common | {"kind": "miller_percent", "value": figure.miller[edge][1], "unit": "%"}]
    found.append({"kind": "session_seconds", "pin": "", "state": "", "edge": "", "slew_ps": "", "load_ff": "",
                  "value": results.entry["seconds"], "unit": "s"})
    found.append({"kind": "transients", "pin": "", "state": "", "edge": "", "slew_ps": "", "load_ff": "",
                  "value": results.entry["transients"], "unit": ""})
    found.append({"kind": "points", "pin": "", "state": "", "edge": "", "slew_ps": "", "load_ff": "",
                  "value": results.entry["points"], "unit": ""})
    return found


def csv_path(plan: Plan) -> Path:
    return characterise.BUILD / "results" / plan.kit.name / plan.corner.name / f"{plan.cell.name}.csv"


def csv_text(results: CellResults) -> str:
    import pandas as pd

    return pd.DataFrame(rows(results)).to_csv(index=False, float_format="%.6g", lineterminator="\n")


def write_csv(results: CellResults, path: Path) -> Path:
    with files.atomic(path) as temporary:
        temporary.write_bytes(csv_text(results).encode())
    return path

