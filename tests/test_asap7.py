# ----------------------------------------------------------------------
# test_asap7.py    ASAP7 kits, netlist conversion and topology view
# ----------------------------------------------------------------------

import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from opal_ring.characterise import cache, characterise, session
from opal_ring.errors import OpalError
from opal_ring.kit import asap7, facts, kits, netlist
from opal_ring.kit.base import Corner

HERE      = Path(__file__).parent
CASES     = HERE / "cases" / "asap7"
LIBERTY   = CASES / "liberty"
FLAVOURS  = tuple(asap7.FLAVOURS)
KIT_NAMES = tuple(f"asap7-{flavour}" for flavour in FLAVOURS)
REAL_PDK  = kits.roots()["PDK_ROOT"]

# Stack positions, 0 next to the output
STACKS = {
    "NAND3xp33": {"A": {"n": 0, "p": 0}, "B": {"n": 1, "p": 0}, "C": {"n": 2, "p": 0}},
    "NOR3xp33":  {"A": {"n": 0, "p": 0}, "B": {"n": 0, "p": 1}, "C": {"n": 0, "p": 2}},
    "NAND2xp33": {"A": {"n": 1, "p": 0}, "B": {"n": 0, "p": 0}},
}


def converted(tmp_path: Path, flavour: str, cell: str) -> tuple[kits.Kit, str, Path]:
    kit = kits.kit(f"asap7-{flavour}")
    name = f"{cell}{asap7.suffix(flavour)}"
    return kit, name, kit.cell_netlist(name, tmp_path)


def positions(kit: kits.Kit, path: Path, name: str, pins) -> dict:
    subckt = netlist.read_subckt(path, name)
    return netlist.stack_positions(subckt, "Y", list(pins), set(kit.power), set(kit.ground))


# ----------------------------------------------------------------------
# Kit rows
# ----------------------------------------------------------------------

@pytest.mark.parametrize("flavour", FLAVOURS)
def test_flavour_rows(flavour):
    kit = kits.kit(f"asap7-{flavour}")
    letter = asap7.FLAVOURS[flavour]
    typical = kits.corner(kit, None)
    assert (typical.name, typical.process, typical.vdd, typical.temperature) == ("tt", "tt", 0.70, 25.0)
    assert kit.cells == tuple(f"{cell}_ASAP7_75t_{letter}" for cell in
                              ("INVx1", "NAND2xp33", "NAND3xp33", "NOR2xp33", "NOR3xp33", "AOI21xp33"))
    assert kit.enable == f"NAND2xp33_ASAP7_75t_{letter}"
    assert (kit.power, kit.ground) == (("VDD",), ("VSS",))
    assert kit.netlist.name == f"asap7sc7p5t_28_{letter}.sp"
    assert kit.lef.name == f"asap7sc7p5t_28_{letter}_1x_220121a.lef"
    assert typical.liberty.name.startswith(f"asap7sc7p5t_SIMPLE_{flavour.upper()}_TT_")
    assert [path.name.split("_")[1] for path in typical.libraries] == list(asap7.GROUPS)
    assert all(path.suffix == ".gz" for path in typical.libraries)
    assert typical.models == (f'.include "{kit.netlist.parents[1]}/models/ngspice/7nm_TT.pm"',)
    assert kit.model_lines(typical, Path("build")) == [*typical.models, ".option abstol=1e-10 rshunt=1e+12"]
    assert kit.spiceinit == (f"osdi {kit.netlist.parents[1]}/models/osdi/bsimcmg.osdi", "set num_threads=1")
    assert kit.built == (kit.cells if flavour in asap7.BUILT else ()) and not kit.mismatch
    assert kit.stacks == ((f"NAND3xp33_ASAP7_75t_{letter}", "n"), (f"NOR3xp33_ASAP7_75t_{letter}", "p"))


def test_every_flavour_is_built():
    assert asap7.BUILT == FLAVOURS
    assert kits.built() == ("sky130", "sg13g2", *KIT_NAMES)
    assert kits.studied() == ("sky130", "sg13g2")
    assert kits.unstudied() == KIT_NAMES


def test_built_kits_leave_a_flavour_out_until_its_cells_are_built(monkeypatch):
    monkeypatch.setattr(asap7, "BUILT", ("lvt",))
    assert kits.built() == ("sky130", "sg13g2", "asap7-lvt")
    assert kits.kit("asap7-rvt").built == ()


