# ----------------------------------------------------------------------
# vro.py    Variable-length rings and the unit delay between loops
# ----------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path

from .. import files
from ..characterise.stages import from_sessions
from ..errors import OpalError
from ..kit import logic
from . import ring, transient

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

FIRST_STAGES    = 13         # the shortest loop, as in the fixed-length ring
UNIT_BOUND_PCT  = 10.0       # calculator's unit delay against the transients'
PERIOD_BOUND_PCT = 10.0
LIST            = transient.LIST_FOLDER / "families.txt"


@dataclasses.dataclass(frozen=True)
class Family:
    loops: tuple              # ring.Request for every loop, shortest first
    step: int

    @property
    def first(self) -> ring.Request:
        return self.loops[0]

    @property
    def label(self) -> str:
        cell, pin, state = self.first.stage
        text = f"{cell}:{pin}" + (f" {logic.state_text(state)}" if state else "")
        return f"{text} {self.first.stages}+{self.step}x{len(self.loops) - 1}"


def family(kit: str, stage: str, loops: int, step: int, stages: int = FIRST_STAGES, enable: str | None = None,
           caps: str = "measured", side: str | None = None) -> Family:
    """Loops of STAGES + STEP x i stages, i from 0 to LOOPS - 1, every length checked before any run."""
    if not isinstance(loops, int) or loops < 2:
        raise OpalError(f"--loops must be at least 2, not {loops}: a unit delay needs two loops")
    if not isinstance(step, int) or step < 2 or step % 2:
        raise OpalError(f"--step must be even and at least 2, not {step}: every loop must stay odd and grow")
    if not isinstance(stages, int):
        raise OpalError(f"--stages must be a whole number, not {stages!r}")
    ring.stage_count(stages)
    longest = stages + step * (loops - 1)
    if longest > ring.LONGEST_RING:
        raise OpalError(f"the longest loop has {longest} stages ({stages} + {step} x {loops - 1}), more than "
                        f"{ring.LONGEST_RING}, the longest ring that the studies use")
    lengths = [stages + step * index for index in range(loops)]
    requests = tuple(ring.request(kit, stage, length, enable, caps, side) for length in lengths)
    return Family(requests, step)


def unit_delays(periods: list[float]) -> list[float]:
    """t(i) = 1/f(i+1) - 1/f(i), the period that one step adds, for each pair of neighbouring loops."""
    if len(periods) < 2:
        raise OpalError(f"a unit delay needs the periods of two loops, not {len(periods)}")
    for period in periods:
        if not (isinstance(period, float) and math.isfinite(period) and period > 0):
            raise OpalError(f"a loop's period of {period!r} s is not a positive number")
    return [later - earlier for earlier, later in zip(periods, periods[1:])]


def calculated_units(rings: list, step: int) -> list[float]:
    """The calculator's unit delay of each pair: 2 x step x the stage delay of the shorter loop."""
    return [2 * step * shorter.mean() for shorter in rings[:-1]]


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def calculate(chosen: Family) -> tuple[dict, list]:
    """(characterised cells, the calculator's ring of every loop)."""
    found = from_sessions(chosen.first)
    return found, [ring.calculate(req, found) for req in chosen.loops]


def simulate(chosen: Family, found: dict, rings: list, jobs: int = 1) -> list:
    """The averaged transient of every loop, in a pool of JOBS workers."""
    arguments = [(req, found, solved.period) for req, solved in zip(chosen.loops, rings)]
    if jobs <= 1:
        return [transient.simulate(*item)[0] for item in arguments]
    from ..characterise import runs
    with runs.pool(jobs) as pool:
        futures = [pool.submit(transient.simulate, *item) for item in arguments]
        return [runs.result(future)[0] for future in futures]


