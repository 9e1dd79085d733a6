# ----------------------------------------------------------------------
# test_results.py    Pin capacitance figures assembled from stand-in sessions
# ----------------------------------------------------------------------

from types import SimpleNamespace

import numpy as np
import pytest

from opal_ring.characterise import results
from opal_ring.characterise.characterise import Arc
from opal_ring.characterise.nldm import Table
from opal_ring.errors import OpalError
from opal_ring.kit.logic import CLAMPED, PinStates

FF = 1e-15
PS = 1e-12

SLEWS      = np.array([10.0, 100.0]) * PS
LOADS      = np.array([1.0, 10.0]) * FF
CAP_SLEWS  = np.array([5.0, 50.0, 500.0]) * PS
RISE_SLEW  = 30 * PS
FALL_SLEW  = 25 * PS


def near(expected, rel=1e-9):
    # pytest.approx adds an absolute tolerance of 1e-12 by default, which would pass any fF value
    return pytest.approx(expected, rel=rel, abs=0.0)


def flat(value: float) -> Table:
    return Table(SLEWS, LOADS, np.full((SLEWS.size, LOADS.size), value))


def assemble(monkeypatch, pin: str, sensitizing: dict, holding: dict, clamped: tuple | None = None):
    """Assembled figures of PIN, whose states map to (rise, fall) farads that do not vary with slew.

    Each state has flat tables, so all settle at the same self-loaded slews and the last sensitizing state
    is the slowest.
    """
    arcs = {}
    for number, state in enumerate(sensitizing):
        arcs[Arc(pin, "Y", state, "negative_unate")] = {
            "cell_rise":       flat((10 + number) * PS),
            "cell_fall":       flat((10 + number) * PS),
            "rise_transition": flat(RISE_SLEW),
            "fall_transition": flat(FALL_SLEW),
        }

    measured = sensitizing | holding | ({CLAMPED: clamped} if clamped else {})
    caps = {(pin, state, edge): (CAP_SLEWS, np.full(CAP_SLEWS.size, value))
            for state, pair in measured.items() for edge, value in zip(("rise", "fall"), pair)}
    monkeypatch.setattr(results, "tables", lambda plan, values: arcs)
    monkeypatch.setattr(results, "capacitances", lambda plan, charges: (caps, {}))

    plan = SimpleNamespace(label="sky130 cell tt", cell=SimpleNamespace(inputs=[pin]),
                           states={pin: PinStates(pin, tuple(sensitizing), tuple(holding), "negative_unate")},
                           positions={pin: {"n": 1, "p": 1}}, points=[])
    return results.assemble(plan, {"values": {}, "charges": {}, "delay_charges": {}}).pins[pin]


# ----------------------------------------------------------------------
# Liberty capacitance over the sensitizing states
# ----------------------------------------------------------------------

# a21oi B1 is sensitized at A1A2 = 00, 01 and 10 and held at 11
B1_SENSITIZING = {
    (("A1", 0), ("A2", 0)): (2.3 * FF, 2.4 * FF),
    (("A1", 0), ("A2", 1)): (2.0 * FF, 2.5 * FF),
    (("A1", 1), ("A2", 0)): (2.1 * FF, 2.6 * FF),
}
B1_HOLDING = {(("A1", 1), ("A2", 1)): (1.5 * FF, 1.6 * FF)}


@pytest.mark.parametrize("order", [1, -1])
def test_liberty_capacitance_is_the_largest_state(monkeypatch, order):
    sensitizing = dict(list(B1_SENSITIZING.items())[::order])
    figure = assemble(monkeypatch, "B1", sensitizing, B1_HOLDING)
    assert figure.self_loaded == {"rise": near(RISE_SLEW), "fall": near(FALL_SLEW)}
    assert figure.rise_capacitance == near(2.3 * FF)
    assert figure.fall_capacitance == near(2.6 * FF)


