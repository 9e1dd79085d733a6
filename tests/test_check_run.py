# ----------------------------------------------------------------------
# test_check_run.py    Check job pool and ring jobs
# ----------------------------------------------------------------------

import io

import pytest

from opal_ring.characterise.comparison import Comparison
from opal_ring.check import check
from opal_ring.errors import OpalError
from opal_ring.ring import ring, sta, transient

FF     = 1e-15
PS     = 1e-12
NAND3  = "sky130_fd_sc_hd__nand3_1"
NAND2  = "sky130_fd_sc_hd__nand2_1"
RING   = ring.Request("sky130", "tt", (NAND3, "A", None), (NAND2, "A"), 13, "measured")
BROKEN = "sg13g2_broken_1"


def comparison(kit, reference, cell, unit="fF"):
    scale = FF if unit == "fF" else PS
    return Comparison(kit, reference, cell, "A", "0/0", "-", "rise", "switching", 2.01 * scale, 2.0 * scale, 5.0,
                      0.1 * scale, unit=unit)


# ----------------------------------------------------------------------
# Stand-in jobs
# ----------------------------------------------------------------------

# The pool pickles each job by name, so the stand-ins live at module level and hold no state
def cell_rows(kit, cell, chosen):
    if cell == BROKEN:
        raise OpalError(f"{cell} has no session")
    return [comparison(kit, reference, cell) for reference in chosen if reference in check.CELL_REFERENCES]


def ring_rows(req, chosen):
    return [comparison(req.kit, reference, transient.label(req), "ps") for reference in chosen
            if reference in ("ring", "sta")]


# ----------------------------------------------------------------------
# Job pool
# ----------------------------------------------------------------------

def test_run_returns_the_rows_of_every_job_and_names_each_failure(monkeypatch):
    monkeypatch.setattr(check, "cell_job", cell_rows)
    monkeypatch.setattr(check, "ring_job", ring_rows)
    stream = io.StringIO()
    cells = [("sky130", NAND3), ("sg13g2", BROKEN), ("sg13g2", "sg13g2_nand3_1")]
    found, failures = check.run(cells, ("ac", "ring"), workers=2, stream=stream, rings=[RING])

    assert sorted((item.kit, item.reference, item.cell) for item in found) == [
        ("sg13g2", "ac", "sg13g2_nand3_1"), ("sky130", "ac", NAND3), ("sky130", "ring", f"{NAND3}:A")]
    assert failures == [f"sg13g2 {BROKEN}: {BROKEN} has no session"]

    # One progress line a job
    progress = stream.getvalue().splitlines()
    assert [line.split()[0] for line in progress] == ["[1/4]", "[2/4]", "[3/4]", "[4/4]"]
    assert any(f"check sg13g2 {BROKEN}: failed" in line for line in progress)
    assert any(f"check sky130 ring {NAND3}:A: done" in line for line in progress)


def test_run_without_jobs_returns_no_rows():
    assert check.run([("sky130", NAND3)], ("ring",)) == ([], [])


# ----------------------------------------------------------------------
# Ring jobs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("chosen, references", [
    (("ring",), ["ring"]),
    (("sta",), ["sta"]),
    (("ring", "sta"), ["ring", "sta"]),
    (("sta", "ring"), ["ring", "sta"]),
    (("ac",), []),
])
def test_ring_job_runs_only_the_chosen_references(monkeypatch, chosen, references):
    reached = []

    def transient_rows(req):
        reached.append("ring")
        return [comparison(req.kit, "ring", transient.label(req), "ps")]

    def sta_rows(req):
        reached.append("sta")
        return [comparison(req.kit, "sta", transient.label(req), "ps")]

    monkeypatch.setattr(transient, "ring_reference", transient_rows)
    monkeypatch.setattr(sta, "sta_reference", sta_rows)
    found = check.ring_job(RING, chosen)
    assert [item.reference for item in found] == references
    assert reached == references
    assert all(item.cell == f"{NAND3}:A" for item in found)


def test_ring_rows_stand_when_opensta_fails(monkeypatch):
    def sta_fails(req):
        raise OpalError("OpenSTA: the Liberty does not parse")

    monkeypatch.setattr(transient, "ring_reference", lambda req: [comparison(req.kit, "ring", transient.label(req), "ps")])
    monkeypatch.setattr(sta, "sta_reference", sta_fails)
    stream = io.StringIO()
    found, failures = check.run([], ("ring", "sta"), workers=2, stream=stream, rings=[RING])
    assert [(item.reference, item.cell) for item in found] == [("ring", f"{NAND3}:A")]
    assert failures == [f"sky130 ring {NAND3}:A: OpenSTA: the Liberty does not parse"]
    assert f"check sky130 ring {NAND3}:A: failed" in stream.getvalue()


def test_failed_ring_transient_leaves_opensta_its_rows(monkeypatch):
    def transient_fails(req):
        raise OpalError("ngspice exited with 1")

    monkeypatch.setattr(transient, "ring_reference", transient_fails)
    monkeypatch.setattr(sta, "sta_reference", lambda req: [comparison(req.kit, "sta", transient.label(req), "ps")])
    with pytest.raises(check.PartlyMeasured) as raised:
        check.ring_job(RING, ("ring", "sta"))
    assert str(raised.value) == "ngspice exited with 1"
    assert [item.reference for item in raised.value.rows] == ["sta"]


# ----------------------------------------------------------------------
# Family loops, a job each
# ----------------------------------------------------------------------

def family_of(loops: int, stages: int = 13) -> "vro.Family":
    from opal_ring.ring import vro

    requests = tuple(ring.Request("sg13g2", "typ", ("sg13g2_nand3_1", "A", None), ("sg13g2_nand2_1", "A"),
                                  stages + 4 * index, "measured") for index in range(loops))
    return vro.Family(requests, 4)


def loop_period(chosen, index):
    if chosen.loops[index].stages == 17 and len(chosen.loops) == 2:
        raise OpalError("no operating point")
    return 1e-9 * chosen.loops[index].stages


def loop_rows(chosen, measured):
    return [comparison(chosen.first.kit, "vro", f"{chosen.label} {period:.0e}", "ps") for period in measured]


def test_every_loop_is_a_job_and_a_family_is_compared_once_all_its_loops_are_in(monkeypatch):
    from opal_ring.ring import vro

    monkeypatch.setattr(vro, "loop_job", loop_period)
    monkeypatch.setattr(vro, "family_rows", loop_rows)
    whole, broken = family_of(3), family_of(2)
    stream = io.StringIO()
    found, failures = check.run([], ("vro",), workers=2, stream=stream, families=[whole, broken])

    # the whole family's periods in loop order, none of the broken one
    assert [item.cell for item in found] == [f"{whole.label} {period:.0e}" for period in (13e-9, 17e-9, 21e-9)]
    assert failures == [f"sg13g2 family {broken.label} loop 17: no operating point"]
    assert len(stream.getvalue().splitlines()) == 5
