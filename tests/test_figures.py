# ----------------------------------------------------------------------
# test_figures.py    Nearest holding state, Miller part, self-loaded slew
# ----------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from opal_ring.characterise.figures import miller_part, nearest_holding, self_loaded_slew
from opal_ring.characterise.nldm import Table
from opal_ring.errors import OpalError

FF = 1e-15
PS = 1e-12


def near(expected, rel=1e-9):
    # pytest.approx adds an absolute tolerance of 1e-12 by default, which would pass any fF or ps value
    return pytest.approx(expected, rel=rel, abs=0.0)


# ----------------------------------------------------------------------
# Nearest holding state
# ----------------------------------------------------------------------

RING = {"A": 0, "B": 1, "C": 1}
ONE_A = (("A", 1), ("B", 1), ("C", 1))
ONE_B = (("A", 0), ("B", 0), ("C", 1))
TWO = (("A", 1), ("B", 0), ("C", 1))


def test_nearest_holding_largest_among_equals_both_orders():
    assert nearest_holding(RING, {ONE_A: 2.0 * FF, ONE_B: 3.0 * FF}) == ONE_B
    assert nearest_holding(RING, {ONE_A: 3.0 * FF, ONE_B: 2.0 * FF}) == ONE_A
    assert nearest_holding(RING, {ONE_B: 2.0 * FF, ONE_A: 3.0 * FF}) == ONE_A
    assert nearest_holding(RING, {ONE_B: 3.0 * FF, ONE_A: 2.0 * FF}) == ONE_B


def test_nearest_holding_fewer_changed_beats_larger_capacitance():
    assert nearest_holding(RING, {TWO: 5.0 * FF, ONE_A: 2.0 * FF}) == ONE_A
    assert nearest_holding(RING, {ONE_A: 2.0 * FF, TWO: 5.0 * FF}) == ONE_A


def test_nearest_holding_only_state_two_inputs_away():
    # a21oi B1 sensitized at A1 A2 = 00, whose only holding state is 11
    both = (("A1", 1), ("A2", 1))
    assert nearest_holding({"A1": 0, "A2": 0}, {both: 1.7 * FF}) == both


def test_nearest_holding_empty_fails():
    with pytest.raises(OpalError, match="no holding state"):
        nearest_holding(RING, {})


def test_nearest_holding_rejects_garbled_states():
    with pytest.raises(OpalError, match="same side inputs"):
        nearest_holding(RING, {(("A", 1), ("B", 1)): 2.0 * FF})
    with pytest.raises(OpalError, match="equals the ring state"):
        nearest_holding(RING, {(("A", 0), ("B", 1), ("C", 1)): 2.0 * FF})
    with pytest.raises(OpalError, match="not a positive number"):
        nearest_holding(RING, {ONE_A: math.nan})
    with pytest.raises(OpalError, match="not a positive number"):
        nearest_holding(RING, {ONE_A: 0.0})


def test_holding_state_named_in_full():
    message = "holding state A=1, B=1 does not set the same side inputs as ring state A=0, B=1, C=1"
    with pytest.raises(OpalError, match=f"^{re.escape(message)}$"):
        nearest_holding(RING, {(("B", 1), ("A", 1)): 2.0 * FF})


def test_empty_ring_state_named_in_full():
    message = "no holding state to compare with ring state (no side inputs)"
    with pytest.raises(OpalError, match=f"^{re.escape(message)}$"):
        nearest_holding({}, {})


# ----------------------------------------------------------------------
# Miller part
# ----------------------------------------------------------------------

def test_miller_part_both_orders():
    assert miller_part(3.0 * FF, 2.0 * FF) == (near(1.0 * FF), near(100.0 / 3.0))
    assert miller_part(2.0 * FF, 3.0 * FF) == (near(-1.0 * FF), near(-50.0))


@pytest.mark.parametrize("switching, held", [(0.0, 1.0 * FF), (math.nan, 1.0 * FF), (2.0 * FF, -1.0 * FF),
                                             (2.0 * FF, math.inf)])
def test_miller_part_rejects_bad_values(switching, held):
    with pytest.raises(OpalError, match="not a positive number"):
        miller_part(switching, held)


