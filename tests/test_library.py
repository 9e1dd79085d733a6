# ----------------------------------------------------------------------
# test_library.py    CI sample, committed library and stale files
# ----------------------------------------------------------------------

import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from opal_ring.characterise import library, liberty
from opal_ring.errors import OpalError
from opal_ring.kit import kits
from opal_ring.ring import transient, vro

ROOT    = Path(__file__).parents[1]
CI_RUN  = ROOT / ".ci" / "run"
CORNERS = {"sky130": "tt", "sg13g2": "typ", "asap7-rvt": "tt", "asap7-lvt": "tt", "asap7-slvt": "tt"}
KEY     = "0123456789abcdef" * 4


def write(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def configurations() -> dict:
    return {path.stem: tomllib.loads(path.read_text()) for path in sorted((ROOT / "signoff").glob("*.toml"))
            if not path.name.endswith(".limits.toml")}


# ----------------------------------------------------------------------
# Cell lists
# ----------------------------------------------------------------------

def test_the_sample_is_read():
    assert library.sample() == [("sky130", "sky130_fd_sc_hd__nand2_1"), ("sky130", "sky130_fd_sc_hd__nand3_1"),
                                ("sky130", "sky130_fd_sc_hd__a21oi_1"), ("sg13g2", "sg13g2_nand2_1"),
                                ("sg13g2", "sg13g2_nand3_1"), ("sg13g2", "sg13g2_nor2_1"),
                                ("asap7-rvt", "NAND2xp33_ASAP7_75t_R"), ("asap7-rvt", "NAND3xp33_ASAP7_75t_R"),
                                ("asap7-lvt", "NAND2xp33_ASAP7_75t_L"), ("asap7-lvt", "NAND3xp33_ASAP7_75t_L"),
                                ("asap7-slvt", "NAND2xp33_ASAP7_75t_SL"), ("asap7-slvt", "NAND3xp33_ASAP7_75t_SL")]


def test_the_sample_holds_the_enable_gate_and_the_nand3_of_every_built_library():
    sample = library.sample()
    for name in kits.built():
        kit = kits.kit(name)
        nand3 = [cell for cell in kit.built if "nand3" in cell.lower()]
        assert (name, kit.enable) in sample and len(nand3) == 1 and (name, nand3[0]) in sample, name
        assert (ROOT / "signoff" / f"{name}.toml").is_file(), name


@pytest.mark.parametrize("text, message", [
    ("nokit sky130_fd_sc_hd__nand2_1\n", "unknown kit 'nokit'"),
    ("sky130 sg13g2_nand2_1\n", "sg13g2_nand2_1 is not in the sky130 cell set"),
    ("sky130 sky130_fd_sc_hd__nand2_1\nsky130 sky130_fd_sc_hd__nand2_1\n", ":2: sky130 sky130_fd_sc_hd__nand2_1 stands twice"),
    ("sky130 sky130_fd_sc_hd__nand2_1 extra\n", "a cell list holds KIT CELL a line"),
    ("sky130\n", "a cell list holds KIT CELL a line"),
    ("# only a comment\n", "lists no cell"),
])
def test_a_bad_cell_list_fails(tmp_path, text, message):
    with pytest.raises(OpalError, match=re.escape(message)):
        library.read_cells(write(tmp_path / "cells.txt", text))


def test_a_missing_or_binary_cell_list_fails(tmp_path):
    with pytest.raises(OpalError, match="is missing"):
        library.read_cells(tmp_path / "none.txt")
    binary = tmp_path / "binary.txt"
    binary.write_bytes(b"\xff\xfe\x00sky130")
    with pytest.raises(OpalError, match="is not a text file"):
        library.read_cells(binary)


# ----------------------------------------------------------------------
# Configurations held to the sample
# ----------------------------------------------------------------------

def fault_cells(configuration: dict) -> list[tuple[str, str]]:
    """(kit, cell) of every cell that a [[fault]] build characterises."""
    found = []
    for fault in configuration.get("fault", []):
        words = shlex.split(fault.get("build", ""))
        if "caps" not in words:
            continue
        kit = words[words.index("--kit") + 1]
        found += [(kit, words[index + 1]) for index, word in enumerate(words) if word == "--cell"]
        assert "--built" not in words and "--cells" not in words, fault
    return found


def test_every_fault_build_cell_is_in_the_sample():
    cells = [cell for configuration in configurations().values() for cell in fault_cells(configuration)]
    assert cells, "no [[fault]] builds a cell"
    assert [cell for cell in cells if cell not in library.sample()] == []


def test_a_fault_on_a_cell_outside_the_sample_is_found():
    configuration = {"fault": [{"build": "python3 -m opal_ring caps --kit sg13g2 --cell sg13g2_inv_1"},
                               {"build": "python3 -m opal_ring caps --kit sky130 --cell sky130_fd_sc_hd__nand2_1"}]}
    assert [cell for cell in fault_cells(configuration) if cell not in library.sample()] == [("sg13g2", "sg13g2_inv_1")]


def wanted_liberty(kit: str) -> tuple[list[str], list[dict]]:
    """(the Liberty list, the [[rebuilt]] entries) that a configuration of KIT must hold."""
    corner, sample = CORNERS[kit], [cell for name, cell in library.sample() if name == kit]
    files = [f"build/lib/{kit}/{corner}/{cell}.lib" for cell in sample]
    files += [f"lib/{kit}/{corner}/{cell}.lib" for cell in kits.kit(kit).built if cell not in sample]
    rebuilt = [{"committed": f"lib/{kit}/{corner}/{cell}.lib", "built": f"build/lib/{kit}/{corner}/{cell}.lib"}
               for cell in sample]
    return files, rebuilt


@pytest.mark.parametrize("name", ["sky130", "sg13g2", "sky130-mc", "sg13g2-mc", "asap7-rvt", "asap7-lvt", "asap7-slvt"])
def test_each_configuration_signs_off_the_sample_as_built_and_the_rest_as_committed(name):
    configuration = configurations()[name]
    kit = name.removesuffix("-mc")
    files, rebuilt = wanted_liberty(kit)
    corners = configuration["corner"]
    assert len(corners) == 1 and corners[0]["name"] == CORNERS[kit]
    assert sorted(corners[0]["lib"]) == sorted(files)
    assert not any("*" in path for path in corners[0]["lib"])
    if name == kit:
        assert sorted(configuration["rebuilt"], key=str) == sorted(rebuilt, key=str)


def test_no_rebuilt_glob_stands():
    for name, configuration in configurations().items():
        for entry in configuration.get("rebuilt", []):
            assert "*" not in entry["committed"] + entry["built"], name


# ----------------------------------------------------------------------
# Ring lists of CI held to the sample
# ----------------------------------------------------------------------

def ci_lists() -> dict[str, list[Path]]:
    """{"rings": [...], "families": [...]} of every list file that .ci/run and the fault commands name."""
    text = CI_RUN.read_text()
    for configuration in configurations().values():
        text += "\n".join(fault.get("command", "") for fault in configuration.get("fault", []))
    found = {"rings": [], "families": []}
    for name in dict.fromkeys(re.findall(r"(?:opal_ring/rings|tests/cases/rings)/[\w.]+\.txt", text)):
        found["families" if "families" in name else "rings"].append(ROOT / name)
    return found


def outside_sample(requests: list) -> list[str]:
    sample = library.sample()
    return [f"{req.kit} {transient.label(req)} needs {cell}" for req in requests
            for cell in (req.stage[0], req.enable[0]) if (req.kit, cell) not in sample]


def test_ci_names_its_lists():
    lists = ci_lists()
    names = {path.name for path in lists["rings"] + lists["families"]}
    assert {"ci.txt", "review.txt", "studies_ci.txt", "families_ci.txt", "mc_ci.txt"} <= names


def test_every_ring_of_the_ci_lists_has_sample_cells():
    lists = ci_lists()
    requests = [req for path in lists["rings"] for req in transient.read_list(path)]
    requests += [req for path in lists["families"] for family in vro.read_list(path) for req in family.loops]
    assert outside_sample(requests) == []


def test_the_ci_families_run_three_loops_each():
    lists = ci_lists()
    families = [family for path in lists["families"] for family in vro.read_list(path)]
    assert sorted((family.first.kit, family.label) for family in families) == [
        ("sg13g2", "sg13g2_nand3_1:A 13+4x2"), ("sky130", "sky130_fd_sc_hd__nand3_1:C 13+4x2")]


def test_a_ring_of_another_cell_is_found(tmp_path):
    path = write(tmp_path / "rings.txt", "sg13g2 sg13g2_inv_1:A\nsky130 sky130_fd_sc_hd__nand3_1:A "
                                         "enable=sky130_fd_sc_hd__nor3_2\n")
    assert outside_sample(transient.read_list(path)) == [
        "sg13g2 sg13g2_inv_1:A needs sg13g2_inv_1", "sky130 sky130_fd_sc_hd__nand3_1:A enable=sky130_fd_sc_hd__nor3_2:C "
        "needs sky130_fd_sc_hd__nor3_2"]


def test_check_refuses_a_ring_outside_its_cell_list(tmp_path, capsys):
    from opal_ring import cli

    rings = write(tmp_path / "rings.txt", "sg13g2 sg13g2_inv_1:A\n")
    status = cli.main(["check", "--spice", "--reference", "ring", "--kit", "sg13g2", "--cells",
                       str(library.SAMPLE), "--rings", str(rings)])
    assert status == 2
    assert ("sg13g2 sg13g2_inv_1:A needs sg13g2_inv_1, which " + str(library.SAMPLE) + " does not list"
            in capsys.readouterr().err)


# ----------------------------------------------------------------------
# Session key of a written file
# ----------------------------------------------------------------------

HEADER = f"""/* sg13g2_nand2_1 at typ, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : {KEY}
 */
library (opal_ring_sg13g2_nand2_1_typ) {{
}}
"""


def test_the_key_is_read(tmp_path):
    assert liberty.read_key(write(tmp_path / "cell.lib", HEADER)) == KEY


@pytest.mark.parametrize("text, message", [
    (HEADER.replace(f"session key : {KEY}\n", ""), "has no session key line"),
    (HEADER.replace(KEY, KEY[:-1] + "g"), "its session key line is garbled"),
    (HEADER.replace(KEY, KEY[:-1]), "its session key line is garbled"),
    (HEADER.replace(KEY, KEY.upper()), "its session key line is garbled"),
    (HEADER.replace(" */", f" * session key : {KEY}\n */"), "has 2 session key lines"),
    (HEADER.replace("opal-ring caps", "a shipped library"), "names generator 'a shipped library'"),
    (HEADER.split("*/\n", 1)[1], "opens with no header comment"),
    (HEADER.split("*/\n", 1)[1].replace("{\n", "{\n/* session key : " + KEY + " */\n"), "opens with no header comment"),
])
def test_a_bad_key_line_fails(tmp_path, text, message):
    with pytest.raises(OpalError, match=re.escape(message)):
        liberty.read_key(write(tmp_path / "cell.lib", text))


def test_a_missing_or_binary_liberty_fails(tmp_path):
    with pytest.raises(OpalError, match="is missing"):
        liberty.read_key(tmp_path / "none.lib")
    binary = tmp_path / "binary.lib"
    binary.write_bytes(b"/* \xff\xfe */")
    with pytest.raises(OpalError, match="is not UTF-8 text"):
        liberty.read_key(binary)


# ----------------------------------------------------------------------
# caps --stale on a copy of the project
# ----------------------------------------------------------------------

def stale(project: Path, *arguments: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "opal_ring", "caps", "--stale", *arguments], cwd=project,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def checked_project(tmp_path_factory) -> Path:
    """A copy of the project's library, configurations and waveforms whose clean caps --stale has run once, so
    its build holds the sky130 extractions."""
    project = tmp_path_factory.mktemp("project")
    for folder in ("lib", "signoff", "opal_ring/waveforms"):
        shutil.copytree(ROOT / folder, project / folder)
    result = stale(project)
    assert result.returncode == 0, result.stdout + result.stderr
    committed = len(list((ROOT / "lib").rglob("*.lib")))
    assert committed >= 12 and f"caps --stale: {committed} committed files, 0 findings" in result.stdout
    return project


@pytest.fixture
def project(checked_project, tmp_path) -> Path:
    copy = tmp_path / "project"
    shutil.copytree(checked_project, copy, symlinks=True)
    return copy


@pytest.mark.magic
def test_the_committed_library_is_current(checked_project):
    result = stale(checked_project, "--kit", "sg13g2")
    assert result.returncode == 0, result.stderr
    assert "caps --stale: 6 committed files, 0 findings" in result.stdout


@pytest.mark.magic
def test_a_changed_netlist_byte_makes_its_file_stale(project):
    netlist = project / "build/extract/sky130_fd_sc_hd__nand2_1.spice"
    content = bytearray(netlist.read_bytes())
    content[content.index(b"w=1")+2] = ord("2")
    netlist.write_bytes(bytes(content))
    result = stale(project, "--kit", "sky130")
    assert result.returncode == 1
    errors = [line for line in result.stderr.splitlines() if line.startswith("opal-ring: error:")]
    assert len(errors) == 1
    assert "lib/sky130/tt/sky130_fd_sc_hd__nand2_1.lib is stale" in errors[0]
    assert "opal-ring caps --kit sky130 --cell sky130_fd_sc_hd__nand2_1 --corner tt --commit" in errors[0]


@pytest.mark.magic
def test_a_changed_key_byte_fails(project):
    path = project / "lib/sg13g2/typ/sg13g2_nor2_1.lib"
    text = path.read_text()
    key = liberty.read_key(path)
    changed = key[:10] + ("1" if key[10] != "1" else "2") + key[11:]
    path.write_text(text.replace(key, changed))
    result = stale(project, "--kit", "sg13g2")
    assert result.returncode == 1
    assert "lib/sg13g2/typ/sg13g2_nor2_1.lib is stale" in result.stderr


@pytest.mark.magic
def test_a_removed_key_line_fails(project):
    path = project / "lib/sg13g2/typ/sg13g2_inv_1.lib"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if "session key" not in line))
    result = stale(project, "--kit", "sg13g2")
    assert result.returncode == 1
    assert "lib/sg13g2/typ/sg13g2_inv_1.lib: its header comment has no session key line" in result.stderr


