# ----------------------------------------------------------------------
# test_driver.py    Driver waveform: normalisation, fit, file, edges
# ----------------------------------------------------------------------

import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from opal_ring.characterise import driver
from opal_ring.characterise.driver import SHARES, Waveform
from opal_ring.errors import OpalError

HEADER = SimpleNamespace(
    slew_lower       = {"rise": 0.2, "fall": 0.2},
    slew_upper       = {"rise": 0.8, "fall": 0.8},
    input_threshold  = {"rise": 0.5, "fall": 0.5},
    output_threshold = {"rise": 0.5, "fall": 0.5},
    slew_derate      = 1.0,
)

# A rising edge with a dip, a slow foot, a straight middle and a long tail:
# dip to -0.05 at t = 1, foot 0 to 0.2 from t = 2 to 4, middle 0.2 to 0.8 from 4 to 6, tail to 1 at 10.
KNOTS_TIME  = [0.0, 1.0, 2.0, 4.0, 6.0, 10.0, 12.0]
KNOTS_SHARE = [0.0, -0.05, 0.0, 0.2, 0.8, 1.0, 1.0]


def hand_times():
    """By hand: delay threshold at t = 5, slew 6 - 4 = 2, share 0 where the dip ends at t = 2."""
    found = []
    for share in SHARES:
        moment = 2 + share / 0.2 * 2 if share <= 0.2 else 4 + (share - 0.2) / 0.3
        found.append((moment - 5) / 2)
    return np.array(found)


def near(value, expected, tolerance=1e-9):
    return np.allclose(value, expected, rtol=0, atol=tolerance)


# ----------------------------------------------------------------------
# Normalisation
# ----------------------------------------------------------------------

def test_hand_times_at_the_thresholds():
    times = hand_times()
    assert near(times[[0, 4, 10, 16]], [-1.5, -0.5, 0.0, 0.5])


def test_normalised_rising_edge_with_a_dip_and_a_tail():
    found = driver.normalise(KNOTS_TIME, KNOTS_SHARE, 1.0, HEADER, "rise")
    assert near(found, hand_times())


def test_normalised_falling_edge_is_the_mirror():
    volts = 1.2 * (1 - np.array(KNOTS_SHARE))
    time = 1e-12 * np.array(KNOTS_TIME) + 3e-9
    found = driver.normalise(time, volts, 1.2, HEADER, "fall")
    assert near(found, hand_times())


def test_derate_stretches_the_slew():
    header = SimpleNamespace(**{**vars(HEADER), "slew_derate": 0.5})
    found = driver.normalise(KNOTS_TIME, KNOTS_SHARE, 1.0, header, "rise")
    assert near(found, hand_times() / 2)


def test_edge_that_passes_its_threshold_twice_fails():
    time = [0, 1, 2, 3, 4, 5, 6]
    share = [0, -0.05, 0.6, 0.4, 0.8, 1.0, 1.0]
    with pytest.raises(OpalError, match="2 times"):
        driver.normalise(time, share, 1.0, HEADER, "rise")


def test_edge_that_never_leaves_the_rail_below_zero_fails():
    with pytest.raises(OpalError, match="share 0"):
        driver.normalise([0, 1, 2, 3], [0.01, 0.2, 0.8, 1.0], 1.0, HEADER, "rise")


@pytest.mark.parametrize("bad", [[0, 1, 1, 3, 4, 5, 6], [0, 1, 2, 3, np.nan, 5, 6]])
def test_garbled_samples_fail(bad):
    with pytest.raises(OpalError):
        driver.normalise(bad, KNOTS_SHARE, 1.0, HEADER, "rise")


def test_unknown_edge_fails():
    with pytest.raises(OpalError, match="rise or fall"):
        driver.normalise(KNOTS_TIME, KNOTS_SHARE, 1.0, HEADER, "up")


def test_measured_averages_both_edges_and_closes_to_the_rail():
    rise = hand_times()
    fall = rise + 0.1
    found = driver.measured(rise, fall, 0.6)
    assert near(found.times[:-1], rise + 0.05)
    assert near(found.times[-1] - found.times[-2], 0.6)
    assert found.shares[-1] == 1.0 and found.segment == pytest.approx(0.6)


