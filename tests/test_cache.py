# ----------------------------------------------------------------------
# test_cache.py    Session cache key and entry store
# ----------------------------------------------------------------------

import json
import os
import shutil
from pathlib import Path

import pytest

from opal_ring.characterise import cache
from opal_ring.characterise.cache import Store, model_files, session_key, source_folders
from opal_ring.errors import OpalError


KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PSP103   = KIT_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"
INSTALLED_VERSION = cache.ngspice_version

SKY130_DECK = """* session
.lib "${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.end
"""

SG13G2_DECK = """* session
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.end
"""

SG13G2_SPICEINIT = """setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/libs.tech/ngspice/models )
osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'
set num_threads=1
"""

SKY130_SPICEINIT = """set ngbehavior=hsa
set num_threads=1
"""


# ----------------------------------------------------------------------
# Small kit trees
# ----------------------------------------------------------------------

def write(path: Path, text: str):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def make_kit(root: Path, parameter: str = "0.42") -> Path:
    """A library whose tt section reaches a nested parameter file, as in sky130."""
    combined = root / "sky130A/libs.tech/combined"
    write(combined / "sky130.lib.spice",
          ".lib tt\n"
          ".include continuous/parameters_fet_tt.spice\n"
          ".include corners/tt.spice\n"
          ".endl tt\n"
          ".lib ff\n"
          ".include corners/ff.spice\n"
          ".endl ff\n")
    write(combined / "continuous/parameters_fet_tt.spice", ".param toxe_mult=1.0\n")
    write(combined / "corners/tt.spice",
          '.include "../../../libs.ref/sky130_fd_pr/spice/nfet_01v8__tt.pm3.spice"\n')
    write(combined / "corners/ff.spice", ".param corner_factor=1.1\n")
    write(root / "sky130A/libs.ref/sky130_fd_pr/spice/nfet_01v8__tt.pm3.spice",
          f".param nfet_01v8__toxe_slope={parameter}\n")

    models = root / "ihp-sg13g2/libs.tech/ngspice/models"
    write(models / "cornerMOSlv.lib",
          ".LIB mos_tt\n"
          "  .include sg13g2_moslv_mod.lib\n"
          ".ENDL mos_tt\n")
    write(models / "sg13g2_moslv_mod.lib", ".param sg13g2_lv_nmos_vfbo_mm=1.0\n")
    osdi = root / "ihp-sg13g2/libs.tech/ngspice/osdi"
    osdi.mkdir(parents=True)
    shutil.copyfile(PSP103, osdi / "psp103.osdi")
    return root


def flip_byte(path: Path, offset: int | None = None):
    content = bytearray(path.read_bytes())
    index = len(content) // 2 if offset is None else offset
    content[index] ^= 0x01
    path.write_bytes(bytes(content))


@pytest.fixture(autouse=True)
def fixed_version(monkeypatch):
    monkeypatch.setattr(cache, "ngspice_version", lambda: "ngspice-45")


@pytest.fixture
def kit(tmp_path):
    assert PSP103.is_file(), f"{PSP103} is missing, so the OSDI cases cannot run"
    return make_kit(tmp_path / "pdk")


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


def environment(kit_root: Path, kit_name: str = "ihp-sg13g2") -> dict[str, str]:
    return {"PDK_ROOT": str(kit_root), "PDK": kit_name}


def sky130_key(kit_root: Path, run_folder: Path) -> str:
    return session_key(SKY130_DECK, SKY130_SPICEINIT,
                       environment(kit_root, "sky130A"), [run_folder])


def sg13g2_key(kit_root: Path, run_folder: Path) -> str:
    variables = environment(kit_root)
    folders = source_folders(run_folder, SG13G2_SPICEINIT, variables)
    return session_key(SG13G2_DECK, SG13G2_SPICEINIT, variables, folders)


# ----------------------------------------------------------------------
# Session key
# ----------------------------------------------------------------------

