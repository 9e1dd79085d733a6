# ----------------------------------------------------------------------
# facts.py    Liberty header and cell facts of a kit, kept in the build
# ----------------------------------------------------------------------

from __future__ import annotations

import contextlib
import dataclasses
import functools
import gzip
import hashlib
import zlib
import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import TYPE_CHECKING, Callable

from .. import generated
from ..errors import OpalError
from .base import Corner, Kit

# liberty-parser imports sympy, most of a second, so it is imported where a Liberty file is parsed
if TYPE_CHECKING:
    from liberty.types import Group


# ----------------------------------------------------------------------
# Liberty text
# ----------------------------------------------------------------------

_CELL_GROUP = re.compile(r"^[ \t]*cell[ \t]*\(", re.M)


@functools.lru_cache(maxsize=8)
def _cached_text(path: Path, stamp: tuple[int, int]) -> str:
    try:
        if path.suffix == ".gz":
            return gzip.decompress(path.read_bytes()).decode(errors="replace")
        return path.read_text(errors="replace")
    except OSError as error:
        raise OpalError(f"{path}: cannot read ({error.strerror or error})") from None
    except (EOFError, zlib.error) as error:
        raise OpalError(f"{path}: not a whole gzip file ({error})") from None


def _file_text(path: Path) -> str:
    path = Path(path)
    try:
        status = path.stat()
    except OSError:
        raise OpalError(f"file {path} is missing") from None
    return _cached_text(path, (status.st_mtime_ns, status.st_size))


def _header_text(text: str) -> str:
    """Library group up to the first cell, closed again."""
    first = _CELL_GROUP.search(text)
    return text if first is None else text[:first.start()] + "}\n"


def _parse(text: str, path: Path) -> Group:
    from liberty.parser import parse_liberty

    # liberty-parser raises several exception types of its own on bad
    # syntax, so every one is turned into a message that names the file.
    try:
        library = parse_liberty(text)
    except Exception as error:
        first_line = str(error).strip().splitlines()[:1]
        raise OpalError(f"{path}: Liberty does not parse ({' '.join(first_line)})") from None
    if library.group_name != "library":
        raise OpalError(f"{path}: no library group")
    return library


def _text(value) -> str:
    from liberty.types import EscapedString

    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


def _attribute(group: Group, name: str, path: Path):
    values = group.get_attributes(name)
    if not values:
        raise OpalError(f"{path}: attribute {name} is missing")
    if len(values) > 1:
        raise OpalError(f"{path}: attribute {name} is given {len(values)} times")
    return values[0]


def _number(group: Group, name: str, path: Path) -> float:
    value = _attribute(group, name, path)
    try:
        number = float(_text(value))
    except (TypeError, ValueError):
        raise OpalError(f"{path}: attribute {name} is not a number ({_text(value)})") from None
    if not math.isfinite(number):
        raise OpalError(f"{path}: attribute {name} is not finite ({_text(value)})")
    return number


# ----------------------------------------------------------------------
# Liberty header
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Header:
    library: str
    time_unit: float
    capacitance_unit: float
    capacitance_unit_text: str
    voltage_unit: float
    slew_lower: dict[str, float]
    slew_upper: dict[str, float]
    input_threshold: dict[str, float]
    output_threshold: dict[str, float]
    slew_derate: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    operating_conditions: str


_TIME_UNITS        = {"ns": 1e-9, "ps": 1e-12}
_VOLTAGE_UNITS     = {"v": 1.0, "mv": 1e-3}
_CAPACITANCE_UNITS = {"pf": 1e-12, "ff": 1e-15}
_EDGES             = ("rise", "fall")


def _scaled_unit(group: Group, name: str, units: dict[str, float], path: Path) -> float:
    text = _text(_attribute(group, name, path)).strip()
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([a-zA-Z]+)", text)
    scale = units.get(match.group(2).lower()) if match else None
    try:
        multiplier = float(match.group(1)) if match else 0.0
    except ValueError:
        multiplier = 0.0
    if scale is None or not multiplier > 0:
        raise OpalError(f"{path}: attribute {name} has a unit that is not understood ({text})")
    return multiplier * scale


