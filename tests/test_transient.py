# ----------------------------------------------------------------------
# test_transient.py    Ring transient: crossings, averages, traced inputs
# ----------------------------------------------------------------------

from types import SimpleNamespace

import numpy as np
import pytest

from opal_ring.errors import OpalError
from opal_ring.ring import ring, transient

PS = 1e-12

# Three stages, period 300 ps. From a rise of node 0 at r0: node 1 falls at r0 + 45, node 2 rises at + 95,
# node 0 falls at + 135, node 1 rises at + 190, node 2 falls at + 240, and node 0 rises again at + 300.
OFFSETS = {0: {"rise": 0, "fall": 135}, 1: {"rise": 190, "fall": 45}, 2: {"rise": 95, "fall": 240}}
DELAYS = [{"fall": 40, "rise": 60}, {"fall": 45, "rise": 55}, {"fall": 50, "rise": 50}]


def nodes(cycles=31, drop=None):
    found = []
    for k in range(3):
        edges = {}
        for edge in ("rise", "fall"):
            times = [(1000 + 300 * j + OFFSETS[k][edge]) * PS for j in range(cycles)]
            if drop == (k, edge):
                del times[12]
            edges[f"input_{edge}"] = edges[f"output_{edge}"] = times
        found.append(edges)
    return found


def test_period_and_stage_delays_by_hand():
    found = transient.average(nodes())
    assert found.cycles == 25
    assert found.period == pytest.approx(300 * PS, rel=1e-12)
    for figure, expected in zip(found.delay, DELAYS):
        assert figure["rise"] == pytest.approx(expected["rise"] * PS, rel=1e-9)
        assert figure["fall"] == pytest.approx(expected["fall"] * PS, rel=1e-9)
    assert found.mean() == pytest.approx(50 * PS, rel=1e-9)
    assert found.mean("rise") == pytest.approx(52.5 * PS, rel=1e-9)
    assert found.mean("fall") == pytest.approx(47.5 * PS, rel=1e-9)


def test_stage_delays_add_up_to_the_period():
    found = transient.average(nodes())
    assert sum(figure["rise"] + figure["fall"] for figure in found.delay) == pytest.approx(found.period, rel=1e-9)


@pytest.mark.parametrize("cycles, passes", [(26, True), (25, False)])
def test_least_cycles_just_inside_and_past(cycles, passes):
    # 26 rises make 25 cycles: 5 start-up and 20 averaged
    if passes:
        assert transient.average(nodes(cycles)).cycles == 20
    else:
        with pytest.raises(transient.TooFewCycles, match="5 start-up and 20 averaged"):
            transient.average(nodes(cycles))


def test_missing_crossing_fails():
    with pytest.raises(OpalError, match="crossing is missing"):
        transient.average(nodes(drop=(1, "fall")))


def test_crossings_on_a_sampled_triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 1.2, 0.0, 1.2, 0.0])
    assert transient.crossings(time, volts, 0.6, "rise").tolist() == [0.5, 2.5]
    assert transient.crossings(time, volts, 0.6, "fall").tolist() == [1.5, 3.5]


# ----------------------------------------------------------------------
# Traced inputs
# ----------------------------------------------------------------------

NAND3 = SimpleNamespace(subckt=SimpleNamespace(ports=("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y")),
                        cell=SimpleNamespace(inputs=("A", "B", "C")),
                        positions={"A": {"n": 0, "p": 0}, "B": {"n": 1, "p": 0}, "C": {"n": 2, "p": 0}})
NAND2 = SimpleNamespace(subckt=SimpleNamespace(ports=("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")),
                        cell=SimpleNamespace(inputs=("A", "B")),
                        positions={"A": {"n": 0, "p": 0}, "B": {"n": 1, "p": 0}})
FOUND = {"nand3": SimpleNamespace(plan=NAND3), "nand2": SimpleNamespace(plan=NAND2)}
REQUEST = ring.Request("sky130", "tt", ("nand3", "A", None), ("nand2", "A"), 3, "measured")


def deck(second="n1 vdd vdd 0 0 vdd vdd n2 nand3"):
    return "\n".join(["* ring", "xs0 n2 en 0 0 vdd vdd n0 nand2", "xs1 n0 vdd vdd 0 0 vdd vdd n1 nand3",
                      f"xs2 {second}", ".end"])


def test_traced_top_input():
    stages = transient.check_trace(REQUEST, FOUND, deck())
    assert stages == [("nand2", "A", {"n": 0, "p": 0}), ("nand3", "A", {"n": 0, "p": 0}),
                      ("nand3", "A", {"n": 0, "p": 0})]


def test_bottom_input_in_the_deck_fails():
    with pytest.raises(OpalError, match="stage 2 is traced to nand3 C at stack position 2/0"):
        transient.check_trace(REQUEST, FOUND, deck("vdd vdd n1 0 0 vdd vdd n2 nand3"))