def rows(chosen: Family, rings: list, measured: list) -> list:
    """Each loop's period and each pair's unit delay, the calculator against the transients."""
    from ..characterise.comparison import Comparison

    if len(measured) != len(chosen.loops) or any(item is None for item in measured):
        raise OpalError(f"{chosen.label}: {sum(item is None for item in measured) + len(chosen.loops) - len(measured)}"
                        " loop transients are missing")
    cell, pin, _ = chosen.first.stage
    common = dict(kit=chosen.first.kit, reference="vro", cell=chosen.label, pin=pin, unit="ps", bound_abs=0.0,
                  position=ring.position(rings[0].stages[1].position), state=logic.state_text(rings[0].stages[1].state))
    found = [Comparison(**common, edge=f"{req.stages}", role="loop period", project=solved.period, value=simulated.period,
                        bound_pct=PERIOD_BOUND_PCT, note=f"{simulated.cycles} cycles", seconds=simulated.seconds)
             for req, solved, simulated in zip(chosen.loops, rings, measured)]
    units = unit_delays([simulated.period for simulated in measured])
    for req, later, calculated, simulated in zip(chosen.loops, chosen.loops[1:], calculated_units(rings, chosen.step),
                                                 units):
        found.append(Comparison(**common, edge=f"{req.stages}-{later.stages}", role="unit delay", project=calculated,
                                value=simulated, bound_pct=UNIT_BOUND_PCT))
    return found


def loop_job(chosen: Family, index: int):
    """The averaged transient of one loop, a job of its own so that the loops of a family share the cores."""
    found, rings = calculate(chosen)
    return transient.simulate(chosen.loops[index], found, rings[index].period)[0]


def family_rows(chosen: Family, measured: list) -> list:
    """The rows of a family whose loops ran as jobs of their own, MEASURED in loop order."""
    _, rings = calculate(chosen)
    return rows(chosen, rings, measured)


def read_list(path: Path = LIST) -> list[Family]:
    """Families of a list file: KIT CELL:PIN loops=L step=S [stages=N0] [SIDE]."""
    found = []
    for number, text in files.list_lines(path):
        parts = text.split()
        options, rest = transient.list_options(parts[2:], ("loops", "step", "stages"), f"{path}:{number}")
        try:
            if len(parts) < 2 or len(rest) > 1 or not {"loops", "step"} <= set(options):
                raise ValueError
            numbers = {name: int(value) for name, value in options.items()}
        except ValueError:
            raise OpalError(f"{path}:{number}: a family is KIT CELL:PIN loops=L step=S [stages=N0] [SIDE], "
                            f"not {text!r}") from None
        try:
            found.append(family(parts[0], parts[1], numbers["loops"], numbers["step"],
                                numbers.get("stages", FIRST_STAGES), side=rest[0] if rest else None))
        except OpalError as error:
            raise OpalError(f"{path}:{number}: {error}") from None
    if not found:
        raise OpalError(f"{path} lists no family")
    return found


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def text(chosen: Family, rings: list, measured: list | None) -> str:
    lines = []
    for req, solved in zip(chosen.loops, rings):
        lines += [ring.text(solved, req), ""]
    calculated = calculated_units(rings, chosen.step)
    from_periods = unit_delays([solved.period for solved in rings])
    simulated = unit_delays([item.period for item in measured]) if measured else [None] * len(calculated)
    lines.append(f"unit delay t = 1/f(i+1) - 1/f(i) between loops {chosen.step} stages apart, in ps")
    lines.append(f"{'loops':<10}{'2 x step x stage':>18}{'calculator':>12}{'transient':>11}{'difference %':>14}")
    for index, (earlier, later) in enumerate(zip(chosen.loops, chosen.loops[1:])):
        transient_text = f"{simulated[index] * 1e12:>11.2f}" if simulated[index] else f"{'not run':>11}"
        difference = (f"{100 * (calculated[index] / simulated[index] - 1):>14.2f}" if simulated[index] else f"{'-':>14}")
        lines.append(f"{f'{earlier.stages}-{later.stages}':<10}{calculated[index] * 1e12:>18.2f}"
                     f"{from_periods[index] * 1e12:>12.2f}{transient_text}{difference}")
    return "\n".join(lines)
