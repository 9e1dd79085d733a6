# ----------------------------------------------------------------------
# test_characterise.py    Session plans, indexes and the clamped bench
# ----------------------------------------------------------------------

import dataclasses
import shutil

import numpy as np
import pytest

from opal_ring.characterise import characterise
from opal_ring.errors import OpalError
from opal_ring.kit import kits, logic
from opal_ring.kit.logic import CLAMPED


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
    assert "vclamp_a h_a__y 0 pwl(0 1.2 1 1.2)" in deck
    assert not any(name.startswith(f"{point.name}_") for point in clamped for name in names)

    # The clamp moves only in the transients of clamped points, and rests high, as the inverter's output with
    # its input low, in every other one
    level, seen = "0 1.2 1 1.2", []
    groups = iter(characterise.groups(plan))
    for line in deck.splitlines():
        if line.startswith("alter @vclamp_a[pwl]"):
            level = line.split("[ ", 1)[1].rstrip(" ]")
        elif line.startswith("tran "):
            group = next(groups)
            seen.append(any(point.clamped for point in group))
            assert (level == "0 1.2 1 1.2") == (not seen[-1])
    assert any(seen) and not all(seen)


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


# ----------------------------------------------------------------------
# Points that share a transient
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kit_name, cell", [("sky130", "sky130_fd_sc_hd__o211ai_1"), ("sg13g2", "sg13g2_inv_1")])
def test_every_point_runs_once_with_its_own_kind_slew_and_load(kit_name, cell):
    kit = kits.kit(kit_name)
    plan = characterise.plan(kit, kits.corner(kit, None), cell)
    groups = characterise.groups(plan)
    names = [point.name for group in groups for point in group]
    assert sorted(names) == sorted(point.name for point in plan.points)
    for group in groups:
        assert len({(point.kind, point.slew, point.load) for point in group}) == 1
        assert len({characterise.bench(point) for point in group}) == len(group)
    # One transient for each slew and load of the arc copies
    arc_groups = [group for group in groups if group[0].kind == "arc"]
    assert len(arc_groups) == len(plan.slews) * len(plan.loads)
    assert all(len(group) == len(plan.arcs) for group in arc_groups)


def test_two_points_on_one_bench_take_two_transients():
    kit = kits.kit("sg13g2")
    base = characterise.plan(kit, kits.corner(kit, None), "sg13g2_nand2_1")
    arc = base.arcs[0]
    make = lambda name, slew: characterise.Point(name, "arc", arc.pin, arc.state, slew, 2e-15, arc.output, arc.sense)
    for first, second in ((10e-12, 10e-12), (10e-12, 20e-12), (20e-12, 10e-12)):
        plan = dataclasses.replace(base, points=[make("a0", first), make("a1", second)])
        assert [[point.name for point in group] for group in characterise.groups(plan)] == [["a0"], ["a1"]]


def test_each_point_is_measured_on_its_own_copy():
    kit = kits.kit("sky130")
    plan = characterise.plan(kit, kits.corner(kit, None), "sky130_fd_sc_hd__a21oi_1")
    deck, names, files = characterise.render(plan)
    assert deck.count("\ntran ") == len(characterise.groups(plan))
    assert len(names) == len(set(names))
    assert sorted(files) == sorted(f"{point.name}.txt" for point in plan.points if point.kind == "cap")
    for copy, arc in enumerate(plan.arcs):
        assert f"xn{copy} " in deck and f"\ncn{copy} n{copy}__y 0 1f" in deck
    # Every measurement of an arc point reads the nodes of its own arc's copy
    for point in plan.points[::37]:
        lines = [line for line in deck.splitlines() if line.startswith(("meas tran", "wrdata"))
                 and (f" {point.name}_" in line or f" {point.name}.txt" in line)]
        assert lines
        own = characterise.bench(point)
        assert all(f"({own}__" in line for line in lines)
        assert not any(f"({other}__" in line for line in lines for other in characterise.benches(plan) if other != own)
    # Side inputs of each copy are set to its own arc's state before its transient
    point = next(point for point in plan.points if point.kind == "arc" and point.copy == 2)
    levels = dict(plan.arcs[2].state)
    for pin, level in levels.items():
        assert f"alter @vn2__{pin.lower()}[pwl] = [ {characterise.constant(level * plan.corner.vdd)} ]" in deck


