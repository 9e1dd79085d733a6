# ----------------------------------------------------------------------
# test_measure.py    Crossings, charge capacitance and wrdata reading
# ----------------------------------------------------------------------

import math
import subprocess

import numpy as np
import pytest

from opal_ring.characterise.measure import charge_capacitance, charge_from_rail, crossing, read_wrdata
from opal_ring.errors import OpalError


def near(expected, rel=1e-9):
    # pytest.approx adds an absolute tolerance of 1e-12 by default, which would pass any fF or ps value
    return pytest.approx(expected, rel=rel, abs=0.0)

# Two rising and two falling edges, sampled every 1 ps
TIME = np.arange(0.0, 9.0) * 1e-12
PULSES = np.array([0.0, 1.0, 2.0, 1.0, 0.0, 1.0, 2.0, 1.0, 0.0])


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

def test_crossing_interpolates_between_samples():
    assert crossing(TIME, PULSES, 0.25, "rise") == near(0.25e-12)
    assert crossing(TIME, PULSES, 1.6, "fall") == near(2.4e-12)


def test_crossing_on_a_sample_counts_once():
    assert crossing(TIME, PULSES, 1.0, "rise") == near(1e-12)
    assert crossing(TIME, PULSES, 1.0, "rise", after=1e-12) == near(5e-12)


def test_crossing_after_just_before_and_at_the_first():
    first = 0.25e-12
    assert crossing(TIME, PULSES, 0.25, "rise", after=first * (1 - 1e-9)) == near(first)
    assert crossing(TIME, PULSES, 0.25, "rise", after=first) == near(4.25e-12)


def test_crossing_after_skips_to_second_fall():
    assert crossing(TIME, PULSES, 0.5, "fall", after=4e-12) == near(7.5e-12)


def test_crossing_missing_fails():
    with pytest.raises(OpalError, match="no rise crossing of 2.5"):
        crossing(TIME, PULSES, 2.5, "rise")
    with pytest.raises(OpalError, match="no fall crossing"):
        crossing(TIME, PULSES, 0.5, "fall", after=7.6e-12)


def test_crossing_rejects_garbled_input():
    with pytest.raises(OpalError, match="9 samples but voltage has 8"):
        crossing(TIME, PULSES[:-1], 1.0, "rise")
    with pytest.raises(OpalError, match="non-finite"):
        crossing(TIME, np.where(PULSES == 2.0, math.nan, PULSES), 0.5, "rise")
    with pytest.raises(OpalError, match="time holds a non-finite"):
        crossing(np.where(TIME == 3e-12, math.inf, TIME), PULSES, 0.5, "rise")
    with pytest.raises(OpalError, match="not strictly increasing"):
        crossing(np.where(TIME == 3e-12, 2e-12, TIME), PULSES, 0.5, "rise")
    with pytest.raises(OpalError, match="edge 'up'"):
        crossing(TIME, PULSES, 0.5, "up")
    with pytest.raises(OpalError, match="level"):
        crossing(TIME, PULSES, math.nan, "rise")


# ----------------------------------------------------------------------
# Charge capacitance
# ----------------------------------------------------------------------

# A 2 fF load ramped at 0.5 V/ps takes 1 mA, and the sampling is coarse so that
# every crossing of the window falls between samples
RAMP_TIME = np.arange(0.0, 5.0) * 1e-12
RAMP_UP = np.arange(0.0, 5.0) * 0.5
LOAD = 2e-15
SOURCE = -LOAD * 0.5e12


def test_charge_capacitance_rise_between_samples():
    # crossings at 0.6 ps and 3.4 ps, so snapping to samples would give 1.43 or 2.86 fF
    value = charge_capacitance(RAMP_TIME, RAMP_UP, np.full(5, SOURCE), 0.3, 1.7, "rise")
    assert value == near(LOAD, 1e-12)


def test_charge_capacitance_fall():
    value = charge_capacitance(RAMP_TIME, RAMP_UP[::-1], np.full(5, -SOURCE), 0.3, 1.7, "fall")
    assert value == near(LOAD, 1e-12)


