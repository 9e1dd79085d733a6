# ----------------------------------------------------------------------
# test_kits.py    Kit table, Liberty header and kit cell facts
# ----------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

import pytest

from opal_ring.errors import OpalError
from opal_ring.kit import kits

FIXTURES = Path(__file__).parent / "fixtures" / "liberty"
SKY130_HEADER = FIXTURES / "sky130_fd_sc_hd__tt_025C_1v80.header.lib"
SG13G2_HEADER = FIXTURES / "sg13g2_stdcell_typ_1p20V_25C.header.lib"
HEADERS = [SKY130_HEADER, SG13G2_HEADER]


def with_attribute(text: str, name: str, value: str) -> str:
    changed, count = re.subn(rf"\b{name}\s*:[^;]*;", f"{name} : {value};", text)
    assert count == 1
    return changed


def without_attribute(text: str, name: str) -> str:
    changed, count = re.subn(rf"\n[ \t]*{name}\s*:[^;]*;", "", text)
    assert count == 1
    return changed


def with_capacitance_unit(text: str, unit: str) -> str:
    changed, count = re.subn(r"capacitive_load_unit\s*\([^)]*\)",
                             f"capacitive_load_unit ({unit})", text)
    assert count == 1
    return changed


def write(tmp_path: Path, name: str, text: str) -> Path:
    path = tmp_path / name
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# Kit table
# ----------------------------------------------------------------------

def test_unknown_kit_lists_known_kits():
    with pytest.raises(OpalError, match="nokit") as failure:
        kits.kit("nokit")
    for name in ("sky130", "sg13g2", "asap7-rvt", "asap7-lvt", "asap7-slvt"):
        assert name in str(failure.value)


def test_sky130_facts():
    kit = kits.kit("sky130")
    typical = kits.corner(kit, None)
    assert typical is kit.corners["tt"]
    assert (typical.process, typical.vdd, typical.temperature) == ("tt", 1.80, 25.0)
    assert typical.liberty.name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert typical.models == (f'.lib "{kit.netlist.parents[4]}/sky130A/libs.tech/combined/'
                              f'sky130.lib.spice" tt',)
    assert (kit.pdk, kit.signoff_kit, kit.library) == ("sky130A", "sky130hd", "sky130_fd_sc_hd")
    assert kit.extracted
    assert kit.power == ("VPWR", "VPB")
    assert kit.ground == ("VGND", "VNB")
    assert kit.pg_types == {"VPWR": "primary_power", "VGND": "primary_ground",
                            "VPB": "nwell", "VNB": "pwell"}
    assert kit.netlist.name == "sky130_fd_sc_hd.spice"
    assert kit.lef.name == "sky130_fd_sc_hd.lef"
    assert kit.cells == tuple(f"sky130_fd_sc_hd__{cell}" for cell in
                              ("nand3_1", "nand2_1", "nor3_2", "a21oi_1", "o211ai_1", "inv_8"))
    assert kit.enable == "sky130_fd_sc_hd__nand2_1"
    assert kit.spiceinit == ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")
    assert kit.environment == {}


def test_sg13g2_facts():
    kit = kits.kit("sg13g2")
    root = kit.environment["PDK_ROOT"]
    typical = kits.corner(kit, None)
    assert typical is kit.corners["typ"]
    assert (typical.process, typical.vdd, typical.temperature) == ("tt", 1.20, 25.0)
    assert typical.liberty.name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert typical.models == (f'.lib "{root}/ihp-sg13g2/libs.tech/ngspice/models/'
                              f'cornerMOSlv.lib" mos_tt',)
    assert Path(root).is_absolute()
    assert (kit.pdk, kit.signoff_kit, kit.library) == ("ihp-sg13g2", "ihp-sg13g2", "sg13g2_stdcell")
    assert not kit.extracted
    assert (kit.power, kit.ground) == (("VDD",), ("VSS",))
    assert kit.pg_types == {"VDD": "primary_power", "VSS": "primary_ground"}
    assert kit.netlist == Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    assert kit.cells == tuple(f"sg13g2_{cell}" for cell in
                              ("nor2_1", "nand3_1", "inv_1", "nand2_2", "a21oi_1", "nand2_1"))
    assert kit.enable == "sg13g2_nand2_1"
    assert kit.environment == {"PDK": "ihp-sg13g2", "PDK_ROOT": root}

    # Spice set-up
    spiceinit = Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shipped = [line.rstrip() for line in spiceinit.read_text().splitlines() if line.strip()]
    assert list(kit.spiceinit[:-2]) == shipped
    assert any(line.startswith("osdi") for line in kit.spiceinit)
    assert kit.spiceinit[-2:] == ("set ng_nomodcheck", "set num_threads=1")


