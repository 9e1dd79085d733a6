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
    decks = {deck.bench: deck for deck in characterise.decks(plan)}
    assert "vclamp_a h_a__y 0" in decks["h_a"].text
    assert not any(name.startswith(f"{point.name}_") for point in clamped for deck in decks.values()
                   for name in deck.names)


def test_each_bench_has_a_deck_of_its_own():
    kit = kits.kit("sky130")
    plan = characterise.plan(kit, kits.corner(kit, None), "sky130_fd_sc_hd__nand2_1")
    decks = characterise.decks(plan)
    assert [deck.bench for deck in decks] == ["n", "c_a", "c_b"]
    arc, cap_a = decks[0], decks[1]

    # The arc deck holds the arc bench and the DC vectors, no copy of a capacitance bench
    assert "xarc " in arc.text and "xcap_" not in arc.text and "xload_" not in arc.text
    assert arc.text.count("\nop\n") == len(plan.dc_vectors) and not arc.files
    assert "xcap_a " in cap_a.text and "xload_a " in cap_a.text and "xarc " not in cap_a.text
    assert "xcap_b " not in cap_a.text and "\nop\n" not in cap_a.text

    # Every point stands in exactly one deck, and the tran count is the session's transients
    per_deck = [deck.text.count("\ntran ") for deck in decks]
    assert sum(per_deck) == len(plan.points)
    assert per_deck[0] == sum(point.kind == "arc" for point in plan.points)
    assert sorted(name for deck in decks for name in deck.files) == sorted(
        f"{point.name}.txt" for point in plan.points if point.kind == "cap")


def test_clamp_moves_between_the_edges():
    kit = kits.kit("sg13g2")
    plan = characterise.plan(kit, kits.corner(kit, None), "sg13g2_inv_1")
    point = next(point for point in plan.points if point.clamped)
    wave = [float(value) for value in characterise.clamp_wave(plan, point).split()]
    times, volts = wave[0::2], wave[1::2]
    settle = characterise.settle_time(characterise.PARASITIC_LOAD * 2)
    found = characterise.cycles(plan, {"rise": point.slew, "fall": point.slew}, settle, characterise.CAP_CYCLES)
    duration = plan.driver.duration(point.slew, plan.header, "rise")

    # High before each rising edge, low before each falling one, and moved only while the input rests
    assert volts[0] == pytest.approx(1.2) and volts[-1] == 0.0
    assert len(times) == 2 + 2 * (2 * characterise.CAP_CYCLES - 1)
    for first, second, stop in found:
        assert np.interp(first, times, volts) == pytest.approx(1.2)
        assert np.interp(second, times, volts) == pytest.approx(0.0)
    moves = times[1:-1:2]
    assert found[0][0] + duration < moves[0] < found[0][1] and found[0][1] + duration < moves[1] < found[1][0]


def test_capacitance_point_measures_the_second_cycle():
    kit = kits.kit("sg13g2")
    plan = characterise.plan(kit, kits.corner(kit, None), "sg13g2_nand2_1")
    point = next(point for point in plan.points if point.kind == "cap")
    first, second, stop, text = characterise.pulse(plan, point)
    settle = characterise.settle_time(characterise.PARASITIC_LOAD * 2)
    found = characterise.cycles(plan, {"rise": point.slew, "fall": point.slew}, settle, 2)
    assert (first, second, stop) == found[1] and found[1][0] == found[0][2]
    arc = next(point for point in plan.points if point.kind == "arc")
    assert characterise.pulse(plan, arc)[0] == characterise.LEAD_TIME


# ----------------------------------------------------------------------
# Driver edges in the session
# ----------------------------------------------------------------------

def pwl_points(text: str) -> tuple[np.ndarray, np.ndarray]:
    values = [float(value) for value in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


def crossing(times, volts, level, after):
    """Time of the first pass through LEVEL after AFTER, by straight lines between the PWL points."""
    for k in range(len(times) - 1):
        low, high = sorted((volts[k], volts[k + 1]))
        if times[k + 1] > after and low <= level <= high and volts[k] != volts[k + 1]:
            return times[k] + (level - volts[k]) / (volts[k + 1] - volts[k]) * (times[k + 1] - times[k])
    raise AssertionError(f"no crossing of {level}")


@pytest.mark.parametrize("kit_name, cell", [("sg13g2", "sg13g2_nand2_1"), ("sg13g2", "sg13g2_inv_1")])
def test_session_edges_have_the_slew_between_thresholds(kit_name, cell):
    kit = kits.kit(kit_name)
    plan = characterise.plan(kit, kits.corner(kit, None), cell)
    vdd = plan.corner.vdd
    for point in (plan.points[0], plan.points[-1]):
        first, second, stop, text = characterise.pulse(plan, point)
        times, volts = pwl_points(text)
        rise = crossing(times, volts, 0.8 * vdd, first) - crossing(times, volts, 0.2 * vdd, first)
        fall = crossing(times, volts, 0.2 * vdd, second) - crossing(times, volts, 0.8 * vdd, second)
        assert rise == pytest.approx(point.slew, rel=1e-5) and fall == pytest.approx(point.slew, rel=1e-5)
        assert volts[0] == 0.0 and volts[-1] == 0.0 and max(volts) == pytest.approx(vdd)


def test_window_follows_the_output_crossing():
    kit = kits.kit("sg13g2")
    plan = characterise.plan(kit, kits.corner(kit, None), "sg13g2_nand2_1")
    fast = next(point for point in plan.points if point.kind == "arc")
    slow = max((point for point in plan.points if point.kind == "arc" and point.load == plan.loads[0]),
               key=lambda point: point.slew)
    wave, header = plan.driver, plan.header

    # A fast edge waits for the output to settle after the input passes 80 %
    first, second, _, _ = characterise.pulse(plan, fast)
    settle = characterise.settle_time(fast.load)
    assert second - first == pytest.approx(wave.reach(fast.slew, header, "rise", 0.8) + settle)

    # A slow one waits for its own tail and a short rest, not for a settle window after the tail
    first, second, _, _ = characterise.pulse(plan, slow)
    assert second - first == pytest.approx(wave.duration(slow.slew, header, "rise") + characterise.SETTLE_FLOOR)
    assert second - first < wave.duration(slow.slew, header, "rise") + characterise.settle_time(slow.load)


def test_halved_index_adds_every_geometric_middle():
    slews = np.array([5.0, 20.0, 80.0, 100.0])
    assert list(characterise.halved(slews)) == pytest.approx([5.0, 10.0, 20.0, 40.0, 80.0, np.sqrt(8000.0), 100.0])


def test_switching_states_on_the_halved_index_and_held_on_every_second():
    kit = kits.kit("sg13g2")
    plan = characterise.plan(kit, kits.corner(kit, None), "sg13g2_nand2_1")
    switching = sorted(point.slew for point in plan.points if point.kind == "cap" and point.pin == "A" and not point.holding)
    held = sorted(point.slew for point in plan.points if point.kind == "cap" and point.pin == "A" and point.holding)
    assert switching == pytest.approx([*characterise.halved(plan.slews), characterise.SLOW_SLEW])
    assert held == pytest.approx([*characterise.held_slews(plan.slews), characterise.SLOW_SLEW])
    assert len(switching) == 2 * len(plan.slews)
