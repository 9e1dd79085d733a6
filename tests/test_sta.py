# ----------------------------------------------------------------------
# test_sta.py    report_dcalc reader, arc pick and a hand-summed path
# ----------------------------------------------------------------------

import csv
import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import passed
from opal_ring.characterise import characterise
from opal_ring.errors import OpalError
from opal_ring.ring import ring, sta
from test_kept import entry as stand_in_entry

ROOT  = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "sta"
NS    = 1e-9


def block(delay="0.04305", slew="0.03127", edge="^ -> Y v", corners=((0.03673, 0.04590), (0.04538, 0.05547)),
          slews=((0.02549, 0.03675), (0.03018, 0.03991))):
    """One report_dcalc arc as OpenSTA 3.1.0 prints it, with its delay and slew tables."""
    def table(values, result):
        return [f"------- input_net_transition = 0.02550",
                "|       total_output_net_capacitance = 0.00291",
                "|        0.00204     0.00416",
                "v      --------------------",
                f"0.01991 | {values[0][0]:.5f}     {values[0][1]:.5f}",
                f"0.03972 | {values[1][0]:.5f}     {values[1][1]:.5f}",
                f"Table value = {result}",
                "PVT scale factor = 1.00000"]
    return ([f"A {edge}", "P = 1.00000 V = 1.20000 T = 25.00000"] + table(corners, delay) + [f"Delay = {delay}", ""]
            + table(slews, slew) + [f"Slew = {slew}", f"Driver waveform slew = {slew}", "",
                                    "............................................."])


HEAD = ["Library: opal_ring_sg13g2_nand2_1_typ", "Cell: sg13g2_nand2_1", "Arc sense: negative_unate",
        "Arc type: combinational"]


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

def test_reads_one_group_of_two_arcs():
    blocks = sta.read_dcalc(HEAD + block() + block("0.03564", "0.02550", "v -> Y ^"), "test")
    assert [(item.in_edge, item.out_edge) for item in blocks] == [("rise", "fall"), ("fall", "rise")]
    assert blocks[0].delay == 0.04305 and blocks[1].slew == 0.02550 and blocks[0].decimals == 5
    assert blocks[0].tables[0].rows[1] == (0.03972, [0.04538, 0.05547])
    assert {item.group for item in blocks} == {0}


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:5] + ["Warning: something"] + lines[5:], "cannot read"),
    (lambda lines: [line.replace("Delay = 0.04305", "Delay is 0.04305") for line in lines], "cannot read"),
    (lambda lines: [line for line in lines if not line.startswith("Slew =")], "lacks its delay, slew or tables"),
    (lambda lines: lines[4:], "before its library line"),
    (lambda lines: [], "printed no arc"),
])
def test_garbled_or_missing_parts_fail(change, message):
    with pytest.raises(OpalError, match=message):
        sta.read_dcalc(change(HEAD + block()), "test")


def test_two_digit_report_is_too_coarse():
    blocks = sta.read_dcalc(HEAD + block("0.04", "0.03"), "test")
    assert blocks[0].decimals == 2
    with pytest.raises(OpalError, match="coarser than a fifth"):
        sta.fine_enough(blocks[0].decimals, NS, 0.5e-12, "test")


@pytest.mark.parametrize("places, passes", [(4, True), (3, False), (5, True)])
def test_resolution_against_a_fifth_of_half_a_picosecond(places, passes):
    # 4 decimals of 1 ns is 0.1 ps, exactly a fifth of 0.5 ps
    if passes:
        sta.fine_enough(places, NS, 0.5e-12, "test")
    else:
        with pytest.raises(OpalError):
            sta.fine_enough(places, NS, 0.5e-12, "test")


@pytest.mark.parametrize("offset_ps, passes", [(0.4, True), (0.6, False), (-0.4, True), (-0.6, False)])
def test_arc_bound_of_half_a_picosecond(offset_ps, passes):
    from opal_ring.characterise.comparison import Comparison

    value = 20e-12                       # 1 % of 20 ps is 0.2 ps, so the 0.5 ps floor rules
    item = Comparison(kit="sg13g2", reference="sta", cell="x", pin="A", position="0/0", state="B=1", edge="rise",
                      role="stage 1 delay", project=value + offset_ps * 1e-12, value=value,
                      bound_pct=sta.DCALC_BOUND_PCT, bound_abs=sta.DCALC_BOUND_PS * 1e-12, unit="ps")
    assert item.passed is passes


