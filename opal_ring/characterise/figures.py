# ----------------------------------------------------------------------
# figures.py    Miller part and self-loaded slew
# ----------------------------------------------------------------------

import math
from typing import Callable

from opal_ring.errors import OpalError
from opal_ring.characterise.nldm import Table

State = tuple[tuple[str, int], ...]


# ----------------------------------------------------------------------
# Miller part
# ----------------------------------------------------------------------

def nearest_holding(ring_state: dict[str, int], held: dict[State, float]) -> State:
    """Holding state with the fewest side inputs changed from the ring state, largest held C among equals."""
    if not held:
        raise OpalError(f"no holding state to compare with ring state {_describe(ring_state)}")

    ranked = []
    for state, capacitance in held.items():
        levels = dict(state)
        if set(levels) != set(ring_state):
            raise OpalError(f"holding state {_describe(levels)} does not set the same side inputs "
                            f"as ring state {_describe(ring_state)}")
        if not math.isfinite(capacitance) or capacitance <= 0.0:
            raise OpalError(f"held capacitance {capacitance} F of state {_describe(levels)} is not a positive number")
        changed = sum(levels[pin] != level for pin, level in ring_state.items())
        if ring_state and changed == 0:
            raise OpalError(f"holding state {_describe(levels)} equals the ring state, which is sensitizing")
        ranked.append((changed, -capacitance, tuple(sorted(state)), state))

    return min(ranked)[3]


def miller_part(switching: float, held: float) -> tuple[float, float]:
    """Switching C less held C, in farads and in percent of switching C."""
    if not math.isfinite(switching) or switching <= 0.0:
        raise OpalError(f"switching capacitance {switching} F is not a positive number")
    if not math.isfinite(held) or held <= 0.0:
        raise OpalError(f"held capacitance {held} F is not a positive number")
    part = switching - held
    return part, 100.0 * part / switching


def _describe(state: dict[str, int]) -> str:
    if not state:
        return "(no side inputs)"
    return ", ".join(f"{pin}={level}" for pin, level in sorted(state.items()))


# ----------------------------------------------------------------------
# Self-loaded slew
# ----------------------------------------------------------------------

def self_loaded_slew(rise_transition: Table, fall_transition: Table,
                     rise_capacitance: Callable[[float], float], fall_capacitance: Callable[[float], float],
                     passes: int = 100, tolerance: float = 1e-14) -> tuple[float, float]:
    """Slews of the rising and falling nodes at which a chain of the same inverting cell settles."""
    if passes < 1:
        raise OpalError(f"self-loaded slew needs at least 1 pass, got {passes}")
    if not math.isfinite(tolerance) or tolerance <= 0.0:
        raise OpalError(f"self-loaded slew tolerance {tolerance} s is not a positive number")

    def load(capacitance: Callable[[float], float], slew: float, edge: str) -> float:
        farads = float(capacitance(slew))
        if not math.isfinite(farads) or farads <= 0.0:
            raise OpalError(f"{edge} input capacitance at slew {slew:.6g} s is {farads} F, not a positive number")
        return farads

    def checked(slew: float, node: str, number: int) -> float:
        if not math.isfinite(slew) or slew <= 0.0:
            raise OpalError(f"self-loaded {node} slew became {slew:.6g} s on pass {number}")
        return slew

    middle = math.sqrt(rise_transition.slews[0] * rise_transition.slews[-1])
    rising, falling = middle, middle

    # A rising input makes the falling node, and each node is loaded at its own slew
    for number in range(1, passes + 1):
        new_falling, _ = fall_transition.lookup(rising, load(fall_capacitance, falling, "fall"))
        new_falling = checked(new_falling, "falling", number)
        new_rising, _ = rise_transition.lookup(new_falling, load(rise_capacitance, rising, "rise"))
        new_rising = checked(new_rising, "rising", number)

        settled = abs(new_rising - rising) <= tolerance and abs(new_falling - falling) <= tolerance
        rising, falling = new_rising, new_falling
        if settled:
            return rising, falling

    raise OpalError(f"self-loaded slew did not settle within {tolerance:.3g} s in {passes} passes "
                    f"(last rising {rising:.6g} s, falling {falling:.6g} s)")