def test_same_inputs_give_same_key(kit, run_folder):
    first = sky130_key(kit, run_folder)
    assert len(first) == 64
    assert sky130_key(kit, run_folder) == first
    assert sg13g2_key(kit, run_folder) == sg13g2_key(kit, run_folder)


def test_nested_parameter_byte_changes_key(kit, run_folder):
    before = sky130_key(kit, run_folder)
    flip_byte(kit / "sky130A/libs.ref/sky130_fd_pr/spice/nfet_01v8__tt.pm3.spice")
    assert sky130_key(kit, run_folder) != before


def test_other_section_file_changes_key(kit, run_folder):
    before = sky130_key(kit, run_folder)
    flip_byte(kit / "sky130A/libs.tech/combined/corners/ff.spice")
    assert sky130_key(kit, run_folder) != before


def test_osdi_byte_changes_key(kit, run_folder):
    before = sg13g2_key(kit, run_folder)
    flip_byte(kit / "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi")
    assert sg13g2_key(kit, run_folder) != before


def test_kit_root_elsewhere_changes_key(kit, tmp_path, run_folder):
    other = make_kit(tmp_path / "other", parameter="0.43")
    assert sky130_key(other, run_folder) != sky130_key(kit, run_folder)
    assert sg13g2_key(other, run_folder) != sg13g2_key(kit, run_folder)


def test_version_changes_key(kit, run_folder, monkeypatch):
    before = sky130_key(kit, run_folder)
    monkeypatch.setattr(cache, "ngspice_version", lambda: "ngspice-44")
    assert sky130_key(kit, run_folder) != before


def test_deck_and_spiceinit_change_key(kit, run_folder):
    variables = environment(kit, "sky130A")
    before = session_key(SKY130_DECK, SKY130_SPICEINIT, variables, [run_folder])
    deck = SKY130_DECK.replace("* session", "* session 2")
    spiceinit = SKY130_SPICEINIT.replace("hsa", "hs")
    assert session_key(deck, SKY130_SPICEINIT, variables, [run_folder]) != before
    assert session_key(SKY130_DECK, spiceinit, variables, [run_folder]) != before


def test_run_folder_name_does_not_change_key(kit, tmp_path):
    keys = []
    for name in ("run_a", "run_b"):
        folder = tmp_path / name
        write(folder / "cell.spice", ".subckt inv A Y\n.ends\n")
        deck = SKY130_DECK.replace(".end\n", ".include cell.spice\n.end\n")
        keys.append(session_key(deck, SKY130_SPICEINIT,
                                environment(kit, "sky130A"), [folder]))
    assert keys[0] == keys[1]


def test_unchanged_file_is_read_once(kit, run_folder, monkeypatch):
    old = 1_000_000_000_000_000_000
    for path in kit.rglob("*"):
        if path.is_file():
            os.utime(path, ns=(old, old))
    reads = []
    original = Path.read_bytes

    def counted(path):
        reads.append(path)
        return original(path)

    monkeypatch.setattr(cache, "_file_memo", {})
    monkeypatch.setattr(Path, "read_bytes", counted)
    sky130_key(kit, run_folder)
    first = len(reads)
    sky130_key(kit, run_folder)
    assert first == 5
    assert len(reads) == first


# ----------------------------------------------------------------------
# Model files
# ----------------------------------------------------------------------

def test_whole_library_is_followed(kit, run_folder):
    files = model_files(SKY130_DECK, SKY130_SPICEINIT,
                        environment(kit, "sky130A"), [run_folder])
    names = [path.name for path in files]
    assert names == ["sky130.lib.spice", "parameters_fet_tt.spice", "tt.spice",
                     "nfet_01v8__tt.pm3.spice", "ff.spice"]


def test_osdi_file_is_listed(kit, run_folder):
    variables = environment(kit)
    files = model_files(SG13G2_DECK, SG13G2_SPICEINIT, variables,
                        source_folders(run_folder, SG13G2_SPICEINIT, variables))
    assert [path.name for path in files] == ["cornerMOSlv.lib", "sg13g2_moslv_mod.lib",
                                             "psp103.osdi"]


