# ----------------------------------------------------------------------
# stages.py    Stage figures of a cell, kept beside its results
# ----------------------------------------------------------------------

import bisect
import dataclasses
import functools
import hashlib
import importlib.util
import math
from pathlib import Path

import numpy as np

from .. import generated
from ..errors import OpalError
from ..kit import kits, logic
from ..kit.logic import State
from . import characterise, nldm, results
from .characterise import Arc, Plan

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

GENERATOR = "opal-ring: stage figures of the ring calculator, assembled from the cell's session"
CODE      = ("results.py", "figures.py", "nldm.py", "stages.py")   # the files that assemble the figures
PURPOSES  = ("slew", "delay")
EDGES     = ("rise", "fall")


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

class Curve:
    """A pin's capacitance points against slew, read as nldm.smooth_in_log reads them.

    Between the points the cubic that scipy fitted at assembly is summed from its kept coefficients, in the
    order of scipy's own piecewise-polynomial evaluation, so a value equals the fresh one to the last bit
    without importing scipy. The log slews are kept too, because numpy's vector log may differ from a fresh one
    in the last place.
    """

    def __init__(self, slews: list, logs: list, farads: list, cubic: list | None):
        self.slews = np.asarray(slews, dtype=float)
        self.logs = np.asarray(logs, dtype=float)
        self.farads = np.asarray(farads, dtype=float)
        count = self.slews.size
        if not (count >= 2 and self.slews.shape == self.logs.shape == self.farads.shape == (count,)):
            raise OpalError(f"a curve holds {self.slews.shape}, {self.logs.shape} and {self.farads.shape} points")
        for name, values in (("slew", self.slews), ("log slew", self.logs)):
            if not (np.all(np.isfinite(values)) and np.all(np.diff(values) > 0)):
                raise OpalError(f"a curve's {name} points are not finite and rising")
        if self.slews[0] <= 0 or not np.all(np.isfinite(self.farads)):
            raise OpalError("a curve holds a slew at or below zero or a value that is not finite")
        self.first, self.last = float(self.slews[0]), float(self.slews[-1])
        self.breaks = self.logs.tolist()
        self.cubic = None
        if count >= 3:
            rows = np.asarray(cubic, dtype=float)
            if rows.shape != (4, count - 1) or not np.all(np.isfinite(rows)):
                raise OpalError(f"a curve of {count} points holds cubic coefficients of shape {rows.shape}")
            self.cubic = [tuple(column) for column in rows.T.tolist()]
        elif cubic is not None:
            raise OpalError(f"a curve of {count} points is read straight, yet holds cubic coefficients")

    def __call__(self, slew: float) -> float:
        if not math.isfinite(slew) or slew <= 0.0:
            raise OpalError(f"log interpolation needs positive points, not {slew} over {self.first} to {self.last}")
        at = math.log(slew)
        if slew < self.first or slew > self.last or self.cubic is None:
            return nldm.interpolate_1d(self.logs, self.farads, at)[0]

        # The interval as scipy finds it, its last one closed on the right
        k = min(max(bisect.bisect_right(self.breaks, at) - 1, 0), len(self.cubic) - 1)
        c0, c1, c2, c3 = self.cubic[k]
        s = at - self.breaks[k]
        z = s * s
        return c3 + c2 * s + c1 * z + c0 * (z * s)


@dataclasses.dataclass(frozen=True)
class StagePin:
    ring_state: State
    rise_capacitance: float
    fall_capacitance: float


@dataclasses.dataclass
class StageCell:
    """What the ring calculator reads of a characterised cell: the tables of its arcs, each pin's ring state and
    written capacitance, and the capacitance curves of its sensitizing states."""
    plan: Plan
    tables: dict                    # Arc -> {table name: nldm.Table}
    pins: dict                      # pin -> StagePin
    curves: dict                    # (purpose, pin, state, edge) -> Curve
    results: str | None = None      # SHA-256 of the results file that the same assembly writes

    def curve(self, purpose: str, key: tuple) -> Curve:
        return self.curves[(purpose, *key)]


def state_list(state: State) -> list:
    return [[name, level] for name, level in state]


def state_tuple(levels: list) -> State:
    found = tuple((str(name), int(level)) for name, level in levels)
    if any(level not in (0, 1) for _, level in found):
        raise OpalError(f"a kept state holds a level other than 0 or 1: {levels!r}")
    return found


