# ----------------------------------------------------------------------
# test_studies.py    Enable-share rule and top against bottom
# ----------------------------------------------------------------------

import pandas as pd
import pytest

from opal_ring.errors import OpalError
from opal_ring.ring import ring, studies, transient


# ----------------------------------------------------------------------
# Least length below 10 %
# ----------------------------------------------------------------------

@pytest.mark.parametrize("at_eleven, at_thirteen, least", [
    (0.1001, 0.0999, 13),          # crosses between 11 and 13, just either side
    (0.1000, 0.0999, 13),          # exactly 10 % is not below it
    (0.0999, 0.0990, 11),
])
def test_least_length_where_the_share_crosses(at_eleven, at_thirteen, least):
    shares = {3: 0.30, 5: 0.20, 7: 0.15, 9: 0.12, 11: at_eleven, 13: at_thirteen, 15: 0.08}
    assert studies.least_length(shares.get) == least


@pytest.mark.parametrize("crossing, least", [
    (studies.SEARCH_LIMIT, studies.SEARCH_LIMIT),          # below only at the longest length searched
    (studies.SEARCH_LIMIT + 2, None),                      # below only just past it
])
def test_least_length_at_the_search_limit(crossing, least):
    assert studies.least_length(lambda count: 0.0999 if count >= crossing else 0.1001) == least


def test_share_that_never_falls_below_is_no_length():
    assert studies.least_length(lambda count: 0.25, limit=41) is None


@pytest.mark.parametrize("value", [0.0, 1.0, float("nan"), -0.1])
def test_garbled_share_fails(value):
    with pytest.raises(OpalError, match="not a share"):
        studies.least_length(lambda count: value, limit=5)


@pytest.mark.parametrize("first, limit", [(2, 11), (1, 11), (9, 7)])
def test_bad_search_range_fails(first, limit):
    with pytest.raises(OpalError):
        studies.least_length(lambda count: 0.05, limit=limit, first=first)


# ----------------------------------------------------------------------
# Tables from a run's rows
# ----------------------------------------------------------------------

def ring_rows(kit, cell, period, enable, rise, fall, position="0/0", reference="ring"):
    """Rows of one ring as comparisons.csv holds them: (calculator, transient) pairs in ps."""
    common = {"kit": kit, "reference": reference, "cell": cell, "position": position}
    return [common | {"role": "period", "edge": "-", "project": period[0], "reference_value": period[1]},
            common | {"role": "enable rise+fall", "edge": "-", "project": enable[0], "reference_value": enable[1]},
            common | {"role": "stage edge", "edge": "rise", "project": rise[0], "reference_value": rise[1]},
            common | {"role": "stage edge", "edge": "fall", "project": fall[0], "reference_value": fall[1]}]


POSITIONS = {("sg13g2", "sg13g2_nand3_1"): {"A": {"n": 0, "p": 0}, "B": {"n": 1, "p": 0}, "C": {"n": 2, "p": 0}}}
STACK = (("sg13g2", "sg13g2_nand3_1", "n"),)


@pytest.mark.parametrize("order", [1, -1])
def test_top_minus_bottom_in_either_order(order):
    top = ring_rows("sg13g2", "sg13g2_nand3_1:A", (1400, 1420), (90, 91), (45, 47), (62, 61))
    bottom = ring_rows("sg13g2", "sg13g2_nand3_1:C", (1700, 1680), (91, 92), (60, 58), (70, 71), "2/0")
    found = studies.top_bottom(pd.DataFrame((top + bottom) if order == 1 else (bottom + top)), POSITIONS, STACK)
    period = found[(found["figure"] == "period") & (found["source"] == "transient")].iloc[0]
    assert period["top"] == "A (0/0)" and period["bottom"] == "C (2/0)"
    assert period["top - bottom ps"] == "-260.00" and period["top - bottom %"] == f"{100 * (1420 / 1680 - 1):+.2f}"
    rise = found[(found["figure"] == "rise delay") & (found["source"] == "calculator")].iloc[0]
    assert rise["top - bottom ps"] == "-15.00"


def test_top_against_bottom_without_the_bottom_ring_fails():
    top = ring_rows("sg13g2", "sg13g2_nand3_1:A", (1400, 1420), (90, 91), (45, 47), (62, 61))
    with pytest.raises(OpalError, match="no ring of sg13g2 sg13g2_nand3_1:C"):
        studies.top_bottom(pd.DataFrame(top), POSITIONS, STACK)


@pytest.mark.parametrize("positions, ends", [
    ({"A": {"n": 0, "p": 2}, "B": {"n": 0, "p": 1}, "C": {"n": 0, "p": 0}}, ("C", "A")),
    ({"A": {"n": 2, "p": 0}, "B": {"n": 1, "p": 0}, "C": {"n": 0, "p": 0}}, ("C", "A")),
])
def test_ends_by_stack_position(positions, ends):
    network = "p" if positions["A"]["p"] else "n"
    assert studies.ends(positions, network) == ends


def test_ends_of_a_parallel_network_fails():
    with pytest.raises(OpalError, match="no series stack"):
        studies.ends({"A": {"n": 0, "p": 0}, "B": {"n": 0, "p": 0}}, "p")


def request(pin="A"):
    return ring.Request("sg13g2", "typ", ("sg13g2_nand3_1", pin, None), ("sg13g2_nand2_1", "A"), 13, "measured")


def marker(least):
    return {"kit": "sg13g2", "reference": "share", "cell": "sg13g2_nand3_1:A", "position": "-", "role": "least length",
            "edge": str(least) if least else "none", "project": float(least or 101), "reference_value": float(least or 101)}