def _capacitance_unit(group: Group, path: Path) -> tuple[float, str]:
    name = "capacitive_load_unit"
    value = _attribute(group, name, path)
    parts = [_text(part).strip() for part in value] if isinstance(value, list) else []
    unit = parts[1].lower() if len(parts) == 2 else ""

    # The written Liberty echoes only the unit text, so a multiplier other
    # than 1 could not be carried across and is refused here.
    try:
        multiplier = float(parts[0]) if parts else 0.0
    except ValueError:
        multiplier = 0.0
    if unit not in _CAPACITANCE_UNITS or multiplier != 1.0:
        shown = ",".join(parts) if parts else _text(value)
        raise OpalError(f"{path}: attribute {name} has a unit that is not understood ({shown})")
    return _CAPACITANCE_UNITS[unit], unit


def _percent(group: Group, name: str, path: Path) -> float:
    percent = _number(group, name, path)
    if not 0.0 <= percent <= 100.0:
        raise OpalError(f"{path}: attribute {name} is {percent:g} %, outside 0 to 100 %")
    return percent / 100.0


def _thresholds(group: Group, stem: str, path: Path) -> dict[str, float]:
    return {edge: _percent(group, f"{stem}_{edge}", path) for edge in _EDGES}


def _operating_conditions(library: Group, path: Path) -> str:
    names = [_text(group.args[0]) for group in library.get_groups("operating_conditions")
             if group.args]
    if library.get_attributes("default_operating_conditions"):
        default = _text(_attribute(library, "default_operating_conditions", path))
        if default not in names:
            raise OpalError(f"{path}: default_operating_conditions names {default}, "
                            f"which has no operating_conditions group")
        return default
    if len(names) != 1:
        raise OpalError(f"{path}: no default_operating_conditions and "
                        f"{len(names)} operating_conditions groups")
    return names[0]


@functools.lru_cache(maxsize=16)
def _read_header(path: Path, stamp: tuple[int, int]) -> Header:
    return _kept(path, "header", lambda: {"liberty": _stamp(path)}, lambda: _parsed_header(path, stamp),
                 lambda facts: Header(**facts))


def _parsed_header(path: Path, stamp: tuple[int, int]) -> Header:
    library = _parse(_header_text(_cached_text(path, stamp)), path)
    if not library.args:
        raise OpalError(f"{path}: library group has no name")

    capacitance_unit, capacitance_text = _capacitance_unit(library, path)

    # Slew thresholds
    slew_lower = _thresholds(library, "slew_lower_threshold_pct", path)
    slew_upper = _thresholds(library, "slew_upper_threshold_pct", path)
    for edge in _EDGES:
        if not slew_lower[edge] < slew_upper[edge]:
            raise OpalError(f"{path}: attribute slew_lower_threshold_pct_{edge} "
                            f"({100 * slew_lower[edge]:g} %) is not below "
                            f"slew_upper_threshold_pct_{edge} ({100 * slew_upper[edge]:g} %)")

    derate = _number(library, "slew_derate_from_library", path)
    if not 0.0 < derate <= 1.0:
        raise OpalError(f"{path}: attribute slew_derate_from_library is {derate:g}, "
                        f"outside (0, 1]")

    nom_voltage = _number(library, "nom_voltage", path)
    if not nom_voltage > 0.0:
        raise OpalError(f"{path}: attribute nom_voltage is {nom_voltage:g}, not above 0")

    return Header(
        library               = _text(library.args[0]),
        time_unit             = _scaled_unit(library, "time_unit", _TIME_UNITS, path),
        capacitance_unit      = capacitance_unit,
        capacitance_unit_text = capacitance_text,
        voltage_unit          = _scaled_unit(library, "voltage_unit", _VOLTAGE_UNITS, path),
        slew_lower            = slew_lower,
        slew_upper            = slew_upper,
        input_threshold       = _thresholds(library, "input_threshold_pct", path),
        output_threshold      = _thresholds(library, "output_threshold_pct", path),
        slew_derate           = derate,
        nom_voltage           = nom_voltage,
        nom_temperature       = _number(library, "nom_temperature", path),
        nom_process           = _number(library, "nom_process", path),
        operating_conditions  = _operating_conditions(library, path),
    )


def read_header(path: Path) -> Header:
    path = Path(path)
    try:
        status = path.stat()
    except OSError:
        raise OpalError(f"Liberty file {path} is missing") from None
    return _read_header(path, (status.st_mtime_ns, status.st_size))


