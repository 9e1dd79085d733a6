# ----------------------------------------------------------------------
# test_ring.py    Ring calculator on hand-solved tables
# ----------------------------------------------------------------------

from types import SimpleNamespace

import numpy as np
import pytest

from opal_ring.characterise import nldm
from opal_ring.characterise.results import CellResults
from opal_ring.errors import OpalError
from opal_ring.ring import ring

PS = 1e-12
FF = 1e-15

SLEWS = np.array([10.0, 50.0]) * PS
LOADS = np.array([0.5, 3.0]) * FF


def plane(base, per_slew, per_load, slews=SLEWS, loads=LOADS):
    """A table that bilinear interpolation reads exactly: base + per_slew * slew + per_load * load, in ps and fF."""
    values = [[(base + per_slew * s / PS + per_load * c / FF) * PS for c in loads] for s in slews]
    return nldm.Table(slews, loads, np.array(values))


def tables(fall_offset=0.0, loads=LOADS):
    return {
        "fall_transition": plane(10, 0.5, 2, loads=loads),
        "rise_transition": plane(12, 0.25, 4, loads=loads),
        "cell_fall":       plane(5 + fall_offset, 0.2, 3, loads=loads),
        "cell_rise":       plane(6, 0.1, 5, loads=loads),
    }


def constant(rise, fall):
    return lambda edge, slew: {"rise": rise, "fall": fall}[edge]


def three(rise_ff=2.0, fall_ff=1.0, enable_offset=0.0, loads=LOADS, delay=None):
    load = constant(rise_ff * FF, fall_ff * FF)
    delay_load = constant(delay[0] * FF, delay[1] * FF) if delay else None
    enable = ring.StageModel("enable", "gate", "A", {"n": 0, "p": 0}, (("B", 1),), tables(enable_offset, loads), load,
                             delay_load)
    stage = ring.StageModel("stage", "cell", "A", {"n": 0, "p": 0}, (), tables(0.0, loads), load, delay_load)
    return [enable, stage, stage]


# ----------------------------------------------------------------------
# Hand-solved fixed point
# ----------------------------------------------------------------------

def test_fixed_point_of_three_stages_by_hand():
    # Falling node F = 10 + 0.5 R + 2 * 1, rising node R = 12 + 0.25 F + 4 * 2, so F = 176/7 ps and R = 184/7 ps.
    # Delays: fall 5 + 0.2 R + 3 = 92.8/7 ps, rise 6 + 0.1 F + 10 = 129.6/7 ps.
    found = ring.solve(three())
    for stage in found.stages:
        assert stage.output_slew["fall"] == pytest.approx(176 / 7 * PS, abs=0.02 * PS)
        assert stage.output_slew["rise"] == pytest.approx(184 / 7 * PS, abs=0.02 * PS)
        assert stage.delay["fall"] == pytest.approx(92.8 / 7 * PS, abs=0.01 * PS)
        assert stage.delay["rise"] == pytest.approx(129.6 / 7 * PS, abs=0.01 * PS)
        assert stage.load == {"rise": 2 * FF, "fall": 1 * FF}
    assert found.period == pytest.approx(3 * 222.4 / 7 * PS, abs=0.05 * PS)
    assert not found.extrapolated


