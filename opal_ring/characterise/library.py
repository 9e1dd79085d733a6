# ----------------------------------------------------------------------
# library.py    Committed library, CI sample and stale files
# ----------------------------------------------------------------------

import os
import re
import shutil
import sys
from pathlib import Path

from .. import files
from ..errors import OpalError
from ..kit import kits
from . import characterise, liberty

LIBRARY = Path(os.environ.get("OPAL_RING_LIBRARY", "lib"))
SAMPLE  = Path(__file__).parents[1] / "cells" / "ci.txt"


# ----------------------------------------------------------------------
# Cell lists
# ----------------------------------------------------------------------

def read_cells(path: Path) -> list[tuple[str, str]]:
    """[(kit, cell)] of a cell list: KIT CELL a line, each cell of its kit's set and named once."""
    path = Path(path)
    found = []
    for number, text in files.list_lines(path):
        parts = text.split()
        if len(parts) != 2:
            raise OpalError(f"{path}:{number}: a cell list holds KIT CELL a line, not {text!r}")
        kit_name, cell = parts
        try:
            known = kits.kit(kit_name)
        except OpalError as error:
            raise OpalError(f"{path}:{number}: {error}") from None
        try:
            known.check_cell(cell)
        except OpalError as error:
            raise OpalError(f"{path}:{number}: {error}") from None
        if (kit_name, cell) in found:
            raise OpalError(f"{path}:{number}: {kit_name} {cell} stands twice")
        found.append((kit_name, cell))
    if not found:
        raise OpalError(f"{path} lists no cell")
    return found


def sample(path: Path = SAMPLE) -> list[tuple[str, str]]:
    return read_cells(path)


# ----------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------

def committed(kit: str, corner: str, cell: str) -> Path:
    return LIBRARY / kit / corner / f"{cell}.lib"


def built(kit: str, corner: str, cell: str) -> Path:
    return characterise.BUILD / "lib" / kit / corner / f"{cell}.lib"


def renew_command(kit: str, corner: str, cell: str) -> str:
    return f"opal-ring caps --kit {kit} --cell {cell} --corner {corner} --commit"


def commit(kit: str, corner: str, cell: str) -> Path:
    """Copy the cell's Liberty just written under the build folder into the committed library."""
    target = committed(kit, corner, cell)
    with files.atomic(target) as temporary:
        shutil.copyfile(built(kit, corner, cell), temporary)
    return target


def liberty_files(kit: str, corner: str) -> list[tuple[Path, str]]:
    """[(Liberty file, "built" or "committed")] of every cell of the kit's set: the one written under the build
    folder where it exists, else the committed one. Each is parsed here, before any tool reads it."""
    found, missing, chosen = [], [], []
    cells = kits.kit(kit).built
    if not cells:
        raise OpalError(f"no {kit} cell is characterised yet, so {kit} has no library of written cells")
    for cell in cells:
        for path, origin in ((built(kit, corner, cell), "built"), (committed(kit, corner, cell), "committed")):
            if path.is_file():
                found.append((path, origin))
                chosen.append((path, kit, corner, cell, origin == "committed"))
                break
        else:
            missing.append(cell)
    if missing:
        raise OpalError(f"no Liberty file of {', '.join(missing)} at {kit} {corner} is built under "
                        f"{characterise.BUILD / 'lib'} or committed under {LIBRARY}; run "
                        f"opal-ring caps --kit {kit} --cell {' --cell '.join(missing)} first")
    whole(chosen)
    return found


# ----------------------------------------------------------------------
# Whole Liberty files
# ----------------------------------------------------------------------

def liberty_fault(path: Path, cell: str) -> str | None:
    """What keeps PATH from serving as the Liberty file of CELL, or None.

    A cut or half-written file fails to parse, and a file of another cell holds no cell group of this one.
    """
    from liberty.parser import parse_liberty

    try:
        text = Path(path).read_text()
    except UnicodeDecodeError:
        return "is not a text file"
    except OSError as error:
        return f"cannot be read ({error.strerror})"

    # liberty-parser raises several exception types of its own, each with the line and position first
    try:
        parsed = parse_liberty(text)
    except Exception as error:
        first = " ".join(str(error).strip().splitlines()[:1]) or type(error).__name__
        return f"does not parse as Liberty ({first})"
    if parsed.group_name != "library":
        return "holds no library group"
    count = sum(bool(group.args) and str(group.args[0]).strip('"') == cell for group in parsed.get_groups("cell"))
    if count != 1:
        return f"holds {count} cell groups {cell}, where one is due"
    return None