# The header facts that every Liberty file of a corner must share with the corner's header file
AGREED = ("time_unit", "capacitance_unit", "capacitance_unit_text", "voltage_unit", "slew_lower", "slew_upper",
          "input_threshold", "output_threshold", "slew_derate", "nom_voltage", "nom_temperature")


def _shown(value) -> str:
    if isinstance(value, dict):
        return ", ".join(f"{edge} {100 * share:g} %" for edge, share in value.items())
    return f"{value:g}" if isinstance(value, float) else str(value)


def agreement(header: Header, path: Path, other: Header, other_path: Path) -> None:
    """Stop where OTHER, the header of another file of the corner, differs from HEADER in a fact of AGREED."""
    for name in AGREED:
        mine, theirs = getattr(header, name), getattr(other, name)
        if mine != theirs:
            raise OpalError(f"{other_path}: {name} is {_shown(theirs)}, where {path} gives {_shown(mine)}; every "
                            f"Liberty file of a corner must agree with its header file")


def corner_header(kit: Kit, corner: Corner) -> Header:
    """The header of the corner's Liberty file, which every other file that holds a cell of the set must share."""
    if corner.libraries == (corner.liberty,):
        return read_header(corner.liberty)

    def key() -> dict:
        return {"libraries": [_stamp(path) for path in corner.libraries], "header": _stamp(corner.liberty),
                "cells": list(kit.cells)}

    def read() -> Header:
        header = read_header(corner.liberty)
        for path in dict.fromkeys(holder(corner, cell) for cell in kit.cells):
            agreement(header, corner.liberty, read_header(path), path)
        return header

    return _kept(corner.liberty, "corner_header", key, read, lambda facts: Header(**facts))


# ----------------------------------------------------------------------
# Kit cell facts
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class KitCell:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict[str, str]
    area: float
    slew_range: tuple[float, float]
    load_range: tuple[float, float]
    capacitance: dict[str, float]


_DELAY_TABLES  = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
_SLEW_VARIABLE = "input_net_transition"
_LOAD_VARIABLE = "total_output_net_capacitance"


def _group_end(text: str, start: int, path: Path, cell: str) -> int:
    """Index just past the brace that closes the group opened at start."""
    depth = 0
    index = start
    while index < len(text):
        character = text[index]
        if character == '"':
            close = text.find('"', index + 1)
            index = len(text) if close < 0 else close + 1
            continue
        if text.startswith("/*", index):
            close = text.find("*/", index + 2)
            index = len(text) if close < 0 else close + 2
            continue
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return index + 1
        index += 1
    raise OpalError(f"{path}: cell group {cell} is not closed")


@functools.lru_cache(maxsize=16)
def _cell_names(path: Path, stamp: tuple[int, int]) -> frozenset[str]:
    found = re.findall(r'^[ \t]*cell[ \t]*\([ \t]*"?([^")\s]+)"?[ \t]*\)', _cached_text(path, stamp), re.M)
    return frozenset(found)


def holder(corner: Corner, cell: str) -> Path:
    """The Liberty file of the corner that holds the group of CELL."""
    found = []
    for path in corner.libraries:
        try:
            status = Path(path).stat()
        except OSError:
            raise OpalError(f"file {path} is missing") from None
        if cell in _cell_names(Path(path), (status.st_mtime_ns, status.st_size)):
            found.append(path)
    if not found:
        raise OpalError(f"{corner.liberty if len(corner.libraries) == 1 else ', '.join(map(str, corner.libraries))}: "
                        f"no cell group {cell}")
    if len(found) > 1:
        raise OpalError(f"{' and '.join(map(str, found))} each hold a cell group {cell}, where one file is due")
    return found[0]


def _cell_group(corner: Corner, cell: str) -> tuple[Group, Group]:
    path = holder(corner, cell)
    text = _file_text(path)
    opening = re.compile(rf'^[ \t]*cell[ \t]*\([ \t]*"?{re.escape(cell)}"?[ \t]*\)\s*\{{', re.M)
    match = opening.search(text)
    if match is None:
        raise OpalError(f"{path}: no cell group {cell}")

    end = _group_end(text, match.end() - 1, path, cell)
    header = text[:_CELL_GROUP.search(text).start()]
    library = _parse(header + text[match.start():end] + "\n}\n", path)
    groups = library.get_groups("cell")
    if len(groups) != 1:
        raise OpalError(f"{path}: cell group {cell} does not parse alone")
    return library, groups[0]


