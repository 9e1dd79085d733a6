# ----------------------------------------------------------------------
# test_cli.py    Refused opal-ring caps command lines
# ----------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from opal_ring import cli
from opal_ring.characterise import characterise, runs, session
from opal_ring.kit import sky130

ROOT     = Path(__file__).parents[1]
EXTRACTS = Path(__file__).parent / "cases" / "extract"

SG13G2_CELLS = ("sg13g2_nor2_1", "sg13g2_nand3_1", "sg13g2_inv_1", "sg13g2_nand2_2", "sg13g2_a21oi_1",
                "sg13g2_nand2_1")
SKY130_CELLS = tuple(f"sky130_fd_sc_hd__{cell}" for cell in
                     ("nand3_1", "nand2_1", "nor3_2", "a21oi_1", "o211ai_1", "inv_8"))


class PoolStarted(Exception):
    pass


# Every route to ngspice or Magic stops the test, and the pool raises its own
# exception so that a command line that gets that far can be told apart.
@pytest.fixture(autouse=True)
def no_simulation(tmp_path, monkeypatch):
    def refuse(*arguments, **options):
        raise AssertionError("the command tried to start ngspice or Magic")

    def pool(*arguments, **options):
        raise PoolStarted(options.get("max_workers"))

    monkeypatch.setattr(characterise, "BUILD", tmp_path / "build")
    monkeypatch.setattr(characterise, "run", refuse)
    monkeypatch.setattr(session, "run", refuse)
    monkeypatch.setattr(sky130, "extract", refuse)
    monkeypatch.setattr(runs, "ProcessPoolExecutor", pool)


def refused(capsys, *arguments) -> str:
    assert cli.main(["caps", *arguments]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.strip().splitlines()
    assert lines[0].startswith("opal-ring: error: ")
    return captured.err


def committed_extractions(build: Path) -> None:
    (build / "extract").mkdir(parents=True)
    for path in EXTRACTS.glob("*.spice"):
        shutil.copy(path, build / "extract" / path.name)


# ----------------------------------------------------------------------
# Kits, cells and corners
# ----------------------------------------------------------------------

def test_unknown_kit_lists_the_kits(capsys):
    message = refused(capsys, "--kit", "nokit", "--cell", "x")
    assert "nokit" in message
    assert "sky130" in message and "sg13g2" in message


def test_unknown_kit_from_the_module(tmp_path):
    done = subprocess.run([sys.executable, "-m", "opal_ring", "caps", "--kit", "nokit", "--cell", "x"],
                          cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": str(ROOT)})
    assert done.returncode == 2
    assert "sky130" in done.stderr and "sg13g2" in done.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("kit, cell, cells", [
    ("sg13g2", "sg13g2_nand4_1", SG13G2_CELLS),
    ("sky130", "sky130_fd_sc_hd__nand4_1", SKY130_CELLS),
])
def test_unknown_cell_lists_the_kit_cells(capsys, kit, cell, cells):
    message = refused(capsys, "--kit", kit, "--cell", cell)
    assert cell in message
    for known in cells:
        assert known in message


def test_cell_of_the_other_kit_is_unknown(capsys):
    message = refused(capsys, "--kit", "sg13g2", "--cell", SKY130_CELLS[1])
    assert "sg13g2_nand2_1" in message


def test_unknown_cell_after_a_known_one(capsys):
    message = refused(capsys, "--kit", "sg13g2", "--cell", "sg13g2_nand2_1", "--cell", "sg13g2_xor2_1")
    assert "sg13g2_xor2_1" in message


@pytest.mark.parametrize("kit, corner, known", [("sg13g2", "tt", "typ"), ("sky130", "typ", "tt")])
def test_unknown_corner_lists_the_corners(capsys, kit, corner, known):
    message = refused(capsys, "--kit", kit, "--cell", "x", "--corner", corner)
    assert repr(corner) in message
    assert f"known corners: {known}" in message


# ----------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------

def test_extracted_refused_for_sg13g2(capsys):
    message = refused(capsys, "--kit", "sg13g2", "--cell", "sg13g2_nand2_1", "--extracted")
    assert "--extracted" in message
    assert "sky130" in message


def test_extracted_accepted_for_sky130(tmp_path):
    committed_extractions(tmp_path / "build")
    with pytest.raises(PoolStarted):
        cli.main(["caps", "--kit", "sky130", "--cell", SKY130_CELLS[1], "--extracted"])


@pytest.mark.parametrize("kit, cells", [("sg13g2", SG13G2_CELLS), ("sky130", SKY130_CELLS)])
def test_no_cell_lists_the_kit_cells(capsys, kit, cells):
    message = refused(capsys, "--kit", kit)
    assert "--cell" in message
    for known in cells:
        assert known in message


@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_jobs_below_one_refused(capsys, jobs):
    message = refused(capsys, "--kit", "sg13g2", "--cell", "sg13g2_nand2_1", "--jobs", jobs)
    assert f"--jobs must be at least 1, not {jobs}" in message


def test_one_job_reaches_the_pool():
    with pytest.raises(PoolStarted) as started:
        cli.main(["caps", "--kit", "sg13g2", "--cell", "sg13g2_nand2_1", "--jobs", "1"])
    assert started.value.args == (1,)


def test_jobs_not_a_number_refused(capsys):
    with pytest.raises(SystemExit) as stopped:
        cli.main(["caps", "--kit", "sg13g2", "--cell", "sg13g2_nand2_1", "--jobs", "two"])
    assert stopped.value.code == 2
    assert "--jobs" in capsys.readouterr().err
