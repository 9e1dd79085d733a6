# ----------------------------------------------------------------------
# liberty.py    Per-cell Liberty writer
# ----------------------------------------------------------------------

import re
from pathlib import Path

from .. import files
from ..errors import OpalError
from ..kit import logic
from . import driver
from .results import TABLES, CellResults

TIME_UNITS      = {1e-9: "1ns", 1e-12: "1ps"}
DRIVER_TEMPLATE = "opal_driver_template"
DRIVER_NAME     = "opal_driver"
GENERATOR       = "opal-ring caps"

_COMMENT   = re.compile(r"\A\s*/\*(.*?)\*/", re.S)
_KEY_LINE  = re.compile(r"^[ \t*]*session key[ \t]*:[ \t]*(.*?)[ \t]*$", re.M)
_GENERATED = re.compile(r"^[ \t*]*generator[ \t]*:[ \t]*(.*?)[ \t]*$", re.M)
_HEX_KEY   = re.compile(r"[0-9a-f]{64}")


def number(value: float) -> str:
    return f"{value:.6g}"


def row(values) -> str:
    return ", ".join(number(value) for value in values)


def library_name(results: CellResults) -> str:
    plan = results.plan
    return f"opal_ring_{plan.cell.name}_{plan.corner.name}"


def template_name(results: CellResults) -> str:
    plan = results.plan
    return f"opal_delay_{len(plan.slews)}x{len(plan.loads)}"


def sdf_cond(state) -> str:
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in state)


# ----------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------

def header_lines(results: CellResults, key: str) -> list[str]:
    plan, header = results.plan, results.plan.header
    time_unit = TIME_UNITS[header.time_unit]
    voltages = {pin: plan.corner.vdd for pin in plan.kit.power} | {pin: 0.0 for pin in plan.kit.ground}
    if not _HEX_KEY.fullmatch(key):
        raise OpalError(f"{plan.label}: session key {key!r} is not a SHA-256 hex digest")
    lines = [
        f"/* {plan.cell.name} at {plan.corner.name}, from its own ngspice session.",
        f" * generator   : {GENERATOR}",
        f" * session key : {key}",
        " */",
        f"library ({library_name(results)}) {{",
        "  delay_model : table_lookup;",
        "  technology (cmos);",
        f'  time_unit : "{time_unit}";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  leakage_power_unit : "1nW";',
        '  pulling_resistance_unit : "1kohm";',
        f"  capacitive_load_unit (1, {header.capacitance_unit_text});",
        f"  nom_process : {number(header.nom_process)};",
        f"  nom_voltage : {number(plan.corner.vdd)};",
        f"  nom_temperature : {number(plan.corner.temperature)};",
    ]
    for edge in ("rise", "fall"):
        lines += [
            f"  input_threshold_pct_{edge} : {number(header.input_threshold[edge] * 100)};",
            f"  output_threshold_pct_{edge} : {number(header.output_threshold[edge] * 100)};",
            f"  slew_lower_threshold_pct_{edge} : {number(header.slew_lower[edge] * 100)};",
            f"  slew_upper_threshold_pct_{edge} : {number(header.slew_upper[edge] * 100)};",
        ]
    lines += [
        f"  slew_derate_from_library : {number(header.slew_derate)};",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_inout_pin_cap : 0;",
        "  default_fanout_load : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_leakage_power_density : 0;",
        f'  default_operating_conditions : "{header.operating_conditions}";',
        f'  operating_conditions ("{header.operating_conditions}") {{',
        f"    process : {number(header.nom_process)};",
        f"    voltage : {number(plan.corner.vdd)};",
        f"    temperature : {number(plan.corner.temperature)};",
        "    tree_type : balanced_tree;",
        "  }",
    ]
    lines += [f"  voltage_map ({pin}, {number(volts)});" for pin, volts in voltages.items()]
    lines += [
        f"  lu_table_template ({template_name(results)}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(plan.slews / header.time_unit)}");',
        f'    index_2 ("{row(plan.loads / header.capacitance_unit)}");',
        "  }",
    ]
    return lines + driver_lines(results)


def driver_names(results: CellResults) -> dict:
    """{edge: waveform name}; one name serves both edges unless their slew thresholds scale the edge apart."""
    plan = results.plan
    rise, fall = (plan.driver.scale(1.0, plan.header, edge) for edge in ("rise", "fall"))
    if abs(rise / fall - 1) < 1e-9:
        return {"rise": DRIVER_NAME, "fall": DRIVER_NAME}
    return {edge: f"{DRIVER_NAME}_{edge}" for edge in ("rise", "fall")}