def _ports(kit: Kit, cell: str) -> list[str]:
    text = _file_text(kit.netlist)
    match = re.search(rf"^\.subckt[ \t]+{re.escape(cell)}(?=\s)(.*(?:\n\+.*)*)", text, re.M | re.I)
    if match is None:
        raise OpalError(f"{kit.netlist}: no .subckt {cell}")
    tokens = match.group(1).replace("\n+", " ").split()
    return [token for token in tokens if "=" not in token]


def _area(kit: Kit, cell: str) -> float:
    name = re.escape(cell)
    macro = re.search(rf"^[ \t]*MACRO[ \t]+{name}[ \t]*$(.*?)^[ \t]*END[ \t]+{name}\b",
                      _file_text(kit.lef), re.M | re.S)
    if macro is None:
        raise OpalError(f"{kit.lef}: no MACRO {cell}")
    size = re.search(r"^[ \t]*SIZE[ \t]+(\S+)[ \t]+BY[ \t]+(\S+)[ \t]*;", macro.group(1), re.M)
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except (AttributeError, ValueError):
        raise OpalError(f"{kit.lef}: MACRO {cell} has no readable SIZE") from None
    if not (width > 0 and height > 0):
        raise OpalError(f"{kit.lef}: MACRO {cell} has SIZE {width:g} BY {height:g}")
    return width * height


def _index(group: Group, name: str) -> list[float] | None:
    values = group.get_attributes(name)
    if not values:
        return None
    entries = []
    for value in values[0] if isinstance(values[0], list) else [values[0]]:
        entries.extend(part for part in re.split(r"[\s,]+", _text(value)) if part)
    return [float(entry) for entry in entries]


def _ranges(library: Group, outputs: list[Group], cell: str, path: Path
            ) -> tuple[list[float], list[float]]:
    templates = {_text(group.args[0]): group
                 for group in library.get_groups("lu_table_template") if group.args}
    slews: list[float] = []
    loads: list[float] = []

    for pin in outputs:
        for timing in pin.get_groups("timing"):
            related = _text(timing.get_attribute("related_pin", "?"))
            arc = f"{cell} {_text(pin.args[0])} from {related}"
            for kind in _DELAY_TABLES:
                for table in timing.get_groups(kind):
                    template_name = _text(table.args[0]) if table.args else ""
                    template = templates.get(template_name)
                    if template is None:
                        raise OpalError(f"{path}: {arc} {kind} uses template "
                                        f"{template_name!r}, which is not defined")

                    # Axes by template variable
                    for axis in ("1", "2"):
                        variable = template.get_attributes(f"variable_{axis}")
                        if not variable:
                            continue
                        variable = _text(variable[0])
                        try:
                            index = (_index(table, f"index_{axis}")
                                     or _index(template, f"index_{axis}"))
                        except ValueError:
                            raise OpalError(f"{path}: {arc} {kind} index_{axis} "
                                            f"is not a list of numbers") from None
                        if not index:
                            raise OpalError(f"{path}: {arc} {kind} has no index_{axis}")
                        if variable == _SLEW_VARIABLE:
                            slews.extend(index)
                        elif variable == _LOAD_VARIABLE:
                            loads.extend(index)
                        else:
                            raise OpalError(f"{path}: {arc} {kind} template {template_name} "
                                            f"has variable_{axis} {variable}, which is not "
                                            f"slew or load")

    if not slews or not loads:
        raise OpalError(f"{path}: cell {cell} has no delay table with slew and load indexes")
    return slews, loads


def kit_cell(kit: Kit, corner: Corner, cell: str) -> KitCell:
    kit.check_cell(cell)
    if corner not in kit.corners.values():
        raise OpalError(f"corner {corner.name} does not belong to kit {kit.name}")

    def key() -> dict:
        files = {"liberty": corner.liberty, "netlist": kit.netlist, "lef": kit.lef}
        return {name: _stamp(path) for name, path in files.items()} | {
            "libraries": [_stamp(path) for path in corner.libraries], "cell": cell,
            "supplies": [*kit.power, *kit.ground]}

    def build(facts: dict) -> KitCell:
        return KitCell(name=str(facts["name"]), inputs=tuple(facts["inputs"]), outputs=tuple(facts["outputs"]),
                       functions=dict(facts["functions"]), area=float(facts["area"]),
                       slew_range=tuple(facts["slew_range"]), load_range=tuple(facts["load_range"]),
                       capacitance=dict(facts["capacitance"]))

    return _kept(corner.liberty, cell, key, lambda: _parsed_cell(kit, corner, cell), build)