def test_charge_capacitance_follows_varying_current():
    # load of (1 + v) x 2 fF, which averages 4 fF over 0.5 V to 1.5 V
    time = np.linspace(0.0, 4e-12, 401)
    volts = time * 0.5e12
    current = SOURCE * (1.0 + volts)
    value = charge_capacitance(time, volts, current, 0.5, 1.5, "rise")
    assert value == near(2.0 * LOAD, 1e-6)


def test_charge_capacitance_wrong_sign_fails():
    with pytest.raises(OpalError, match="not a positive number"):
        charge_capacitance(RAMP_TIME, RAMP_UP, np.full(5, -SOURCE), 0.3, 1.7, "rise")
    with pytest.raises(OpalError, match="not a positive number"):
        charge_capacitance(RAMP_TIME, RAMP_UP[::-1], np.full(5, SOURCE), 0.3, 1.7, "fall")


def test_charge_capacitance_swapped_edge_fails():
    with pytest.raises(OpalError, match="no fall crossing"):
        charge_capacitance(RAMP_TIME, RAMP_UP, np.full(5, SOURCE), 0.3, 1.7, "fall")


def test_charge_capacitance_rejects_garbled_input():
    current = np.full(5, SOURCE)
    with pytest.raises(OpalError, match="not above"):
        charge_capacitance(RAMP_TIME, RAMP_UP, current, 1.7, 0.3, "rise")
    with pytest.raises(OpalError, match="not above"):
        charge_capacitance(RAMP_TIME, RAMP_UP, current, 1.0, 1.0, "rise")
    with pytest.raises(OpalError, match="current has 4"):
        charge_capacitance(RAMP_TIME, RAMP_UP, current[:4], 0.3, 1.7, "rise")
    with pytest.raises(OpalError, match="current holds a non-finite"):
        charge_capacitance(RAMP_TIME, RAMP_UP, np.where(RAMP_UP == 1.0, math.nan, current), 0.3, 1.7, "rise")
    with pytest.raises(OpalError, match="no rise crossing"):
        charge_capacitance(RAMP_TIME, RAMP_UP, current, 0.3, 2.5, "rise")


# ----------------------------------------------------------------------
# Charge from the rail
# ----------------------------------------------------------------------

def test_charge_from_rail_of_a_linear_load():
    # 2 fF from 0 V at 0 ps to the 1 V threshold at 2 ps
    value = charge_from_rail(RAMP_TIME, RAMP_UP, np.full(5, SOURCE), 0.0, 0.0, 1.0, "rise")
    assert value == near(LOAD, 1e-12)


def test_charge_from_rail_weighs_the_charge_before_the_threshold():
    # Load of (1 + v) x 2 fF: from 0 V to 1 V it averages 3 fF, where 0.5 V to 1.5 V gives 4 fF
    time = np.linspace(0.0, 4e-12, 401)
    volts = time * 0.5e12
    current = SOURCE * (1.0 + volts)
    assert charge_from_rail(time, volts, current, 0.0, 0.0, 1.0, "rise") == near(1.5 * LOAD, 1e-6)


def test_charge_from_rail_falling():
    falling = 2.0 - RAMP_UP
    assert charge_from_rail(RAMP_TIME, falling, np.full(5, -SOURCE), 0.0, 2.0, 1.0, "fall") == near(LOAD, 1e-12)


@pytest.mark.parametrize("start, rail, level, edge, message", [
    (0.0, 0.0, 1.0, "fall", "does not move towards"),
    (0.0, 1.0, 0.5, "rise", "does not move towards"),
    (-1e-12, 0.0, 1.0, "rise", "outside the waveform"),
    (0.0, 0.0, 2.5, "rise", "no rise crossing"),
    (0.0, 0.0, math.nan, "rise", "not finite"),
])
def test_charge_from_rail_refuses_bad_windows(start, rail, level, edge, message):
    with pytest.raises(OpalError, match=message):
        charge_from_rail(RAMP_TIME, RAMP_UP, np.full(5, SOURCE), start, rail, level, edge)


def test_charge_from_rail_wrong_sign_fails():
    with pytest.raises(OpalError, match="not a positive number"):
        charge_from_rail(RAMP_TIME, RAMP_UP, np.full(5, -SOURCE), 0.0, 0.0, 1.0, "rise")


# ----------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------

HEADER = " time            v(in)           i(vin)         \n"


