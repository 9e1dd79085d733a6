# ----------------------------------------------------------------------
# test_liberty.py    Per-cell Liberty written from hand-made results
# ----------------------------------------------------------------------

import dataclasses
import shutil
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from opal_ring.characterise import characterise, liberty, nldm
from opal_ring.characterise.results import TABLES, CellResults, PinFigures
from opal_ring.errors import OpalError
from opal_ring.kit import kits

SESSION_KEY = "5e55" * 16

EXTRACTS = Path(__file__).parent / "cases" / "extract"

SG13G2_NAND2  = "sg13g2_nand2_1"
SG13G2_A21OI  = "sg13g2_a21oi_1"
SKY130_NAND2  = "sky130_fd_sc_hd__nand2_1"
SKY130_A21OI  = "sky130_fd_sc_hd__a21oi_1"

FEMTO = 1e-15
PICO  = 1e-12

# Pin k has rise 2.1 + 0.5 k fF and fall 2.4 + 0.5 k fF, with the two swapped on odd pins
# so that the larger one is rise on some pins and fall on others.
RISE_FF = 2.1
FALL_FF = 2.4
PIN_STEP_FF = 0.5

B1_CONDITIONS = {
    "!A1&!A2": "A1 == 1'b0 && A2 == 1'b0",
    "!A1&A2":  "A1 == 1'b0 && A2 == 1'b1",
    "A1&!A2":  "A1 == 1'b1 && A2 == 1'b0",
}


def near(expected, rel=1e-5):
    # The writer keeps six significant digits, and pytest.approx would otherwise allow 1e-12 absolute
    return pytest.approx(expected, rel=rel, abs=0.0)


# ----------------------------------------------------------------------
# Hand-made results
# ----------------------------------------------------------------------

def table_value(arc_index: int, table_index: int, i: int, j: int) -> float:
    """Seconds, different at every point, table and arc of grids up to 100 by 100."""
    return (1e5 * arc_index + 1e4 * table_index + 100 * i + j + 1) * PICO


def pin_capacitances(index: int) -> tuple[float, float]:
    rise = (RISE_FF + PIN_STEP_FF * index) * FEMTO
    fall = (FALL_FF + PIN_STEP_FF * index) * FEMTO
    return (rise, fall) if index % 2 == 0 else (fall, rise)


def hand_results(plan) -> CellResults:
    tables = {}
    shape = (len(plan.slews), len(plan.loads))
    for arc_index, arc in enumerate(plan.arcs):
        tables[arc] = {name: nldm.Table(plan.slews, plan.loads,
                                        np.fromfunction(lambda i, j: table_value(arc_index, table_index, i, j), shape))
                       for table_index, name in enumerate(TABLES)}
    every = np.concatenate([table.values.ravel() for named in tables.values() for table in named.values()])
    assert np.unique(every).size == every.size

    pins = {}
    for index, pin in enumerate(plan.cell.inputs):
        rise, fall = pin_capacitances(index)
        states = plan.states[pin]
        edges = {"rise": rise, "fall": fall}
        pins[pin] = PinFigures(
            pin              = pin,
            positions        = plan.positions[pin],
            ring_state       = states.sensitizing[0],
            self_loaded      = {"rise": 30 * PICO, "fall": 25 * PICO},
            switching        = edges,
            held             = {edge: value * 0.8 for edge, value in edges.items()},
            held_state       = {edge: states.holding[0] for edge in edges},
            miller           = {edge: (value * 0.2, 20.0) for edge, value in edges.items()},
            rise_capacitance = rise,
            fall_capacitance = fall,
        )
    return CellResults(plan, {"seconds": 1.0, "transients": len(plan.points)}, tables, {}, {}, pins)


# ----------------------------------------------------------------------
# Plans and written files
# ----------------------------------------------------------------------

@pytest.fixture
def build(tmp_path, monkeypatch):
    """Build folder for the test, holding the committed sky130 extractions."""
    folder = tmp_path / "build"
    (folder / "extract").mkdir(parents=True)
    for path in EXTRACTS.glob("*.spice"):
        shutil.copy(path, folder / "extract" / path.name)
    monkeypatch.setattr(characterise, "BUILD", folder)
    return folder


def cell_plan(kit_name: str, cell: str):
    kit = kits.kit(kit_name)
    return characterise.plan(kit, kits.corner(kit, None), cell)


