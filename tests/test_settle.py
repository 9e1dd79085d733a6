# ----------------------------------------------------------------------
# test_settle.py    Points between index entries and their misses
# ----------------------------------------------------------------------

import numpy as np
import pytest

from opal_ring.characterise import nldm
from opal_ring.check import report, settle
from opal_ring.check.settle import Miss
from opal_ring.errors import OpalError

PS = 1e-12
FF = 1e-15


def test_midpoints_cover_each_axis_and_both():
    slews, loads = np.array([1.0, 2.0, 4.0]), np.array([10.0, 30.0])
    points = settle.midpoints(slews, loads)
    assert [point for point in points if point[0] == "slew"] == [("slew", 1.5, 10.0), ("slew", 1.5, 30.0),
                                                                 ("slew", 3.0, 10.0), ("slew", 3.0, 30.0)]
    assert [point for point in points if point[0] == "load"] == [("load", 1.0, 20.0), ("load", 2.0, 20.0),
                                                                 ("load", 4.0, 20.0)]
    assert [point for point in points if point[0] == "both"] == [("both", 1.5, 20.0), ("both", 3.0, 20.0)]


@pytest.mark.parametrize("direct, table, share", [
    (100 * PS, 104.99 * PS, 0.998),     # 5 % governs above 40 ps
    (100 * PS, 105.01 * PS, 1.002),
    (20 * PS, 21.99 * PS, 0.995),       # 2 ps governs below 40 ps
    (20 * PS, 22.01 * PS, 1.005),
    (20 * PS, 17.99 * PS, 1.005),
])
def test_share_of_the_arc_bound(direct, table, share):
    assert Miss("cell_fall", "both", 1.0, 1.0, table, direct).share == pytest.approx(share, rel=1e-3, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_intervals_pick_single_axis_misses_past_the_margin(order):
    slews, loads = np.array([1.0, 2.0, 4.0, 8.0]), np.array([10.0, 20.0, 40.0])
    misses = [Miss("cell_fall", "slew", 3.0, 10.0, 106 * PS, 100 * PS),        # 1.2 of the bound
              Miss("cell_fall", "slew", 1.5, 10.0, 101 * PS, 100 * PS),        # 0.2 of the bound
              Miss("cell_fall", "load", 2.0, 30.0, 103 * PS, 100 * PS),        # 0.6 of the bound
              Miss("cell_fall", "both", 6.0, 15.0, 120 * PS, 100 * PS)][::order]
    assert settle.intervals(misses, slews, loads) == ([1], [1])


def test_miss_table_columns_by_hand():
    misses = [Miss("cell_rise", "load", 25 * PS, 3.7 * FF, 41 * PS, 40 * PS),
              Miss("fall_transition", "both", 130 * PS, 12.5 * FF, 95 * PS, 100 * PS)]
    header, *rows = settle.text(misses).splitlines()
    assert header.split() == ["table", "axis", "slew", "ps", "load", "fF", "table", "ps", "ngspice", "ps", "error",
                              "%", "of", "bound"]
    assert [row.split() for row in rows] == [
        ["cell_rise", "load", "25.0", "3.70", "41.00", "40.00", "2.50", "50%"],
        ["fall_transition", "both", "130.0", "12.50", "95.00", "100.00", "-5.00", "100%"]]


def test_settle_file_round_trip_and_garbled(tmp_path):
    misses = [Miss("cell_fall", "both", 1e-9, 1e-15, 104 * PS, 100 * PS, "B=1")]
    path = settle.write_csv(misses, tmp_path / "settle" / "sky130" / "cell.A.csv")
    lines = report.settle_section(tmp_path)
    assert "| sky130 | cell | A | 1 | cell_fall |" in lines[-1]
    path.write_text("table,axis\n")
    with pytest.raises(OpalError):
        report.settle_section(tmp_path)


def test_miss_table_keeps_its_columns_for_any_value():
    misses = [Miss("cell_rise", "load", 25 * PS, 3.7 * FF, 6.3e5, 40 * PS),
              Miss("fall_transition", "both", 1e-3, 1e-3, -2.5e300, 100 * PS)]
    header, *rows = settle.text(misses).splitlines()
    ends = [header.index(label) + len(label) for label in ("slew ps", "load fF", "table ps", "ngspice ps", "error %")]
    for row in rows:
        assert len(row.split()) == 8
        assert all(row[end - 1] != " " and row[end] == " " for end in ends)


@pytest.mark.parametrize("slew, load, axes", [
    (1.0, 10.0, ""), (4.0, 40.0, ""), (2.0, 20.0, ""),
    (0.999, 20.0, "slew"), (4.001, 20.0, "slew"), (2.0, 9.99, "load"), (2.0, 40.01, "load"),
    (1e-3, 1e-3, "slew, load"), (1e3, 1e3, "slew, load"),
])
def test_outside_axes_at_and_past_each_end(slew, load, axes):
    table = nldm.Table(np.array([1.0, 2.0, 4.0]), np.array([10.0, 20.0, 40.0]), np.ones((3, 3)))
    assert settle.outside_axes(table, slew, load) == axes


def test_probe_table_flags_only_the_points_outside():
    misses = [Miss("cell_rise", "point", 1e-3, 1e-3, 6.3e5, 4e0, "A1=1 A2=0 B1=1 C1=1", "slew, load"),
              Miss("cell_rise", "point", 25 * PS, 3.7 * FF, 41 * PS, 40 * PS, "A1=1 A2=0 B1=1 C1=1")]
    header, *rows = settle.probe_text(misses).splitlines()
    flag = header.index("outside")
    assert [row[flag:] for row in rows[:2]] == ["slew, load", "-"]
    assert all(len(row[:flag].split()) == 10 and row[flag - 1] == " " for row in rows[:2])
    assert "linear extrapolation" in rows[2]
    assert len(settle.probe_text(misses[1:]).splitlines()) == 2