def test_enable_share_and_period_are_hand_sums():
    # The enable gate falls 2 ps later than the stages, with the same slews
    found = ring.solve(three(enable_offset=2.0))
    delays = [stage.delay["rise"] + stage.delay["fall"] for stage in found.stages]
    assert found.period == pytest.approx(sum(delays), rel=1e-12)
    assert found.period == pytest.approx((667.2 / 7 + 2) * PS, abs=0.05 * PS)
    assert found.enable_share == pytest.approx(236.4 / 681.2, abs=1e-4)
    assert found.frequency == pytest.approx(1 / found.period)
    assert found.mean() == pytest.approx(222.4 / 7 / 2 * PS, abs=0.01 * PS)
    assert found.mean("rise") == pytest.approx(129.6 / 7 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("rise_ff, fall_ff, fall_delay, rise_delay", [
    (2.0, 1.0, 92.8 / 7, 129.6 / 7),
    # Swapped: F = 14 + 0.5 R and R = 16 + 0.25 F, so R = 156/7; fall 11 + 0.2 R, rise 11 + 0.1 F
    (1.0, 2.0, 108.2 / 7, 94.6 / 7),
])
def test_unequal_rise_and_fall_load_in_both_orders(rise_ff, fall_ff, fall_delay, rise_delay):
    found = ring.solve(three(rise_ff, fall_ff))
    assert found.stages[1].delay["fall"] == pytest.approx(fall_delay * PS, abs=0.01 * PS)
    assert found.stages[1].delay["rise"] == pytest.approx(rise_delay * PS, abs=0.01 * PS)


@pytest.mark.parametrize("delay, fall_delay, rise_delay", [
    # Slews as before (the slew load is unchanged); delays at the delay load: fall 5 + 0.2 R + 3 * 0.8,
    # rise 6 + 0.1 F + 5 * 1.5
    ((1.5, 0.8), 7.4 + 36.8 / 7, 13.5 + 17.6 / 7),
    ((0.8, 1.5), 9.5 + 36.8 / 7, 10.0 + 17.6 / 7),
])
def test_delay_read_at_the_delay_load_in_both_orders(delay, fall_delay, rise_delay):
    found = ring.solve(three(delay=delay))
    stage = found.stages[1]
    assert stage.output_slew["fall"] == pytest.approx(176 / 7 * PS, abs=0.02 * PS)
    assert stage.delay["fall"] == pytest.approx(fall_delay * PS, abs=0.01 * PS)
    assert stage.delay["rise"] == pytest.approx(rise_delay * PS, abs=0.01 * PS)
    assert stage.delay_load == {"rise": delay[0] * FF, "fall": delay[1] * FF}


def test_point_past_the_grid_is_flagged():
    # The rising node's 2 fF lies past a 1.5 fF grid; the planes extrapolate to the same figures
    found = ring.solve(three(loads=np.array([0.5, 1.5]) * FF))
    assert found.extrapolated and all(stage.extrapolated for stage in found.stages)
    assert found.period == pytest.approx(3 * 222.4 / 7 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("rise_ff, fall_ff, period", [
    (1.0, 2.0, 3 * 202.8 / 7),          # only the falling node's 2 fF lies past the 1.5 fF grid
    (2.0, 1.0, 3 * 222.4 / 7),          # only the rising node's
])
def test_one_edge_past_the_grid_is_flagged(rise_ff, fall_ff, period):
    found = ring.solve(three(rise_ff, fall_ff, loads=np.array([0.5, 1.5]) * FF))
    assert found.extrapolated and all(stage.extrapolated for stage in found.stages)
    assert found.period == pytest.approx(period * PS, abs=0.05 * PS)


@pytest.mark.parametrize("count", [1, 2, 4])
def test_even_or_short_ring_fails(count):
    stages = three()
    with pytest.raises(OpalError, match="odd count"):
        ring.solve((stages * 2)[:count])


def test_unsettled_ring_fails():
    with pytest.raises(OpalError, match="did not settle"):
        ring.solve(three(), passes=2)


def test_negative_capacitance_fails():
    stages = three()
    stages[1] = ring.StageModel("stage", "cell", "A", {"n": 0, "p": 0}, (), tables(), constant(-1 * FF, 1 * FF))
    with pytest.raises(OpalError, match="capacitance"):
        ring.solve(stages)


# ----------------------------------------------------------------------
# Load models
# ----------------------------------------------------------------------

RING_STATE = (("B", 1),)
HELD_STATE = (("B", 0),)


def results():
    caps = {
        ("A", RING_STATE, "rise"): (np.array([10, 20, 40]) * PS, np.array([2.0, 2.2, 2.6]) * FF),
        ("A", RING_STATE, "fall"): (np.array([10, 20, 40]) * PS, np.array([1.5, 1.6, 1.8]) * FF),
        ("A", HELD_STATE, "rise"): (np.array([10, 20, 40]) * PS, np.array([1.1, 1.1, 1.1]) * FF),
        ("A", HELD_STATE, "fall"): (np.array([10, 20, 40]) * PS, np.array([1.2, 1.2, 1.2]) * FF),
    }
    delay_caps = {key: (slews, values * 0.9) for key, (slews, values) in caps.items()}
    pins = {"A": SimpleNamespace(rise_capacitance=2.5 * FF, fall_capacitance=1.7 * FF)}
    return CellResults(plan=SimpleNamespace(cell=SimpleNamespace(name="cell")), entry={}, tables={}, caps=caps,
                       slow={}, pins=pins, delay_caps=delay_caps)


@pytest.mark.parametrize("edge, expected", [("rise", 2.2), ("fall", 1.6)])
def test_measured_load_is_the_switching_curve_of_the_edge(edge, expected):
    load = ring.capacitance("measured", results(), "A", RING_STATE, None, None)
    assert load(edge, 20 * PS) == pytest.approx(expected * FF, rel=1e-9)


@pytest.mark.parametrize("edge, expected", [("rise", 0.9 * 2.2), ("fall", 0.9 * 1.6)])
def test_measured_delay_load_is_the_delay_curve_of_the_edge(edge, expected):
    load = ring.capacitance("measured", results(), "A", RING_STATE, None, None, "delay")
    assert load(edge, 20 * PS) == pytest.approx(expected * FF, rel=1e-9)


@pytest.mark.parametrize("purpose", ["slew", "delay"])
def test_liberty_load_is_one_figure_for_slew_and_delay(purpose):
    load = ring.capacitance("liberty", results(), "A", RING_STATE, None, None, purpose)
    assert load("rise", 20 * PS) == 2.5 * FF


def test_measured_load_follows_the_slew():
    load = ring.capacitance("measured", results(), "A", RING_STATE, None, None)
    assert 2.2 * FF < load("rise", 30 * PS) < 2.6 * FF
    assert load("fall", 40 * PS) == pytest.approx(1.8 * FF, rel=1e-9)


@pytest.mark.parametrize("edge, expected", [("rise", 2.5), ("fall", 1.7)])
def test_liberty_load_is_the_written_figure_of_the_edge(edge, expected):
    load = ring.capacitance("liberty", results(), "A", RING_STATE, None, None)
    assert load(edge, 15 * PS) == pytest.approx(expected * FF, rel=1e-12)


# ----------------------------------------------------------------------
# Names and levels
# ----------------------------------------------------------------------

@pytest.mark.parametrize("positions, top", [
    ({"A": {"n": 0, "p": 0}, "B": {"n": 1, "p": 0}}, "A"),          # NAND: series NMOS
    ({"A": {"n": 0, "p": 1}, "B": {"n": 0, "p": 0}}, "B"),          # NOR: series PMOS
    ({"B": {"n": 1, "p": 0}, "A": {"n": 0, "p": 0}}, "A"),
])
def test_top_input(positions, top):
    assert ring.top_input(positions) == top


@pytest.mark.parametrize("text, levels", [("", {}), ("B=1", {"B": 1}), ("A1=0, A2=1", {"A1": 0, "A2": 1})])
def test_side_levels(text, levels):
    assert ring.parse_side(text) == levels


@pytest.mark.parametrize("text", ["B", "B=2", "=1", "B=1,"])
def test_garbled_side_fails(text):
    with pytest.raises(OpalError, match="--side"):
        ring.parse_side(text)


@pytest.mark.parametrize("text, needs_pin", [("cell", True), ("cell:", False), (":A", False), ("", False)])
def test_garbled_cell_and_pin_fail(text, needs_pin):
    with pytest.raises(OpalError, match="CELL"):
        ring.split(text, "--stage", needs_pin)


# ----------------------------------------------------------------------
# Rail-to-rail swing
# ----------------------------------------------------------------------

HEADER = SimpleNamespace(slew_lower={"rise": 0.2, "fall": 0.2}, slew_upper={"rise": 0.8, "fall": 0.8},
                         input_threshold={"rise": 0.5, "fall": 0.5}, slew_derate=1.0)


def waveform(tail):
    """Shares 0, 0.5, 0.8 and 1 at -0.5, 0, 0.5 and 0.5 + TAIL slews."""
    from opal_ring.characterise.driver import Waveform

    return Waveform(np.array([-0.5, 0.0, 0.5, 0.5 + tail]), np.array([0.0, 0.5, 0.8, 1.0]))


def test_ring_whose_edges_reach_the_rails():
    # Slews settle at 184/7 ps rising and 176/7 ps falling, and 20 to 80 % spans 0.8 units, so a unit is
    # 32.86 ps rising and 31.43 ps falling. A node stays high for two falling delays and one rising one,
    # 315.2/7 = 45.03 ps. With a 0.9-unit tail, 50 to 90 % takes 0.95 units and 10 to 50 % 0.4, so the node
    # needs 0.95 x 32.86 + 0.4 x 31.43 = 43.79 ps of them
    found = ring.solve(three(), swing=(waveform(0.9), HEADER))
    assert found.period == pytest.approx(3 * 222.4 / 7 * PS, abs=0.05 * PS)


def test_ring_too_short_to_reach_the_rails_fails():
    # A 1.05-unit tail makes 50 to 90 % take 1.025 units: 1.025 x 32.86 + 0.4 x 31.43 = 46.25 ps, past 45.03 ps
    with pytest.raises(ring.NotFullSwing, match="more than the 45.0 ps that it stays high"):
        ring.solve(three(), swing=(waveform(1.05), HEADER))
