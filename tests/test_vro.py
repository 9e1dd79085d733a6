# ----------------------------------------------------------------------
# test_vro.py    Variable-length rings: limits, unit delay, report
# ----------------------------------------------------------------------

import math
from types import SimpleNamespace

import pytest

from opal_ring.errors import OpalError
from opal_ring.ring import ring, transient, vro

from test_ring import PS, three

KIT, STAGE = "sg13g2", "sg13g2_nand3_1:A"


def loops(*counts):
    """Rings of the hand-solved planes of tests/test_ring.py, COUNTS stages each."""
    enable, stage, _ = three()
    return [ring.solve([enable] + [stage] * (count - 1)) for count in counts]


def family(*counts, step=2):
    requests = tuple(ring.Request(KIT, "typ", ("sg13g2_nand3_1", "A", None), ("sg13g2_nand2_1", "A"), count, "measured")
                     for count in counts)
    return vro.Family(requests, step)


# ----------------------------------------------------------------------
# Limits, checked before any run
# ----------------------------------------------------------------------

@pytest.mark.parametrize("loops_count, step, message", [
    (5, 0, "--step must be even"), (5, -4, "--step must be even"), (5, 3, "--step must be even"),
    (1, 4, "--loops must be at least 2"), (0, 4, "--loops must be at least 2"),
])
def test_bad_loops_or_step_stop_first(loops_count, step, message, monkeypatch):
    monkeypatch.setattr(ring, "request", lambda *arguments, **options: pytest.fail("a loop was planned"))
    with pytest.raises(OpalError, match=message):
        vro.family(KIT, STAGE, loops_count, step)


def test_every_loop_length_is_checked():
    with pytest.raises(OpalError, match="--stages 12 is even, and an even ring latches"):
        vro.family(KIT, STAGE, 3, 4, stages=12)


@pytest.mark.parametrize("stages, lengths", [(13, [13, 17, 21, 25, 29]), (15, [15, 19, 23, 27, 31])])
def test_loop_lengths(stages, lengths):
    chosen = vro.family(KIT, STAGE, 5, 4, stages)
    assert [req.stages for req in chosen.loops] == lengths
    assert chosen.label == f"sg13g2_nand3_1:A {stages}+4x4"


# ----------------------------------------------------------------------
# Unit delay
# ----------------------------------------------------------------------

def test_unit_delay_is_the_period_that_a_step_adds():
    assert vro.unit_delays([1.2e-9, 1.65e-9, 2.1e-9]) == pytest.approx([0.45e-9, 0.45e-9], rel=1e-12)


@pytest.mark.parametrize("periods", [[1.65e-9, 1.2e-9], [1.2e-9, 1.65e-9]])
def test_unit_delay_follows_the_loop_order(periods):
    # Later minus earlier in the order of the loops, so a shorter period on the longer loop shows as negative
    assert vro.unit_delays(periods) == pytest.approx([periods[1] - periods[0]], rel=1e-12)


@pytest.mark.parametrize("periods", [[1.2e-9], [1.2e-9, math.nan], [1.2e-9, -1.0e-9], [1.2e-9, 0.0]])
def test_garbled_or_single_period_fails(periods):
    with pytest.raises(OpalError):
        vro.unit_delays(periods)


def test_two_loops_print_one_unit_delay_by_hand():
    # Every stage of the planes takes 92.8/7 ps falling and 129.6/7 ps rising, so a stage's mean is 111.2/7 ps
    # and two more stages add 2 x 2 x 111.2/7 = 63.543 ps to the period
    rings = loops(3, 5)
    assert vro.calculated_units(rings, 2) == pytest.approx([444.8 / 7 * PS], abs=0.05 * PS)
    text = vro.text(family(3, 5), rings, None)
    line = next(line for line in text.splitlines() if line.startswith("3-5"))
    assert line.split() == ["3-5", "63.54", "63.54", "not", "run", "-"]


def test_every_loop_reports_every_field():
    counts = (13, 17, 21, 25, 29)
    text = vro.text(family(*counts, step=4), loops(*counts), None)
    for count in counts:
        assert f"{count}-stage ring of sg13g2_nand3_1 on A" in text
    for field in ("period", "frequency", "stage delay", "enable share"):
        assert text.count(field) >= len(counts)
    assert [line.split()[0] for line in text.splitlines() if line[:2] in ("13", "17", "21", "25")
            and "-" in line.split()[0]] == ["13-17", "17-21", "21-25", "25-29"]


# ----------------------------------------------------------------------
# Family rows against the transients
# ----------------------------------------------------------------------

def measured(period):
    return SimpleNamespace(period=period, cycles=20, seconds=1.0)


def test_rows_of_a_family():
    rings = loops(3, 5)
    found = vro.rows(family(3, 5), rings, [measured(rings[0].period * 1.02), measured(rings[1].period * 1.02)])
    assert [item.role for item in found] == ["loop period", "loop period", "unit delay"]
    assert found[2].value == pytest.approx(1.02 * (rings[1].period - rings[0].period), rel=1e-12)
    assert all(item.passed for item in found)


@pytest.mark.parametrize("drop", [0, 1])
def test_family_with_a_missing_loop_fails(drop):
    rings = loops(3, 5)
    results = [measured(rings[0].period), measured(rings[1].period)]
    results[drop] = None
    with pytest.raises(OpalError, match="missing"):
        vro.rows(family(3, 5), rings, results)


def test_family_with_a_garbled_loop_fails():
    rings = loops(3, 5)
    with pytest.raises(OpalError, match="not a positive number"):
        vro.rows(family(3, 5), rings, [measured(rings[0].period), measured(math.inf)])


def test_committed_families():
    found = vro.read_list()
    assert [(item.first.kit, item.first.stage[:2], [req.stages for req in item.loops]) for item in found] == [
        ("sg13g2", ("sg13g2_nand3_1", "A"), [13, 17, 21, 25, 29]),
        ("sky130", ("sky130_fd_sc_hd__nand3_1", "C"), [13, 17, 21])]
    assert transient.label(found[0].first) == "sg13g2_nand3_1:A"


@pytest.mark.parametrize("text, message", [
    ("sg13g2 sg13g2_nand3_1:A loops=5", "loops=L step=S"),
    ("sg13g2 sg13g2_nand3_1:A loops=5 step=x", "loops=L step=S"),
    ("sg13g2 sg13g2_nand3_1:A loops=5 step=3", "even"),
    ("nokit sg13g2_nand3_1:A loops=5 step=4", "unknown kit"),
    ("# none\n", "lists no family"),
])
def test_garbled_family_list_fails(tmp_path, text, message):
    path = tmp_path / "families.txt"
    path.write_text(text + "\n")
    with pytest.raises(OpalError, match=message):
        vro.read_list(path)
