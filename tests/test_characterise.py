# ----------------------------------------------------------------------
# test_characterise.py    Session plans, indexes and the clamped bench
# ----------------------------------------------------------------------

import numpy as np
import pytest

from opal_ring import characterise, kits, logic
from opal_ring.logic import CLAMPED


def test_slew_index_splits_the_top_intervals():
    slews = characterise.slew_index(5e-12, 1.5e-9)
    base = characterise.geometric(5e-12, 1.5e-9, characterise.SLEW_POINTS)
    assert len(slews) == characterise.SLEW_POINTS + len(characterise.SLEW_SPLIT)
    assert slews[0] == 5e-12 and slews[-1] == 1.5e-9
    assert np.all(np.diff(slews) > 0)
    for index in characterise.SLEW_SPLIT:
        assert np.sqrt(base[index] * base[index + 1]) in slews


@pytest.mark.parametrize("first, last", [(0.5e-15, 1035.47e-15), (1e-15, 300e-15), (1e-15, 3e-15)])
def test_load_index_steps(first, last):
    loads = characterise.load_index(first, last)
    assert loads[0] == first and loads[-1] == last
    assert np.max(loads[1:] / loads[:-1]) <= characterise.LOAD_STEP * (1 + 1e-12)
    assert len(loads) >= characterise.LOAD_POINTS


def test_held_slews_keep_the_last():
    slews = np.arange(1.0, 13.0)
    assert list(characterise.held_slews(slews)) == [1, 3, 5, 7, 9, 11, 12]
    assert list(characterise.held_slews(np.arange(1.0, 12.0))) == [1, 3, 5, 7, 9, 11]


def test_single_input_cell_is_held_by_a_clamp():
    kit = kits.kit("sg13g2")
    plan = characterise.plan(kit, kits.corner(kit, None), "sg13g2_inv_1")
    clamped = [point for point in plan.points if point.clamped]
    assert clamped and all(point.holding and point.state == CLAMPED for point in clamped)
    assert logic.state_text(CLAMPED) == "output clamped"
    deck, names, _ = characterise.render(plan)
    assert "vclamp_a h_a__y 0" in deck
    assert not any(name.startswith(f"{point.name}_") for point in clamped for name in names)


def test_clamp_moves_between_the_edges():
    kit = kits.kit("sg13g2")
    plan = characterise.plan(kit, kits.corner(kit, None), "sg13g2_inv_1")
    point = next(point for point in plan.points if point.clamped)
    first, second, _, _ = characterise.pulse(plan, point)
    wave = [float(value) for value in characterise.clamp_wave(plan, point).split()]
    times, volts = wave[0::2], wave[1::2]
    assert volts[0] == pytest.approx(1.2) and volts[-1] == 0.0
    move = times[2]
    assert first + characterise.ramp_time(plan, point.slew, "rise") < times[1] < move < second