def _parsed_cell(kit: Kit, corner: Corner, cell: str) -> KitCell:
    path = holder(corner, cell)
    header = read_header(path)
    library, group = _cell_group(corner, cell)

    # Pin directions against netlist ports
    supplies = set(kit.power) | set(kit.ground)
    pins = {_text(pin.args[0]): pin for pin in group.get_groups("pin") if pin.args}
    ports = [port for port in _ports(kit, cell) if port not in supplies]
    if sorted(pins) != sorted(ports):
        raise OpalError(f"{cell}: Liberty pins {', '.join(sorted(pins))} differ from "
                        f"netlist ports {', '.join(ports)} in {kit.netlist}")

    directions = {name: _text(_attribute(pin, "direction", path)) for name, pin in pins.items()}
    for name, direction in directions.items():
        if direction not in ("input", "output"):
            raise OpalError(f"{path}: {cell} pin {name} has direction {direction}")
    inputs = tuple(port for port in ports if directions[port] == "input")
    outputs = tuple(port for port in ports if directions[port] == "output")
    if not inputs or not outputs:
        raise OpalError(f"{path}: {cell} needs at least one input and one output pin")

    functions = {name: _text(_attribute(pins[name], "function", path)) for name in outputs}
    capacitance = {}
    for name in inputs:
        value = _number(pins[name], "capacitance", path)
        if not value > 0:
            raise OpalError(f"{path}: {cell} pin {name} capacitance is {value:g}")
        capacitance[name] = value * header.capacitance_unit

    slews, loads = _ranges(library, [pins[name] for name in outputs], cell, path)

    return KitCell(
        name        = cell,
        inputs      = inputs,
        outputs     = outputs,
        functions   = functions,
        area        = _area(kit, cell),
        slew_range  = (min(slews) * header.time_unit, max(slews) * header.time_unit),
        load_range  = (min(loads) * header.capacitance_unit, max(loads) * header.capacitance_unit),
        capacitance = capacitance,
    )


# ----------------------------------------------------------------------
# Kept facts
# ----------------------------------------------------------------------

# A command that must answer well inside a second sets FACTS to a folder of the build, where the facts read from
# each kit file are kept across runs, keyed by the files' stamps and this file's code; None reads them every run
FACTS: Path | None = None
FACTS_GENERATOR = "opal-ring: facts read from the kit's Liberty, netlist and LEF"


@contextlib.contextmanager
def kept_facts(folder: Path):
    """Keep the facts read inside the block under FOLDER."""
    global FACTS
    before, FACTS = FACTS, Path(folder)
    try:
        yield
    finally:
        FACTS = before


@functools.cache
def _code() -> str:
    return hashlib.sha256(Path(__file__).read_bytes()).hexdigest()


def _stamp(path: Path) -> list:
    """What tells a rewritten file: the kit files carry a fixed modification time, so the change time and inode,
    which no copy or install can set, stand beside it."""
    try:
        status = Path(path).stat()
    except OSError:
        raise OpalError(f"file {path} is missing") from None
    return [str(path), status.st_size, status.st_mtime_ns, status.st_ctime_ns, status.st_ino]


def _kept(liberty: Path, name: str, key: Callable[[], dict], read: Callable, build: Callable):
    """The facts NAME of a Liberty file: BUILD of their kept file under FACTS while KEY holds, else READ now and
    kept."""
    if FACTS is None:
        return read()
    path = Path(FACTS) / Path(liberty).name / f"{name}.json"
    wanted = key() | {"code": _code()}
    action = "they are read from the kit again"
    found = generated.read(path, FACTS_GENERATOR, wanted, action)
    if found is not None:
        try:
            return build(found)
        except (KeyError, TypeError, ValueError) as error:
            generated.note(path, f"is garbled ({type(error).__name__}: {error})", action)
    facts = read()
    generated.write(path, FACTS_GENERATOR, wanted, dataclasses.asdict(facts))
    return facts
