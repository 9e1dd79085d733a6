# ----------------------------------------------------------------------
# test_references.py    References: bounds, sums, hand cases, bench wiring
# ----------------------------------------------------------------------

import re
import shutil
import subprocess

import numpy as np
import pytest

from opal_ring.characterise import characterise, session
from opal_ring.characterise.comparison import Comparison, within
from opal_ring.check import check, references
from opal_ring.check.references import AC_BOUND_F, AC_BOUND_PCT, EDGE_BOUND_PCT
from opal_ring.errors import OpalError
from opal_ring.kit import kits

FF = 1e-15


def comparison(project, value, bound_pct=AC_BOUND_PCT, bound_abs=AC_BOUND_F, gated=True):
    return Comparison("sky130", "ac", "cell", "A", "0/0", "B=1", "rise", "switching", project, value, bound_pct,
                      bound_abs, gated)


# ----------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_percent_bound_above_crossover(sign):
    value = 4 * FF                                          # 5 % is 0.2 fF, above 0.1 fF
    assert within(value * (1 + sign * 0.0499), value, AC_BOUND_PCT, AC_BOUND_F)
    assert not within(value * (1 + sign * 0.0501), value, AC_BOUND_PCT, AC_BOUND_F)


@pytest.mark.parametrize("sign", [1, -1])
def test_absolute_bound_below_crossover(sign):
    value = 1 * FF                                          # 5 % is 0.05 fF, so 0.1 fF holds
    assert within(value + sign * 0.099 * FF, value, AC_BOUND_PCT, AC_BOUND_F)
    assert not within(value + sign * 0.101 * FF, value, AC_BOUND_PCT, AC_BOUND_F)


@pytest.mark.parametrize("sign", [1, -1])
def test_bounds_meet_at_two_femtofarads(sign):
    value = 2 * FF
    assert within(value + sign * 0.0999 * FF, value, AC_BOUND_PCT, AC_BOUND_F)
    assert not within(value + sign * 0.1001 * FF, value, AC_BOUND_PCT, AC_BOUND_F)


@pytest.mark.parametrize("sign", [1, -1])
def test_edge_bound(sign):
    value = 2.5 * FF
    assert within(value * (1 + sign * 0.0099), value, EDGE_BOUND_PCT, 0.0)
    assert not within(value * (1 + sign * 0.0101), value, EDGE_BOUND_PCT, 0.0)


# ----------------------------------------------------------------------
# Worst pick and missing comparisons
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_largest_share_of_bound(order):
    small = comparison(2.01 * FF, 2.0 * FF)
    large = comparison(1.0 * FF + 0.09 * FF, 1.0 * FF)       # 90 % of its 0.1 fF bound
    items = [small, large][::order]
    assert check.worst(items) is large


def test_summary_fails_on_missed_bound_and_absent_comparison(tmp_path, capsys):
    passing = comparison(2.0 * FF, 2.0 * FF)
    missing = {("sky130", "ac", "cell"): 1, ("sky130", "ac", "other"): 1}
    assert check.summary([passing], [], missing, tmp_path) == 1
    assert "other has 0 ac comparisons" in capsys.readouterr().err
    assert check.summary([passing, comparison(2.3 * FF, 2.0 * FF)], [], {("sky130", "ac", "cell"): 1}, tmp_path) == 1
    assert check.summary([passing], [], {("sky130", "ac", "cell"): 1}, tmp_path) == 0
    assert (tmp_path / "sky130_ac.png").stat().st_size > 0


def test_summary_lists_ungated_miss_without_failing(tmp_path, capsys):
    listed = comparison(2.3 * FF, 2.0 * FF, gated=False)
    assert check.summary([comparison(2.0 * FF, 2.0 * FF), listed], [], {}, tmp_path) == 0
    assert "listed miss" in capsys.readouterr().out


def test_summary_fails_on_a_cell_that_could_not_run(tmp_path):
    assert check.summary([], ["sky130 cell: ngspice exited with 1"], {}, tmp_path) == 1


def test_histogram_counts_and_beyond():
    lines = check.histogram(np.array([-120.0, -10.0, 10.0, 60.0, 99.0]))
    assert lines[-1] == "beyond the bound: 1"
    counts = [int(line.split()[-1]) for line in lines[:-1]]
    assert counts == [1, 0, 0, 1, 1, 0, 1, 1]


# ----------------------------------------------------------------------
# Integration over the sweep
# ----------------------------------------------------------------------