def with_header(plan, **changes):
    return dataclasses.replace(plan, header=dataclasses.replace(plan.header, **changes))


def written(results: CellResults, folder: Path):
    path = liberty.write(results, folder / "lib" / f"{results.plan.cell.name}.lib", SESSION_KEY)
    library = parse_liberty(path.read_text())
    assert library.group_name == "library"
    return library


def text(value) -> str:
    return str(value.value) if isinstance(value, EscapedString) else str(value)


def one(group, name):
    values = group.get_attributes(name)
    assert len(values) == 1, f"{name} is given {len(values)} times"
    return values[0]


def number(group, name) -> float:
    return float(text(one(group, name)))


def cell_group(library):
    cells = library.get_groups("cell")
    assert len(cells) == 1
    return cells[0]


def pin_group(library, pin: str):
    found = [group for group in cell_group(library).get_groups("pin") if text(group.args[0]) == pin]
    assert len(found) == 1
    return found[0]


def timing_groups(library, output: str, related: str) -> list:
    return [group for group in pin_group(library, output).get_groups("timing")
            if text(one(group, "related_pin")) == related]


def flat(group, name) -> np.ndarray:
    return group.get_array(name).ravel()


@pytest.fixture
def nand2(tmp_path):
    plan = cell_plan("sg13g2", SG13G2_NAND2)
    return plan, written(hand_results(plan), tmp_path)


# ----------------------------------------------------------------------
# Capacitance and its unit
# ----------------------------------------------------------------------

# Pin A is 2.1 fF rise and 2.4 fF fall, pin B 2.9 fF rise and 2.6 fF fall
@pytest.mark.parametrize("unit, scale, text_unit, figures", [
    ("pf", 1e-12, "pf", {"A": (0.0021, 0.0024, 0.0024), "B": (0.0029, 0.0026, 0.0029)}),
    ("ff", 1e-15, "ff", {"A": (2.1, 2.4, 2.4), "B": (2.9, 2.6, 2.9)}),
])
def test_capacitance_in_header_unit(tmp_path, unit, scale, text_unit, figures):
    plan = with_header(cell_plan("sg13g2", SG13G2_NAND2), capacitance_unit=scale, capacitance_unit_text=text_unit)
    library = written(hand_results(plan), tmp_path)

    load_unit = one(library, "capacitive_load_unit")
    assert float(text(load_unit[0])) == 1.0
    assert text(load_unit[1]).lower() == unit

    for pin, (rise, fall, largest) in figures.items():
        group = pin_group(library, pin)
        assert number(group, "rise_capacitance") == near(rise)
        assert number(group, "fall_capacitance") == near(fall)
        assert number(group, "capacitance") == near(largest)


def test_kit_header_unit_is_pf(nand2):
    plan, library = nand2
    assert plan.header.capacitance_unit == 1e-12
    assert text(one(library, "capacitive_load_unit")[1]).lower() == "pf"
    assert number(pin_group(library, "A"), "rise_capacitance") == near(0.0021)


@pytest.mark.parametrize("unit, scale", [("pf", 1e-12), ("ff", 1e-15)])
def test_load_index_in_header_unit(tmp_path, unit, scale):
    plan = with_header(cell_plan("sg13g2", SG13G2_NAND2), capacitance_unit=scale, capacitance_unit_text=unit)
    library = written(hand_results(plan), tmp_path)
    template = library.get_groups("lu_table_template")[0]
    assert flat(template, "index_2") == near(plan.loads / scale)
    for timing in pin_group(library, "Y").get_groups("timing"):
        for name in TABLES:
            assert flat(timing.get_groups(name)[0], "index_2") == near(plan.loads / scale)


def test_only_input_pins_carry_capacitance(nand2):
    _, library = nand2
    output = pin_group(library, "Y")
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert output.get_attributes(name) == []


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def test_template_axes(nand2):
    plan, library = nand2
    templates = [group for group in library.get_groups("lu_table_template") if group.args[0] != "opal_driver_template"]
    assert len(templates) == 1
    template = templates[0]
    assert text(one(template, "variable_1")) == "input_net_transition"
    assert text(one(template, "variable_2")) == "total_output_net_capacitance"
    assert flat(template, "index_1") == near(plan.slews / 1e-9)
    assert flat(template, "index_1")[0] == near(0.005)


def test_time_unit_is_ns(nand2):
    plan, library = nand2
    assert plan.header.time_unit == 1e-9
    assert text(one(library, "time_unit")) == "1ns"