@pytest.mark.parametrize("segment", [0.0, -0.5, float("nan")])
def test_measured_refuses_a_segment_of_no_length(segment):
    with pytest.raises(OpalError, match="segment"):
        driver.measured(hand_times(), hand_times(), segment)


# ----------------------------------------------------------------------
# Segment fit
# ----------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_bisection_finds_the_crossing_in_either_sense(sign):
    # Delay error crosses 0 at 0.7 slews, rising with length (sign 1) or falling (sign -1)
    length, error, tried = driver.bisect(lambda value: sign * 0.1 * (value - 0.7), 0.05, 3.0, 12, 0.005)
    assert length == pytest.approx(0.7, abs=3.0 / 2 ** 12)
    assert abs(error) <= 0.005
    assert len(tried) == 14


def test_bisection_uses_a_fixed_count_of_trials():
    calls = []
    driver.bisect(lambda value: calls.append(value) or value - 1.234, 0.05, 3.0, 5, 0.1)
    assert len(calls) == 7


def test_bisection_without_a_crossing_fails():
    with pytest.raises(OpalError, match="no length"):
        driver.bisect(lambda value: 0.02 + value, 0.05, 3.0, 10, 0.005)


def test_bisection_that_cannot_meet_the_tolerance_fails():
    # A step from -2 % to +2 % at 1 slew: the ends of the last interval are both 2 % off
    with pytest.raises(OpalError, match="past 0.5 %"):
        driver.bisect(lambda value: -0.02 if value < 1 else 0.02, 0.05, 3.0, 10, 0.005)


def test_bisection_just_inside_and_past_the_tolerance():
    assert driver.bisect(lambda value: 0.00499 if value >= 1 else -0.1, 0.05, 3.0, 3, 0.005)[1] == 0.00499
    with pytest.raises(OpalError):
        driver.bisect(lambda value: 0.00501 if value >= 1 else -0.1, 0.05, 3.0, 3, 0.005)


# ----------------------------------------------------------------------
# Edges from the waveform
# ----------------------------------------------------------------------

def ramp(points=5):
    shares = np.linspace(0, 1, points)
    return Waveform(shares * 1.0 - 0.5, shares)


def test_ramp_scale_gives_the_slew_between_thresholds():
    wave = ramp()
    tau = wave.scale(30e-12, HEADER, "rise")
    assert tau == pytest.approx(50e-12)
    points = wave.edge(1e-9, 30e-12, HEADER, "rise", 1.8)
    assert points[0] == (1e-9, 0.0)
    assert points[-1][0] == pytest.approx(1e-9 + 50e-12) and points[-1][1] == pytest.approx(1.8)


def test_falling_edge_runs_from_the_supply_to_ground():
    points = ramp().edge(0.0, 30e-12, HEADER, "fall", 1.2)
    assert points[0][1] == pytest.approx(1.2) and points[-1][1] == pytest.approx(0.0)


def test_unequal_thresholds_scale_each_edge_apart():
    header = SimpleNamespace(**{**vars(HEADER), "slew_lower": {"rise": 0.1, "fall": 0.3},
                                "slew_upper": {"rise": 0.9, "fall": 0.7}})
    wave = ramp()
    assert wave.scale(40e-12, header, "rise") == pytest.approx(50e-12)
    assert wave.scale(40e-12, header, "fall") == pytest.approx(100e-12)


def test_reach_of_a_threshold_on_both_edges():
    wave = Waveform(np.array([0.0, 1.0, 1.5, 4.0]), np.array([0.0, 0.2, 0.8, 1.0]))
    # 20 % to 80 % of swing takes 0.5 units, so a 10 ps slew makes one unit 20 ps
    assert wave.reach(10e-12, HEADER, "rise", 0.8) == pytest.approx(30e-12)
    assert wave.reach(10e-12, HEADER, "fall", 0.8) == pytest.approx(20e-12)
    assert wave.duration(10e-12, HEADER, "rise") == pytest.approx(80e-12)


