# ----------------------------------------------------------------------
# mapping.py    Yosys mapping of a small design onto written cells
# ----------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Group

from ..errors import OpalError
from ..kit import kits
from ..kit.logic import Function

YOSYS          = "yosys"
YOSYS_TIMEOUT  = 300          # s, a guard against a hung ABC, far above a normal run
TAIL_LINES     = 12
STAT_FILE      = "stat.json"
NETLIST_FILE   = "mapped.v"
MERGED_FILE    = "merged.lib"

# ABC hangs when TERM is unset or dumb and TMPDIR is a long path. TMPDIR is
# the short run folder, so that ABC's folders go with it when a run fails.
TERMINAL = "xterm"

# Yosys's own script ends in ABC's &nf mapper, which crashes on a library
# with no buffer cell, and neither kit's cell set holds a buffer. The
# classic mapper (map) is used in its place after the same optimisation.
ABC_SCRIPT = "strash; &get -n; &fraig -x; &put; scorr; dc2; dretime; strash; dch -f; map"

_KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "parameter", "localparam"}
_CONSTANT = re.compile(r"\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+")


@dataclass(frozen=True)
class Mapped:
    kit: str
    cells: dict[str, int]      # cell name -> instance count in the mapped netlist
    area: float                # um2, from stat -liberty
    netlist: str               # the mapped Verilog text


# ----------------------------------------------------------------------
# Libraries
# ----------------------------------------------------------------------

def _name(value) -> str:
    return str(value).strip().strip('"')


