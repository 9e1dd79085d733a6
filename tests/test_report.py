# ----------------------------------------------------------------------
# test_report.py    Characterisation datasheet readers
# ----------------------------------------------------------------------

import json

import pytest

from opal_ring import report
from opal_ring.errors import OpalError


def item(name, table, values, status="pass"):
    return {"name": name, "status": status, "gate": True, "table_ps": table, "ngspice_ps": values}


def test_arc_error_inside_and_outside():
    assert report.arc_error(item("a", 100.0, [99.0, 101.0])) == (0.0, 0.0)
    below = report.arc_error(item("b", 95.0, [100.0, 104.0]))
    above = report.arc_error(item("c", 110.0, [100.0, 104.0]))
    assert below == pytest.approx((5.0, 5.0), rel=1e-9, abs=0)
    assert above == pytest.approx((100 * (110 / 104 - 1), 6.0), rel=1e-9, abs=0)


def test_arc_error_needs_values():
    with pytest.raises(OpalError):
        report.arc_error(item("d", 100.0, []))


def write_report(tmp_path, items, checks=("arcs", "reference"), figures=None):
    folder = tmp_path / "signoff" / "sky130"
    folder.mkdir(parents=True)
    body = {"verdict": "OPEN", "figures": {"kit_median_error_tt_extracted_pct": 7.5} if figures is None else figures,
            "checks": {name: {"status": "pass", "items": items if name == "arcs" else []} for name in checks}}
    (folder / "report.json").write_text(json.dumps(body))
    return tmp_path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_item_in_both_orders(tmp_path, order):
    items = [item("small", 100.0, [99.0]), item("large", 100.0, [90.0])][::order]
    figures = report.signoff_figures(write_report(tmp_path, items), "sky130")
    assert figures["worst"] == "large"
    assert figures["worst_pct"] == pytest.approx(100 * (100 / 90 - 1), rel=1e-9, abs=0)
    assert figures["medians"] == {"kit_median_error_tt_extracted_pct": 7.5}


@pytest.mark.parametrize("case", ["no file", "no arcs", "no median", "no items"])
def test_missing_report_parts_fail(tmp_path, case):
    if case != "no file":
        write_report(tmp_path, [] if case == "no items" else [item("a", 1.0, [1.0])],
                     checks=("reference",) if case == "no arcs" else ("arcs", "reference"),
                     figures={} if case == "no median" else None)
    with pytest.raises(OpalError):
        report.signoff_figures(tmp_path, "sky130")


def test_missing_results_fail(tmp_path):
    with pytest.raises(OpalError):
        report.sessions(tmp_path)


@pytest.mark.parametrize("text, seconds", [("ci: 2100 s\nexit=0\n", 2100.0), ("ci: 5 s\nci: 2400 s\nexit=0\n", 2400.0)])
def test_ci_seconds_reads_the_last_time(tmp_path, text, seconds):
    log = tmp_path / "ci.log"
    log.write_text(text)
    assert report.ci_seconds(log) == seconds


@pytest.mark.parametrize("text", ["", "ci: soon\nexit=0\n", "ci: 2100 s\nexit=1\n", "ci: 2100 s\n"])
def test_ci_seconds_refuses_an_unfinished_or_failed_run(tmp_path, text):
    log = tmp_path / "ci.log"
    log.write_text(text)
    with pytest.raises(OpalError):
        report.ci_seconds(log)
