# ----------------------------------------------------------------------
# test_mapping.py    Yosys mapping onto the written cells
# ----------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from opal_ring.check import mapping
from opal_ring.check.mapping import Mapped, map_design
from opal_ring.errors import OpalError

ROOT    = Path(__file__).parent.parent
CASES   = Path(__file__).parent / "cases" / "mapping"
ADDER   = CASES / "adder2.v"
SAMPLES = {"sky130": ROOT / "lib" / "sky130" / "tt", "sg13g2": ROOT / "lib" / "sg13g2" / "typ"}
NAND2   = {"sky130": "sky130_fd_sc_hd__nand2_1", "sg13g2": "sg13g2_nand2_1"}
NAND3   = {"sky130": "sky130_fd_sc_hd__nand3_1", "sg13g2": "sg13g2_nand3_1"}

STANDIN      = "standin_inv"
STANDIN_AREA = 1.25


def samples(kit: str) -> list[Path]:
    return sorted(SAMPLES[kit].glob("*.lib"))


def sample(kit: str, cell: str) -> Path:
    return SAMPLES[kit] / f"{cell}.lib"


def gates(kit: str) -> list[Path]:
    """The committed samples less every inverter."""
    return [path for path in samples(kit) if "_inv_" not in path.name]


def standin_inverter(kit: str, folder: Path, area: float = STANDIN_AREA) -> Path:
    """The NAND2 sample cut down to pin A with function !A, a stand-in until an inverter is written."""
    library = parse_liberty(sample(kit, NAND2[kit]).read_text())
    cell = library.get_groups("cell")[0]
    cell.args = [STANDIN]
    cell["area"] = area
    cell.groups = [group for group in cell.groups if not (group.group_name == "pin" and str(group.args[0]) == "B")]
    for pin in cell.get_groups("pin"):
        if pin.get("function") is not None:
            pin["function"] = EscapedString("!A")
            pin.groups = [timing for timing in pin.groups
                          if not (timing.group_name == "timing" and str(timing["related_pin"]).strip('"') == "B")]
    path = folder / f"{kit}_{STANDIN}.lib"
    path.write_text(str(library))
    return path


def liberty_areas(paths: list[Path]) -> dict[str, float]:
    areas = {}
    for path in paths:
        for cell in parse_liberty(path.read_text()).get_groups("cell"):
            areas[str(cell.args[0]).strip('"')] = float(cell["area"])
    return areas


# ----------------------------------------------------------------------
# Both kits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_kit_maps_adder_with_area_by_hand(kit, tmp_path):
    libraries = [*samples(kit), standin_inverter(kit, tmp_path)]
    mapped = map_design(kit, libraries, ADDER, "adder2")

    areas = liberty_areas(libraries)
    assert mapped.kit == kit
    assert mapped.cells and set(mapped.cells) <= set(areas)
    assert STANDIN in mapped.cells and NAND2[kit] in mapped.cells
    assert all(count > 0 for count in mapped.cells.values())
    assert mapped.area == pytest.approx(sum(count * areas[cell] for cell, count in mapped.cells.items()),
                                        rel=0, abs=1e-6)
    assert "module adder2" in mapped.netlist
    instances = re.findall(r"^\s*(\S+) \S+ \($", mapped.netlist, re.M)
    assert {cell: instances.count(cell) for cell in set(instances)} == mapped.cells


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_committed_samples_map_adder(kit):
    mapped = map_design(kit, samples(kit), ADDER, "adder2")
    areas = liberty_areas(samples(kit))
    assert mapped.cells and set(mapped.cells) <= set(areas)
    assert mapped.area == pytest.approx(sum(count * areas[cell] for cell, count in mapped.cells.items()),
                                        rel=0, abs=1e-6)


def test_report_lists_cells_and_area():
    mapped = Mapped("sg13g2", {"sg13g2_nand2_1": 9, STANDIN: 7}, 91.1234, "")
    lines = mapping.report(mapped).splitlines()
    assert lines[0] == "sg13g2 mapped netlist"
    assert lines[2].split() == ["sg13g2_nand2_1", "9"]
    assert lines[3].split() == [STANDIN, "7"]
    assert lines[4].split() == ["total", "16"]
    assert lines[5] == "area 91.1234 um2"


# ----------------------------------------------------------------------
# Library sets that cannot map
# ----------------------------------------------------------------------

def test_samples_without_inverter_fail():
    with pytest.raises(OpalError, match="sg13g2: no inverter among sg13g2_a21oi_1, sg13g2_nand2_1, sg13g2_nand2_2, "
                                        "sg13g2_nand3_1, sg13g2_nor2_1"):
        map_design("sg13g2", gates("sg13g2"), ADDER, "adder2")


def test_nand3_alone_fails_on_adder():
    with pytest.raises(OpalError, match="no inverter among sky130_fd_sc_hd__nand3_1;"):
        map_design("sky130", [sample("sky130", NAND3["sky130"])], ADDER, "adder2")