@pytest.mark.magic
def test_a_file_for_an_unknown_cell_fails(project):
    shutil.copyfile(project / "lib/sg13g2/typ/sg13g2_inv_1.lib", project / "lib/sg13g2/typ/sg13g2_inv_2.lib")
    result = stale(project, "--kit", "sg13g2")
    assert result.returncode == 1
    assert "lib/sg13g2/typ/sg13g2_inv_2.lib is for sg13g2_inv_2, which is not in the sg13g2 cell set" in result.stderr


@pytest.mark.magic
def test_a_file_of_an_unknown_kit_or_corner_fails(project):
    for folder in ("nokit/typ", "sg13g2/nocorner"):
        (project / "lib" / folder).mkdir(parents=True)
        shutil.copyfile(project / "lib/sg13g2/typ/sg13g2_inv_1.lib", project / "lib" / folder / "sg13g2_inv_1.lib")
    result = stale(project)
    assert result.returncode == 1
    assert "lib/nokit/typ/sg13g2_inv_1.lib: unknown kit 'nokit'" in result.stderr
    assert "lib/sg13g2/nocorner/sg13g2_inv_1.lib: unknown corner 'nocorner'" in result.stderr


@pytest.mark.magic
def test_a_missing_committed_file_fails(project):
    (project / "lib/sg13g2/typ/sg13g2_nand2_2.lib").unlink()
    result = stale(project, "--kit", "sg13g2")
    assert result.returncode == 1
    assert ("lib/sg13g2/typ/sg13g2_nand2_2.lib is missing; write it with opal-ring caps --kit sg13g2 --cell "
            "sg13g2_nand2_2 --corner typ --commit") in result.stderr


def test_stale_takes_no_other_option(capsys):
    from opal_ring import cli

    assert cli.main(["caps", "--stale", "--cell", "sg13g2_nand2_1"]) == 2
    assert "--stale judges the committed library and takes --kit alone" in capsys.readouterr().err
    assert cli.main(["caps", "--stale", "--kit", "nokit"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