def test_directive_case_and_quotes(run_folder):
    for name in ("a.spice", "b.spice", "c.spice", "d.lib"):
        write(run_folder / name, "* part\n")
    deck = ".INCLUDE 'a.spice'\n.inc b.spice\n  .Include \"c.spice\"\n.LIB d.lib tt\n"
    files = model_files(deck, "", {}, [run_folder])
    assert [path.name for path in files] == ["a.spice", "b.spice", "c.spice", "d.lib"]


def test_including_folder_is_searched_before_source_path(tmp_path, run_folder):
    library = tmp_path / "library"
    write(library / "top.lib", ".include params.spice\n.include fallback.spice\n")
    write(library / "params.spice", "* beside the library\n")
    write(run_folder / "params.spice", "* in the run folder\n")
    write(run_folder / "fallback.spice", "* in the run folder\n")
    deck = f".lib {library / 'top.lib'} tt\n"
    files = model_files(deck, "", {}, [run_folder])
    assert files == [(library / "top.lib").resolve(),
                     (library / "params.spice").resolve(),
                     (run_folder / "fallback.spice").resolve()]


def test_include_cycle_ends(run_folder):
    write(run_folder / "a.spice", ".include b.spice\n")
    write(run_folder / "b.spice", ".include a.spice\n")
    files = model_files(".include a.spice\n", "", {}, [run_folder])
    assert [path.name for path in files] == ["a.spice", "b.spice"]


def test_missing_nested_file_is_named(kit, run_folder):
    (kit / "sky130A/libs.ref/sky130_fd_pr/spice/nfet_01v8__tt.pm3.spice").unlink()
    with pytest.raises(OpalError, match=r"nfet_01v8__tt\.pm3\.spice.*corners/tt\.spice"):
        sky130_key(kit, run_folder)


def test_missing_deck_file_is_named(run_folder):
    with pytest.raises(OpalError, match=r"absent\.lib.*the deck"):
        model_files(".lib absent.lib tt\n", "", {}, [run_folder])


def test_missing_osdi_file_is_named(kit, run_folder):
    (kit / "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi").unlink()
    with pytest.raises(OpalError, match=r"psp103\.osdi.*\.spiceinit"):
        sg13g2_key(kit, run_folder)


def test_unset_variable_fails(run_folder):
    with pytest.raises(OpalError, match=r"\$PDK_ROOT/nokit/models\.lib"):
        model_files(".lib $PDK_ROOT/nokit/models.lib tt\n", "", {}, [run_folder])


def test_source_folders_from_spiceinit(run_folder):
    spiceinit = ("* comment\n"
                 "setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/models ${PDK_ROOT}/cells )\n"
                 "setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/models /extra )\n")
    folders = source_folders(run_folder, spiceinit, {"PDK_ROOT": "/kits", "PDK": "ihp-sg13g2"})
    assert folders == [run_folder, Path("/kits/ihp-sg13g2/models"),
                       Path("/kits/cells"), Path("/extra")]


def test_expand_leaves_unknown_names():
    text = "$PDK_ROOT/${PDK}/x $sourcepath"
    assert cache.expand(text, {"PDK_ROOT": "/k", "PDK": "sky130A"}) == "/k/sky130A/x $sourcepath"


def test_installed_sky130_library_resolves():
    deck = f".lib {KIT_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
    files = model_files(deck, "", {}, [Path("/nonexistent")])
    names = {path.name for path in files}
    assert "parameters_fet_tt.spice" in names
    assert any(name.endswith(".pm3.spice") for name in names)


# ----------------------------------------------------------------------
# ngspice version
# ----------------------------------------------------------------------

@pytest.fixture
def fresh_version():
    INSTALLED_VERSION.cache_clear()
    yield INSTALLED_VERSION
    INSTALLED_VERSION.cache_clear()