def test_group_with_unequal_edges_fails():
    kit = kits.kit("sg13g2")
    plan = characterise.plan(kit, kits.corner(kit, None), "sg13g2_nor2_1")
    first, second = (next(point for point in plan.points if point.kind == "arc" and point.copy == copy) for copy in (0, 1))
    heavy = dataclasses.replace(second, load=first.load * 40)
    for group in ([first, heavy], [heavy, first]):
        with pytest.raises(OpalError, match="differ in their edges"):
            characterise.group_lines(plan, group, {})


# ----------------------------------------------------------------------
# Second simulation: points run together against each run alone
# ----------------------------------------------------------------------

@pytest.fixture
def tight(tmp_path, monkeypatch):
    """Session decks at reltol 1e-5, where the solver's own noise lies well inside the bounds below."""
    folder = tmp_path / "decks"
    shutil.copytree(characterise.DECKS, folder)
    deck = folder / "session.sp"
    assert "reltol=1e-3" in deck.read_text()
    deck.write_text(deck.read_text().replace("reltol=1e-3", "reltol=1e-5"))
    monkeypatch.setattr(characterise, "DECKS", folder)
    monkeypatch.setattr(characterise, "BUILD", tmp_path / "build")
    return tmp_path / "runs"


def run_points(plan, points, folder):
    single = dataclasses.replace(plan, points=points, dc_vectors=[])
    deck, names, files = characterise.render(single)
    entry, cached = characterise.run(characterise.Session(single, deck, names, files, folder))
    assert not cached
    return entry


def nearest(plan, kind, slew, load=0.0):
    """Every point of KIND at the grid slew and load nearest SLEW and LOAD."""
    chosen = min((point for point in plan.points if point.kind == kind),
                 key=lambda point: (abs(np.log(point.slew / slew)), abs(point.load - load)))
    return [point for point in plan.points if (point.kind, point.slew, point.load) == (kind, chosen.slew, chosen.load)
            and not point.holding]


@pytest.mark.spice
@pytest.mark.parametrize("cell, slew, load", [("sg13g2_a21oi_1", 40e-12, 4e-15), ("sg13g2_nor2_1", 158e-12, 72e-15)])
def test_arc_copies_run_together_match_each_run_alone(tight, cell, slew, load):
    kit = kits.kit("sg13g2")
    plan = characterise.plan(kit, kits.corner(kit, None), cell)
    points = nearest(plan, "arc", slew, load)
    assert len(points) == len(plan.arcs) and len(characterise.groups(dataclasses.replace(plan, points=points))) == 1
    together = run_points(plan, points, tight / "together")["values"]
    for point in points:
        alone = run_points(plan, [point], tight / point.name)["values"]
        for tag in ("d1", "d2", "t1", "t2"):
            assert together[f"{point.name}_{tag}"] == pytest.approx(alone[f"{point.name}_{tag}"], rel=1e-3)


@pytest.mark.spice
def test_capacitance_benches_run_together_match_each_run_alone(tight):
    kit = kits.kit("sg13g2")
    plan = characterise.plan(kit, kits.corner(kit, None), "sg13g2_nor2_1")
    points = nearest(plan, "cap", 40e-12)
    points = [next(point for point in points if point.pin == pin) for pin in plan.cell.inputs]
    assert len(characterise.groups(dataclasses.replace(plan, points=points))) == 1
    together = run_points(plan, points, tight / "together")
    for point in points:
        alone = run_points(plan, [point], tight / point.name)
        for edge in ("rise", "fall"):
            assert together["charges"][point.name][edge] == pytest.approx(alone["charges"][point.name][edge], rel=1e-3)
            assert together["delay_charges"][point.name][edge] == pytest.approx(
                alone["delay_charges"][point.name][edge], rel=5e-3)