def content(cell: results.CellResults) -> dict:
    """The stage figures of an assembled cell as a JSON object; the one step here that needs scipy."""
    from scipy.interpolate import PchipInterpolator

    plan = cell.plan
    arcs = [{"pin": arc.pin, "output": arc.output, "state": state_list(arc.state), "sense": arc.sense,
             "tables": {name: {"slews": table.slews.tolist(), "loads": table.loads.tolist(),
                               "values": table.values.tolist()} for name, table in named.items()}}
            for arc, named in cell.tables.items()]
    pins = {pin: {"ring_state": state_list(figure.ring_state), "rise_capacitance": figure.rise_capacitance,
                  "fall_capacitance": figure.fall_capacitance} for pin, figure in cell.pins.items()}

    # Only the sensitizing states time a ring, so the held states' curves stay behind
    sensitizing = {(arc.pin, arc.state) for arc in cell.tables}
    curves = []
    for purpose, source in (("slew", cell.caps), ("delay", cell.delay_caps)):
        for (pin, state, edge), (slews, farads) in source.items():
            if (pin, state) not in sensitizing:
                continue
            slews, farads = np.asarray(slews, dtype=float), np.asarray(farads, dtype=float)
            logs = np.log(slews)
            cubic = PchipInterpolator(logs, farads).c.tolist() if slews.size >= 3 else None
            curves.append({"purpose": purpose, "pin": pin, "state": state_list(state), "edge": edge,
                           "slews": slews.tolist(), "logs": logs.tolist(), "farads": farads.tolist(), "cubic": cubic})
    return {"kit": plan.kit.name, "corner": plan.corner.name, "cell": plan.cell.name, "arcs": arcs, "pins": pins,
            "curves": curves}


def stage_cell(plan: Plan, found: dict) -> StageCell:
    """The StageCell of kept CONTENT; OpalError, KeyError, TypeError or ValueError where it does not hold one."""
    named = (found["kit"], found["corner"], found["cell"])
    if named != (plan.kit.name, plan.corner.name, plan.cell.name):
        raise OpalError(f"it holds {' '.join(map(str, named))}, not {plan.label}")
    tables = {}
    for item in found["arcs"]:
        arc = Arc(str(item["pin"]), str(item["output"]), state_tuple(item["state"]), str(item["sense"]))
        if set(item["tables"]) != set(results.TABLES):
            raise OpalError(f"{arc.pin} holds the tables {', '.join(sorted(item['tables']))}")
        tables[arc] = {name: nldm.Table(table["slews"], table["loads"], table["values"])
                       for name, table in item["tables"].items()}
    pins = {}
    for pin, item in found["pins"].items():
        pins[pin] = StagePin(state_tuple(item["ring_state"]), float(item["rise_capacitance"]),
                             float(item["fall_capacitance"]))
        if not any(arc.pin == pin and arc.state == pins[pin].ring_state for arc in tables):
            raise OpalError(f"{pin} has no arc in its ring state")
    curves = {}
    for item in found["curves"]:
        if item["purpose"] not in PURPOSES or item["edge"] not in EDGES:
            raise OpalError(f"a curve is for {item['purpose']!r} on {item['edge']!r}")
        curves[(item["purpose"], item["pin"], state_tuple(item["state"]), item["edge"])] = \
            Curve(item["slews"], item["logs"], item["farads"], item["cubic"])
    missing = [f"{purpose} {arc.pin} {edge}" for arc in tables for purpose in PURPOSES for edge in EDGES
               if (purpose, arc.pin, arc.state, edge) not in curves]
    if missing:
        raise OpalError(f"it lacks the curves {', '.join(missing)}")
    return StageCell(plan, tables, pins, curves)


# ----------------------------------------------------------------------
# Kept file
# ----------------------------------------------------------------------

@functools.cache
def code_version() -> str:
    hasher = hashlib.sha256()
    folder = Path(__file__).parent
    for name in CODE:
        hasher.update((folder / name).read_bytes())

    # The coefficients come from scipy's cubic; its version file is read to avoid importing scipy
    spec = importlib.util.find_spec("scipy")
    if spec is None or not spec.submodule_search_locations:
        raise OpalError("scipy is not installed, and the stage figures are assembled with it")
    hasher.update(Path(spec.submodule_search_locations[0], "version.py").read_bytes())
    hasher.update(np.__version__.encode())
    return hasher.hexdigest()


def path(plan: Plan) -> Path:
    csv = results.csv_path(plan)
    return csv.with_name(f"{plan.cell.name}.figures.json")