def test_integrate_constant_and_linear():
    volts = np.linspace(0.36, 1.44, 101)
    assert references.integrate(volts, np.full(101, 2 * FF), "case") == pytest.approx(2 * FF, rel=1e-12, abs=0)
    linear = FF * (1 + volts)
    assert references.integrate(volts, linear, "case") == pytest.approx(FF * (1 + 0.9), rel=1e-9, abs=0)


@pytest.mark.parametrize("bad", [np.nan, -5.0])
def test_integrate_refuses_bad_points(bad):
    volts = np.linspace(0.36, 1.44, 11)
    values = np.full(11, 2 * FF)
    values[4] = bad * (1 if np.isnan(bad) else 1e-13)
    with pytest.raises(OpalError):
        references.integrate(volts, values, "case")


def test_integrate_refuses_a_coarse_sweep():
    volts = np.linspace(0.0, 1.0, 5)
    spike = np.array([1, 1, 40, 1, 1]) * FF
    with pytest.raises(OpalError, match="too coarse"):
        references.integrate(volts, spike, "case")


def test_spread_crowds_where_the_output_moves():
    volts = np.linspace(0.36, 1.44, 401)
    output = 1.8 / (1 + np.exp((volts - 0.9) / 0.01))
    places = references.spread(volts, output, (0.36, 1.44), 1.8, 41)
    assert places[0] == 0.36 and places[-1] == 1.44
    near = np.sum(np.abs(places - 0.9) < 0.05)
    assert near > 41 * 0.1 / 1.08 * 3


def test_spread_refuses_an_empty_curve():
    with pytest.raises(OpalError):
        references.spread(np.array([0.5, 0.5]), np.array([1.0, 1.0]), (0.5, 0.5), 1.8, 5)


def test_missing_ac_point_fails():
    with pytest.raises(OpalError, match="missing"):
        session.parse_values("k0_0_c = 2e-15\n", ["k0_0_c", "k0_0_q"])


def test_failed_ac_point_fails():
    log = "k0_0_c = 2e-15\nk0_0_q = nan\n"
    with pytest.raises(OpalError):
        session.parse_values(log, ["k0_0_c", "k0_0_q"])


# ----------------------------------------------------------------------
# Hand calculations in ngspice
# ----------------------------------------------------------------------