def test_abc_without_inverter_maps_wrongly(monkeypatch):
    monkeypatch.setattr(mapping, "is_inverter", lambda cell: True)
    libraries = [sample("sg13g2", name) for name in ("sg13g2_nand2_1", "sg13g2_nand3_1", "sg13g2_nor2_1")]
    with pytest.raises(OpalError, match=r"the mapped adder2 does not compute adder2\.v(.|\n)*\\in_a"):
        map_design("sg13g2", libraries, ADDER, "adder2")


def test_two_cell_classes_fail(tmp_path):
    libraries = [sample("sky130", NAND3["sky130"]), standin_inverter("sky130", tmp_path)]
    with pytest.raises(OpalError, match="Library with only 2 cell classes cannot be used"):
        map_design("sky130", libraries, ADDER, "adder2")


def test_flip_flop_stays_unmapped(tmp_path):
    libraries = [*samples("sg13g2"), standin_inverter("sg13g2", tmp_path)]
    with pytest.raises(OpalError, match=r"holds cells that no written library holds: \$_DFF_P_ \(1\)"):
        map_design("sg13g2", libraries, CASES / "register.v", "register")


def test_constant_output_fails(tmp_path):
    libraries = [*samples("sg13g2"), standin_inverter("sg13g2", tmp_path)]
    with pytest.raises(OpalError, match="ties high to 1'h1"):
        map_design("sg13g2", libraries, CASES / "constant.v", "constant")


def test_design_with_no_gate_fails(tmp_path):
    libraries = [*samples("sg13g2"), standin_inverter("sg13g2", tmp_path)]
    with pytest.raises(OpalError, match="wire_only.v maps to no cell"):
        map_design("sg13g2", libraries, CASES / "wire_only.v", "wire_only")


# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------

def test_garbled_liberty_fails(tmp_path):
    text = sample("sky130", NAND2["sky130"]).read_text()
    cut = text.index("pin (B)") + 40
    garbled = tmp_path / "sky130_fd_sc_hd__nand2_1.lib"
    garbled.write_text(text[:cut])
    libraries = [garbled, sample("sky130", NAND3["sky130"]), standin_inverter("sky130", tmp_path)]
    with pytest.raises(OpalError, match=f"{re.escape(str(garbled))}: Liberty does not parse"):
        map_design("sky130", libraries, ADDER, "adder2")


def test_missing_liberty_fails(tmp_path):
    missing = tmp_path / "sky130_fd_sc_hd__nor3_2.lib"
    with pytest.raises(OpalError, match="sky130_fd_sc_hd__nor3_2.lib does not exist"):
        map_design("sky130", [*samples("sky130"), missing], ADDER, "adder2")


def test_no_liberty_fails():
    with pytest.raises(OpalError, match="no Liberty file"):
        map_design("sky130", [], ADDER, "adder2")


def test_missing_design_fails(tmp_path):
    with pytest.raises(OpalError, match="absent.v does not exist"):
        map_design("sky130", samples("sky130"), tmp_path / "absent.v", "absent")


def test_unknown_kit_fails():
    with pytest.raises(OpalError, match="unknown kit nokit; the kits are sky130, sg13g2"):
        map_design("nokit", samples("sky130"), ADDER, "adder2")


def test_missing_yosys_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OpalError, match="yosys is not on PATH"):
        map_design("sky130", samples("sky130"), ADDER, "adder2")


def test_yosys_error_gives_its_last_lines(tmp_path):
    libraries = [*samples("sky130"), standin_inverter("sky130", tmp_path)]
    with pytest.raises(OpalError, match=r"Yosys stopped with code 1(.|\n)*ERROR:.*adder3"):
        map_design("sky130", libraries, ADDER, "adder3")


def test_zero_cell_area_fails(tmp_path):
    libraries = [*samples("sky130"), standin_inverter("sky130", tmp_path, area=0)]
    with pytest.raises(OpalError, match=f"cell {STANDIN} has area 0.0, which is not positive"):
        map_design("sky130", libraries, ADDER, "adder2")


def test_cell_in_two_files_fails(tmp_path):
    copy = tmp_path / "copy.lib"
    copy.write_text(sample("sky130", NAND2["sky130"]).read_text())
    with pytest.raises(OpalError, match="cell sky130_fd_sc_hd__nand2_1 stands in more than one Liberty file"):
        map_design("sky130", [*samples("sky130"), copy], ADDER, "adder2")


# ----------------------------------------------------------------------
# Merged library
# ----------------------------------------------------------------------

