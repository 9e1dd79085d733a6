# ----------------------------------------------------------------------
# test_layout.py    Imports keep to the stage folders, without circles
# ----------------------------------------------------------------------

import ast
import shutil
from pathlib import Path

import pytest

ROOT    = Path(__file__).parents[1]
PACKAGE = "opal_ring"

# A module may import from its own rank and from every lower one; cli and __main__ sit on top of all
SHARED  = ("__init__", "errors", "files", "generated")
COMMAND = ("cli", "__main__")
FOLDERS = {"kit": 1, "characterise": 2, "ring": 3, "check": 4}
TOP     = 5


# ----------------------------------------------------------------------
# Import graph
# ----------------------------------------------------------------------

def modules(folder: Path) -> dict[str, Path]:
    """{dotted name: file} of every module of the package in FOLDER."""
    found = {}
    for path in sorted(folder.rglob("*.py")):
        if "__pycache__" in path.parts:
            continue
        parts = path.relative_to(folder.parent).with_suffix("").parts
        if parts[-1] == "__init__" and len(parts) > 1:
            parts = parts[:-1]
        found[".".join(parts)] = path
    return found


def rank(name: str) -> int | None:
    parts = name.split(".")[1:]
    if not parts:
        return 0
    if len(parts) == 1 and parts[0] in SHARED:
        return 0
    if len(parts) == 1 and parts[0] in COMMAND:
        return TOP
    return FOLDERS.get(parts[0])


def imported(name: str, path: Path, known: dict) -> set[str]:
    """The package modules that the module NAME imports, at module level and inside functions."""
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = package.split(".")[:len(package.split(".")) - node.level + 1]
                stem = ".".join(base + ([node.module] if node.module else []))
            else:
                stem = node.module
            # A name taken from a package is its submodule where one is called so
            targets = [f"{stem}.{alias.name}" if f"{stem}.{alias.name}" in known else stem for alias in node.names]
        else:
            continue
        for target in targets:
            while target and target not in known:
                target = target.rpartition(".")[0]
            if target and target != name:
                found.add(target)
    return found


def graph(folder: Path) -> dict[str, set[str]]:
    known = modules(folder)
    return {name: imported(name, path, known) for name, path in known.items()}


# ----------------------------------------------------------------------
# Findings
# ----------------------------------------------------------------------

def upward(edges: dict) -> list[str]:
    findings = []
    for name, targets in sorted(edges.items()):
        own = rank(name)
        if own is None:
            findings.append(f"{name} stands in no folder of the layout")
            continue
        for target in sorted(targets):
            other = rank(target)
            if other is not None and other > own:
                findings.append(f"{name} imports {target}, which is in a folder below it")
    return findings


def circles(edges: dict) -> list[str]:
    """Each strongly connected group of modules, named by one import of it that closes the loop."""
    index, low, stack, placed, groups = {}, {}, [], set(), []

    def visit(name: str) -> None:
        index[name] = low[name] = len(index)
        stack.append(name)
        placed.add(name)
        for target in sorted(edges.get(name, ())):
            if target not in index:
                visit(target)
                low[name] = min(low[name], low[target])
            elif target in placed:
                low[name] = min(low[name], index[target])
        if low[name] == index[name]:
            group = []
            while True:
                member = stack.pop()
                placed.discard(member)
                group.append(member)
                if member == name:
                    break
            if len(group) > 1:
                groups.append(sorted(group))

    for name in sorted(edges):
        if name not in index:
            visit(name)
    findings = []
    for group in groups:
        first = group[0]
        second = next(target for target in sorted(edges[first]) if target in group)
        findings.append(f"{first} and {second} import each other (circle of {', '.join(group)})")
    return findings


def findings(folder: Path) -> list[str]:
    edges = graph(folder)
    return upward(edges) + circles(edges)


# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

def test_every_import_keeps_to_the_layout():
    assert findings(ROOT / PACKAGE) == []


def test_function_level_and_absolute_imports_are_read():
    edges = graph(ROOT / PACKAGE)
    assert "opal_ring.characterise.session" in edges["opal_ring.characterise.characterise"]
    assert "opal_ring.characterise.nldm" in edges["opal_ring.characterise.figures"]
    assert "opal_ring.check.montecarlo" in edges["opal_ring.cli"]


@pytest.fixture
def copy(tmp_path) -> Path:
    shutil.copytree(ROOT / PACKAGE, tmp_path / PACKAGE, ignore=shutil.ignore_patterns("__pycache__"))
    return tmp_path / PACKAGE


def plant(path: Path, text: str) -> None:
    path.write_text(path.read_text() + "\n\n" + text)


@pytest.mark.parametrize("line", [
    "def planted():\n    from ..ring import ring\n    return ring\n",
    "import opal_ring.ring.ring\n",
])
def test_an_upward_import_is_named(copy, line):
    plant(copy / "characterise" / "stages.py", line)
    found = findings(copy)
    assert found[0] == "opal_ring.characterise.stages imports opal_ring.ring.ring, which is in a folder below it"

    # ring.py reads stages.py, so the planted import closes a circle too
    assert found[1:] == ["opal_ring.characterise.stages and opal_ring.ring.ring import each other "
                         "(circle of opal_ring.characterise.stages, opal_ring.ring.ring)"]


def test_a_shared_module_that_imports_a_stage_is_named(copy):
    plant(copy / "errors.py", "def planted():\n    from .kit import logic\n    return logic\n")
    assert findings(copy)[0] == "opal_ring.errors imports opal_ring.kit.logic, which is in a folder below it"


def test_a_circle_inside_one_folder_is_named(copy):
    plant(copy / "kit" / "netlist.py", "def planted():\n    from . import sky130\n    return sky130\n")
    assert findings(copy) == ["opal_ring.kit.netlist and opal_ring.kit.sky130 import each other "
                              "(circle of opal_ring.kit.netlist, opal_ring.kit.sky130)"]


def test_a_module_outside_the_folders_is_named(copy):
    (copy / "loose.py").write_text("from . import files\n")
    assert findings(copy) == ["opal_ring.loose stands in no folder of the layout"]