def driver_lines(results: CellResults) -> list[str]:
    """The kit's driver waveform at every slew of the index, time from the edge's start."""
    plan, header = results.plan, results.plan.header
    wave = driver.hold_to_signoff(plan.driver, plan.kit.name, driver.path(plan.kit.name))
    slews = f'    index_1 ("{row(plan.slews / header.time_unit)}");'
    shares = f'    index_2 ("{row(wave.shares)}");'
    lines = [f"  lu_table_template ({DRIVER_TEMPLATE}) {{", "    variable_1 : input_net_transition;",
             "    variable_2 : normalized_voltage;", slews, shares, "  }"]
    # A shared name is scaled on the falling edge, whose thresholds then scale the rising edge alike
    for name, edge in {name: edge for edge, name in driver_names(results).items()}.items():
        rows = [(wave.times - wave.times[0]) * wave.scale(slew, header, edge) / header.time_unit for slew in plan.slews]
        values = ", \\\n".join(f'      "{row(line)}"' for line in rows)
        lines += [f"  normalized_driver_waveform ({DRIVER_TEMPLATE}) {{", f'    driver_waveform_name : "{name}";',
                  slews, shares, "    values ( \\", values + " \\", "    );", "  }"]
    return lines


def table_lines(results: CellResults, name: str, table) -> list[str]:
    header = results.plan.header
    values = ", \\\n".join(f'          "{row(line / header.time_unit)}"' for line in table.values)
    return [
        f"        {name} ({template_name(results)}) {{",
        f'          index_1 ("{row(table.slews / header.time_unit)}");',
        f'          index_2 ("{row(table.loads / header.capacitance_unit)}");',
        "          values ( \\",
        values + " \\",
        "          );",
        "        }",
    ]


def cell_lines(results: CellResults) -> list[str]:
    plan, header = results.plan, results.plan.header
    power, ground = plan.kit.power[0], plan.kit.ground[0]
    drivers = driver_names(results)
    lines = [f"  cell ({plan.cell.name}) {{", f"    area : {number(plan.cell.area)};"]
    for pin in (*plan.kit.power, *plan.kit.ground):
        lines += [f"    pg_pin ({pin}) {{", f"      voltage_name : {pin};", f"      pg_type : {plan.kit.pg_types[pin]};", "    }"]

    for pin in plan.cell.inputs:
        figure = results.pins[pin]
        unit = header.capacitance_unit
        lines += [
            f"    pin ({pin}) {{",
            "      direction : input;",
            f"      related_power_pin : {power};",
            f"      related_ground_pin : {ground};",
            f"      capacitance : {number(figure.capacitance / unit)};",
            f"      rise_capacitance : {number(figure.rise_capacitance / unit)};",
            f"      fall_capacitance : {number(figure.fall_capacitance / unit)};",
            f'      driver_waveform_rise : "{drivers["rise"]}";',
            f'      driver_waveform_fall : "{drivers["fall"]}";',
            "    }",
        ]

    for output in plan.cell.outputs:
        lines += [
            f"    pin ({output}) {{",
            "      direction : output;",
            f'      function : "{plan.cell.functions[output]}";',
            f"      related_power_pin : {power};",
            f"      related_ground_pin : {ground};",
        ]
        for arc, tables in results.tables.items():
            if arc.output != output:
                continue
            several = len(plan.states[arc.pin].sensitizing) > 1
            lines += ["      timing () {", f'        related_pin : "{arc.pin}";', f"        timing_sense : {arc.sense};",
                      "        timing_type : combinational;"]
            if several:
                lines += [f'        when : "{logic.when_text(arc.state)}";', f'        sdf_cond : "{sdf_cond(arc.state)}";']
            for name in TABLES:
                lines += table_lines(results, name, tables[name])
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def write(results: CellResults, path: Path, key: str) -> Path:
    """The cell's Liberty file, whose header comment names its generator and the session KEY it came from."""
    text = "\n".join([*header_lines(results, key), *cell_lines(results), "}"]) + "\n"
    with files.atomic(path) as temporary:
        temporary.write_text(text)
    return path


# ----------------------------------------------------------------------
# Session key of a written file
# ----------------------------------------------------------------------

def read_key(path: Path) -> str:
    """The session key that the header comment of a written Liberty file names; a missing or garbled one fails."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise OpalError(f"{path} is missing") from None
    except UnicodeDecodeError:
        raise OpalError(f"{path} is not UTF-8 text, so it is no Liberty file that opal-ring wrote") from None
    except OSError as error:
        raise OpalError(f"{path} cannot be read ({error.strerror})") from None
    comment = _COMMENT.match(text)
    if comment is None:
        raise OpalError(f"{path} opens with no header comment, so it names no generator or session key")
    generator = _GENERATED.findall(comment[1])
    if generator != [GENERATOR]:
        found = ", ".join(repr(name) for name in generator) or "none"
        raise OpalError(f"{path}: its header comment names generator {found}, not {GENERATOR!r}")
    keys = _KEY_LINE.findall(comment[1])
    if not keys:
        raise OpalError(f"{path}: its header comment has no session key line")
    if len(keys) > 1:
        raise OpalError(f"{path}: its header comment has {len(keys)} session key lines")
    if not _HEX_KEY.fullmatch(keys[0]):
        raise OpalError(f"{path}: its session key line is garbled ({keys[0][:80]!r} is no SHA-256 hex digest)")
    return keys[0]