def whole(chosen: list[tuple]) -> None:
    """Stop where a file of CHOSEN, each (path, kit, corner, cell, committed), is not a whole Liberty file of its
    cell, naming every such file and the commands that write them again."""
    faults, groups = [], {}
    for path, kit, corner, cell, is_committed in chosen:
        fault = liberty_fault(path, cell)
        if fault is None:
            continue
        faults.append(f"{path} {fault}")
        default = kits.corner(kits.kit(kit), None).name
        options = ("--corner", corner) if corner != default or is_committed else ()
        groups.setdefault((kit, options, is_committed), []).append(cell)
    if not faults:
        return
    commands = []
    for (kit, options, is_committed), cells in groups.items():
        words = ["opal-ring caps --kit", kit, *(part for cell in cells for part in ("--cell", cell)), *options]
        commands.append(" ".join(words) + (" --commit" if is_committed else ""))
    raise OpalError(f"{'; '.join(faults)}; run {' and '.join(commands)} to write "
                    f"{'it' if len(faults) == 1 else 'them'} again")


# ----------------------------------------------------------------------
# Stale files
# ----------------------------------------------------------------------

def _cell_group(path: Path, cell: str) -> bool:
    pattern = re.compile(rf'^[ \t]*cell[ \t]*\([ \t]*"?{re.escape(cell)}"?[ \t]*\)', re.M)
    return pattern.search(path.read_text(encoding="utf-8", errors="replace")) is not None


def judge(path: Path) -> str | None:
    """None when the committed file PATH names the key that its session deck gives now, else what is wrong."""
    relative = path.relative_to(LIBRARY)
    if len(relative.parts) != 3 or path.suffix != ".lib":
        return f"{path} is not a file {LIBRARY}/KIT/CORNER/CELL.lib"
    kit_name, corner_name, cell = relative.parts[0], relative.parts[1], path.stem
    try:
        kit = kits.kit(kit_name)
        corner = kits.corner(kit, corner_name)
    except OpalError as error:
        return f"{path}: {error}"
    if cell not in kit.cells:
        return f"{path} is for {cell}, which is not in the {kit.name} cell set ({', '.join(kit.cells)})"
    try:
        named = liberty.read_key(path)
    except OpalError as error:
        return f"{error}; renew it with {renew_command(kit.name, corner.name, cell)}"
    if not _cell_group(path, cell):
        return f"{path} holds no cell group {cell}; renew it with {renew_command(kit.name, corner.name, cell)}"
    try:
        key = characterise.key(characterise.session(kit.name, cell, corner.name))
    except OpalError as error:
        return f"{path} cannot be judged, because its session deck cannot be rendered: {error}"
    if key != named:
        return (f"{path} is stale: it names session key {named[:16]}, and its deck gives {key[:16]} now (deck, "
                f"netlist, models, waveform or ngspice changed); renew it with "
                f"{renew_command(kit.name, corner.name, cell)}")
    return None


def stale(names: list[str] | None = None, stream=sys.stdout) -> int:
    """Judge every committed file of the kits NAMES, or of every folder under the library; 1 on a finding."""
    if not LIBRARY.is_dir():
        raise OpalError(f"{LIBRARY} is missing; run opal-ring caps --stale from the project's root")
    folders = [LIBRARY / name for name in names] if names else sorted(path for path in LIBRARY.iterdir()
                                                                         if path.is_dir())
    findings, count = [], 0
    for folder in folders:
        paths = sorted(path for path in folder.rglob("*") if path.is_file())
        if folder.name in kits.KITS:
            kit = kits.kit(folder.name)
            for corner in kit.corners.values():
                for cell in kit.built:
                    if not committed(kit.name, corner.name, cell).is_file():
                        findings.append(f"{committed(kit.name, corner.name, cell)} is missing; write it with "
                                        f"{renew_command(kit.name, corner.name, cell)}")
        elif not paths:
            findings.append(f"{folder} holds no Liberty file")
        for path in paths:
            count += 1
            finding = judge(path)
            print(f"{path}: {'current' if finding is None else 'FAILS'}", file=stream, flush=True)
            if finding is not None:
                findings.append(finding)
    for finding in findings:
        print(f"opal-ring: error: {finding}", file=sys.stderr)
    print(f"caps --stale: {count} committed files, {len(findings)} findings", file=stream)
    return 1 if findings else 0
