# ----------------------------------------------------------------------
# test_package.py    Package data against the data folders
# ----------------------------------------------------------------------

import fnmatch
import tomllib
from pathlib import Path

import pytest

ROOT    = Path(__file__).parents[1]
PACKAGE = ROOT / "opal_ring"
FOLDERS = ("decks", "rings", "waveforms", "cells")


def shipped_patterns(pyproject: Path) -> list[str]:
    settings = tomllib.loads(pyproject.read_text())
    return settings["tool"]["setuptools"]["package-data"]["opal_ring"]


def unshipped(patterns: list[str], folders=FOLDERS) -> list[str]:
    """Files of the data folders that no package-data pattern matches."""
    missing = []
    for folder in folders:
        found = sorted(path for path in (PACKAGE / folder).rglob("*") if path.is_file())
        if not found:
            raise AssertionError(f"opal_ring/{folder} holds no file")
        for path in found:
            name = path.relative_to(PACKAGE).as_posix()
            if "__pycache__" in name:
                continue
            if not any(fnmatch.fnmatchcase(name, pattern) and name.count("/") == pattern.count("/")
                       for pattern in patterns):
                missing.append(name)
    return missing


def test_every_data_file_is_shipped():
    assert unshipped(shipped_patterns(ROOT / "pyproject.toml")) == []


def test_the_sta_template_is_shipped():
    patterns = shipped_patterns(ROOT / "pyproject.toml")
    assert unshipped(patterns, ("decks",)) == []
    assert (PACKAGE / "decks" / "sta_ring.tcl").is_file()


# the patterns that lost the OpenSTA template
def test_a_deck_template_left_out_is_found():
    assert unshipped(["decks/*.sp", "waveforms/*.csv", "rings/*.txt", "cells/*"]) == ["decks/sta_ring.tcl"]


def test_a_folder_left_out_is_found():
    missing = unshipped(["decks/*", "rings/*", "cells/*"])
    assert missing and all(name.startswith("waveforms/") for name in missing)


def test_the_sample_list_left_out_is_found():
    assert unshipped(["decks/*", "rings/*", "waveforms/*"]) == ["cells/ci.txt"]


def test_garbled_pyproject_fails(tmp_path):
    broken = tmp_path / "pyproject.toml"
    broken.write_text("[tool.setuptools.package-data\nopal_ring = [")
    with pytest.raises(tomllib.TOMLDecodeError):
        shipped_patterns(broken)


def test_pyproject_without_package_data_fails(tmp_path):
    bare = tmp_path / "pyproject.toml"
    bare.write_text("[tool.setuptools]\npackages = [\"opal_ring\"]\n")
    with pytest.raises(KeyError):
        shipped_patterns(bare)