def write_rows(path, rows, header=HEADER):
    path.write_text(header + "".join(" " + "  ".join(rows_line) + " \n" for rows_line in rows))
    return path


def good_rows(count):
    return [(f"{k * 1e-12:.8e}", f"{k * 0.1:.8e}", f"{-1.8e-4:.8e}") for k in range(count)]


def test_read_wrdata_shape_and_values(tmp_path):
    data = read_wrdata(write_rows(tmp_path / "ramp.txt", good_rows(4)), 2)
    assert data.shape == (3, 4)
    assert data[0].tolist() == near([0.0, 1e-12, 2e-12, 3e-12])
    assert data[1, 3] == near(0.3)
    assert data[2].tolist() == near([-1.8e-4] * 4)


def test_read_wrdata_three_rows_pass_two_fail(tmp_path):
    assert read_wrdata(write_rows(tmp_path / "three.txt", good_rows(3)), 2).shape == (3, 3)
    with pytest.raises(OpalError, match="two.txt: 2 data rows"):
        read_wrdata(write_rows(tmp_path / "two.txt", good_rows(2)), 2)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(OpalError, match="absent.txt"):
        read_wrdata(tmp_path / "absent.txt", 2)


def test_read_wrdata_wrong_column_count(tmp_path):
    path = write_rows(tmp_path / "ramp.txt", good_rows(4))
    with pytest.raises(OpalError, match="ramp.txt: header names 3 vectors, expected 4"):
        read_wrdata(path, 3)
    with pytest.raises(OpalError, match="ramp.txt: header names 3 vectors, expected 2"):
        read_wrdata(path, 1)


def test_read_wrdata_short_row(tmp_path):
    rows = good_rows(4)
    rows[2] = rows[2][:2]
    with pytest.raises(OpalError, match="short.txt: line 4 has 2 values"):
        read_wrdata(write_rows(tmp_path / "short.txt", rows), 2)


@pytest.mark.parametrize("field, message", [("1.0e-3x", "not a number"), ("nan", "non-finite"), ("inf", "non-finite")])
def test_read_wrdata_bad_value(tmp_path, field, message):
    rows = good_rows(4)
    rows[1] = (rows[1][0], field, rows[1][2])
    with pytest.raises(OpalError, match=f"bad.txt: line 3 .*{message}"):
        read_wrdata(write_rows(tmp_path / "bad.txt", rows), 2)


def test_read_wrdata_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(OpalError, match="empty.txt: wrdata file is empty"):
        read_wrdata(path, 2)


# ----------------------------------------------------------------------
# Hand calculation on an ngspice run
# ----------------------------------------------------------------------

RAMP_DECK = """\
* ramp into an ideal 10 fF capacitor
vin in 0 pwl(0 0 100p 0 200p 1.8 400p 1.8 500p 0)
cload in 0 10f
.control
set wr_singlescale
set wr_vecnames
tran 0.1p 600p 0 0.5p
wrdata ramp.txt v(in) i(vin)
.endc
.end
"""


@pytest.mark.spice
def test_charge_capacitance_against_hand_calculation(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "deck.sp").write_text(RAMP_DECK)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    time, volts, current = read_wrdata(tmp_path / "ramp.txt", 2)

    # 1.8 V in 100 ps into 10 fF is 0.18 mA, drawn out of the source's + terminal on the rise
    capacitance = 10e-15
    middle = np.argmin(abs(time - 150e-12))
    assert current[middle] == near(-capacitance * 1.8 / 100e-12, 1e-3)

    # 20 to 80 % of 1.8 V on each edge
    rise = charge_capacitance(time, volts, current, 0.36, 1.44, "rise")
    fall = charge_capacitance(time, volts, current, 0.36, 1.44, "fall")
    assert rise == near(capacitance, 0.005)
    assert fall == near(capacitance, 0.005)

    # rising window given as a fall
    rising = time < 300e-12
    with pytest.raises(OpalError):
        charge_capacitance(time[rising], volts[rising], current[rising], 0.36, 1.44, "fall")

    # Half the window moves half the charge, and a divisor that ignored it would read 20 fF
    half = charge_capacitance(time, volts, current, 0.36, 0.90, "rise")
    assert half == near(capacitance, 0.005)
    assert abs(2.0 * half / capacitance - 1.0) > 0.005