@pytest.mark.parametrize("second, message", [
    ("n1 vdd vdd 0 0 vdd vdd nand3", "nets for the 8 ports"),
    ("n1 n1 vdd 0 0 vdd vdd n2 nand3", "takes the previous output"),
    ("n1 vdd vdd 0 0 vdd vdd n2 nor9", "not a characterised cell"),
])
def test_garbled_stage_fails(second, message):
    with pytest.raises(OpalError, match=message):
        transient.check_trace(REQUEST, FOUND, deck(second))


def test_missing_stage_fails():
    with pytest.raises(OpalError, match="0 to 2 are due"):
        transient.traced(deck().replace("xs1 ", "* xs1 "), FOUND, 3)


# ----------------------------------------------------------------------
# Ring lists
# ----------------------------------------------------------------------

def test_committed_list_holds_every_pin_and_state():
    rings = transient.read_list(transient.LIST_FOLDER / "all.txt")
    assert len(rings) == 37
    assert {req.kit for req in rings} == {"sky130", "sg13g2"}
    assert all(req.stages == 13 for req in rings)
    b1 = [req for req in rings if req.stage[:2] == ("sky130_fd_sc_hd__o211ai_1", "B1")]
    assert sorted(req.stage[2] for req in b1) == [(("A1", 0), ("A2", 1), ("C1", 1)), (("A1", 1), ("A2", 0), ("C1", 1)),
                                                  (("A1", 1), ("A2", 1), ("C1", 1))]


def test_committed_ci_list_lies_within_the_whole_list():
    from opal_ring.characterise import library

    whole = {req.name for req in transient.read_list(transient.LIST_FOLDER / "all.txt")}
    chosen = transient.read_list(transient.LIST_FOLDER / "ci.txt")
    assert {req.name for req in chosen} <= whole

    # every sample cell of the kits with rings has a ring, and no other cell has one; the ASAP7 rings are not built
    cells = {(req.kit, req.stage[0]) for req in chosen}
    assert cells == {(kit, cell) for kit, cell in library.sample() if kit in ("sky130", "sg13g2")}
    pins = {req.stage[:2] for req in chosen}
    for cell, pins_due in (("sky130_fd_sc_hd__nand3_1", ("A", "C")), ("sg13g2_nand3_1", ("A", "C"))):
        assert all((cell, pin) in pins for pin in pins_due)


@pytest.mark.parametrize("text, message", [
    ("sky130 sky130_fd_sc_hd__nand3_1", "CELL:PIN"),
    ("sky130 sky130_fd_sc_hd__nand3_1:A B=1 extra", "KIT CELL:PIN"),
    ("nokit sky130_fd_sc_hd__nand3_1:A", "unknown kit"),
    ("sky130 sky130_fd_sc_hd__nand3_1:Q", "no input Q"),
    ("sky130 sky130_fd_sc_hd__nand3_1:A\nsky130 sky130_fd_sc_hd__nand3_1:A", "stands twice"),
    ("# nothing\n", "lists no ring"),
])
def test_garbled_list_fails(tmp_path, text, message):
    path = tmp_path / "rings.txt"
    path.write_text(text + "\n")
    with pytest.raises(OpalError, match=message):
        transient.read_list(path)


# ----------------------------------------------------------------------
# A listed ring with no result
# ----------------------------------------------------------------------

def ring_rows(name, error_pct=0.0):
    from opal_ring.characterise.comparison import Comparison

    return [Comparison(kit="sg13g2", reference="ring", cell=name, pin="A", position="0/0", state="B=1", edge="-",
                       role=role, project=100e-12 * (1 + error_pct / 100), value=100e-12, bound_pct=10.0,
                       bound_abs=0.0, unit="ps") for role in ("period", "stage rise+fall", "enable rise+fall",
                                                              "stage edge", "stage edge")]


def test_check_fails_on_a_listed_ring_with_no_result(tmp_path, capsys):
    from opal_ring.check import check

    first = ring.Request("sg13g2", "typ", ("sg13g2_nand2_1", "A", None), ("sg13g2_nand2_1", "A"), 13, "measured")
    second = ring.Request("sg13g2", "typ", ("sg13g2_nand2_1", "B", None), ("sg13g2_nand2_1", "A"), 13, "measured")
    wanted = check.expected([], ("ring",), [first, second])
    rows = ring_rows(transient.label(first))
    assert check.summary(rows, [], wanted, tmp_path) == 1
    assert "sg13g2_nand2_1:B has 0 ring comparisons, at least 5 are due" in capsys.readouterr().err
    assert check.summary(rows + ring_rows(transient.label(second)), [], wanted, tmp_path) == 0


@pytest.mark.parametrize("error_pct, status", [(9.99, 0), (10.01, 1), (-10.01, 1)])
def test_ring_period_just_inside_and_past_ten_percent(tmp_path, error_pct, status):
    from opal_ring.check import check

    req = ring.Request("sg13g2", "typ", ("sg13g2_nand2_1", "A", None), ("sg13g2_nand2_1", "A"), 13, "measured")
    rows = ring_rows(transient.label(req))
    rows[0] = ring_rows(transient.label(req), error_pct)[0]
    assert check.summary(rows, [], check.expected([], ("ring",), [req]), tmp_path) == status