def fake_ngspice(folder: Path, script: str, monkeypatch):
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


@pytest.mark.spice
def test_installed_version(fresh_version):
    assert "ngspice-" in fresh_version()


def test_missing_ngspice_fails(fresh_version, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OpalError, match="ngspice is not found"):
        fresh_version()


def test_version_line_is_read(fresh_version, tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "echo '******'\necho '** ngspice-45 : Circuit level'\n", monkeypatch)
    assert fresh_version() == "ngspice-45 : Circuit level"


def test_no_version_line_fails(fresh_version, tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "echo garbled\n", monkeypatch)
    with pytest.raises(OpalError, match="no version line"):
        fresh_version()


def test_failing_ngspice_fails(fresh_version, tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "echo '** ngspice-45'\nexit 3\n", monkeypatch)
    with pytest.raises(OpalError, match="status 3"):
        fresh_version()


# ----------------------------------------------------------------------
# Entry store
# ----------------------------------------------------------------------

KEY = "ab" + "0123456789abcdef" * 3 + "0123456789abcd"


def test_put_then_get(tmp_path):
    store = Store(tmp_path / "cache")
    entry = {"cell": "inv_1", "cap_rise_fF": [1.25, 1.5]}
    path = store.put(KEY, entry)
    assert path == tmp_path / "cache" / "ab" / f"{KEY}.json"
    assert store.get(KEY) == entry
    assert sorted(child.name for child in path.parent.iterdir()) == [f"{KEY}.json"]


def test_second_put_replaces_entry(tmp_path):
    store = Store(tmp_path)
    store.put(KEY, {"run": 1})
    store.put(KEY, {"run": 2})
    assert store.get(KEY) == {"run": 2}


def test_absent_entry_is_none(tmp_path):
    assert Store(tmp_path).get(KEY) is None


@pytest.mark.parametrize("content", [b'{"cell": "inv_1", "cap', b"", b"[1, 2]", b"\xff\xfe{}"])
def test_unparsable_entry_is_removed(tmp_path, content):
    store = Store(tmp_path)
    path = store.put(KEY, {"cell": "inv_1"})
    path.write_bytes(content)
    assert store.get(KEY) is None
    assert not path.exists()


def test_temporary_file_is_never_returned(tmp_path):
    store = Store(tmp_path)
    folder = tmp_path / KEY[:2]
    folder.mkdir()
    temporary = folder / f".{KEY}.x1y2z3.tmp"
    temporary.write_text('{"cell": "inv_1"}')
    assert store.get(KEY) is None

    store.put(KEY, {"cell": "nand2_1"})
    assert store.get(KEY) == {"cell": "nand2_1"}
    assert temporary.read_text() == '{"cell": "inv_1"}'


@pytest.mark.parametrize("key", ["", KEY[:-1], KEY.upper(), KEY + "0", "../" + KEY[3:]])
def test_bad_key_fails(tmp_path, key):
    with pytest.raises(OpalError, match="not a SHA-256"):
        Store(tmp_path).get(key)


@pytest.mark.parametrize("entry", [{"cap": float("nan")}, {"path": Path("/x")}, [1, 2]])
def test_unwritable_entry_fails(tmp_path, entry):
    with pytest.raises(OpalError, match=KEY):
        Store(tmp_path).put(KEY, entry)
    assert not (tmp_path / KEY[:2]).exists() or not any((tmp_path / KEY[:2]).iterdir())


# ----------------------------------------------------------------------
# Key of a moved project
# ----------------------------------------------------------------------

def session_paths(project: Path) -> tuple[Path, str, Path]:
    """(netlist, deck, run folder) of a session whose netlist lies in the project's build folder."""
    netlist = project / "build/extract/sky130_fd_sc_hd__inv_1.spice"
    deck = f'* session\n.include "{netlist.resolve()}"\n.end\n'
    return netlist, deck, project / "build/runs/sky130/tt/sky130_fd_sc_hd__inv_1"


