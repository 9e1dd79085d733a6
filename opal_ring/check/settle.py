# ----------------------------------------------------------------------
# settle.py    Direct runs between index points of one arc
# ----------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .. import files
from ..characterise import characterise, results
from ..errors import OpalError
from ..kit import logic

ARC_BOUND_PCT = 5.0
ARC_BOUND_PS  = 2.0
MARGIN        = 0.5          # an interval is refined past this share of the bound


@dataclass(frozen=True)
class Miss:
    table: str
    axis: str                # "slew", "load" or "both"
    slew: float
    load: float
    table_value: float
    direct_value: float
    state: str = ""
    outside: str = ""        # axes of the table's index that the point lies outside

    @property
    def error_pct(self) -> float:
        return 100 * (self.table_value / self.direct_value - 1)

    @property
    def share(self) -> float:
        """Error as a share of max(5 %, 2 ps)."""
        allowed = max(ARC_BOUND_PCT / 100 * abs(self.direct_value), ARC_BOUND_PS * 1e-12)
        return abs(self.table_value - self.direct_value) / allowed


def midpoints(slews: np.ndarray, loads: np.ndarray) -> list[tuple[str, float, float]]:
    """Points half way along each interval: in slew on grid loads, in load on grid slews, and in both."""
    slew_mid = (slews[:-1] + slews[1:]) / 2
    load_mid = (loads[:-1] + loads[1:]) / 2
    points = [("slew", slew, load) for slew in slew_mid for load in loads]
    points += [("load", slew, load) for slew in slews for load in load_mid]
    points += [("both", slew, load) for slew in slew_mid for load in load_mid]
    return points


def outside_axes(table, slew: float, load: float) -> str:
    """The axes of TABLE's index that (SLEW, LOAD) lies outside: "", "slew", "load" or "slew, load"."""
    axes = [name for name, index, value in (("slew", table.slews, slew), ("load", table.loads, load))
            if not index[0] <= value <= index[-1]]
    return ", ".join(axes)


def compare(kit: str, cell: str, pin: str, at: list[tuple[str, float, float]], state=None) -> list[Miss]:
    """Every table of the pin's arcs (the ring state's, or STATE's, or every state's with "all") against direct
    runs at the (axis, slew, load) points given, in the order run."""
    job = characterise.session(kit, cell)
    characterise.input_pin(job.plan, pin)
    entry, _ = characterise.run(job)
    found = results.assemble(job.plan, entry)
    chosen = None if state == "all" else state or found.ring_arc(pin).state
    plan, values = characterise.direct(kit, cell, pin, [(slew, load) for _, slew, load in at], chosen)
    misses = []
    for point, (axis, _, _) in zip(plan.points, at * len(plan.arcs)):
        arc = next(arc for arc in found.tables if (arc.pin, arc.state) == (point.pin, point.state))
        for tag, in_edge in (("1", "rise"), ("2", "fall")):
            edge = characterise.output_edge(arc.sense, in_edge)
            for name, measured in ((f"cell_{edge}", values[f"{point.name}_d{tag}"]),
                                   (f"{edge}_transition", values[f"{point.name}_t{tag}"] / plan.header.slew_derate)):
                table, _ = found.tables[arc][name].lookup(point.slew, point.load)
                misses.append(Miss(name, axis, point.slew, point.load, table, measured, logic.state_text(arc.state),
                                   outside_axes(found.tables[arc][name], point.slew, point.load)))
    if not misses:
        raise OpalError(f"{cell} {pin}: no point to compare")
    return misses


def between(kit: str, cell: str, pin: str) -> list[Miss]:
    """Every table of the pin's ring arc against direct runs at every midpoint, worst first."""
    job = characterise.session(kit, cell)
    misses = compare(kit, cell, pin, midpoints(job.plan.slews, job.plan.loads))
    return sorted(misses, key=lambda miss: -miss.share)


def intervals(misses: list[Miss], slews: np.ndarray, loads: np.ndarray) -> tuple[list[int], list[int]]:
    """Slew and load intervals whose single-axis midpoints pass MARGIN of the bound."""
    slew_bad = sorted({int(np.searchsorted(slews, miss.slew)) - 1 for miss in misses
                       if miss.axis == "slew" and miss.share > MARGIN})
    load_bad = sorted({int(np.searchsorted(loads, miss.load)) - 1 for miss in misses
                       if miss.axis == "load" and miss.share > MARGIN})
    return slew_bad, load_bad


def column(value: float, width: int, decimals: int) -> str:
    """VALUE right-aligned in WIDTH characters with a space before it, in exponent form where the fixed form
    would not fit, so that no value runs into the column before it."""
    found = f"{value:.{decimals}f}"
    for digits in range(3, -1, -1):
        if len(found) < width:
            break
        found = f"{value:.{digits}e}"
    return found.rjust(width)


def value_columns(miss: Miss) -> str:
    return (f"{column(miss.slew * 1e12, 9, 1)}{column(miss.load * 1e15, 9, 2)}{column(miss.table_value * 1e12, 10, 2)}"
            f"{column(miss.direct_value * 1e12, 11, 2)}{column(miss.error_pct, 9, 2)}")


def text(misses: list[Miss], count: int = 12) -> str:
    lines = [f"{'table':<17}{'axis':<6}{'slew ps':>9}{'load fF':>9}{'table ps':>10}{'ngspice ps':>11}{'error %':>9}"
             f"{'of bound':>9}"]
    for miss in misses[:count]:
        lines.append(f"{miss.table:<17}{miss.axis:<6}{value_columns(miss)}{column(100 * miss.share, 8, 0)}%")
    return "\n".join(lines)


def probe_text(misses: list[Miss]) -> str:
    """The table of `opal-ring probe`, every point outside its table's index flagged by its axes."""
    width = max([16, *(len(miss.state) + 2 for miss in misses)])
    lines = [f"{'state':<{width}}{'table':<17}{'slew ps':>9}{'load fF':>9}{'table ps':>10}{'ngspice ps':>11}"
             f"{'error %':>9}  outside"]
    for miss in misses:
        lines.append(f"{miss.state:<{width}}{miss.table:<17}{value_columns(miss)}  {miss.outside or '-'}")
    if any(miss.outside for miss in misses):
        lines.append("A point flagged outside lies past its table's index on the axes named, where the table value "
                     "is a linear extrapolation from the end interval, as OpenSTA reads it.")
    return "\n".join(lines)


def write_csv(misses: list[Miss], path):
    import pandas as pd

    rows = [{"table": miss.table, "axis": miss.axis, "slew_ps": miss.slew * 1e12, "load_ff": miss.load * 1e15,
             "table_ps": miss.table_value * 1e12, "ngspice_ps": miss.direct_value * 1e12, "error_pct": miss.error_pct,
             "share_of_bound": miss.share} for miss in misses]
    with files.atomic(path) as temporary:
        pd.DataFrame(rows).to_csv(temporary, index=False, float_format="%.6g")
    return path
