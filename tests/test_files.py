# ----------------------------------------------------------------------
# test_files.py    Generated files written only when their text changes
# ----------------------------------------------------------------------

import os

import pytest

from opal_ring import files
from opal_ring.errors import OpalError


def test_renew_writes_a_missing_file(tmp_path):
    path = files.renew(tmp_path / "models" / "a.lib.spice", "* one\n", "model section file")
    assert path.read_text() == "* one\n"


def test_renew_leaves_an_equal_file_as_it_stands(tmp_path):
    path = tmp_path / "a.sp"
    path.write_text("* one\n")
    os.utime(path, ns=(1_000_000_000, 1_000_000_000))
    files.renew(path, "* one\n", "netlist")
    assert path.stat().st_mtime_ns == 1_000_000_000


def test_renew_writes_other_text(tmp_path):
    path = tmp_path / "a.sp"
    path.write_text("* one\n")
    files.renew(path, "* two\n", "netlist")
    assert path.read_text() == "* two\n"
    assert [entry.name for entry in tmp_path.iterdir()] == ["a.sp"]


def test_renew_names_a_path_that_is_a_folder(tmp_path):
    (tmp_path / "a.sp").mkdir()
    with pytest.raises(OpalError, match=r"netlist .*a\.sp cannot be read"):
        files.renew(tmp_path / "a.sp", "* two\n", "netlist")


def test_renew_keeps_the_encoding(tmp_path):
    path = files.renew(tmp_path / "a.lib.spice", "* \xb5m\n", "model section file", "latin-1")
    assert path.read_bytes() == b"* \xb5m\n"