@pytest.mark.parametrize("name", ["sky130", "sg13g2", *KIT_NAMES])
def test_built_kit_has_waveform_and_signoff_configuration(name):
    assert (HERE.parent / "opal_ring" / "waveforms" / f"{name}.csv").is_file()
    assert (HERE.parent / "signoff" / f"{name}.toml").is_file()


def test_bare_asap7_lists_the_flavours():
    with pytest.raises(OpalError, match="kit asap7 names no threshold flavour; give one of asap7-rvt, asap7-lvt, "
                                        "asap7-slvt"):
        kits.kit("asap7")


@pytest.mark.parametrize("kit_name, cell, owner", [
    ("asap7-rvt", "NAND3xp33_ASAP7_75t_L", "asap7-lvt"),
    ("asap7-rvt", "NAND3xp33_ASAP7_75t_SL", "asap7-slvt"),
    ("asap7-lvt", "NAND3xp33_ASAP7_75t_SL", "asap7-slvt"),
    ("asap7-slvt", "NAND3xp33_ASAP7_75t_L", "asap7-lvt"),
    ("asap7-slvt", "NAND3xp33_ASAP7_75t_R", "asap7-rvt"),
])
def test_cell_of_another_flavour_fails(kit_name, cell, owner):
    with pytest.raises(OpalError, match=f"{cell} is an {owner} cell by its suffix"):
        kits.kit(kit_name).check_cell(cell)


def test_cell_outside_the_set_lists_the_set():
    kit = kits.kit("asap7-rvt")
    with pytest.raises(OpalError, match="NAND4xp25_ASAP7_75t_R is not in the asap7-rvt cell set; known cells: INVx1"):
        kit.check_cell("NAND4xp25_ASAP7_75t_R")
    assert kit.check_cell("NAND3xp33_ASAP7_75t_R") == "NAND3xp33_ASAP7_75t_R"