@pytest.mark.parametrize("order", [1, -1])
def test_ring_state_is_the_slowest(monkeypatch, order):
    sensitizing = dict(list(B1_SENSITIZING.items())[::order])
    figure = assemble(monkeypatch, "B1", sensitizing, B1_HOLDING)
    ring = list(sensitizing)[-1]
    assert figure.ring_state == ring
    assert figure.switching == {"rise": near(sensitizing[ring][0]), "fall": near(sensitizing[ring][1])}


# ----------------------------------------------------------------------
# Held capacitance and Miller part per edge
# ----------------------------------------------------------------------

# nand3 A is sensitized at BC = 11; 01 and 10 are one side input away, 00 two
A_SENSITIZING = {(("B", 1), ("C", 1)): (2.2 * FF, 2.5 * FF)}
ONE_B = (("B", 0), ("C", 1))
ONE_C = (("B", 1), ("C", 0))
TWO   = (("B", 0), ("C", 0))
A_HOLDING = {ONE_B: (1.8 * FF, 1.6 * FF), ONE_C: (1.7 * FF, 1.9 * FF), TWO: (3.0 * FF, 3.0 * FF)}


@pytest.mark.parametrize("order", [1, -1])
def test_held_state_and_miller_part_per_edge(monkeypatch, order):
    holding = dict(list(A_HOLDING.items())[::order])
    figure = assemble(monkeypatch, "A", A_SENSITIZING, holding)
    assert figure.held_state == {"rise": ONE_B, "fall": ONE_C}
    assert figure.held == {"rise": near(1.8 * FF), "fall": near(1.9 * FF)}
    assert figure.miller["rise"] == (near(0.4 * FF), near(100 * 0.4 / 2.2))
    assert figure.miller["fall"] == (near(0.6 * FF), near(100 * 0.6 / 2.5))


def test_single_input_pin_takes_the_clamped_figure(monkeypatch):
    figure = assemble(monkeypatch, "A", {(): (2.2 * FF, 2.5 * FF)}, {}, clamped=(1.2 * FF, 1.4 * FF))
    assert figure.held_state == {"rise": CLAMPED, "fall": CLAMPED}
    assert figure.held == {"rise": near(1.2 * FF), "fall": near(1.4 * FF)}


def test_pin_without_holding_state_or_clamp_fails(monkeypatch):
    with pytest.raises(OpalError, match="no holding state and no clamped measurement"):
        assemble(monkeypatch, "A", {(): (2.2 * FF, 2.5 * FF)}, {})


# ----------------------------------------------------------------------
# Delay capacitance
# ----------------------------------------------------------------------

def test_delay_capacitance_curves_per_edge_without_the_slow_point():
    from opal_ring.characterise.characterise import SLOW_SLEW, Point

    state = (("B", 1),)
    points = [Point("c0", "cap", "A", state, 20 * PS), Point("c1", "cap", "A", state, 10 * PS),
              Point("c2", "cap", "A", state, SLOW_SLEW), Point("a0", "arc", "A", state, 10 * PS, 1e-15)]
    charges = {"c0": {"rise": 2.2e-15, "fall": 1.9e-15}, "c1": {"rise": 2.0e-15, "fall": 1.8e-15},
               "c2": {"rise": 3.0e-15, "fall": 3.0e-15}}
    plan = SimpleNamespace(label="sky130 cell tt", points=points)
    found = results.delay_capacitances(plan, {"delay_charges": charges})
    slews, values = found[("A", state, "rise")]
    assert slews.tolist() == [10 * PS, 20 * PS] and values.tolist() == [2.0e-15, 2.2e-15]
    assert found[("A", state, "fall")][1].tolist() == [1.8e-15, 1.9e-15]


def test_entry_without_delay_charges_fails():
    with pytest.raises(OpalError, match="no delay charges"):
        results.delay_capacitances(SimpleNamespace(label="sky130 cell tt", points=[]), {"charges": {}})
