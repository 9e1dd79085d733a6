# ----------------------------------------------------------------------
# test_netlist.py    Netlist reading and stack positions
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from opal_ring.errors import OpalError
from opal_ring.kit.netlist import read_subckt, stack_positions

HERE     = Path(__file__).parent
KIT      = HERE / "fixtures" / "netlists" / "sky130_fd_sc_hd_stacks.spice"
SG13G2   = HERE / "fixtures" / "netlists" / "sg13g2_stdcell_nand3_1.spice"
EXTRACTS = HERE / "cases" / "extract"

SKY130_POWER  = {"VPWR", "VPB"}
SKY130_GROUND = {"VGND", "VNB"}

# o211ai_1 (Y = !((A1|A2)&B1&C1)) has C1 next to Y in its n stack, then B1,
# then A1 and A2 in parallel. Its p side has B1, C1 and A2 on Y with A1
# above A2.
SKY130_STACKS = {
    "nand3_1":  {"A":  {"n": 0, "p": 0}, "B":  {"n": 1, "p": 0}, "C":  {"n": 2, "p": 0}},
    "nand2_1":  {"A":  {"n": 0, "p": 0}, "B":  {"n": 1, "p": 0}},
    "nor3_2":   {"A":  {"n": 0, "p": 2}, "B":  {"n": 0, "p": 1}, "C":  {"n": 0, "p": 0}},
    "a21oi_1":  {"A1": {"n": 0, "p": 1}, "A2": {"n": 1, "p": 1}, "B1": {"n": 0, "p": 0}},
    "o211ai_1": {"A1": {"n": 2, "p": 1}, "A2": {"n": 2, "p": 0}, "B1": {"n": 1, "p": 0},
                 "C1": {"n": 0, "p": 0}},
}

SG13G2_NAND3 = {"A": {"n": 0, "p": 0}, "B": {"n": 1, "p": 0}, "C": {"n": 2, "p": 0}}


def swapped(text: str) -> str:
    """TEXT with drain and source exchanged on every transistor card."""
    lines = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "XxMm":
            tokens[1], tokens[3] = tokens[3], tokens[1]
            line = " ".join(tokens)
        lines.append(line)
    return "\n".join(lines) + "\n"