def study_rows(*lengths):
    """The study rows of sg13g2_nand3_1 A at 13 stages and at LENGTHS: period 100 x N ps, enable 70 + N ps."""
    rows = []
    for count in (13, *lengths):
        name = "sg13g2_nand3_1:A" + ("" if count == 13 else f" stages={count}")
        rows += ring_rows("sg13g2", name, (100 * count, 101 * count), (70 + count, 71 + count), (45, 47), (62, 61),
                          reference="share")
    return rows


def test_share_table_by_hand():
    found = studies.share_table(pd.DataFrame([marker(9)] + study_rows(7, 9)), [request()]).iloc[0]
    assert found["calculator share %"] == f"{100 * 83 / 1300:.2f}" and found["transient share %"] == f"{100 * 84 / 1313:.2f}"
    assert found["least length"] == "9" and found["transient at least %"] == f"{100 * 80 / 909:.2f}"
    assert found["transient two shorter %"] == f"{100 * 78 / 707:.2f}" and found["rule holds on the transient"] == "yes"


def test_share_table_where_the_least_length_is_the_ring_own():
    found = studies.share_table(pd.DataFrame([marker(13)] + study_rows(11)), [request()]).iloc[0]
    assert found["least length"] == "13" and found["transient at least %"] == f"{100 * 84 / 1313:.2f}"
    assert found["transient two shorter %"] == f"{100 * 82 / 1111:.2f}"


def test_share_study_row_without_its_transient_fails():
    rows = [row for row in study_rows(7, 9) if not (row["cell"].endswith("stages=9") and row["role"] == "period")]
    with pytest.raises(OpalError, match="0 period"):
        studies.share_table(pd.DataFrame([marker(9)] + rows), [request()])


@pytest.mark.parametrize("lengths", [(7,), (9,)])
def test_share_study_without_the_least_or_shorter_ring_fails(lengths):
    with pytest.raises(OpalError, match="lacks the 9- or 7-stage ring"):
        studies.share_table(pd.DataFrame([marker(9)] + study_rows(*lengths)), [request()])


def test_share_study_without_its_own_ring_fails():
    rows = [row for row in study_rows(7, 9) if "stages=" in row["cell"]]
    with pytest.raises(OpalError, match="no 13-stage ring"):
        studies.share_table(pd.DataFrame([marker(9)] + rows), [request()])


def test_share_that_no_length_meets_is_said_so():
    found = studies.share_table(pd.DataFrame([marker(None)] + study_rows()), [request()]).iloc[0]
    assert found["least length"] == "none up to 101" and found["13 stages keep below 10 %"] == "yes"


# ----------------------------------------------------------------------
# The least-length row in check's tables
# ----------------------------------------------------------------------

def share_rows(least):
    from opal_ring.characterise.comparison import Comparison

    marker_row = Comparison(kit="sky130", reference="share", cell="sky130_fd_sc_hd__nand3_1:A", pin="A", position="-",
                            state="-", edge=str(least), role=studies.MARKER_ROLES[0], project=float(least),
                            value=float(least), bound_pct=0.0, bound_abs=0.0, gated=False, unit="stages")
    period = Comparison(kit="sky130", reference="share", cell="sky130_fd_sc_hd__nand3_1:A", pin="A", position="2/0",
                        state="B=1 C=1", edge="-", role="period", project=1.05e-9, value=1.0e-9, bound_pct=10.0,
                        bound_abs=0.0, unit="ps")
    return marker_row, period


def test_least_length_row_stands_in_the_table_and_out_of_the_histogram(tmp_path, capsys):
    from opal_ring.check import check

    marker_row, period = share_rows(9)
    # In either order, the summary prints the length as a count and ranks only the period
    for rows in ([marker_row, period], [period, marker_row]):
        assert check.summary(rows, [], {}, tmp_path) == 0
        out = capsys.readouterr().out
        assert "worst sky130_fd_sc_hd__nand3_1:A A - period at +5.00 %" in out
        assert "least length" in out and "9.0000" in out and "9000000000000" not in out
        counts = [int(line.split()[-1]) for line in out.splitlines() if "% of bound" in line]
        assert sum(counts) == 1 and "   50 to   75 % of bound " + "#" * 40 + " 1" in out
    assert list(check.shares(check.measured([marker_row, period]))) == pytest.approx([50.0])


def test_comparison_with_no_bound_fails():
    from opal_ring.check import check

    _, period = share_rows(9)
    unbounded = period.__class__(**{**period.__dict__, "bound_pct": 0.0})
    with pytest.raises(OpalError, match="no bound"):
        check.shares([period, unbounded])
    with pytest.raises(OpalError, match="no bound"):
        check.worst([unbounded, period])


# ----------------------------------------------------------------------
# Which stacks a run studies
# ----------------------------------------------------------------------

def ring_request(cell, pin):
    return ring.Request("sg13g2", "typ", (cell, pin, None), ("sg13g2_nand2_1", "A"), 13, "measured")


def test_ring_list_without_a_stack_cell_says_so_and_passes(capsys):
    from opal_ring.check import check

    assert check.study_tables([], ("ring",), [ring_request("sg13g2_nand2_1", "A")]) == 0
    assert "holds no ring of sg13g2 sg13g2_nand3_1, so this run does not study its stack" in capsys.readouterr().out


@pytest.mark.parametrize("pins", [("A",), ("C",), ("A", "C")])
def test_stack_with_a_ring_absent_fails(pins, capsys):
    from opal_ring.check import check

    # Neither end has a result in this run, so the study has an absent row whichever end the list holds
    assert check.study_tables([], ("ring",), [ring_request("sg13g2_nand3_1", pin) for pin in pins]) == 1
    assert "has no ring of sg13g2 sg13g2_nand3_1" in capsys.readouterr().err