def test_arrival_read_and_counted():
    lines = ["Startpoint: in (input port)", "              0.18733   data arrival time", "(Path is unconstrained)"]
    assert sta.read_arrival(lines, "test") == (0.18733, 5)
    with pytest.raises(OpalError, match="0 data arrival"):
        sta.read_arrival(["No paths found."], "test")


def test_sections_split_by_marker_and_refuse_a_repeat():
    found = sta.sections("banner\nopal: dcalc s0\na\nb\nopal: path rise\nc\n")
    assert found == {"dcalc s0": ["a", "b"], "path rise": ["c"]}
    with pytest.raises(OpalError, match="twice"):
        sta.sections("opal: end\nopal: end\n")


# ----------------------------------------------------------------------
# Arc pick by when
# ----------------------------------------------------------------------

def group(when, offset):
    """Liberty tables of one when arc, 2 by 2, every corner apart from the other group's by OFFSET."""
    index_1, index_2 = [0.01991, 0.03972], [0.00204, 0.00416]
    def table(base):
        return (index_1, index_2, [[base + offset, base + 0.009 + offset], [base + 0.008 + offset, base + 0.018 + offset]])
    return {"when": when, "tables": {"cell_fall": table(0.03673), "fall_transition": table(0.02549),
                                     "cell_rise": table(0.02878), "rise_transition": table(0.01980)}}


def printed(offset, group_number, delay):
    corners = lambda base: ((base + offset, base + 0.009 + offset), (base + 0.008 + offset, base + 0.018 + offset))
    lines = (HEAD + block(delay, "0.03127", "^ -> Y v", corners(0.03673), corners(0.02549))
             + block(delay, "0.02550", "v -> Y ^", corners(0.02878), corners(0.01980)))
    blocks = sta.read_dcalc(lines, "test")
    for item in blocks:
        item.group = group_number
    return blocks


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_ring_state_arc_in_either_order(order):
    groups = [group("B", 0.0), group("!B", 0.002)][::order]
    blocks = printed(0.002, 0, "0.05000") + printed(0.0, 1, "0.04000")
    chosen = sta.pick(blocks, groups, "B", 5, "test")
    assert chosen["fall"].delay == 0.04 and chosen["rise"].delay == 0.04
    assert sta.pick(blocks, groups, "!B", 5, "test")["fall"].delay == 0.05


def test_pick_without_the_asked_arc_fails():
    with pytest.raises(OpalError, match="printed no"):
        sta.pick(printed(0.0, 0, "0.04000"), [group("B", 0.0), group("!B", 0.002)], "!B", 5, "test")


def test_pick_of_a_group_no_table_matches_fails():
    with pytest.raises(OpalError, match="matches 0 timing groups"):
        sta.pick(printed(0.5, 0, "0.04000"), [group("B", 0.0)], "B", 5, "test")


# ----------------------------------------------------------------------
# One opened path against a hand sum of its tables
# ----------------------------------------------------------------------

def tables(path: Path) -> tuple[dict, dict]:
    """(A-to-Y tables by name, A pin capacitance by edge) of a written nand2_1, in ns and pF."""
    library = parse_liberty(path.read_text())
    cell = library.get_groups("cell")[0]
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    timing = next(group for group in pins["Y"].get_groups("timing") if str(group["related_pin"]).strip('"') == "A")
    found = {}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = timing.get_groups(name)[0]
        found[name] = (table.get_array("index_1").ravel(), table.get_array("index_2").ravel(), table.get_array("values"))
    return found, {edge: float(pins["A"][f"{edge}_capacitance"]) for edge in ("rise", "fall")}


def bilinear(table, slew, load):
    x, y, values = table
    i = min(max(np.searchsorted(x, slew) - 1, 0), len(x) - 2)
    j = min(max(np.searchsorted(y, load) - 1, 0), len(y) - 2)
    a, b = (slew - x[i]) / (x[i + 1] - x[i]), (load - y[j]) / (y[j + 1] - y[j])
    return ((1 - a) * (1 - b) * values[i][j] + a * (1 - b) * values[i + 1][j] + (1 - a) * b * values[i][j + 1]
            + a * b * values[i + 1][j + 1])