def test_enable_gate_is_in_cell_set():
    for name in kits.KITS:
        kit = kits.kit(name)
        assert kit.enable in kit.cells


@pytest.mark.parametrize("name, unknown", [("sky130", "ss"), ("sg13g2", "slow")])
def test_unknown_corner_lists_known_corners(name, unknown):
    kit = kits.kit(name)
    with pytest.raises(OpalError, match=unknown) as failure:
        kits.corner(kit, unknown)
    for known in kit.corners:
        assert known in str(failure.value)


@pytest.mark.parametrize("name", kits.KITS)
def test_missing_pdk_file_is_named(name, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(OpalError, match=re.escape(str(tmp_path))):
        kits.kit(name)


@pytest.mark.parametrize("name", kits.KITS)
def test_kit_header_agrees_with_corner(name):
    kit = kits.kit(name)
    typical = kits.corner(kit, None)
    header = kits.corner_header(kit, typical)
    assert header.nom_voltage == pytest.approx(typical.vdd, rel=1e-6, abs=0)
    assert header.nom_temperature == pytest.approx(typical.temperature, rel=1e-6, abs=0)
    fixture = {"sky130": SKY130_HEADER, "sg13g2": SG13G2_HEADER}.get(name)
    if fixture is not None:
        assert header == kits.read_header(fixture)


# ----------------------------------------------------------------------
# Liberty header
# ----------------------------------------------------------------------

@pytest.mark.parametrize("path, library, conditions, voltage", [
    (SKY130_HEADER, "sky130_fd_sc_hd__tt_025C_1v80", "tt_025C_1v80", 1.8),
    (SG13G2_HEADER, "sg13g2_stdcell_typ_1p20V_25C", "sg13g2_stdcell_typ_1p20V_25C", 1.2),
])
def test_header_values(path, library, conditions, voltage):
    header = kits.read_header(path)
    assert header.library == library
    assert header.time_unit == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert header.capacitance_unit == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert header.capacitance_unit_text == "pf"
    assert header.voltage_unit == 1.0
    assert header.slew_lower == {"rise": pytest.approx(0.2, rel=1e-6, abs=0), "fall": pytest.approx(0.2, rel=1e-6, abs=0)}
    assert header.slew_upper == {"rise": pytest.approx(0.8, rel=1e-6, abs=0), "fall": pytest.approx(0.8, rel=1e-6, abs=0)}
    assert header.input_threshold == {"rise": pytest.approx(0.5, rel=1e-6, abs=0), "fall": pytest.approx(0.5, rel=1e-6, abs=0)}
    assert header.output_threshold == {"rise": pytest.approx(0.5, rel=1e-6, abs=0), "fall": pytest.approx(0.5, rel=1e-6, abs=0)}
    assert header.slew_derate == 1.0
    assert header.nom_voltage == pytest.approx(voltage, rel=1e-6, abs=0)
    assert header.nom_temperature == 25.0
    assert header.nom_process == 1.0
    assert header.operating_conditions == conditions


@pytest.mark.parametrize("source", HEADERS)
@pytest.mark.parametrize("unit, farads, text", [
    ("1,ff", 1e-15, "ff"),
    ("1,pf", 1e-12, "pf"),
    ('1.0, "FF"', 1e-15, "ff"),
    ("1,Pf", 1e-12, "pf"),
])
def test_capacitance_unit(tmp_path, source, unit, farads, text):
    path = write(tmp_path, "unit.lib", with_capacitance_unit(source.read_text(), unit))
    header = kits.read_header(path)
    assert header.capacitance_unit == pytest.approx(farads, rel=1e-6, abs=0)
    assert header.capacitance_unit_text == text


@pytest.mark.parametrize("unit, seconds", [('"1ps"', 1e-12), ('"1ns"', 1e-9), ('"10ps"', 1e-11)])
def test_time_unit(tmp_path, unit, seconds):
    text = with_attribute(SKY130_HEADER.read_text(), "time_unit", unit)
    assert kits.read_header(write(tmp_path, "time.lib", text)).time_unit == pytest.approx(seconds, rel=1e-6, abs=0)


def test_thresholds_per_edge(tmp_path):
    text = SG13G2_HEADER.read_text()
    text = with_attribute(text, "slew_lower_threshold_pct_rise", "10")
    text = with_attribute(text, "slew_upper_threshold_pct_fall", "90")
    text = with_attribute(text, "input_threshold_pct_fall", "40")
    text = with_attribute(text, "output_threshold_pct_rise", "60")
    header = kits.read_header(write(tmp_path, "edges.lib", text))
    assert header.slew_lower == {"rise": pytest.approx(0.1, rel=1e-6, abs=0), "fall": pytest.approx(0.2, rel=1e-6, abs=0)}
    assert header.slew_upper == {"rise": pytest.approx(0.8, rel=1e-6, abs=0), "fall": pytest.approx(0.9, rel=1e-6, abs=0)}
    assert header.input_threshold == {"rise": pytest.approx(0.5, rel=1e-6, abs=0), "fall": pytest.approx(0.4, rel=1e-6, abs=0)}
    assert header.output_threshold == {"rise": pytest.approx(0.6, rel=1e-6, abs=0), "fall": pytest.approx(0.5, rel=1e-6, abs=0)}


@pytest.mark.parametrize("name, value", [
    ("slew_lower_threshold_pct_rise", "0"),
    ("slew_upper_threshold_pct_fall", "100"),
    ("slew_derate_from_library", "0.5"),
    ("slew_lower_threshold_pct_fall", "79.9"),
])
def test_values_at_limits_pass(tmp_path, name, value):
    text = with_attribute(SG13G2_HEADER.read_text(), name, value)
    kits.read_header(write(tmp_path, "limit.lib", text))


def test_operating_conditions_without_default(tmp_path):
    text = without_attribute(SG13G2_HEADER.read_text(), "default_operating_conditions")
    header = kits.read_header(write(tmp_path, "only.lib", text))
    assert header.operating_conditions == "sg13g2_stdcell_typ_1p20V_25C"


def test_header_cached_per_path():
    assert kits.read_header(SKY130_HEADER) is kits.read_header(SKY130_HEADER)


def test_header_cut_before_first_cell(tmp_path):
    text = SG13G2_HEADER.read_text().rstrip()[:-1]
    text += "  cell (broken) {\n    area : ;;; {\n  }\n}\n"
    header = kits.read_header(write(tmp_path, "cells.lib", text))
    assert header.library == "sg13g2_stdcell_typ_1p20V_25C"


# Garbled headers
GARBLED = [
    ("threshold abc", lambda text: with_attribute(text, "slew_lower_threshold_pct_rise", "abc"),
     "slew_lower_threshold_pct_rise"),
    ("missing upper", lambda text: without_attribute(text, "slew_upper_threshold_pct_rise"),
     "slew_upper_threshold_pct_rise"),
    ("lower above upper", lambda text: with_attribute(text, "slew_lower_threshold_pct_fall", "85"),
     "slew_lower_threshold_pct_fall"),
    ("lower equals upper", lambda text: with_attribute(text, "slew_lower_threshold_pct_rise", "80"),
     "slew_lower_threshold_pct_rise"),
    ("unit xf", lambda text: with_capacitance_unit(text, "1,xf"), "capacitive_load_unit"),
    ("unit multiplier", lambda text: with_capacitance_unit(text, "10,ff"), "capacitive_load_unit"),
    ("unit without name", lambda text: with_capacitance_unit(text, "1"), "capacitive_load_unit"),
    ("threshold above 100", lambda text: with_attribute(text, "slew_upper_threshold_pct_rise", "100.5"),
     "slew_upper_threshold_pct_rise"),
    ("threshold below 0", lambda text: with_attribute(text, "input_threshold_pct_rise", "-0.5"),
     "input_threshold_pct_rise"),
    ("output threshold above 100", lambda text: with_attribute(text, "output_threshold_pct_fall", "101"),
     "output_threshold_pct_fall"),
    ("derate zero", lambda text: with_attribute(text, "slew_derate_from_library", "0"),
     "slew_derate_from_library"),
    ("derate above one", lambda text: with_attribute(text, "slew_derate_from_library", "1.01"),
     "slew_derate_from_library"),
    ("time unit us", lambda text: with_attribute(text, "time_unit", '"1us"'), "time_unit"),
    ("time unit bare", lambda text: with_attribute(text, "time_unit", '"ns"'), "time_unit"),
    ("voltage unit", lambda text: with_attribute(text, "voltage_unit", '"1A"'), "voltage_unit"),
    ("no time unit", lambda text: without_attribute(text, "time_unit"), "time_unit"),
    ("nom_voltage zero", lambda text: with_attribute(text, "nom_voltage", "0"), "nom_voltage"),
    ("nom_temperature text", lambda text: with_attribute(text, "nom_temperature", "warm"),
     "nom_temperature"),
    ("no nom_process", lambda text: without_attribute(text, "nom_process"), "nom_process"),
    ("default conditions absent",
     lambda text: with_attribute(text, "default_operating_conditions", "nowhere"),
     "default_operating_conditions"),
    ("threshold twice",
     lambda text: text.replace("slew_derate_from_library", "input_threshold_pct_rise : 50;\n"
                               "slew_derate_from_library", 1),
     "input_threshold_pct_rise"),
]


@pytest.mark.parametrize("source", HEADERS)
@pytest.mark.parametrize("label, garble, attribute", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_header_fails(tmp_path, source, label, garble, attribute):
    path = write(tmp_path, "garbled.lib", garble(source.read_text()))
    with pytest.raises(OpalError, match=attribute) as failure:
        kits.read_header(path)
    assert str(path) in str(failure.value)


def test_two_conditions_without_default_fail(tmp_path):
    text = without_attribute(SG13G2_HEADER.read_text(), "default_operating_conditions")
    text = text.replace("  operating_conditions (", "  operating_conditions (other) {\n"
                        "    voltage : 1.1;\n  }\n  operating_conditions (", 1)
    path = write(tmp_path, "two.lib", text)
    with pytest.raises(OpalError, match="operating_conditions"):
        kits.read_header(path)


def test_header_that_does_not_parse_fails(tmp_path):
    path = write(tmp_path, "broken.lib", SKY130_HEADER.read_text().replace("{", "", 1))
    with pytest.raises(OpalError, match=re.escape(str(path))):
        kits.read_header(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(OpalError, match="missing"):
        kits.read_header(tmp_path / "absent.lib")


# ----------------------------------------------------------------------
# Kit cells on the kit files
# ----------------------------------------------------------------------

def test_sky130_nand3_1():
    kit = kits.kit("sky130")
    cell = kits.kit_cell(kit, kits.corner(kit, None), "sky130_fd_sc_hd__nand3_1")
    assert cell.name == "sky130_fd_sc_hd__nand3_1"
    assert cell.inputs == ("A", "B", "C")
    assert cell.outputs == ("Y",)
    assert cell.functions == {"Y": "(!A) | (!B) | (!C)"}
    assert cell.area == pytest.approx(1.84 * 2.72, rel=1e-6, abs=0)
    assert cell.slew_range == pytest.approx((0.01e-9, 1.5e-9), rel=1e-6, abs=0)
    assert cell.load_range == pytest.approx((0.0005e-12, 0.146494e-12), rel=1e-6, abs=0)
    assert cell.capacitance == pytest.approx({"A": 2.301e-15, "B": 2.395e-15, "C": 2.355e-15}, rel=1e-6, abs=0)


def test_sg13g2_nand3_1():
    kit = kits.kit("sg13g2")
    cell = kits.kit_cell(kit, kits.corner(kit, None), "sg13g2_nand3_1")
    assert cell.inputs == ("A", "B", "C")
    assert cell.outputs == ("Y",)
    assert cell.functions == {"Y": "!(A*B*C)"}
    assert cell.area == pytest.approx(2.4 * 3.78, rel=1e-6, abs=0)
    assert cell.slew_range == pytest.approx((0.0186e-9, 2.5074e-9), rel=1e-6, abs=0)
    assert cell.load_range == pytest.approx((0.001e-12, 0.3e-12), rel=1e-6, abs=0)
    assert cell.capacitance == pytest.approx({"A": 2.87977e-15, "B": 3.00949e-15,
                                              "C": 2.97917e-15})


@pytest.mark.parametrize("name", kits.KITS)
def test_every_cell_of_the_set_reads(name):
    kit = kits.kit(name)
    typical = kits.corner(kit, None)
    for name in kit.cells:
        cell = kits.kit_cell(kit, typical, name)
        assert cell.outputs == ("Y",)
        assert set(cell.functions) == {"Y"}
        assert set(cell.capacitance) == set(cell.inputs)
        assert not set(cell.inputs) & set(kit.power + kit.ground)
        assert cell.area > 0
        assert 0 < cell.slew_range[0] < cell.slew_range[1] < 10e-9
        assert 0 < cell.load_range[0] < cell.load_range[1] < 2e-12


@pytest.mark.parametrize("name, unknown", [("sky130", "sky130_fd_sc_hd__nand4_1"),
                                           ("sg13g2", "sg13g2_nand4_1")])
def test_unknown_cell_lists_cell_set(name, unknown):
    kit = kits.kit(name)
    with pytest.raises(OpalError, match=unknown) as failure:
        kits.kit_cell(kit, kits.corner(kit, None), unknown)
    for cell in kit.cells:
        assert cell in str(failure.value)


def test_corner_of_another_kit_fails():
    sky130 = kits.kit("sky130")
    sg13g2 = kits.kit("sg13g2")
    with pytest.raises(OpalError, match="corner typ"):
        kits.kit_cell(sky130, kits.corner(sg13g2, None), "sky130_fd_sc_hd__nand2_1")


# ----------------------------------------------------------------------
# Kit cells on made-up files
# ----------------------------------------------------------------------

CELL = "sky130_fd_sc_hd__nand2_1"

LOAD_FIRST_TEMPLATE = """\
    lu_table_template ("load_first") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
"""

# Slew index 0.02 to 0.9 and load index 0.001 to 0.05 on one table, and
# loads 0.0007 to 0.04 by slews 0.01 to 0.7 on the other, so each range
# takes its least from one table and its greatest from the other.
SLEW_FIRST_TABLE = """\
                cell_rise ("del_1_7_7") {
                    index_1("0.02, 0.1, 0.9");
                    index_2("0.001, 0.01, 0.05");
                    values("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
"""
LOAD_FIRST_TABLE = """\
                cell_fall ("load_first") {
                    index_1("0.0007, 0.02, 0.04");
                    index_2("0.01, 0.3, 0.7");
                    values("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
"""


def made_up_cell(first: str, second: str, function: str = '"(!A) | (!B)"') -> str:
    return f"""\
    cell ("{CELL}") {{
        area : 3.75;
        pg_pin ("VPWR") {{
            pg_type : "primary_power";
        }}
        pin ("A") {{
            capacitance : 0.0021;
            direction : "input";
        }}
        pin ("B") {{
            capacitance : 0.0032;
            direction : "input";
        }}
        pin ("Y") {{
            direction : "output";
            function : {function};
            timing () {{
{first}                related_pin : "A";
            }}
            timing () {{
{second}                related_pin : "B";
            }}
        }}
    }}
"""


def made_up_kit(tmp_path: Path, cell: str, ports: str = "B A VGND\n+ VNB VPB VPWR Y",
                size: str = "1.38 BY 2.72", templates: str = LOAD_FIRST_TEMPLATE):
    header = SKY130_HEADER.read_text().rstrip()[:-1]
    liberty = write(tmp_path, "made_up.lib", header + templates + cell + "}\n")
    netlist = write(tmp_path, "made_up.spice",
                    f"* made-up cell\n.subckt {CELL} {ports}\nX0 Y A VPWR VPB pfet w=1\n.ends\n")
    lef = write(tmp_path, "made_up.lef",
                f"MACRO {CELL}\n  CLASS CORE ;\n  SIZE {size} ;\nEND {CELL}\n\nEND LIBRARY\n")

    kit = kits.kit("sky130")
    typical = dataclasses.replace(kits.corner(kit, None), liberty=liberty)
    kit = dataclasses.replace(kit, netlist=netlist, lef=lef, corners={typical.name: typical})
    return kit, typical


@pytest.mark.parametrize("first, second", [(SLEW_FIRST_TABLE, LOAD_FIRST_TABLE),
                                           (LOAD_FIRST_TABLE, SLEW_FIRST_TABLE)])
def test_ranges_over_tables(tmp_path, first, second):
    kit, typical = made_up_kit(tmp_path, made_up_cell(first, second))
    cell = kits.kit_cell(kit, typical, CELL)
    assert cell.slew_range == pytest.approx((0.01e-9, 0.9e-9), rel=1e-6, abs=0)
    assert cell.load_range == pytest.approx((0.0007e-12, 0.05e-12), rel=1e-6, abs=0)


def test_made_up_cell_facts(tmp_path):
    kit, typical = made_up_kit(tmp_path, made_up_cell(SLEW_FIRST_TABLE, LOAD_FIRST_TABLE))
    cell = kits.kit_cell(kit, typical, CELL)
    assert cell.inputs == ("B", "A")
    assert cell.outputs == ("Y",)
    assert cell.functions == {"Y": "(!A) | (!B)"}
    assert cell.area == pytest.approx(1.38 * 2.72, rel=1e-6, abs=0)
    assert cell.capacitance == pytest.approx({"A": 2.1e-15, "B": 3.2e-15}, rel=1e-6, abs=0)


def test_load_ranges_follow_capacitance_unit(tmp_path):
    kit, typical = made_up_kit(tmp_path, made_up_cell(SLEW_FIRST_TABLE, LOAD_FIRST_TABLE))
    text = with_capacitance_unit(typical.liberty.read_text(), "1,ff")
    typical.liberty.write_text(text)
    cell = kits.kit_cell(kit, typical, CELL)
    assert cell.load_range == pytest.approx((0.0007e-15, 0.05e-15), rel=1e-6, abs=0)
    assert cell.capacitance == pytest.approx({"A": 2.1e-18, "B": 3.2e-18}, rel=1e-6, abs=0)


def test_template_index_used_when_table_has_none(tmp_path):
    table = SLEW_FIRST_TABLE.replace('                    index_1("0.02, 0.1, 0.9");\n', "")
    kit, typical = made_up_kit(tmp_path, made_up_cell(table, table))
    cell = kits.kit_cell(kit, typical, CELL)
    assert cell.slew_range == pytest.approx((1e-9, 7e-9), rel=1e-6, abs=0)


def test_cell_missing_from_liberty_fails(tmp_path):
    kit, typical = made_up_kit(tmp_path, made_up_cell(SLEW_FIRST_TABLE, LOAD_FIRST_TABLE)
                               .replace(CELL, "sky130_fd_sc_hd__nand2_12", 1))
    with pytest.raises(OpalError, match=f"no cell group {CELL}"):
        kits.kit_cell(kit, typical, CELL)


def test_port_disagreement_fails(tmp_path):
    kit, typical = made_up_kit(tmp_path, made_up_cell(SLEW_FIRST_TABLE, LOAD_FIRST_TABLE),
                               ports="A C VGND VNB VPB VPWR Y")
    with pytest.raises(OpalError, match="netlist ports"):
        kits.kit_cell(kit, typical, CELL)


def test_missing_subckt_fails(tmp_path):
    kit, typical = made_up_kit(tmp_path, made_up_cell(SLEW_FIRST_TABLE, LOAD_FIRST_TABLE))
    kit.netlist.write_text("* empty\n")
    with pytest.raises(OpalError, match=f"no .subckt {CELL}"):
        kits.kit_cell(kit, typical, CELL)


@pytest.mark.parametrize("size", ["0 BY 2.72", "1.38 BY x"])
def test_bad_lef_size_fails(tmp_path, size):
    kit, typical = made_up_kit(tmp_path, made_up_cell(SLEW_FIRST_TABLE, LOAD_FIRST_TABLE),
                               size=size)
    with pytest.raises(OpalError, match="SIZE"):
        kits.kit_cell(kit, typical, CELL)


def test_missing_lef_macro_fails(tmp_path):
    kit, typical = made_up_kit(tmp_path, made_up_cell(SLEW_FIRST_TABLE, LOAD_FIRST_TABLE))
    kit.lef.write_text("END LIBRARY\n")
    with pytest.raises(OpalError, match=f"no MACRO {CELL}"):
        kits.kit_cell(kit, typical, CELL)


def test_output_without_function_fails(tmp_path):
    cell = made_up_cell(SLEW_FIRST_TABLE, LOAD_FIRST_TABLE).replace(
        '            function : "(!A) | (!B)";\n', "")
    kit, typical = made_up_kit(tmp_path, cell)
    with pytest.raises(OpalError, match="function"):
        kits.kit_cell(kit, typical, CELL)


def test_undefined_template_fails(tmp_path):
    kit, typical = made_up_kit(tmp_path, made_up_cell(SLEW_FIRST_TABLE, LOAD_FIRST_TABLE),
                               templates="")
    with pytest.raises(OpalError, match="load_first"):
        kits.kit_cell(kit, typical, CELL)


def test_unknown_template_variable_fails(tmp_path):
    templates = LOAD_FIRST_TEMPLATE.replace("total_output_net_capacitance",
                                            "related_out_total_output_net_capacitance")
    kit, typical = made_up_kit(tmp_path, made_up_cell(SLEW_FIRST_TABLE, LOAD_FIRST_TABLE),
                               templates=templates)
    with pytest.raises(OpalError, match="variable_1"):
        kits.kit_cell(kit, typical, CELL)


def test_cell_without_delay_tables_fails(tmp_path):
    kit, typical = made_up_kit(tmp_path, made_up_cell("", ""))
    with pytest.raises(OpalError, match="no delay table"):
        kits.kit_cell(kit, typical, CELL)


def test_garbled_index_fails(tmp_path):
    table = SLEW_FIRST_TABLE.replace("0.1, 0.9", "0.1, fast")
    kit, typical = made_up_kit(tmp_path, made_up_cell(table, LOAD_FIRST_TABLE))
    with pytest.raises(OpalError, match="index_1"):
        kits.kit_cell(kit, typical, CELL)