def test_flow_home_defaults_to_the_flow_folder(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    typical = kits.corner(kits.kit("asap7-rvt"), None)
    assert typical.liberty.is_relative_to("/opt/orfs/flow/platforms/asap7/lib/NLDM")


def test_missing_flow_file_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(OpalError, match=re.escape(str(tmp_path))):
        kits.kit("asap7-rvt")


# ----------------------------------------------------------------------
# Kit Liberty
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", KIT_NAMES)
def test_header_of_the_flavour(name):
    kit = kits.kit(name)
    header = kits.corner_header(kit, kits.corner(kit, None))
    assert (header.time_unit, header.capacitance_unit, header.voltage_unit) == (1e-12, 1e-15, 1.0)
    assert header.slew_lower == {"rise": 0.1, "fall": 0.1} and header.slew_upper == {"rise": 0.9, "fall": 0.9}
    assert header.input_threshold == header.output_threshold == {"rise": 0.5, "fall": 0.5}
    assert (header.slew_derate, header.nom_voltage, header.nom_temperature) == (1.0, 0.7, 25.0)


def test_cells_are_found_in_their_own_files():
    kit = kits.kit("asap7-rvt")
    typical = kits.corner(kit, None)
    found = {cell: facts.holder(typical, cell).name.split("_")[1] for cell in kit.cells}
    assert found == {"INVx1_ASAP7_75t_R": "INVBUF", "NAND2xp33_ASAP7_75t_R": "SIMPLE",
                     "NAND3xp33_ASAP7_75t_R": "SIMPLE", "NOR2xp33_ASAP7_75t_R": "SIMPLE",
                     "NOR3xp33_ASAP7_75t_R": "SIMPLE", "AOI21xp33_ASAP7_75t_R": "AO"}


def test_cell_facts_and_index_ranges():
    kit = kits.kit("asap7-rvt")
    cell = kits.kit_cell(kit, kits.corner(kit, None), "NAND3xp33_ASAP7_75t_R")
    assert cell.inputs == ("A", "B", "C") and cell.outputs == ("Y",)
    assert cell.functions == {"Y": "(!A) + (!B) + (!C)"}
    assert cell.slew_range == pytest.approx((5e-12, 320e-12), rel=1e-9)
    assert cell.area > 0


def made_up_kit(libraries: tuple[Path, ...], cells=("INVz_ASAP7_75t_R", "NAND2z_ASAP7_75t_R")):
    kit = kits.kit("asap7-rvt")
    typical = Corner(name="tt", process="tt", vdd=0.7, temperature=25.0, liberty=LIBERTY / "simple.lib.gz",
                     models=(), cell_liberty=libraries)
    return dataclasses.replace(kit, cells=tuple(cells), corners={"tt": typical}), typical


def test_agreeing_files_give_the_header():
    kit, typical = made_up_kit((LIBERTY / "invbuf.lib.gz", LIBERTY / "simple.lib.gz"))
    header = kits.corner_header(kit, typical)
    assert header.library == "simple" and header.capacitance_unit == 1e-15


@pytest.mark.parametrize("other, fact", [("invbuf_pf.lib.gz", "capacitance_unit"),
                                         ("invbuf_upper.lib.gz", "slew_upper")])
def test_disagreeing_file_fails(other, fact):
    kit, typical = made_up_kit((LIBERTY / other, LIBERTY / "simple.lib.gz"))
    with pytest.raises(OpalError, match=f"{other}: {fact} is .* where .*simple.lib.gz gives"):
        kits.corner_header(kit, typical)


@pytest.mark.parametrize("header_file, fact", [("simple_pf.lib.gz", "capacitance_unit"),
                                               ("simple_upper.lib.gz", "slew_upper")])
def test_disagreeing_header_file_fails(header_file, fact):
    kit, typical = made_up_kit((LIBERTY / "invbuf.lib.gz", LIBERTY / header_file))
    typical = dataclasses.replace(typical, liberty=LIBERTY / header_file)
    kit = dataclasses.replace(kit, corners={"tt": typical})
    with pytest.raises(OpalError, match=f"invbuf.lib.gz: {fact} is .* where .*{re.escape(header_file)} gives"):
        kits.corner_header(kit, typical)


def test_file_without_a_set_cell_is_not_judged():
    kit, typical = made_up_kit((LIBERTY / "invbuf.lib.gz", LIBERTY / "simple.lib.gz", LIBERTY / "invbuf_pf.lib.gz"),
                               ("NAND2z_ASAP7_75t_R",))
    assert kits.corner_header(kit, typical).library == "simple"


def test_cell_in_two_files_fails():
    kit, typical = made_up_kit((LIBERTY / "invbuf.lib.gz", LIBERTY / "both.lib.gz"))
    with pytest.raises(OpalError, match="each hold a cell group INVz_ASAP7_75t_R"):
        kits.corner_header(kit, typical)


def test_cell_in_no_file_fails():
    kit, typical = made_up_kit((LIBERTY / "invbuf.lib.gz", LIBERTY / "simple.lib.gz"),
                               ("INVz_ASAP7_75t_R", "NOR9z_ASAP7_75t_R"))
    with pytest.raises(OpalError, match="no cell group NOR9z_ASAP7_75t_R"):
        kits.corner_header(kit, typical)


def test_cut_gzip_file_fails():
    kit, typical = made_up_kit((LIBERTY / "cut.lib.gz", LIBERTY / "simple.lib.gz"))
    with pytest.raises(OpalError, match="cut.lib.gz: not a whole gzip file"):
        kits.corner_header(kit, typical)


def test_missing_file_fails(tmp_path):
    kit, typical = made_up_kit((tmp_path / "absent.lib.gz", LIBERTY / "simple.lib.gz"))
    with pytest.raises(OpalError, match="absent.lib.gz is missing"):
        kits.corner_header(kit, typical)


def test_plain_text_named_gz_fails(tmp_path):
    plain = tmp_path / "plain.lib.gz"
    plain.write_text("library (plain) { }\n")
    kit, typical = made_up_kit((plain, LIBERTY / "simple.lib.gz"))
    with pytest.raises(OpalError, match="plain.lib.gz: cannot read"):
        kits.corner_header(kit, typical)


# ----------------------------------------------------------------------
# Netlist conversion
# ----------------------------------------------------------------------

def test_conversion_of_a_made_up_cell():
    found = asap7.converted(CASES / "convert.sp", "INVz_ASAP7_75t_R").splitlines()
    expected = (CASES / "convert.expected.sp").read_text().splitlines()
    for number, (line, due) in enumerate(zip(found, expected), start=1):
        assert line == due, f"line {number}"
    assert len(found) == len(expected)


def test_view_of_the_made_up_cell(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text(asap7.converted(CASES / "convert.sp", "INVz_ASAP7_75t_R"))
    subckt = netlist.read_subckt(path, "INVz_ASAP7_75t_R")
    assert [(device.name, device.drain, device.gate, device.source, device.fins, device.width)
            for device in subckt.devices] == [("NM0", "Y", "A", "VSS", 3, None), ("NM1", "Y", "A", "VDD", 2, None)]
    assert subckt.devices[0].length == pytest.approx(20e-9)


@pytest.mark.parametrize("card, fault", [
    ("M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 $X=0.071", "has no nfin="),
    ("M0 N_M0_d N_M0_g VSS VSS nfet L=2e-08 nfin=3 $X=0.071", "is no BSIM-CMG device"),
    ("M0 N_M0_d N_M0_g VSS nmos_rvt L=2e-08 nfin=3", "is no BSIM-CMG device"),
])
def test_bad_device_card_fails(tmp_path, card, fault):
    text = (CASES / "convert.sp").read_text()
    path = tmp_path / "convert.sp"
    path.write_text(re.sub(r"^M0 .*$", card, text, count=1, flags=re.M))
    with pytest.raises(OpalError, match=fault):
        asap7.converted(path, "INVz_ASAP7_75t_R")


def test_unknown_cell_fails():
    with pytest.raises(OpalError, match="no .subckt NOR9z_ASAP7_75t_R"):
        asap7.converted(CASES / "convert.sp", "NOR9z_ASAP7_75t_R")


def test_conversion_is_written_again_when_the_kit_file_changes(tmp_path, monkeypatch):
    source = tmp_path / "kit.sp"
    shutil.copyfile(CASES / "convert.sp", source)
    kit = dataclasses.replace(kits.kit("asap7-rvt"), netlist=source, cells=("INVz_ASAP7_75t_R",))
    path = kit.cell_netlist("INVz_ASAP7_75t_R", tmp_path / "build")
    assert path == tmp_path / "build" / "netlists" / "asap7-rvt" / "INVz_ASAP7_75t_R.sp"
    first = path.read_text()
    assert first == (CASES / "convert.expected.sp").read_text().replace("convert.sp", "kit.sp")

    # Unchanged, the file stands as written
    written = path.stat().st_mtime_ns
    kit.cell_netlist("INVz_ASAP7_75t_R", tmp_path / "build")
    assert path.stat().st_mtime_ns == written

    source.write_text(source.read_text().replace("nfin=3", "nfin=4"))
    kit.cell_netlist("INVz_ASAP7_75t_R", tmp_path / "build")
    assert path.read_text() == first.replace("nfin=3", "nfin=4")


# ----------------------------------------------------------------------
# Topology view of the kit's stacked cells
# ----------------------------------------------------------------------

@pytest.mark.parametrize("flavour", FLAVOURS)
@pytest.mark.parametrize("cell", sorted(STACKS))
def test_stacks_of_every_flavour(tmp_path, flavour, cell):
    kit, name, path = converted(tmp_path, flavour, cell)
    assert positions(kit, path, name, STACKS[cell]) == STACKS[cell]
    subckt = netlist.read_subckt(path, name)
    assert {device.gate for device in subckt.devices} == set(STACKS[cell])
    assert all(device.width is None and device.fins >= 1 for device in subckt.devices)


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_enable_gate_is_driven_on_b(flavour):
    from opal_ring.characterise import waveform

    plan = waveform.enable_plan(f"asap7-{flavour}")
    assert waveform.ring_pin(plan) == ("B", {"A": 1})


@pytest.mark.parametrize("pin, position", [("A", {"n": 0, "p": 0}), ("C", {"n": 2, "p": 0})])
def test_ring_trace_reads_the_view(tmp_path, monkeypatch, pin, position):
    from types import SimpleNamespace

    from opal_ring.characterise import characterise
    from opal_ring.ring import ring, transient

    monkeypatch.setattr(characterise, "BUILD", tmp_path)
    kit = kits.kit("asap7-rvt")
    corner = kits.corner(kit, None)
    cell = "NAND3xp33_ASAP7_75t_R"
    plan, gate = characterise.plan(kit, corner, cell), characterise.plan(kit, corner, kit.enable)
    side = tuple((name, 1) for name in ("A", "B", "C") if name != pin)
    found = {cell: SimpleNamespace(plan=plan, pins={pin: SimpleNamespace(ring_state=side)}),
             kit.enable: SimpleNamespace(plan=gate, pins={"B": SimpleNamespace(ring_state=(("A", 1),))})}
    req = ring.Request(kit.name, corner.name, (cell, pin, None), (kit.enable, "B"), 5, "measured")
    _, lines, _ = transient.parts(req, found)
    stages = transient.check_trace(req, found, "\n".join(lines))
    assert stages[0] == (kit.enable, "B", {"n": 0, "p": 0})
    assert stages[1:] == [(cell, pin, position)] * 4


def without(path: Path, block: str, card: str) -> Path:
    """PATH with the resistor CARD of subcircuit BLOCK and its continuation lines left out."""
    kept, inside, skipping, count = [], False, False, 0
    for line in path.read_text().splitlines():
        if line.startswith(".subckt"):
            inside = line.split()[1] == block
        if skipping and line.startswith("+"):
            continue
        skipping = inside and line.split()[:1] == [card]
        if skipping:
            count += 1
            continue
        kept.append(line)
    assert count == 1
    path.write_text("\n".join(kept) + "\n")
    return path


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_gate_cut_from_its_pin_floats(tmp_path, flavour):
    kit, name, path = converted(tmp_path, flavour, "NAND3xp33")
    without(path, f"PM_{name}%A", "r3")
    with pytest.raises(OpalError, match=f"{re.escape(name)}: the gate of NM0 is on .*, which reaches no pin, "
                                        "supply or channel, so it floats"):
        positions(kit, path, name, STACKS["NAND3xp33"])


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_drain_cut_from_the_stack_floats(tmp_path, flavour):
    kit, name, path = converted(tmp_path, flavour, "NAND3xp33")
    without(path, f"PM_{name}%7", "r1")
    with pytest.raises(OpalError, match=f"{re.escape(name)}: NM1 \\(pin B\\) does not reach Y through the "
                                        "n-channel network"):
        positions(kit, path, name, STACKS["NAND3xp33"])


def test_nets_differing_in_case_are_one(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text(".subckt inv VSS VDD A Y\n"
                    "NM0 y a vss vss nmos_rvt L=2e-08 nfin=2\n"
                    "NM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2\n"
                    ".ends\n")
    subckt = netlist.read_subckt(path, "inv")
    assert [(device.drain, device.gate, device.source) for device in subckt.devices] == [
        ("Y", "A", "VSS"), ("Y", "A", "VDD")]


@pytest.mark.parametrize("card, fault", [
    ("NM0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3", "sized by nfin and not by w="),
    ("NM0 Y A VSS VSS nmos_rvt L=2e-08", "has no nfin="),
    ("NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2.5", "is not a whole count"),
    ("NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=0", "is not a whole count"),
    ("NM0 Y A VSS VSS nmos_rvt nfin=2", "has no l="),
])
def test_bad_fin_device_fails(tmp_path, card, fault):
    path = tmp_path / "cell.sp"
    path.write_text(f".subckt inv VSS VDD A Y\n{card}\nNM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2\n.ends\n")
    with pytest.raises(OpalError, match=fault):
        netlist.read_subckt(path, "inv")


def test_instance_of_itself_fails(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text(".subckt loop A Y\nx1 A Y loop\n.ends\n")
    with pytest.raises(OpalError, match="instantiates loop inside itself"):
        netlist.read_subckt(path, "loop")


# ----------------------------------------------------------------------
# Session key
# ----------------------------------------------------------------------

def kit_tree(root: Path) -> Path:
    """A copy of the ASAP7 model and OSDI files, the netlists linked, under ROOT as a PDK folder."""
    real = REAL_PDK / "asap7"
    for name in ("models/ngspice/7nm_TT.pm", "models/osdi/bsimcmg.osdi"):
        (root / "asap7" / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(real / name, root / "asap7" / name)
    (root / "asap7" / "netlist").mkdir(parents=True)
    for path in (real / "netlist").glob("*.sp"):
        (root / "asap7" / "netlist" / path.name).symlink_to(path)
    return root


def flip_byte(path: Path):
    content = bytearray(path.read_bytes())
    content[len(content) // 2] ^= 0x01
    path.write_bytes(bytes(content))


@pytest.fixture
def tree_key(tmp_path, monkeypatch):
    """The session key of INVx1 with the kit's files under a copy of the PDK folder."""
    monkeypatch.setattr(cache, "ngspice_version", lambda: "ngspice-45")
    monkeypatch.setattr(characterise, "BUILD", tmp_path / "build")
    root = kit_tree(tmp_path / "pdk")

    def key(pdk: Path = root) -> str:
        monkeypatch.setenv("PDK_ROOT", str(pdk))
        cache._file_memo.clear()
        return characterise.key(characterise.session("asap7-rvt", "INVx1_ASAP7_75t_R"))
    return root, key


def test_key_of_a_copied_tree_is_the_kit_key(tree_key):
    root, key = tree_key
    assert key(root) == key(REAL_PDK)


@pytest.mark.parametrize("name", ["models/osdi/bsimcmg.osdi", "models/ngspice/7nm_TT.pm"])
def test_changed_model_byte_changes_key(tree_key, name):
    root, key = tree_key
    before = key()
    flip_byte(root / "asap7" / name)
    assert key() != before


# ----------------------------------------------------------------------
# ngspice on the converted netlist
# ----------------------------------------------------------------------

@pytest.mark.spice
def test_made_up_cell_inverts_in_ngspice(tmp_path):
    kit = kits.kit("asap7-rvt")
    (tmp_path / "cell.sp").write_text(asap7.converted(CASES / "convert.sp", "INVz_ASAP7_75t_R"))
    deck = "\n".join(["* made-up inverter", *kits.corner(kit, None).models, f'.include "{tmp_path}/cell.sp"',
                      ".temp 25",
                      "vdd vdd 0 0.7", "va a 0 0", "x1 0 vdd a y INVz_ASAP7_75t_R", ".control", "op",
                      "let high = v(y)", "print high", "alter va 0.7", "op", "let low = v(y)", "print low", "quit",
                      ".endc", ".end", ""])
    log, _ = session.run(deck, tmp_path / "run", list(kit.spiceinit), kit.environment)
    values = session.parse_values(log, ["high", "low"])
    assert values["high"] == pytest.approx(0.7, abs=0.01)
    assert values["low"] == pytest.approx(0.0, abs=0.01)


# ----------------------------------------------------------------------
# Commands over every kit
# ----------------------------------------------------------------------

def test_waveform_check_of_every_kit_leaves_unbuilt_kits_out(monkeypatch):
    monkeypatch.setattr(asap7, "BUILT", ("rvt",))
    from types import SimpleNamespace

    from opal_ring import cli
    from opal_ring.characterise import driver

    measured = []

    def fit(name, progress=None):
        measured.append(name)
        return driver.load(name)

    monkeypatch.setattr(cli, "waveform", SimpleNamespace(fit=fit, differences=lambda committed, found: []))
    monkeypatch.setattr(cli.runs, "cache_writable", lambda purpose: None)
    assert cli.main(["waveform", "--kit", "all", "--check"]) == 0
    assert measured == ["sky130", "sg13g2", "asap7-rvt"]


def test_caps_of_every_kit_takes_the_built_kits(monkeypatch):
    monkeypatch.setattr(asap7, "BUILT", ("rvt",))
    from opal_ring import cli

    chosen = []
    monkeypatch.setattr(cli.characterise, "session", lambda kit, cell, corner=None: chosen.append((kit, cell)))
    monkeypatch.setattr(cli.runs, "run_all", lambda jobs, count: [])
    assert cli.main(["caps", "--kit", "all", "--built"]) == 0
    assert [kit for kit, _ in chosen] == ["sky130"] * 6 + ["sg13g2"] * 6 + ["asap7-rvt"] * 6


def test_stale_of_a_kit_with_no_committed_folder(monkeypatch, tmp_path):
    import io

    from opal_ring.characterise import library

    monkeypatch.setattr(asap7, "BUILT", ())
    monkeypatch.setattr(library, "LIBRARY", tmp_path / "lib")
    (tmp_path / "lib").mkdir()
    stream = io.StringIO()
    assert library.stale(["asap7-lvt"], stream) == 0
    assert stream.getvalue() == "caps --stale: 0 committed files, 0 findings\n"


def test_signoff_configuration_of_rvt():
    import tomllib

    kit = kits.kit("asap7-rvt")
    configuration = tomllib.loads((HERE.parent / "signoff" / "asap7-rvt.toml").read_text())
    limits = tomllib.loads((HERE.parent / "signoff" / "asap7-rvt.limits.toml").read_text())
    sample = ("NAND2xp33_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R")
    assert configuration["include"] == "signoff/asap7-rvt.limits.toml"
    assert tuple(limits["library"]["cells"]) == kit.cells
    (corner,) = configuration["corner"]
    assert corner["name"] == "tt"
    assert corner["lib"] == [f"build/lib/asap7-rvt/tt/{cell}.lib" for cell in sample] + [
        f"lib/asap7-rvt/tt/{cell}.lib" for cell in kit.cells if cell not in sample]
    assert configuration["rebuilt"] == [{"committed": f"lib/asap7-rvt/tt/{cell}.lib",
                                         "built": f"build/lib/asap7-rvt/tt/{cell}.lib"} for cell in sample]