def read_library(path: Path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise OpalError(f"Liberty file {path} does not exist")
    # liberty-parser raises several exception types of its own on bad
    # syntax, so every one is turned into a message that names the file.
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        first_line = str(error).strip().splitlines()[:1]
        raise OpalError(f"{path}: Liberty does not parse ({' '.join(first_line)})") from None
    if library.group_name != "library":
        raise OpalError(f"{path}: no library group")
    if not library.get_groups("cell"):
        raise OpalError(f"{path}: the library holds no cell")
    return library


def cell_areas(library: Group, path: Path) -> dict[str, float]:
    areas = {}
    for cell in library.get_groups("cell"):
        name = _name(cell.args[0])
        values = cell.get_attributes("area")
        if len(values) != 1:
            raise OpalError(f"{path}: cell {name} gives area {len(values)} times, not once")
        try:
            area = float(_name(values[0]))
        except (TypeError, ValueError):
            raise OpalError(f"{path}: cell {name} has area {values[0]}, not a number") from None
        if not math.isfinite(area) or area <= 0:
            raise OpalError(f"{path}: cell {name} has area {area}, which is not positive")
        areas[name] = area
    return areas


def is_inverter(cell: Group) -> bool:
    pins = cell.get_groups("pin")
    inputs = [pin for pin in pins if _name(pin.get("direction")) == "input"]
    outputs = [pin for pin in pins if _name(pin.get("direction")) == "output"]
    if len(inputs) != 1 or len(outputs) != 1 or outputs[0].get("function") is None:
        return False
    function = Function(_name(outputs[0]["function"]))
    pin = _name(inputs[0].args[0])
    if function.inputs != [pin]:
        return False
    return function({pin: 0}) == 1 and function({pin: 1}) == 0


def _header(library: Group) -> list[tuple[str, str]]:
    """Library-level attributes and groups, apart from cells and table templates."""
    items = [(attribute.name, str(attribute)) for attribute in library.attributes]
    items += [(group.group_name, str(group)) for group in library.groups
              if group.group_name != "cell" and not group.group_name.endswith("_template")]
    return items


def _rename_tables(group: Group, names: dict[str, str]) -> None:
    for child in group.groups:
        if len(child.args) == 1 and _name(child.args[0]) in names:
            child.args = [names[_name(child.args[0])]]
        _rename_tables(child, names)


def merge(libraries: list[tuple[Path, Group]]) -> str:
    """One library group holding every cell, for ABC."""
    first_path, merged = libraries[0]
    first_header = _header(merged)
    templates = {(group.group_name, _name(group.args[0])): str(group)
                 for group in merged.groups if group.group_name.endswith("_template")}

    for index, (path, library) in enumerate(libraries[1:], 1):
        # Header agreement
        header = _header(library)
        if header != first_header:
            differing = [ours[0] for ours, theirs in zip(header, first_header) if ours != theirs]
            key = differing[0] if differing else "the number of library attributes"
            raise OpalError(f"{path} and {first_path} disagree on {key}, so their cells cannot be "
                            f"mapped as one library")

        # Table templates, renamed where a name is taken by a different grid
        renamed = {}
        for group in library.groups:
            if not group.group_name.endswith("_template"):
                continue
            name = _name(group.args[0])
            key = (group.group_name, name)
            if templates.get(key) == str(group):
                continue
            if key in templates:
                new_name = f"{name}_{index}"
                renamed[name] = new_name
                group.args = [new_name]
                key = (group.group_name, new_name)
            templates[key] = str(group)
            merged.groups.insert(len(merged.groups) - len(merged.get_groups("cell")), group)

        for cell in library.get_groups("cell"):
            _rename_tables(cell, renamed)
            merged.groups.append(cell)
    return str(merged) + "\n"


# ----------------------------------------------------------------------
# Yosys outputs
# ----------------------------------------------------------------------

def netlist_cells(text: str) -> dict[str, int]:
    """Instance count per cell type in a netlist from write_verilog -noattr -noexpr."""
    body = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    body = re.sub(r"//[^\n]*", " ", body)
    body = re.sub(r"\bendmodule\b", ";", body)
    counts: dict[str, int] = {}
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        first = re.match(r"(\\\S+|[\w$]+)", statement)
        if first is None:
            raise OpalError(f"mapped netlist: cannot read the statement {statement[:60]!r}")
        word = first.group(1)
        if word == "assign":
            target, _, source = statement[len(word):].partition("=")
            if _CONSTANT.search(source):
                raise OpalError(f"mapped netlist ties {target.strip()} to {source.strip()}, and no written "
                                f"cell drives a constant")
            continue
        if word in _KEYWORDS:
            continue
        cell = word[1:] if word.startswith("\\") else word
        counts[cell] = counts.get(cell, 0) + 1
    return counts


def stat_figures(text: str, top: str) -> tuple[float, dict[str, int]]:
    """(area in um2, cells by type) of TOP from stat -json."""
    try:
        modules = json.loads(text)["modules"]
    except (ValueError, KeyError, TypeError):
        raise OpalError("Yosys stat output holds no module table") from None
    module = modules.get(f"\\{top}")
    if not isinstance(module, dict):
        raise OpalError(f"Yosys stat output has no module {top}")
    area = module.get("area")
    if not isinstance(area, (int, float)) or isinstance(area, bool):
        raise OpalError(f"Yosys stat output gives no area for {top}")
    if not math.isfinite(area) or area <= 0:
        raise OpalError(f"Yosys stat output gives {top} an area of {area} um2, which is not positive")
    cells = module.get("num_cells_by_type", {})
    if not isinstance(cells, dict):
        raise OpalError(f"Yosys stat output gives no cell counts for {top}")
    return float(area), {str(name): int(count) for name, count in cells.items()}


def _tail(*texts: str) -> str:
    lines = [line for text in texts for line in text.splitlines() if line.strip()]
    return "\n".join(lines[-TAIL_LINES:])


def liberty_warnings(log: str, paths: list[Path]) -> list[str]:
    names = [str(path) for path in paths] + [path.name for path in paths]
    found = []
    for line in log.splitlines():
        if not line.startswith("Warning:"):
            continue
        if re.search(r"liberty|\.lib\b|\bABC\b", line, re.I) or any(name in line for name in names):
            found.append(line)
    return found


# ----------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------

MAP_SCRIPT = """\
libcache -scl -disable
{read_liberty}
read_verilog -sv "{design}"
synth -flatten -top {top}
abc -liberty "{merged}" -script "{abc}"
opt_clean
tee -q -o {stat} stat -json {stat_liberty}
write_verilog -noattr -noexpr {netlist}
"""

# The gold copy is the design as written; the gate copy is the mapped
# netlist over the cell functions that Yosys reads from the Liberty files.
PROOF_SCRIPT = """\
read_verilog -sv "{design}"
hierarchy -top {top}
proc
flatten
rename {top} opal_gold
{read_liberty}
read_verilog {netlist}
rename {top} opal_gate
miter -equiv -flatten -make_assert -ignore_gold_x opal_gold opal_gate opal_miter
hierarchy -top opal_miter
sat -verify -prove-asserts -show-ports opal_miter
"""


def _quoted(paths: list[Path]) -> None:
    for path in paths:
        if '"' in str(path):
            raise OpalError(f"{path}: a path with a double quote cannot be given to Yosys")


def _run_yosys(yosys: str, folder: Path, name: str, script: str, what: str) -> tuple[int, str]:
    """(exit code, log and output text) of one Yosys run in FOLDER."""
    path = folder / f"{name}.ys"
    path.write_text(script)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run([yosys, "-q", "-l", str(log), "-s", str(path)], cwd=folder,
                                env=os.environ | {"TMPDIR": str(folder), "TERM": TERMINAL},
                                capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=YOSYS_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise OpalError(f"Yosys did not finish {what} within {YOSYS_TIMEOUT} s") from None
    log_text = log.read_text(errors="replace") if log.is_file() else ""
    return result.returncode, log_text + "\n" + result.stdout + "\n" + result.stderr


def _stopped(code: int, text: str) -> bool:
    return code != 0 or any(line.startswith("ERROR") for line in text.splitlines())


def map_design(kit: str, libraries: list[Path], design: Path, top: str) -> Mapped:
    """Map DESIGN (module TOP) onto the cells of LIBRARIES with Yosys and ABC."""
    if kit not in kits.KITS:
        raise OpalError(f"unknown kit {kit}; the kits are {', '.join(kits.KITS)}")
    if not libraries:
        raise OpalError(f"{kit}: no Liberty file to map onto")
    if not re.fullmatch(r"[A-Za-z_]\w*", top):
        raise OpalError(f"{top!r} is not a plain Verilog module name")
    design = Path(design).resolve()
    if not design.is_file():
        raise OpalError(f"design {design} does not exist")
    yosys = shutil.which(YOSYS)
    if yosys is None:
        raise OpalError("yosys is not on PATH, so no library can be mapped")

    # Read every library
    paths = [Path(path).resolve() for path in libraries]
    if len(set(paths)) != len(paths):
        raise OpalError(f"{kit}: a Liberty file is given twice")
    read = [(path, read_library(path)) for path in paths]
    areas: dict[str, float] = {}
    for path, library in read:
        for name, area in cell_areas(library, path).items():
            if name in areas:
                raise OpalError(f"{kit}: cell {name} stands in more than one Liberty file")
            areas[name] = area
    # With no inverter in the library, ABC's map drops inversions and returns a
    # netlist that computes something else, so such a set is refused here.
    if not any(is_inverter(cell) for _, library in read for cell in library.get_groups("cell")):
        raise OpalError(f"{kit}: no inverter among {', '.join(sorted(areas))}; ABC cannot map correctly "
                        f"without one")

    # Yosys runs in their own folder
    with tempfile.TemporaryDirectory(prefix="opal-map-", dir="/tmp") as folder:
        folder = Path(folder)
        # ABC refuses a library with fewer than three cell classes, and Yosys
        # hands it each -liberty file alone, so one file per cell never maps.
        # ABC gets one merged library instead; Yosys reads the files as written.
        merged = folder / MERGED_FILE
        merged.write_text(merge(read))
        abc_script = folder / "map.abc"
        abc_script.write_text(ABC_SCRIPT + "\n")
        _quoted([*paths, design, merged])
        what = f"mapping {design.name} onto the {kit} cells"
        code, log = _run_yosys(yosys, folder, "map", MAP_SCRIPT.format(
            read_liberty="\n".join(f'read_liberty -lib "{path}"' for path in paths),
            design=design, top=top, merged=merged, abc=abc_script, stat=STAT_FILE,
            stat_liberty=" ".join(f'-liberty "{path}"' for path in paths), netlist=NETLIST_FILE), what)
        if _stopped(code, log):
            raise OpalError(f"{kit}: Yosys stopped with code {code} {what}. End of its log:\n{_tail(log)}")
        warnings = liberty_warnings(log, [*paths, merged])
        if warnings:
            raise OpalError(f"{kit}: Yosys warned about a Liberty file {what}:\n"
                            + "\n".join(dict.fromkeys(warnings)))

        # Results
        netlist_path, stat_path = folder / NETLIST_FILE, folder / STAT_FILE
        for needed in (netlist_path, stat_path):
            if not needed.is_file():
                raise OpalError(f"{kit}: Yosys wrote no {needed.name} {what}. End of its log:\n{_tail(log)}")
        netlist = netlist_path.read_text()
        stat_text = stat_path.read_text()

    # Cell checks
    cells = netlist_cells(netlist)
    foreign = sorted(name for name in cells if name not in areas)
    if foreign:
        raise OpalError(f"{kit}: the mapped netlist of {design.name} holds cells that no written library holds: "
                        + ", ".join(f"{name} ({cells[name]})" for name in foreign))
    if not cells:
        raise OpalError(f"{kit}: {design.name} maps to no cell")
    area, stat_cells = stat_figures(stat_text, top)
    if cells != stat_cells:
        raise OpalError(f"{kit}: the netlist counts {cells} and Yosys stat counts {stat_cells} differ")
    prove_equal(design, top, netlist, paths)
    return Mapped(kit, dict(sorted(cells.items())), area, netlist)


def prove_equal(design: Path, top: str, netlist: str, libraries: list[Path]) -> None:
    """Prove with Yosys sat that NETLIST, over the Liberty cell functions, computes DESIGN."""
    yosys = shutil.which(YOSYS)
    if yosys is None:
        raise OpalError("yosys is not on PATH, so no mapped netlist can be proved")
    design = Path(design).resolve()
    paths = [Path(path).resolve() for path in libraries]
    _quoted([design, *paths])
    with tempfile.TemporaryDirectory(prefix="opal-proof-", dir="/tmp") as folder:
        folder = Path(folder)
        (folder / NETLIST_FILE).write_text(netlist)
        script = PROOF_SCRIPT.format(design=design, top=top, netlist=NETLIST_FILE,
                                     read_liberty="\n".join(f'read_liberty "{path}"' for path in paths))
        what = f"proving the mapped {top} equal to {design.name}"
        code, log = _run_yosys(yosys, folder, "proof", script, what)
    if "proof did fail" in log:
        inputs = [line.strip() for line in log.splitlines() if line.strip().startswith("\\in_")]
        raise OpalError(f"the mapped {top} does not compute {design.name}; Yosys sat found inputs where they "
                        f"differ:\n" + "\n".join(dict.fromkeys(inputs)))
    if _stopped(code, log):
        raise OpalError(f"Yosys stopped with code {code} {what}. End of its log:\n{_tail(log)}")
    if "SAT proof finished - no model found: SUCCESS!" not in log:
        raise OpalError(f"Yosys sat gave no proof that the mapped {top} equals {design.name}. "
                        f"End of its log:\n{_tail(log)}")


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def report(mapped: Mapped) -> str:
    width = max([len("total"), *(len(name) for name in mapped.cells)])
    lines = [f"{mapped.kit} mapped netlist", f"{'cell':<{width}}  {'count':>6}"]
    lines += [f"{name:<{width}}  {count:>6}" for name, count in mapped.cells.items()]
    lines.append(f"{'total':<{width}}  {sum(mapped.cells.values()):>6}")
    lines.append(f"area {mapped.area:.4f} um2")
    return "\n".join(lines)