def readable(plan: Plan, wanted: dict) -> tuple[StageCell | None, str, list]:
    """(the kept StageCell, "", []) while its key holds WANTED, or (None, why it is refused, the parts of WANTED
    that changed); why is empty when there is no file."""
    stored, why = generated.opened(path(plan), GENERATOR)
    if stored is None:
        return None, why, []
    parts = generated.changed(stored, wanted)
    if parts:
        return None, generated.stale(parts), parts
    try:
        found = stage_cell(plan, stored["content"])
    except (OpalError, KeyError, TypeError, ValueError) as error:
        return None, f"is garbled ({type(error).__name__}: {error})", []
    found.results = stored["key"].get("results")
    return found, "", []


def from_session(plan: Plan, entry: dict, stream=None) -> StageCell:
    """The figures kept for the session ENTRY, or, where none are, the cell assembled now and its figures kept.

    The key names the entry, the results file that the same assembly writes and the assembly's code.
    """
    session = generated.digest(entry)
    found, why, _ = readable(plan, {"session": session, "code": code_version()})
    if found is not None:
        return found
    if why:
        generated.note(path(plan), why, "its figures are assembled again", stream)

    cell = results.assemble(plan, entry)
    kept = content(cell)
    key = {"session": session, "results": hashlib.sha256(results.csv_text(cell).encode()).hexdigest(),
           "code": code_version()}
    generated.write(path(plan), GENERATOR, key, kept, stream)
    found = stage_cell(plan, kept)
    found.results = key["results"]
    return found


# ----------------------------------------------------------------------
# Cells of a ring
# ----------------------------------------------------------------------

@functools.lru_cache(maxsize=32)
def cell_plan(kit_name: str, cell: str, corner: str) -> Plan:
    kit = kits.kit(kit_name)
    return characterise.plan(kit, kits.corner(kit, corner), cell)


def ring_state(plan: Plan, pin: str, side: dict, default: State | None) -> State:
    """The sensitizing state that SIDE picks, or DEFAULT where SIDE is empty."""
    states = plan.states[pin]
    unknown = sorted(set(side) - (set(plan.cell.inputs) - {pin}))
    if unknown:
        raise OpalError(f"{plan.cell.name} {pin}: --side names {', '.join(unknown)}, which are no side inputs; "
                        f"they are {', '.join(name for name in plan.cell.inputs if name != pin) or 'none'}")
    if not side and default is not None:
        return default
    chosen = [state for state in states.sensitizing if all(dict(state)[name] == level for name, level in side.items())]
    if len(chosen) != 1:
        known = "; ".join(logic.state_text(state) for state in states.sensitizing)
        raise OpalError(f"{plan.cell.name} {pin}: --side {logic.state_text(tuple(side.items())) or '(none)'} picks "
                        f"{len(chosen)} of the sensitizing states, where one is due; they are {known}")
    return chosen[0]


def from_sessions(req, progress=None) -> dict:
    """{cell: StageCell} of the stage cell and the enable gate of the ring REQ, from their kept file, the cache or
    a session run now."""
    from . import runs

    found = {}
    for cell in dict.fromkeys((req.stage[0], req.enable[0])):
        job = characterise.session(req.kit, cell, req.corner)
        line = runs.absent(job) if progress else None
        if line:
            progress(line)
        entry, _ = characterise.run(job)
        found[cell] = from_session(job.plan, entry)
    return found


def ring_results(req, progress=None, stream=None) -> dict:
    """{cell: StageCell} of the ring's cells, kept figures read without opening a session while each cell's
    results file is the one that their assembly writes; from_sessions where a cell's are not.

    This answers for the written results, so a deck or model changed since they were written is taken up by the
    next opal-ring caps, or by from_sessions where the figures are refused.
    """
    plans = {cell: cell_plan(req.kit, cell, req.corner) for cell in dict.fromkeys((req.stage[0], req.enable[0]))}
    written = {cell: generated.file_digest(results.csv_path(plan)) for cell, plan in plans.items()}
    found = {}
    for cell, plan in plans.items():
        kept, _, _ = readable(plan, {"results": written[cell], "code": code_version()})
        if kept is None:
            break
        found[cell] = kept
    else:
        return found

    # from_sessions names a garbled or stale figures file; a results file unlike its session is named here
    found = from_sessions(req, progress)
    for cell, digest in written.items():
        figures = found.get(cell)
        if digest is None or figures is None or figures.results in (None, digest):
            continue
        plan = figures.plan
        command = f"opal-ring caps --kit {plan.kit.name} --cell {cell}"
        if plan.corner.name != next(iter(plan.kit.corners)):
            command += f" --corner {plan.corner.name}"
        generated.note(results.csv_path(plan), "does not hold the results of the cell's session (a row changed, "
                       "missing or added since caps wrote it, or an older session's)",
                       f"the ring is timed from the session, and {command} writes the file again", stream)
    return found