def test_opened_path_against_a_hand_sum(tmp_path):
    library = ROOT / "lib" / "sky130" / "tt" / "sky130_fd_sc_hd__nand2_1.lib"
    found, capacitance = tables(library)
    script = (CASES / "nand2_chain.tcl").read_text().replace("LIBRARY", str(library)).replace(
        "NETLIST", str(CASES / "nand2_chain.v"))
    (tmp_path / "run.tcl").write_text(script)
    done = subprocess.run(["sta", "-no_init", "-exit", "run.tcl"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0 and "Warning" not in done.stdout + done.stderr
    parts = sta.sections(done.stdout)

    # Three stages, each loaded by the next A pin for its output edge; the port gives 40 ps rising, 30 ps falling
    for start, slew in (("rise", 0.04), ("fall", 0.03)):
        edge, total = start, 0.0
        for _ in range(3):
            edge = "fall" if edge == "rise" else "rise"
            load = capacitance[edge]
            total += bilinear(found[f"cell_{edge}"], slew, load)
            slew = bilinear(found[f"{edge}_transition"], slew, load)
        arrival, _ = sta.read_arrival(parts[f"path {start}"], start)
        assert arrival == pytest.approx(total, abs=3e-5)


# ----------------------------------------------------------------------
# OpenSTA runs that must fail
# ----------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ('puts "Warning: a made-up warning"\nputs "opal: end"\n', "Warning: a made-up warning"),
    ("read_liberty no_such.lib\nputs \"opal: end\"\n", "Error"),
    ('puts "opal: path rise"\n', "before the end"),
])
def test_warning_error_or_early_stop_fails(tmp_path, text, message):
    with pytest.raises(OpalError, match=message):
        sta.run_sta(text, tmp_path, "case")


def test_clean_run_returns_its_log(tmp_path):
    assert "opal: end" in sta.run_sta('puts "opal: end"\n', tmp_path, "case")


# ----------------------------------------------------------------------
# Opened ring written as Verilog
# ----------------------------------------------------------------------

A21OI = "sky130_fd_sc_hd__a21oi_1"
NAND2 = "sky130_fd_sc_hd__nand2_1"


def cell_results(name, pin, ring_state):
    return SimpleNamespace(plan=SimpleNamespace(cell=SimpleNamespace(name=name, outputs=("Y",))),
                           pins={pin: SimpleNamespace(ring_state=ring_state)})


def read_verilog(text):
    """(module name, ports, {instance: (cell, {pin: net})}) of a flat netlist of one module."""
    header = re.search(r"^module (\w+) \(([^)]*)\);$", text, re.M)
    instances = {}
    for cell, name, body in re.findall(r"^  (\w+) (\w+) \((.*)\);$", text, re.M):
        instances[name] = (cell, dict(re.findall(r"\.(\w+)\((\w+)\)", body)))
    return header[1], [port.strip() for port in header[2].split(",")], instances


def test_opened_ring_written_and_read_back(tmp_path):
    # The request names its side levels, so the a21oi ring state in the results is passed over
    req = ring.Request("sky130", "tt", (A21OI, "B1", (("A1", 0), ("A2", 1))), (NAND2, "A"), 3, "measured")
    found = {A21OI: cell_results(A21OI, "B1", (("A1", 0), ("A2", 0))),
             NAND2: cell_results(NAND2, "A", (("B", 1),))}
    text, top = sta.verilog(req, found)
    path = tmp_path / "opened.v"
    path.write_text(text)

    module, ports, instances = read_verilog(path.read_text())
    assert top == module == "opened_sky130_sky130_fd_sc_hd__a21oi_1_B1_A10_A21_3_sky130_fd_sc_hd__nand2_1_A_measured"
    assert ports == ["in", "tie_lo", "tie_hi", "out"]
    assert "  wire n0, n1, spare;" in text.splitlines()
    assert instances == {
        "s0":   (NAND2, {"A": "in", "Y": "n0", "B": "tie_hi"}),
        "s1":   (A21OI, {"B1": "n0", "Y": "n1", "A1": "tie_lo", "A2": "tie_hi"}),
        "s2":   (A21OI, {"B1": "n1", "Y": "out", "A1": "tie_lo", "A2": "tie_hi"}),
        "load": (NAND2, {"A": "out", "Y": "spare", "B": "tie_hi"}),
    }