def test_table_indexes_are_slew_then_load(nand2):
    plan, library = nand2
    for pin in plan.cell.inputs:
        (timing,) = timing_groups(library, "Y", pin)
        for name in TABLES:
            table = timing.get_groups(name)[0]
            assert flat(table, "index_1") == near(plan.slews / 1e-9)
            assert flat(table, "index_2") == near(plan.loads / 1e-12)


@pytest.mark.parametrize("i, j", [(2, 5), (5, 2), (0, 6), (6, 0)])
def test_table_entry_at_slew_and_load(nand2, i, j):
    plan, library = nand2
    for arc_index, arc in enumerate(plan.arcs):
        (timing,) = timing_groups(library, arc.output, arc.pin)
        for table_index, name in enumerate(TABLES):
            values = timing.get_groups(name)[0].get_array("values")
            assert values.shape == (len(plan.slews), len(plan.loads))
            assert values[i, j] == near(table_value(arc_index, table_index, i, j) / 1e-9)
            assert values[i, j] != near(table_value(arc_index, table_index, j, i) / 1e-9)


def test_every_table_entry_in_ns(nand2):
    plan, library = nand2
    results = hand_results(plan)
    for arc in plan.arcs:
        (timing,) = timing_groups(library, arc.output, arc.pin)
        for name in TABLES:
            written_values = timing.get_groups(name)[0].get_array("values")
            assert written_values == near(results.tables[arc][name].values / 1e-9)


# ----------------------------------------------------------------------
# Arcs and conditions
# ----------------------------------------------------------------------

def test_single_state_arcs(nand2):
    plan, library = nand2
    output = pin_group(library, "Y")
    assert text(one(output, "direction")) == "output"
    assert text(one(output, "function")) == plan.cell.functions["Y"]
    assert len(output.get_groups("timing")) == 2
    for pin in ("A", "B"):
        (timing,) = timing_groups(library, "Y", pin)
        assert text(one(timing, "timing_sense")) == "negative_unate"
        assert text(one(timing, "timing_type")) == "combinational"
        assert timing.get_attributes("when") == []
        assert timing.get_attributes("sdf_cond") == []
        assert [len(timing.get_groups(name)) for name in TABLES] == [1, 1, 1, 1]


def check_conditional_b1(plan, library):
    results = hand_results(plan)
    arcs = {arc.state: arc for arc in plan.arcs if arc.pin == "B1"}
    assert len(arcs) == 3

    timings = timing_groups(library, "Y", "B1")
    assert len(timings) == 3
    conditions = {}
    for timing in timings:
        when, sdf = text(one(timing, "when")), text(one(timing, "sdf_cond"))
        conditions[when] = sdf
        assert text(one(timing, "timing_sense")) == "negative_unate"
        assert text(one(timing, "timing_type")) == "combinational"

        # Tables of the state that the condition names
        levels = tuple((name.lstrip("!"), 0 if name.startswith("!") else 1) for name in when.split("&"))
        arc = arcs[levels]
        for name in TABLES:
            assert timing.get_groups(name)[0].get_array("values") == near(results.tables[arc][name].values / 1e-9)
    assert conditions == B1_CONDITIONS

    for pin in ("A1", "A2"):
        (timing,) = timing_groups(library, "Y", pin)
        assert timing.get_attributes("when") == []
        assert timing.get_attributes("sdf_cond") == []


def test_pin_with_three_states_has_conditional_arcs(tmp_path):
    plan = cell_plan("sg13g2", SG13G2_A21OI)
    check_conditional_b1(plan, written(hand_results(plan), tmp_path))


@pytest.mark.magic
def test_extracted_sky130_a21oi_has_conditional_arcs(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "BUILD", tmp_path / "build")
    plan = cell_plan("sky130", SKY130_A21OI)
    assert plan.netlist == tmp_path / "build" / "extract" / f"{SKY130_A21OI}.spice"
    check_conditional_b1(plan, written(hand_results(plan), tmp_path))