def test_time_between_points_and_in_the_last_interval():
    wave = Waveform(np.array([-1.0, -0.2, 0.3, 0.9, 2.1]), np.array([0.0, 0.3, 0.5, 0.8, 1.0]))
    assert wave.time_at(0.4) == pytest.approx(0.05)
    assert wave.time_at(0.9) == pytest.approx(1.5)
    assert wave.time_at(1.0) == pytest.approx(2.1)
    with pytest.raises(OpalError):
        wave.time_at(1.01)


def test_pwl_text():
    assert driver.pwl([(1e-12, 0.0), (2.5e-12, 1.8)]) == "1.000000e-12 0 2.500000e-12 1.8"


@pytest.mark.parametrize("times, shares, message", [
    ([0, 1, 1], [0, 0.5, 1], "times do not rise"),
    ([0, 1, 2], [0, 0.6, 0.5], "shares do not rise"),
    ([0, 1, 2], [0, 0.5, 0.99], "share 0 to share 1"),
    ([0, 1, 2], [0.01, 0.5, 1], "share 0 to share 1"),
    ([0, 1], [0, 1], "at least 3"),
])
def test_bad_waveforms_fail(times, shares, message):
    with pytest.raises(OpalError, match=message):
        Waveform(np.array(times, float), np.array(shares, float))


# ----------------------------------------------------------------------
# File
# ----------------------------------------------------------------------

GOOD = """# generated by opal-ring waveform --kit sky130; do not edit
# segment_slews = 0.6
time_slews,share
-0.8,0
0,0.5
0.6,0.8
1.2,1
"""


def test_file_round_trip(tmp_path):
    wave = driver.parse(GOOD, "good")
    assert wave.facts == {"segment_slews": "0.6"}
    assert near(wave.times, [-0.8, 0.0, 0.6, 1.2])
    full = driver.measured(hand_times(), hand_times(), 0.6, wave.facts)
    (tmp_path / "sky130.csv").write_text(driver.text(full, "sky130"))
    again = driver.load("sky130", tmp_path)
    assert near(again.times, full.times, 1e-6) and near(again.shares, full.shares) and again.facts == full.facts


@pytest.mark.parametrize("content, message", [
    (GOOD.replace("# generated by opal-ring waveform", "# made by hand"), "generator"),
    (GOOD.replace("0,0.5", "0;0.5"), "two numbers"),
    (GOOD.replace("0,0.5", "zero,0.5"), "two numbers"),
    (GOOD.replace("0.6,0.8", "-0.1,0.8"), "times do not rise"),
    (GOOD.replace("1.2,1", "1.2,0.95"), "share 1"),
    (GOOD.replace("time_slews,share", "time,volts"), "column line"),
    (GOOD.replace("# segment_slews = 0.6", "# segment 0.6"), "comment line"),
    ("\n".join(GOOD.splitlines()[:3]), "no waveform points"),
])
def test_garbled_file_fails(content, message):
    with pytest.raises(OpalError, match=message):
        driver.parse(content, "bad")


def test_missing_file_names_the_command(tmp_path):
    with pytest.raises(OpalError, match="opal-ring waveform --kit sg13g2"):
        driver.load("sg13g2", tmp_path)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_committed_waveform_reads_and_names_its_generator(kit):
    wave = driver.load(kit)
    assert driver.path(kit).read_text().startswith("# generated by opal-ring waveform --kit " + kit)
    assert near(wave.shares[:-1], SHARES)
    assert 0 < wave.segment < 3
    assert wave.time_at(0.8) - wave.time_at(0.2) == pytest.approx(1.0, abs=1e-5)


# ----------------------------------------------------------------------
# Signoff configuration of the working folder
# ----------------------------------------------------------------------

# An installed package has no signoff folder beside it, so the project's own is read where the command runs
def test_signoff_configuration_is_read_from_the_working_folder(tmp_path, monkeypatch):
    root = Path(__file__).parents[1]
    monkeypatch.chdir(tmp_path)
    with pytest.raises(OpalError, match=r"^signoff/sg13g2\.toml is missing"):
        driver.load("sg13g2")
    shutil.copytree(root / "signoff", tmp_path / "signoff")
    assert driver.load("sg13g2").facts["kit"] == "sg13g2"