# ----------------------------------------------------------------------
# A build under a folder whose name has a space
# ----------------------------------------------------------------------

@pytest.mark.parametrize("text", ["/tmp/a b/c.lib", "/x/{y}/z", "/x/{y/z", "/x/y}", "/a\\b c", "/d$e[f]\"g;",
                                  "/n\nl", "/tab\there", "plain"])
def test_tcl_word_reads_back_as_the_path(tmp_path, text):
    (tmp_path / "expected.txt").write_bytes(text.encode())
    (tmp_path / "word.tcl").write_text("set chan [open expected.txt]\nfconfigure $chan -translation binary\n"
                                       f"puts \"word [string equal {sta.tcl_word(text)} [read $chan]]\"\n")
    done = subprocess.run(["sta", "-no_init", "-exit", "word.tcl"], cwd=tmp_path, capture_output=True, text=True)
    assert "word 1" in done.stdout.splitlines(), done.stdout + done.stderr


@pytest.mark.spice
def test_caps_and_check_sta_in_a_build_whose_path_has_a_space(tmp_path, monkeypatch, outcomes):
    # The session stands in the cache as a copied cache leaves it, from a plausible cell rather than ngspice
    build = tmp_path / "with space" / "build"
    monkeypatch.setattr(characterise, "BUILD", build)
    job = characterise.session("sg13g2", "sg13g2_nand2_1")
    characterise.store().put(characterise.key(job), stand_in_entry(job.plan))
    (tmp_path / "rings.txt").write_text("sg13g2 sg13g2_nand2_1:A stages=3\n")
    environment = os.environ | {"OPAL_RING_BUILD": str(build), "PYTHONPATH": str(ROOT)}

    def command(*words):
        return subprocess.run([sys.executable, "-m", "opal_ring", *words], cwd=ROOT, env=environment,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)

    done = command("caps", "--kit", "sg13g2", "--cell", "sg13g2_nand2_1", "--jobs", "1")
    lib = build / "lib" / "sg13g2" / "typ" / "sg13g2_nand2_1.lib"
    assert done.returncode == 0, done.stderr
    assert f"wrote {lib} and {build / 'results' / 'sg13g2' / 'typ' / 'sg13g2_nand2_1.csv'}" in done.stdout

    done = command("check", "--sta", "--kit", "sg13g2", "--cell", "sg13g2_nand2_1", "--rings", str(tmp_path / "rings.txt"),
                   "--jobs", "1")
    assert "OpenSTA reported" not in done.stderr and "error: sg13g2 ring" not in done.stderr, done.stderr
    lines = (build / "check" / "rows" / "sg13g2_sta.csv").read_text().splitlines()
    rows = list(csv.DictReader(lines[1:]))
    assert len(rows) == 4 * 3 + 4

    # OpenSTA read the Liberty, the netlist and the SDF that it wrote, and ngspice ran the path, all under the space
    roles = {row["role"] for row in rows}
    assert roles == {f"stage {k} {kind}" for k in range(3) for kind in ("delay", "slew")} | {"timed path",
                                                                                             "path from SDF"}
    assert all(row["passed"] == "True" for row in rows if row["role"] != "timed path")
    assert all(float(row["reference_value"]) > 0 for row in rows if row["role"] == "timed path")

    # The timed path is held to an ngspice run of the real cell against the stand-in's tables, so it may miss
    assert done.returncode in (0, 1) and "Traceback" not in done.stderr
    passed(outcomes, "check --sta in a build whose path has a space",
           ["check", "--sta", "--kit", "sg13g2", "--cell", "sg13g2_nand2_1", "--rings", "rings.txt"], "0 or 1",
           done.returncode, f"{len(rows)} OpenSTA rows written under the folder 'with space'; the session stood in")