def ac_capacitance(tmp_path, circuit: list[str]) -> float:
    if shutil.which("ngspice") is None:
        raise OpalError("ngspice is not on PATH")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = ["* hand case", "vin in 0 dc 0.9 ac 1", *circuit, ".control",
            *references.ac_point("h", "vin", "out"), "quit", ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    return session.parse_values(done.stdout + done.stderr, ["h_c", "h_q"])["h_c"]


@pytest.mark.spice
def test_ac_point_on_an_ideal_capacitor(tmp_path):
    value = ac_capacitance(tmp_path, ["cpin in 0 10f", "rout out 0 1k"])
    assert value == pytest.approx(10 * FF, rel=0.005, abs=0)
    assert abs(value / (5 * FF) - 1) > 0.005 and abs(value / (20 * FF) - 1) > 0.005


@pytest.mark.spice
def test_ac_point_on_a_miller_capacitor(tmp_path):
    # Gain -9 across 1 fF is seen at the input as 1 fF times (1 + 9).
    value = ac_capacitance(tmp_path, ["eamp out 0 in 0 -9", "cmiller in out 1f"])
    assert value == pytest.approx(10 * FF, rel=0.005, abs=0)
    assert abs(value / (1 * FF) - 1) > 0.5


# ----------------------------------------------------------------------
# Floating stack nodes and the chain aim
# ----------------------------------------------------------------------

from pathlib import Path

from opal_ring.kit import netlist

CASES = Path(__file__).parent / "cases" / "extract"
SKY130 = ({"VPWR", "VPB"}, {"VGND", "VNB"})


def nand3():
    return netlist.read_subckt(CASES / "sky130_fd_sc_hd__nand3_1.spice", "sky130_fd_sc_hd__nand3_1")


@pytest.mark.parametrize("pin, state, floating", [
    ("A", {"B": 1, "C": 1}, []),
    ("C", {"A": 1, "B": 1}, []),
    ("A", {"B": 1, "C": 0}, ["a_109_47#", "a_193_47#"]),
    ("B", {"A": 0, "C": 1}, ["a_193_47#"]),
    ("C", {"A": 0, "B": 1}, ["a_109_47#", "a_193_47#"]),
])
def test_floating_nets_of_nand3(pin, state, floating):
    assert netlist.floating_nets(nand3(), pin, state, "Y", *SKY130) == floating


def test_floating_nets_need_known_gates():
    with pytest.raises(OpalError):
        netlist.floating_nets(nand3(), "A", {"B": 1, "Z": 0}, "Y", *SKY130)


def slew(reference, project, value, gated=True):
    """A self-loaded slew comparison; the gate arithmetic is the same whether the bench is gated or listed."""
    bound = references.STAGE_AIM_PCT if reference == "stage" else references.CHAIN_AIM_PCT
    return Comparison("sky130", reference, "cell", "A", "0/0", "B=1", "rise", "self-loaded slew", project, value, bound,
                      0.0, gated, unit="ps")


def test_chain_miss_is_listed_not_failed(tmp_path, capsys):
    item = slew("chain", 30e-12, 36e-12, gated=False)
    assert not item.passed
    assert check.summary([item], [], {}, tmp_path) == 0
    assert "listed miss" in capsys.readouterr().out


@pytest.mark.parametrize("share", [0.0499, -0.0499, 0.0501, -0.0501])
def test_stage_gate_just_inside_and_past_five_percent(share):
    assert slew("stage", 30e-12 * (1 + share), 30e-12).passed == (abs(share) < 0.05)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_stage_gate_catches_a_factor_of_two(factor):
    assert not slew("stage", 30e-12 * factor, 30e-12).passed


@pytest.mark.parametrize("order", [1, -1])
def test_stage_gate_catches_a_swapped_edge(order):
    rise, fall = (30e-12, 40e-12)[::order]
    assert slew("stage", rise, rise * 1.01).passed
    assert not slew("stage", fall, rise * 1.01).passed


# ----------------------------------------------------------------------
# Sweep limits, threshold windows and the per-edge pick
# ----------------------------------------------------------------------

from types import SimpleNamespace

SIDE_LOW  = (("B", 0),)
SIDE_HIGH = (("B", 1),)


@pytest.mark.parametrize("share, fails", [(-0.0051, True), (-0.0049, False), (0.0049, False), (0.0051, True)])
def test_integrate_half_resolution_either_side_of_the_limit(share, fails):
    # Only the odd point moves, so every second point integrates to 1 fF and the full sweep to 1 + step / 4.
    volts = np.linspace(0.0, 1.0, 5)
    step = 4 * (1 / (1 + share) - 1)
    capacitance = np.array([1, 1 + step, 1, 1, 1]) * FF
    if fails:
        with pytest.raises(OpalError, match="too coarse"):
            references.integrate(volts, capacitance, "case")
    else:
        assert references.integrate(volts, capacitance, "case") == pytest.approx((1 + step / 4) * FF, rel=1e-12, abs=0)


def test_integrate_refuses_zero_capacitance():
    volts = np.linspace(0.36, 1.44, 11)
    with pytest.raises(OpalError, match="integrates to"):
        references.integrate(volts, np.zeros(11), "case")
    assert references.integrate(volts, np.full(11, 1e-21), "case") > 0


def test_spread_of_a_two_point_curve():
    places = references.spread(np.array([0.36, 1.44]), np.array([1.8, 0.0]), (0.36, 1.44), 1.8, 5)
    assert places[0] == 0.36 and places[-1] == 1.44
    assert places == pytest.approx(np.linspace(0.36, 1.44, 5), rel=1e-12, abs=0)
    with pytest.raises(OpalError, match="holds no curve"):
        references.spread(np.array([0.36]), np.array([1.8]), (0.36, 1.44), 1.8, 5)


def window_plan(lower: dict, upper: dict, vdd: float = 1.8) -> SimpleNamespace:
    return SimpleNamespace(corner=SimpleNamespace(vdd=vdd), header=SimpleNamespace(slew_lower=lower, slew_upper=upper))


def test_ac_window_scales_with_the_supply():
    windows = references.ac_windows(window_plan({"rise": 0.2, "fall": 0.2}, {"rise": 0.8, "fall": 0.8}))
    assert len(windows) == 1
    (lower, upper), edges = next(iter(windows.items()))
    assert (lower, upper) == pytest.approx((0.36, 1.44), rel=1e-12, abs=0)
    assert edges == ["rise", "fall"]


def test_ac_windows_apart_for_unequal_thresholds():
    windows = references.ac_windows(window_plan({"rise": 0.2, "fall": 0.3}, {"rise": 0.8, "fall": 0.7}))
    found = {edges[0]: window for window, edges in windows.items() if len(edges) == 1}
    assert len(windows) == 2 and set(found) == {"rise", "fall"}
    assert found["rise"] == pytest.approx((0.36, 1.44), rel=1e-12, abs=0)
    assert found["fall"] == pytest.approx((0.54, 1.26), rel=1e-12, abs=0)


def edge_stand_in(monkeypatch, written: dict, charges: dict, states: list) -> SimpleNamespace:
    """Results of a two-input cell whose per-edge bench on PIN measures CHARGES[(pin, edge, state)] farads."""
    plan = SimpleNamespace(kit=SimpleNamespace(name="sky130"), corner=SimpleNamespace(name="tt"),
                           cell=SimpleNamespace(name="cell", inputs=["A", "B"]),
                           header=SimpleNamespace(capacitance_unit=1e-12),
                           states={pin: SimpleNamespace(sensitizing=states) for pin in ("A", "B")},
                           label="sky130 cell tt")
    swings = {"rise": 1.08, "fall": -1.08}
    monkeypatch.setattr(references, "written_capacitances", lambda path, cell, unit: written)
    monkeypatch.setattr(references, "edge_deck", lambda results, pin, state, edge: ((pin, edge, state), swings[edge]))
    monkeypatch.setattr(references, "run_cached", lambda deck, plan, folder, names:
                        {"values": {"charge": -charges[deck] * swings[deck[1]]}})
    return SimpleNamespace(plan=plan, pins={pin: SimpleNamespace(positions={"n": 1, "p": 2}) for pin in ("A", "B")})


WRITTEN = {"A": {"rise": 2.0 * FF, "fall": 2.6 * FF}, "B": {"rise": 2.2 * FF, "fall": 2.3 * FF}}
CHARGES = {("A", "rise", SIDE_LOW): 2.1 * FF, ("A", "rise", SIDE_HIGH): 1.9 * FF,
           ("A", "fall", SIDE_LOW): 2.4 * FF, ("A", "fall", SIDE_HIGH): 2.7 * FF,
           ("B", "rise", SIDE_LOW): 2.25 * FF, ("B", "rise", SIDE_HIGH): 2.15 * FF,
           ("B", "fall", SIDE_LOW): 2.28 * FF, ("B", "fall", SIDE_HIGH): 2.35 * FF}


@pytest.mark.parametrize("order", [1, -1])
def test_edge_reference_one_comparison_per_pin_and_edge(monkeypatch, order):
    results = edge_stand_in(monkeypatch, WRITTEN, CHARGES, [SIDE_LOW, SIDE_HIGH][::order])
    found = references.edge_reference(results, Path("cell.lib"))
    assert [(item.pin, item.edge) for item in found] == [("A", "rise"), ("A", "fall"), ("B", "rise"), ("B", "fall")]
    rise, fall = found[:2]
    assert (rise.pin, rise.state, rise.project) == ("A", "B=0", 2.0 * FF)
    assert rise.value == pytest.approx(2.1 * FF, rel=1e-12, abs=0)
    assert (fall.pin, fall.state, fall.project) == ("A", "B=1", 2.6 * FF)
    assert fall.value == pytest.approx(2.7 * FF, rel=1e-12, abs=0)
    assert found[3].project == 2.3 * FF and found[3].value == pytest.approx(2.35 * FF, rel=1e-12, abs=0)
    assert all(item.reference == "edge" and item.position == "1/2" for item in found)


def test_edge_reference_refuses_a_missing_pin_and_a_reversed_charge(monkeypatch):
    results = edge_stand_in(monkeypatch, {"A": WRITTEN["A"]}, CHARGES, [SIDE_LOW, SIDE_HIGH])
    with pytest.raises(OpalError, match="no capacitance for B"):
        references.edge_reference(results, Path("cell.lib"))
    reversed_charges = {key: -value for key, value in CHARGES.items()}
    results = edge_stand_in(monkeypatch, WRITTEN, reversed_charges, [SIDE_LOW, SIDE_HIGH])
    with pytest.raises(OpalError, match="per-edge charge"):
        references.edge_reference(results, Path("cell.lib"))


# ----------------------------------------------------------------------
# Stage bench wiring
# ----------------------------------------------------------------------

EXTRACTS = Path(__file__).parent / "cases" / "extract"


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A build folder holding the committed extractions, so no cell is extracted again."""
    folder = tmp_path / "build"
    (folder / "extract").mkdir(parents=True)
    for path in EXTRACTS.glob("*.spice"):
        shutil.copy(path, folder / "extract" / path.name)
    monkeypatch.setattr(characterise, "BUILD", folder)
    return folder


def stage_stand_in(kit_name: str, cell: str, pin: str, ring_state: tuple) -> SimpleNamespace:
    kit = kits.kit(kit_name)
    plan = characterise.plan(kit, kits.corner(kit, None), cell)
    figure = SimpleNamespace(self_loaded={"rise": 30e-12, "fall": 40e-12}, ring_state=ring_state)
    return SimpleNamespace(plan=plan, pins={pin: figure},
                           ring_arc=lambda name: SimpleNamespace(sense=plan.states[name].sense))


def instances(deck: str, plan) -> dict:
    """{instance: {port: net}} of every subcircuit line of a deck."""
    found = {}
    for name, body in re.findall(r"^(x\S+) (.*)$", deck, re.M):
        nets = body.split()
        assert nets.pop() == plan.cell.name
        found[name] = dict(zip(plan.subckt.ports, nets))
    return found


@pytest.mark.parametrize("kit_name, cell, pin, ring_state", [
    ("sg13g2", "sg13g2_inv_1", "A", ()),
    ("sg13g2", "sg13g2_nor2_1", "B", (("A", 0),)),
    ("sky130", "sky130_fd_sc_hd__nand3_1", "A", (("B", 1), ("C", 1))),
])
def test_stage_deck_loads_the_next_stage_with_a_further_copy(build, kit_name, cell, pin, ring_state):
    results = stage_stand_in(kit_name, cell, pin, ring_state)
    plan = results.plan
    output = plan.cell.outputs[0]
    deck, names = references.stage_deck(results, pin)
    found = instances(deck, plan)
    by_input = {nets[pin]: name for name, nets in found.items()}

    # Three copies in a row, the last on the next stage's output
    tested = by_input["r__in"]
    following = by_input[found[tested][output]]
    further = by_input[found[following][output]]
    assert len({tested, following, further}) == 3 == len(found)
    assert found[further][output] not in by_input

    # Same side state on every copy
    levels = dict(re.findall(r"^v(r__\w+) \S+ 0 dc (\S+)$", deck, re.M))
    for side, level in ring_state:
        net = f"r__{side.lower()}"
        assert float(levels[net]) == pytest.approx(plan.corner.vdd * level, rel=1e-12, abs=0)
        assert {nets[side] for nets in found.values()} == {net}

    # Each output edge read on the node under test after its own input edge
    start, second, _, _ = characterise.edges(plan, {"rise": 30e-12, "fall": 40e-12},
                                             characterise.settle_time(2 * characterise.PARASITIC_LOAD))
    sense = plan.states[pin].sense
    for in_edge, begin in (("rise", start), ("fall", second)):
        edge = characterise.output_edge(sense, in_edge)
        line = next(line for line in deck.splitlines() if line.startswith(f"meas tran slew_{edge} "))
        assert f"v({found[tested][output]})" in line and f"{edge}=1 td={begin:.6e}" in line
        assert names[f"slew_{edge}"] == edge


# ----------------------------------------------------------------------
# AC sweep refinement
# ----------------------------------------------------------------------

@pytest.mark.parametrize("coarse_sweeps, counts, fails", [
    (0, [121], False),
    (1, [121, 241], False),
    (2, [121, 241, 481], False),
    (3, [121, 241, 481], True),
])
def test_ac_sweep_is_refined_a_fixed_number_of_times(monkeypatch, coarse_sweeps, counts, fails):
    from types import SimpleNamespace

    plan = SimpleNamespace(label="sg13g2 sg13g2_nor2_1 typ", cell=SimpleNamespace(name="sg13g2_nor2_1"))
    results = SimpleNamespace(plan=plan)
    seen = []

    monkeypatch.setattr(references, "run_folder", lambda plan, name: Path("/nonexistent") / name)
    monkeypatch.setattr(references, "transfer_deck", lambda results: ("* dc", ["k0.txt"]))
    monkeypatch.setattr(references, "ac_deck", lambda results, curves, count: (seen.append(count) or f"* {count}", [], []))

    def cached(deck, plan, folder, names, files=()):
        return {"files": {"k0.txt": ([0.0, 1.0], [1.0, 0.0])}, "values": {}}

    def compared(results, layout, values):
        if len(seen) <= coarse_sweeps:
            raise references.CoarseSweep("case: half the DC points change the integral by 0.60 %, so the sweep is "
                                         "too coarse")
        return ["rows"]

    monkeypatch.setattr(references, "run_cached", cached)
    monkeypatch.setattr(references, "ac_comparisons", compared)
    if fails:
        with pytest.raises(OpalError, match="too coarse"):
            references.ac_reference(results)
    else:
        assert references.ac_reference(results) == ["rows"]
    assert seen == counts