# ----------------------------------------------------------------------
# Supplies, conditions and header
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kit_name, cell", [("sg13g2", SG13G2_NAND2), ("sky130", SKY130_NAND2)])
def test_supplies(build, kit_name, cell):
    plan = cell_plan(kit_name, cell)
    library = written(hand_results(plan), build)
    kit, vdd = plan.kit, plan.corner.vdd

    groups = {text(group.args[0]): group for group in cell_group(library).get_groups("pg_pin")}
    assert sorted(groups) == sorted(kit.power + kit.ground)
    for pin, group in groups.items():
        assert text(one(group, "pg_type")) == kit.pg_types[pin]
        assert text(one(group, "voltage_name")) == pin

    voltages = {text(name): float(text(value)) for name, value in library.get_attributes("voltage_map")}
    assert voltages == {pin: vdd for pin in kit.power} | {pin: 0.0 for pin in kit.ground}

    for pin in (*plan.cell.inputs, *plan.cell.outputs):
        group = pin_group(library, pin)
        assert text(one(group, "related_power_pin")) == kit.power[0]
        assert text(one(group, "related_ground_pin")) == kit.ground[0]


def test_sky130_primary_supplies(build):
    plan = cell_plan("sky130", SKY130_NAND2)
    library = written(hand_results(plan), build)
    assert text(one(pin_group(library, "A"), "related_power_pin")) == "VPWR"
    assert text(one(pin_group(library, "Y"), "related_ground_pin")) == "VGND"
    types = {text(group.args[0]): text(one(group, "pg_type")) for group in cell_group(library).get_groups("pg_pin")}
    assert types == {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}


@pytest.mark.parametrize("kit_name, cell", [("sg13g2", SG13G2_NAND2), ("sky130", SKY130_NAND2)])
def test_operating_conditions(build, kit_name, cell):
    plan = cell_plan(kit_name, cell)
    library = written(hand_results(plan), build)
    name = plan.header.operating_conditions

    assert text(one(library, "default_operating_conditions")) == name
    groups = library.get_groups("operating_conditions")
    assert [text(group.args[0]) for group in groups] == [name]
    assert number(groups[0], "voltage") == near(plan.corner.vdd)
    assert number(groups[0], "temperature") == near(plan.corner.temperature)
    assert number(groups[0], "process") == near(plan.header.nom_process)
    assert number(library, "nom_voltage") == near(plan.corner.vdd)
    assert number(library, "nom_temperature") == near(plan.corner.temperature)


def test_header_thresholds_and_derate(tmp_path):
    # Every threshold differs between edges, so a swapped edge or attribute shows
    plan = with_header(cell_plan("sg13g2", SG13G2_NAND2),
                       input_threshold  = {"rise": 0.45, "fall": 0.55},
                       output_threshold = {"rise": 0.40, "fall": 0.60},
                       slew_lower       = {"rise": 0.10, "fall": 0.20},
                       slew_upper       = {"rise": 0.90, "fall": 0.70},
                       slew_derate      = 0.6)
    library = written(hand_results(plan), tmp_path)
    expected = {
        "input_threshold_pct_rise":      45, "input_threshold_pct_fall":      55,
        "output_threshold_pct_rise":     40, "output_threshold_pct_fall":     60,
        "slew_lower_threshold_pct_rise": 10, "slew_lower_threshold_pct_fall": 20,
        "slew_upper_threshold_pct_rise": 90, "slew_upper_threshold_pct_fall": 70,
        "slew_derate_from_library":      0.6,
    }
    assert {name: number(library, name) for name in expected} == {name: near(value) for name, value in expected.items()}


@pytest.mark.parametrize("kit_name, cell", [("sg13g2", SG13G2_NAND2), ("sky130", SKY130_NAND2)])
def test_kit_header_values_are_carried(build, kit_name, cell):
    plan = cell_plan(kit_name, cell)
    library = written(hand_results(plan), build)
    header = plan.header
    for edge in ("rise", "fall"):
        assert number(library, f"input_threshold_pct_{edge}") == near(header.input_threshold[edge] * 100)
        assert number(library, f"output_threshold_pct_{edge}") == near(header.output_threshold[edge] * 100)
        assert number(library, f"slew_lower_threshold_pct_{edge}") == near(header.slew_lower[edge] * 100)
        assert number(library, f"slew_upper_threshold_pct_{edge}") == near(header.slew_upper[edge] * 100)
    assert number(library, "slew_derate_from_library") == near(header.slew_derate)


@pytest.mark.parametrize("kit_name, cell", [("sg13g2", SG13G2_NAND2), ("sky130", SKY130_NAND2)])
def test_cell_name_and_area(build, kit_name, cell):
    plan = cell_plan(kit_name, cell)
    library = written(hand_results(plan), build)
    group = cell_group(library)
    assert text(group.args[0]) == cell
    assert number(group, "area") == near(plan.cell.area)
    assert plan.cell.area > 0