# ----------------------------------------------------------------------
# Self-loaded slew
# ----------------------------------------------------------------------

SLEWS = np.array([5.0, 20.0, 80.0, 320.0]) * PS
LOADS = np.array([1.0, 4.0, 16.0]) * FF


def linear_table(offset, slope, per_farad):
    # A plane is reproduced exactly by bilinear look-up, so the fixed point can be solved by hand
    values = offset + slope * SLEWS[:, None] + per_farad * LOADS[None, :]
    return Table(SLEWS, LOADS, values)


# rising node: 10 ps + 0.5 s_fall + 2 ps/fF C_rise, falling node: 6 ps + 0.25 s_rise + 3 ps/fF C_fall
RISE = linear_table(10 * PS, 0.5, 2 * PS / FF)
FALL = linear_table(6 * PS, 0.25, 3 * PS / FF)


def test_self_loaded_slew_constant_loads():
    # s_rise = 14 + 0.5 s_fall and s_fall = 18 + 0.25 s_rise (ps), so s_rise = 184/7 and s_fall = 172/7
    rising, falling = self_loaded_slew(RISE, FALL, lambda slew: 2 * FF, lambda slew: 4 * FF, tolerance=1e-20)
    assert rising == near(184 / 7 * PS)
    assert falling == near(172 / 7 * PS)

    # the default tolerance stops within 0.01 ps of the fixed point here
    rising, falling = self_loaded_slew(RISE, FALL, lambda slew: 2 * FF, lambda slew: 4 * FF)
    assert rising == pytest.approx(184 / 7 * PS, abs=0.01 * PS)
    assert falling == pytest.approx(172 / 7 * PS, abs=0.01 * PS)


def test_self_loaded_slew_loads_follow_their_own_edge():
    # C_fall = 2 fF + 0.05 fF/ps s_fall gives 0.85 s_fall = 12 + 0.25 s_rise and s_rise = 14 + 0.5 s_fall,
    # so s_fall = 620/29 ps and s_rise = 716/29 ps
    rising, falling = self_loaded_slew(RISE, FALL, lambda slew: 2 * FF, lambda slew: 2 * FF + 5e-5 * slew,
                                       tolerance=1e-20)
    assert rising == near(716 / 29 * PS)
    assert falling == near(620 / 29 * PS)

    # exchanging the two loads moves both slews
    swapped = self_loaded_slew(RISE, FALL, lambda slew: 2 * FF + 5e-5 * slew, lambda slew: 2 * FF)
    assert abs(swapped[0] - rising) > 1 * PS


def test_self_loaded_slew_starts_at_geometric_middle():
    seen = []

    def record(slew):
        seen.append(slew)
        return 2 * FF

    self_loaded_slew(RISE, FALL, record, record)
    assert seen[0] == near(40 * PS)


def test_self_loaded_slew_too_few_passes_fails():
    loads = (lambda slew: 2 * FF, lambda slew: 4 * FF)
    self_loaded_slew(RISE, FALL, *loads, passes=100)
    with pytest.raises(OpalError, match="did not settle.*in 3 passes"):
        self_loaded_slew(RISE, FALL, *loads, passes=3)


def test_self_loaded_slew_diverging_pair_fails():
    # each node is twice the other, so the error grows fourfold per pass
    steep_rise = linear_table(1 * PS, 2.0, 1 * PS / FF)
    steep_fall = linear_table(1 * PS, 2.0, 1 * PS / FF)
    with pytest.raises(OpalError, match="did not settle.*in 100 passes"):
        self_loaded_slew(steep_rise, steep_fall, lambda slew: 2 * FF, lambda slew: 2 * FF)


def test_self_loaded_slew_non_positive_slew_fails():
    negative = linear_table(-500 * PS, 0.25, 1 * PS / FF)
    with pytest.raises(OpalError, match="falling slew became"):
        self_loaded_slew(RISE, negative, lambda slew: 2 * FF, lambda slew: 2 * FF)


@pytest.mark.parametrize("bad", [0.0, -1 * FF, math.nan])
def test_self_loaded_slew_bad_capacitance_fails(bad):
    with pytest.raises(OpalError, match="fall input capacitance"):
        self_loaded_slew(RISE, FALL, lambda slew: 2 * FF, lambda slew: bad)
