# ----------------------------------------------------------------------
# comparison.py    Reference rows, and reference decks run from the cache
# ----------------------------------------------------------------------

import dataclasses
from pathlib import Path
from string import Template

from . import characterise
from .characterise import DECKS, Plan


# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Comparison:
    kit: str
    reference: str            # "ac", "edge", "stage" or "chain"
    cell: str
    pin: str
    position: str             # "n/p" stack position
    state: str
    edge: str
    role: str                 # "switching", "held" or "self-loaded slew"
    project: float            # farads or seconds, the project's figure under test
    value: float              # the reference's, in the same unit
    bound_pct: float
    bound_abs: float
    gated: bool = True
    note: str = ""
    unit: str = "fF"
    seconds: float = 0.0      # simulation time behind the reference's figure, where one run gives it

    @property
    def scale(self) -> float:
        return {"fF": 1e15, "ps": 1e12, "stages": 1.0}[self.unit]

    @property
    def error(self) -> float:
        return self.project - self.value

    @property
    def error_pct(self) -> float:
        return 100 * self.error / self.value

    @property
    def allowed(self) -> float:
        return max(self.bound_pct / 100 * abs(self.value), self.bound_abs)

    @property
    def passed(self) -> bool:
        return abs(self.error) <= self.allowed


def within(project: float, value: float, bound_pct: float, bound_abs: float) -> bool:
    return abs(project - value) <= max(bound_pct / 100 * abs(value), bound_abs)


# ----------------------------------------------------------------------
# Reference decks
# ----------------------------------------------------------------------

def supplies(plan: Plan) -> str:
    return f"vvdd vdd 0 {plan.corner.vdd}"


def render(template: str, plan: Plan, **fields) -> str:
    return Template((DECKS / template).read_text()).substitute(
        cell=plan.cell.name, kit=plan.kit.name, corner=plan.corner.name,
        models="\n".join(plan.kit.model_lines(plan.corner, characterise.BUILD)),
        netlist=str(plan.netlist.resolve()), temperature=f"{plan.corner.temperature:g}", supplies=supplies(plan), **fields)


def run_folder(plan: Plan, name: str) -> Path:
    return characterise.BUILD / "check" / "runs" / plan.kit.name / plan.corner.name / name


def run_cached(deck: str, plan: Plan, folder: Path, names: list[str], files: tuple = (), columns: int = 1) -> dict:
    """{"values": printed values, "files": {file: [[column], ...]}}, from the cache where the same deck ran before."""
    from . import measure
    from . import session as spice

    kit = plan.kit
    key, entries = characterise.deck_key(deck, kit, folder), characterise.store()

    # A stored entry is read without the lock, so a read-only build still serves it
    entry = entries.get(key)
    if entry is not None:
        return entry
    with spice.locked(folder):
        entry = entries.get(key)
        if entry is None:
            log, seconds = spice.run(deck, folder, list(kit.spiceinit), kit.environment)
            entry = {"values": spice.parse_values(log, names, f"{folder}/session.log"), "seconds": seconds,
                     "files": {name: measure.read_wrdata(folder / name, columns).tolist() for name in files}}
            entries.keep(key, entry, f"the run in {folder}")
    return entry