def write(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def sky130_positions(path: Path, cell: str) -> dict:
    subckt = read_subckt(path, f"sky130_fd_sc_hd__{cell}")
    return stack_positions(subckt, "Y", list(SKY130_STACKS[cell]), SKY130_POWER, SKY130_GROUND)


# ----------------------------------------------------------------------
# Stack positions of the kit cells
# ----------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(SKY130_STACKS))
def test_kit_stacks(cell):
    assert sky130_positions(KIT, cell) == SKY130_STACKS[cell]


@pytest.mark.parametrize("cell", sorted(SKY130_STACKS))
def test_magic_stacks(cell):
    assert sky130_positions(EXTRACTS / f"sky130_fd_sc_hd__{cell}.spice", cell) == SKY130_STACKS[cell]


def test_sg13g2_nand3_stack():
    subckt = read_subckt(SG13G2, "sg13g2_nand3_1")
    assert stack_positions(subckt, "Y", ["A", "B", "C"], {"VDD"}, {"VSS"}) == SG13G2_NAND3


@pytest.mark.parametrize("source", ["kit", "magic"])
@pytest.mark.parametrize("cell", sorted(SKY130_STACKS))
def test_swapped_drain_and_source(tmp_path, source, cell):
    name = f"sky130_fd_sc_hd__{cell}"
    original = KIT if source == "kit" else EXTRACTS / f"{name}.spice"
    path = write(tmp_path, swapped(original.read_text()))

    before = read_subckt(original, name).devices
    after = read_subckt(path, name).devices
    assert [device.drain for device in after] == [device.source for device in before]
    assert sky130_positions(path, cell) == SKY130_STACKS[cell]


def test_swapped_sg13g2_nand3(tmp_path):
    path = write(tmp_path, swapped(SG13G2.read_text()))
    subckt = read_subckt(path, "sg13g2_nand3_1")
    assert stack_positions(subckt, "Y", ["A", "B", "C"], {"VDD"}, {"VSS"}) == SG13G2_NAND3


# ----------------------------------------------------------------------
# Stack position faults
# ----------------------------------------------------------------------

SPLIT_FINGERS = """\
.subckt split A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
{first}
X3 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
{second}
.ends
"""

TOP_FINGER    = "X2 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
BOTTOM_FINGER = "X4 VGND A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"


@pytest.mark.parametrize("first, second", [(TOP_FINGER, BOTTOM_FINGER), (BOTTOM_FINGER, TOP_FINGER)])
def test_fingers_disagree(tmp_path, first, second):
    path = write(tmp_path, SPLIT_FINGERS.format(first=first, second=second))
    subckt = read_subckt(path, "split")
    with pytest.raises(OpalError, match=r"fingers of pin A disagree .*(X2 at 0.*X4 at 1|X4 at 1.*X2 at 0)"):
        stack_positions(subckt, "Y", ["A", "B"], SKY130_POWER, SKY130_GROUND)


def test_fingers_agree(tmp_path):
    path = write(tmp_path, SPLIT_FINGERS.format(first=TOP_FINGER,
                                                second="X4 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"))
    subckt = read_subckt(path, "split")
    positions = stack_positions(subckt, "Y", ["A", "B"], SKY130_POWER, SKY130_GROUND)
    assert positions == {"A": {"n": 0, "p": 0}, "B": {"n": 1, "p": 0}}


def test_pin_without_pull_up(tmp_path):
    path = write(tmp_path, """\
.subckt half A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
""")
    subckt = read_subckt(path, "half")
    with pytest.raises(OpalError, match="pin B drives no p-channel device"):
        stack_positions(subckt, "Y", ["A", "B"], SKY130_POWER, SKY130_GROUND)


def test_device_beyond_supply(tmp_path):
    # B's p device hangs off VPWR only, so reaching it would mean crossing the supply
    path = write(tmp_path, """\
.subckt island A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 VPWR B spare VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
""")
    subckt = read_subckt(path, "island")
    with pytest.raises(OpalError, match=r"X1 \(pin B\) does not reach Y through the p-channel network"):
        stack_positions(subckt, "Y", ["A", "B"], SKY130_POWER, SKY130_GROUND)


def test_output_on_supply():
    subckt = read_subckt(KIT, "sky130_fd_sc_hd__nand2_1")
    with pytest.raises(OpalError, match="output VPWR is a supply net"):
        stack_positions(subckt, "VPWR", ["A", "B"], SKY130_POWER, SKY130_GROUND)


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def test_kit_device_fields():
    subckt = read_subckt(KIT, "sky130_fd_sc_hd__nand3_1")
    assert subckt.ports == ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y")
    device = next(device for device in subckt.devices if device.name == "X3")
    assert (device.drain, device.gate, device.source, device.bulk) == ("a_193_47#", "A", "Y", "VNB")
    assert (device.model, device.polarity) == ("sky130_fd_pr__nfet_01v8", "n")
    assert device.width == pytest.approx(0.65e-6)
    assert device.length == pytest.approx(0.15e-6)

    pull_up = next(device for device in subckt.devices if device.name == "X0")
    assert pull_up.polarity == "p"
    assert pull_up.width == pytest.approx(1e-6)
    assert subckt.text.startswith(".subckt sky130_fd_sc_hd__nand3_1 ")
    assert subckt.text.rstrip().endswith(".ends")


def test_magic_sizes_and_capacitors():
    subckt = read_subckt(EXTRACTS / "sky130_fd_sc_hd__nand3_1.spice", "sky130_fd_sc_hd__nand3_1")
    assert len(subckt.devices) == 6
    assert {round(device.width * 1e9) for device in subckt.devices} == {650, 1000}
    assert {round(device.length * 1e9) for device in subckt.devices} == {150}
    assert "\nC0 " in subckt.text


def test_sg13g2_sizes():
    subckt = read_subckt(SG13G2, "sg13g2_nand3_1")
    widths = {device.name: device.width for device in subckt.devices}
    assert widths["XN0"] == pytest.approx(740e-9)
    assert widths["XP0"] == pytest.approx(1.12e-6)
    assert subckt.devices[0].length == pytest.approx(130e-9)


MIXED_FORMS = """\
* mixed card forms
.SUBCKT mixed Y A
+ VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w = 1.000u
+ l=130.00n $ lower device
* comment between cards
XP0 Y A VDD VDD sg13_hv_pmos w=740.00n l=0.45u m=1
C0 Y VSS 1.5f
R0 Y A 10
.ENDS
"""


def test_mixed_forms(tmp_path):
    subckt = read_subckt(write(tmp_path, MIXED_FORMS), "mixed")
    assert subckt.ports == ("Y", "A", "VDD", "VSS")
    lower, upper = subckt.devices
    assert (lower.name, lower.polarity, lower.source) == ("MN0", "n", "VSS")
    assert lower.width == pytest.approx(1e-6)
    assert lower.length == pytest.approx(130e-9)
    assert (upper.polarity, upper.model) == ("p", "sg13_hv_pmos")
    assert upper.length == pytest.approx(0.45e-6)
    assert "C0 Y VSS 1.5f" in subckt.text and "R0 Y A 10" in subckt.text


def test_missing_subckt():
    with pytest.raises(OpalError, match=r"sky130_fd_sc_hd_stacks\.spice: no \.subckt sky130_fd_sc_hd__inv_8"):
        read_subckt(KIT, "sky130_fd_sc_hd__inv_8")


def test_missing_file(tmp_path):
    with pytest.raises(OpalError, match="cannot read netlist"):
        read_subckt(tmp_path / "absent.spice", "cell")


def test_missing_ends(tmp_path):
    path = write(tmp_path, ".subckt open Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n\n")
    with pytest.raises(OpalError, match=r"cell\.spice:1: \.subckt open has no \.ends"):
        read_subckt(path, "open")


@pytest.mark.parametrize("card, message", [
    ("X3 a_193_47# A Y sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",       "needs 4 nets and a model"),
    ("X3 a_193_47# A Y VNB VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", "needs 4 nets and a model"),
    ("X3 a_193_47# A Y VNB sky130_fd_pr__nfet_01v8 l=0.15",          "has no w="),
    ("X3 a_193_47# A Y VNB sky130_fd_pr__nfet_01v8 w=0.65x l=0.15",  "unreadable w=0.65x"),
    ("X3 a_193_47# A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=",       "unreadable l="),
    ("X3 a_193_47# A Y VNB sky130_fd_sc_hd__inv_1 w=0.65 l=0.15",    "unknown device model sky130_fd_sc_hd__inv_1"),
    ("Q3 a_193_47# A Y npn",                                          "cannot read card"),
    (".include other.spice",                                          "cannot read card"),
])
def test_garbled_card(tmp_path, card, message):
    path = write(tmp_path, f"* garbled\n.subckt bad A VGND VNB Y\n{card}\n.ends\n")
    with pytest.raises(OpalError, match=rf"cell\.spice:3: .*{message}"):
        read_subckt(path, "bad")


@pytest.mark.parametrize("model, width, fails", [
    ("sg13_lv_nmos",            "9.9n",   True),
    ("sg13_lv_nmos",            "10.1n",  False),
    ("sg13_lv_nmos",            "1.01m",  True),
    ("sg13_lv_nmos",            "0.99m",  False),
    ("sky130_fd_pr__nfet_01v8", "650000", True),
    ("sky130_fd_pr__nfet_01v8", "650000u", False),
])
def test_size_limits(tmp_path, model, width, fails):
    path = write(tmp_path, f".subckt one A VSS Y\nX0 Y A VSS VSS {model} w={width} l=0.15u\n.ends\n")
    if model.startswith("sky130"):
        path.write_text(path.read_text().replace("l=0.15u", "l=0.15"))
    if fails:
        with pytest.raises(OpalError, match=rf"w={width} gives .* m, outside"):
            read_subckt(path, "one")
    else:
        read_subckt(path, "one")


def test_continuation_without_card(tmp_path):
    path = write(tmp_path, "* stray\n+ A B\n.subckt late A B\n.ends\n")
    with pytest.raises(OpalError, match=r"cell\.spice:2: continuation with no card"):
        read_subckt(path, "late")
