# ----------------------------------------------------------------------
# test_pending.py    The list of unmet figures and its guard
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from opal_ring.check import pending
from opal_ring.cli import main
from opal_ring.errors import OpalError

ROOT = Path(__file__).parents[1]


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_cell_and_unbuilt_part_rows_pass(tmp_path):
    path = write(tmp_path, "# note\nsky130:liberty:sky130_fd_sc_hd__nor3_2/tt/present  not characterised yet\n"
                           "opal:ring-period  not built: the ring transient reference comes later\n")
    rows = pending.read(path)
    assert [row.key for row in rows] == ["sky130:liberty:sky130_fd_sc_hd__nor3_2/tt/present", "opal:ring-period"]
    assert pending.accuracy_rows(rows) == []


@pytest.mark.parametrize("row", [
    "sky130:arcs:sky130_fd_sc_hd__nand3_1/tt/delay/A-Y/fall  5.6 % between points",
    "sg13g2:reference  median 26 %",
    "opal:ring-period  14 % from its transient",
    "opal:timed-paths  not built yet, and 12 % off",
])
def test_accuracy_rows_are_caught(tmp_path, row):
    rows = pending.read(write(tmp_path, row + "\n"))
    assert pending.accuracy_rows(rows) == rows


@pytest.mark.parametrize("text", ["sky130:liberty\n", "no-colon  a reason\n", "a:b  x\na:b  y\n"])
def test_garbled_list_fails(tmp_path, text):
    with pytest.raises(OpalError):
        pending.read(write(tmp_path, text))


def test_missing_list_fails(tmp_path):
    with pytest.raises(OpalError):
        pending.read(tmp_path / "pending")


def test_command_status(tmp_path, capsys):
    clean = write(tmp_path, "opal:ring-period  not built: later\n")
    assert main(["pending", "--file", str(clean)]) == 0
    parked = write(tmp_path, "sky130:arcs  missed\n")
    assert main(["pending", "--file", str(parked)]) == 1
    assert "parks an accuracy check" in capsys.readouterr().err


def test_rough_signoff_item_stands_only_as_a_tool_fault(tmp_path):
    tool = "sg13g2:arcs:sg13g2_inv_1/typ/capacitance/A  tool: signoff compares full-swing charge at its own slew\n"
    plain = "sg13g2:arcs:sg13g2_inv_1/typ/capacitance/A  1.40 times the Liberty figure\n"
    delay = "sg13g2:arcs:sg13g2_inv_1/typ/delay/A-Y/fall  tool: a delay can't stand as a tool fault\n"
    assert pending.accuracy_rows(pending.read(write(tmp_path, tool))) == []
    assert len(pending.accuracy_rows(pending.read(write(tmp_path, plain)))) == 1
    assert len(pending.accuracy_rows(pending.read(write(tmp_path, delay)))) == 1


# the study's configuration is named sg13g2-mc, so the row stands for both names
def test_row_for_both_configurations_of_a_kit():
    rows = pending.read(ROOT / "signoff" / "pending")
    starred = [row for row in rows if row.key.startswith("sg13g2*:arcs:")]
    assert len(starred) == 1 and starred[0].reason.startswith("tool:")
    assert pending.accuracy_rows(starred) == []


def test_starred_delay_row_still_parks_an_accuracy_check(tmp_path):
    delay = "sg13g2*:arcs:sg13g2_inv_1/typ/delay/A-Y/fall  tool: a delay can't stand as a tool fault\n"
    assert len(pending.accuracy_rows(pending.read(write(tmp_path, delay)))) == 1


def test_folder_given_as_the_list_is_named_a_folder(tmp_path):
    with pytest.raises(OpalError, match=f"^{tmp_path} is a folder, not a file; give --file the list of unmet figures$"):
        pending.read(tmp_path)


def test_binary_list_fails_naming_the_file(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(bytes.fromhex("1882e579013cf61f270956a1eedeec9c"))
    with pytest.raises(OpalError, match=f"^{path} is not a text file"):
        pending.read(path)