def test_merge_renames_a_template_with_another_grid():
    paths = [sample("sky130", NAND2["sky130"]), sample("sky130", NAND3["sky130"])]
    merged = parse_liberty(mapping.merge([(path, mapping.read_library(path)) for path in paths]))
    templates = {str(group.args[0]): group for group in merged.get_groups("lu_table_template")
                 if not str(group.args[0]).startswith("opal_driver_template")}
    first = str(parse_liberty(paths[0].read_text()).get_groups("lu_table_template")[0].args[0])
    assert set(templates) == {first, f"{first}_1"}
    nand3 = [cell for cell in merged.get_groups("cell") if str(cell.args[0]) == NAND3["sky130"]][0]
    used = {str(table.args[0]) for pin in nand3.get_groups("pin") for timing in pin.get_groups("timing")
            for table in timing.groups}
    assert used == {f"{first}_1"}
    original = parse_liberty(sample("sky130", NAND3["sky130"]).read_text()).get_groups("lu_table_template")[0]
    assert str(templates[f"{first}_1"]["index_2"]) == str(original["index_2"])


def test_merge_refuses_other_kit_header():
    paths = [sample("sky130", NAND2["sky130"]), sample("sg13g2", NAND3["sg13g2"])]
    with pytest.raises(OpalError, match="disagree on nom_voltage"):
        mapping.merge([(path, mapping.read_library(path)) for path in paths])


def test_inverter_found_by_function(tmp_path):
    inverter = mapping.read_library(standin_inverter("sg13g2", tmp_path)).get_groups("cell")[0]
    nand2 = mapping.read_library(sample("sg13g2", NAND2["sg13g2"])).get_groups("cell")[0]
    assert mapping.is_inverter(inverter)
    assert not mapping.is_inverter(nand2)
    inverter.get_groups("pin")[-1]["function"] = EscapedString("A")
    assert not mapping.is_inverter(inverter)


# ----------------------------------------------------------------------
# Yosys outputs
# ----------------------------------------------------------------------

def stat_json(area, cells=None) -> str:
    module = {"num_cells": 3, "num_cells_by_type": cells or {"sg13g2_nand2_1": 3}}
    if area is not None:
        module["area"] = area
    return json.dumps({"modules": {"\\adder2": module}})


def test_stat_area_just_above_zero_passes():
    assert mapping.stat_figures(stat_json(1e-6), "adder2") == (1e-6, {"sg13g2_nand2_1": 3})


@pytest.mark.parametrize("area", [0, -1.5])
def test_stat_area_not_positive_fails(area):
    with pytest.raises(OpalError, match="which is not positive"):
        mapping.stat_figures(stat_json(area), "adder2")


def test_stat_area_missing_fails():
    with pytest.raises(OpalError, match="gives no area for adder2"):
        mapping.stat_figures(stat_json(None), "adder2")


def test_stat_other_module_fails():
    with pytest.raises(OpalError, match="has no module adder3"):
        mapping.stat_figures(stat_json(3.0), "adder3")


def test_stat_garbled_fails():
    with pytest.raises(OpalError, match="holds no module table"):
        mapping.stat_figures(stat_json(3.0)[:40], "adder2")


NETLIST = """/* Generated by Yosys */

module adder2(a, y, z);
  input [1:0] a;
  wire [1:0] a;
  output y;
  wire y;
  output z;
  wire _0_;
  sg13g2_nand2_1 _1_ (
    .A(a[0]),
    .B(a[1]),
    .Y(_0_)
  );
  standin_inv _2_ (
    .A(_0_),
    .Y(y)
  );
  sg13g2_nand2_1 _3_ (
    .A(a[0]),
    .B(_0_),
    .Y(z)
  );
endmodule
"""


def test_netlist_cells_counted():
    assert mapping.netlist_cells(NETLIST) == {"sg13g2_nand2_1": 2, STANDIN: 1}
    assert mapping.netlist_cells(NETLIST.replace("  output z;", "  assign z = y;")) == {"sg13g2_nand2_1": 2,
                                                                                          STANDIN: 1}


def test_netlist_unmapped_gate_named():
    text = NETLIST.replace("standin_inv _2_", "\\$_XOR_  _2_")
    assert mapping.netlist_cells(text) == {"sg13g2_nand2_1": 2, "$_XOR_": 1}


def test_netlist_constant_fails():
    with pytest.raises(OpalError, match="ties z to 1'h0"):
        mapping.netlist_cells(NETLIST.replace("  output z;", "  assign z = 1'h0;"))


def test_liberty_warnings_picked_out():
    path = Path("/tmp/opal-map-x/merged.lib")
    log = "\n".join(["Warning: Yosys has only limited support for tri-state logic at the moment.",
                     "Warning: Ignoring cell standin_inv in merged.lib",
                     "Warning: ABC: Merged scl conversion failed, using liberty format",
                     "ABC: Warnings: genlib library reader cannot detect the buffer gate."])
    assert mapping.liberty_warnings(log, [path]) == log.splitlines()[1:3]


def test_proof_catches_a_swapped_cell(tmp_path):
    libraries = [*samples("sg13g2"), standin_inverter("sg13g2", tmp_path)]
    mapped = map_design("sg13g2", libraries, ADDER, "adder2")
    swapped = mapped.netlist.replace("sg13g2_nand2_1 ", "sg13g2_nor2_1 ", 1)
    with pytest.raises(OpalError, match="the mapped adder2 does not compute adder2.v"):
        mapping.prove_equal(ADDER, "adder2", swapped, libraries)