def test_write_leaves_only_the_file(tmp_path):
    plan = cell_plan("sg13g2", SG13G2_NAND2)
    path = liberty.write(hand_results(plan), tmp_path / "lib" / f"{SG13G2_NAND2}.lib", SESSION_KEY)
    assert sorted((tmp_path / "lib").iterdir()) == [path]


def test_the_header_names_the_generator_and_the_session_key(tmp_path):
    plan = cell_plan("sg13g2", SG13G2_NAND2)
    path = liberty.write(hand_results(plan), tmp_path / f"{SG13G2_NAND2}.lib", SESSION_KEY)
    assert path.read_text().splitlines()[:4] == [
        f"/* {SG13G2_NAND2} at typ, from its own ngspice session.", " * generator   : opal-ring caps",
        f" * session key : {SESSION_KEY}", " */"]
    assert liberty.read_key(path) == SESSION_KEY


def test_a_garbled_session_key_is_not_written(tmp_path):
    plan = cell_plan("sg13g2", SG13G2_NAND2)
    with pytest.raises(OpalError, match="is not a SHA-256 hex digest"):
        liberty.write(hand_results(plan), tmp_path / f"{SG13G2_NAND2}.lib", SESSION_KEY[:-1])
    assert not (tmp_path / f"{SG13G2_NAND2}.lib").exists()


# ----------------------------------------------------------------------
# Driver waveform
# ----------------------------------------------------------------------

def driver_groups(library) -> dict:
    return {text(one(group, "driver_waveform_name")): group for group in library.get_groups("normalized_driver_waveform")}


def test_driver_waveform_in_the_time_unit_at_every_slew(nand2):
    plan, library = nand2
    groups = driver_groups(library)
    assert list(groups) == ["opal_driver"]
    group = groups["opal_driver"]
    wave = plan.driver
    assert flat(group, "index_1") == near(plan.slews / 1e-9)
    assert flat(group, "index_2") == near(wave.shares)

    # By hand at the fourth slew: 20 % to 80 % of swing spans the slew, and time runs from the edge's start
    slew = plan.slews[3]
    unit = slew / (wave.time_at(0.8) - wave.time_at(0.2))
    values = group.get_array("values")
    assert values.shape == (len(plan.slews), len(wave.shares))
    assert values[3] == near((wave.times - wave.times[0]) * unit / 1e-9)
    assert values[3][0] == 0.0 and values[-1][-1] > values[0][-1]


def test_every_input_pin_names_the_driver_waveform(nand2):
    plan, library = nand2
    pins = {text(pin.args[0]): pin for pin in cell_group(library).get_groups("pin")}
    for name in plan.cell.inputs:
        assert text(one(pins[name], "driver_waveform_rise")) == "opal_driver"
        assert text(one(pins[name], "driver_waveform_fall")) == "opal_driver"
    assert not pins[plan.cell.outputs[0]].get_attributes("driver_waveform_rise")


def test_unequal_slew_thresholds_write_a_waveform_per_edge(tmp_path):
    plan = with_header(cell_plan("sg13g2", SG13G2_NAND2),
                       slew_lower={"rise": 0.10, "fall": 0.20}, slew_upper={"rise": 0.90, "fall": 0.70})
    library = written(hand_results(plan), tmp_path)
    groups = driver_groups(library)
    assert sorted(groups) == ["opal_driver_fall", "opal_driver_rise"]
    wave = plan.driver
    slew = plan.slews[-1]
    rise = (wave.time_at(0.9) - wave.time_at(0.1))
    fall = (wave.time_at(0.8) - wave.time_at(0.3))
    assert groups["opal_driver_rise"].get_array("values")[-1][-1] == near((wave.times[-1] - wave.times[0]) * slew / rise / 1e-9)
    assert groups["opal_driver_fall"].get_array("values")[-1][-1] == near((wave.times[-1] - wave.times[0]) * slew / fall / 1e-9)
    pin = next(pin for pin in cell_group(library).get_groups("pin") if text(pin.args[0]) == "A")
    assert text(one(pin, "driver_waveform_rise")) == "opal_driver_rise"
    assert text(one(pin, "driver_waveform_fall")) == "opal_driver_fall"