def moved_key(project: Path, monkeypatch) -> tuple[str, Store]:
    from opal_ring.characterise import characterise
    from opal_ring.kit import kits

    netlist, deck, folder = session_paths(project)
    if not netlist.exists():
        write(netlist, ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nC0 A Y 0.12f\n.ends\n")
        folder.mkdir(parents=True)
    monkeypatch.setattr(characterise, "BUILD", project / "build")
    return characterise.deck_key(deck, kits.kit("sky130"), folder), characterise.store()


def test_moved_project_hits_the_cache(tmp_path, monkeypatch):
    first, store = moved_key(tmp_path / "one", monkeypatch)
    store.put(first, {"values": {"a0_d1": 1e-11}})

    shutil.copytree(tmp_path / "one", tmp_path / "elsewhere/two")
    second, moved = moved_key(tmp_path / "elsewhere/two", monkeypatch)
    assert second == first
    assert moved.get(second) == {"values": {"a0_d1": 1e-11}}


def test_moved_project_with_a_changed_netlist_misses(tmp_path, monkeypatch):
    first, store = moved_key(tmp_path / "one", monkeypatch)
    store.put(first, {"values": {"a0_d1": 1e-11}})

    shutil.copytree(tmp_path / "one", tmp_path / "two")
    flip_byte(tmp_path / "two/build/extract/sky130_fd_sc_hd__inv_1.spice")
    second, moved = moved_key(tmp_path / "two", monkeypatch)
    assert second != first
    assert moved.get(second) is None


def test_path_outside_the_build_folder_stays_absolute(tmp_path):
    netlist = tmp_path / "kit/cells.spice"
    write(netlist, ".subckt inv A Y\n.ends\n")
    keys = []
    for name in ("one", "two"):
        folder = tmp_path / name / "build/runs/cell"
        folder.mkdir(parents=True)
        deck = f'* session\n.include "{netlist}"\n.end\n'
        keys.append(session_key(deck, "", {}, [folder], root=tmp_path / name / "build"))
    assert keys[0] == keys[1]
    assert cache.relative_text(f'.include "{netlist}"', tmp_path / "one/build",
                               tmp_path / "one/build/runs/cell") == f'.include "{netlist}"'


def test_build_path_is_written_relative_to_the_run_folder(tmp_path):
    root = tmp_path / "build"
    text = f'.include "{root}/extract/a.spice"\n.include {root}2/b.spice\n'
    assert cache.relative_text(text, root, root / "runs/sky130/tt/cell") == \
        f'.include "../../../../extract/a.spice"\n.include {root}2/b.spice\n'


# ----------------------------------------------------------------------
# Entry digest and shape
# ----------------------------------------------------------------------

SESSION_ENTRY = {"cell": "sg13g2_inv_1", "kit": "sg13g2", "corner": "typ", "seconds": 21.5, "transients": 132,
                 "points": 698, "values": {"a0_d1": 2.5e-11, "a0_d2": 1.75e-11}, "charges": {"c10": {"rise": 1e-15}},
                 "delay_charges": {"c10": {"rise": 6e-16}}}


def stored(path: Path) -> dict:
    return json.loads(path.read_text())


def rewritten(path: Path, change) -> bytes:
    """The stored file with CHANGE applied to its parsed form, its digest kept."""
    content = stored(path)
    change(content)
    path.write_text(json.dumps(content, indent=1, sort_keys=True))
    return path.read_bytes()


def set_aside(store: Store, path: Path, capsys, why: str):
    kept = path.read_bytes()
    assert store.get(KEY, cache.SESSION) is None
    assert not path.exists()
    assert path.with_name(f"{KEY}.json.bad").read_bytes() == kept
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    assert str(path) in lines[0] and why in lines[0] and f"set aside as {KEY}.json.bad" in lines[0]


def test_entry_is_stored_with_its_digest(tmp_path):
    path = Store(tmp_path).put(KEY, SESSION_ENTRY)
    assert stored(path) == {"digest": cache.entry_digest(SESSION_ENTRY), "entry": SESSION_ENTRY}
    assert Store(tmp_path).get(KEY, cache.SESSION) == SESSION_ENTRY


def test_changed_number_fails_the_digest(tmp_path, capsys):
    store = Store(tmp_path)
    path = store.put(KEY, SESSION_ENTRY)
    rewritten(path, lambda content: content["entry"]["values"].update(a0_d1=5e-11))
    set_aside(store, path, capsys, "does not match its digest")


def test_entry_without_values_is_set_aside(tmp_path, capsys):
    store = Store(tmp_path)
    path = store.put(KEY, {name: value for name, value in SESSION_ENTRY.items() if name != "values"})
    set_aside(store, path, capsys, "lacks values")


def test_entry_with_a_field_of_the_wrong_type_is_set_aside(tmp_path, capsys):
    store = Store(tmp_path)
    path = store.put(KEY, SESSION_ENTRY | {"seconds": "21.5"})
    set_aside(store, path, capsys, "holds a str as seconds")


def test_entry_without_a_digest_is_set_aside(tmp_path, capsys):
    store = Store(tmp_path)
    path = store.put(KEY, SESSION_ENTRY)
    path.write_text(json.dumps(SESSION_ENTRY))
    set_aside(store, path, capsys, "holds no digest")


def test_digest_beside_extra_keys_is_set_aside(tmp_path, capsys):
    store = Store(tmp_path)
    path = store.put(KEY, SESSION_ENTRY)
    rewritten(path, lambda content: content.update(note="kept"))
    set_aside(store, path, capsys, "holds more than its digest and entry")


def test_unparsable_entry_is_named(tmp_path, capsys):
    store = Store(tmp_path)
    path = store.put(KEY, SESSION_ENTRY)
    path.write_text('{"digest": "ab", "entry": {"cell"')
    set_aside(store, path, capsys, "is not JSON")


def test_reference_entry_needs_only_its_digest(tmp_path):
    store = Store(tmp_path)
    store.put(KEY, {"nodes": [[1e-9, 2e-9]], "seconds": 3.0})
    assert store.get(KEY) == {"nodes": [[1e-9, 2e-9]], "seconds": 3.0}


def test_set_aside_entry_is_replaced_by_the_next_put(tmp_path, capsys):
    store = Store(tmp_path)
    path = store.put(KEY, SESSION_ENTRY)
    path.write_text("{}")
    assert store.get(KEY, cache.SESSION) is None
    store.put(KEY, SESSION_ENTRY)
    assert store.get(KEY, cache.SESSION) == SESSION_ENTRY
    assert path.with_name(f"{KEY}.json.bad").read_text() == "{}"


# ----------------------------------------------------------------------
# Entry file mode
# ----------------------------------------------------------------------

@pytest.mark.parametrize("umask, mode", [(0o022, 0o644), (0o027, 0o640), (0o077, 0o600)])
def test_entry_mode_follows_the_umask(tmp_path, umask, mode):
    previous = os.umask(umask)
    try:
        path = Store(tmp_path).put(KEY, SESSION_ENTRY)
    finally:
        os.umask(previous)
    assert path.stat().st_mode & 0o777 == mode


# ----------------------------------------------------------------------
# Key of a kit installed elsewhere
# ----------------------------------------------------------------------

def rooted(kit_root: Path, flow: Path) -> dict:
    return {"PDK_ROOT": kit_root, "FLOW_HOME": flow}


def portable_keys(kit_root: Path, run_folder: Path, flow: Path) -> tuple[str, str]:
    variables = environment(kit_root)
    folders = source_folders(run_folder, SG13G2_SPICEINIT, variables)
    sg13g2 = session_key(SG13G2_DECK.replace("$PDK_ROOT", str(kit_root)), SG13G2_SPICEINIT, variables, folders,
                         roots=rooted(kit_root, flow))
    sky130 = session_key(SKY130_DECK.replace("${PDK_ROOT}", str(kit_root)), SKY130_SPICEINIT,
                         environment(kit_root, "sky130A"), [run_folder], roots=rooted(kit_root, flow))
    return sg13g2, sky130


def test_linked_kit_root_gives_the_key_of_the_real_path(kit, tmp_path, run_folder):
    link = tmp_path / "linked"
    link.symlink_to(kit)
    assert portable_keys(link, run_folder, tmp_path / "flow") == portable_keys(kit, run_folder, tmp_path / "flow")


def test_kit_copied_elsewhere_gives_the_same_key(kit, tmp_path, run_folder):
    other = tmp_path / "elsewhere/pdk"
    shutil.copytree(kit, other)
    assert portable_keys(other, run_folder, tmp_path / "flow") == portable_keys(kit, run_folder, tmp_path / "flow")

    # without the roots the key holds the path
    assert sky130_key(other, run_folder) != sky130_key(kit, run_folder)


@pytest.mark.parametrize("changed", ["sky130A/libs.ref/sky130_fd_pr/spice/nfet_01v8__tt.pm3.spice",
                                     "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
                                     "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"])
def test_a_changed_byte_changes_the_portable_key(kit, tmp_path, run_folder, changed):
    link = tmp_path / "linked"
    link.symlink_to(kit)
    before = portable_keys(link, run_folder, tmp_path / "flow")
    flip_byte(kit / changed)
    after = portable_keys(link, run_folder, tmp_path / "flow")
    assert (after[0] != before[0]) or (after[1] != before[1])
    assert after[0 if "sg13g2" in changed else 1] != before[0 if "sg13g2" in changed else 1]


def test_build_file_naming_the_kit_keys_the_same_through_a_link(kit, tmp_path):
    link = tmp_path / "linked"
    link.symlink_to(kit)
    keys = []
    for root in (kit, link):
        build = tmp_path / f"build_{root.name}"
        section = build / "models/sky130_tt.lib.spice"
        write(section, f'* section tt of {root}/sky130A/libs.tech/combined/sky130.lib.spice\n'
                       f'.include "{root}/sky130A/libs.tech/combined/corners/tt.spice"\n')
        folder = build / "runs/cell"
        folder.mkdir(parents=True)
        deck = f'* session\n.include "{section}"\n.end\n'
        keys.append(session_key(deck, "", {}, [folder], root=build, roots=rooted(root, tmp_path / "flow")))
    assert keys[0] == keys[1]


def test_portable_text_names_each_root():
    roots = {"PDK_ROOT": Path("/opt/pdk"), "FLOW_HOME": Path("/opt/pdk/flow")}
    text = ('.lib "/opt/pdk/sky130A/x.lib" tt\n.include /opt/pdk/flow/a.lib\n.include /opt/pdk2/b.lib\n'
            '.include /x/opt/pdk/c.lib\n/opt/pdk')
    assert cache.portable(text, roots) == ('.lib "$PDK_ROOT/sky130A/x.lib" tt\n.include $FLOW_HOME/a.lib\n'
                                           '.include /opt/pdk2/b.lib\n.include /x/opt/pdk/c.lib\n$PDK_ROOT')
    assert cache.portable(text, None) == text


def test_installed_kit_through_a_link_keys_as_the_real_path(tmp_path, monkeypatch):
    from opal_ring.characterise import characterise

    real = Path(os.environ.get("PDK_ROOT") or "/opt/pdk").resolve()
    link = tmp_path / "pdk"
    link.symlink_to(real)
    monkeypatch.setattr(characterise, "BUILD", tmp_path / "build")
    keys = []
    for root in (real, link):
        monkeypatch.setenv("PDK_ROOT", str(root))
        keys.append(characterise.key(characterise.session("sg13g2", "sg13g2_nand2_1")))
    assert keys[0] == keys[1]
