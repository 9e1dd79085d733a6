# ----------------------------------------------------------------------
# test_waveform.py    Chain reading, sign-off line and hand-built decks
# ----------------------------------------------------------------------

import os
import re
from pathlib import Path
from string import Template
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from opal_ring.characterise import driver, session, waveform
from opal_ring.errors import OpalError
from opal_ring.kit import kits

from test_driver import HEADER

ROOT  = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------
# Chain figures on made-up samples
# ----------------------------------------------------------------------

def made_up_chain():
    """Stage 4 rises from 100 to 200 ps and falls from 1100 to 1300 ps; stage 5 answers 30 ps later each time.

    Stage 5 falls linearly from 130 to 210 ps (1 V), so its 50 % point is at 170 ps and its 80 to 20 % slew is
    48 ps. It rises from 1130 to 1250 ps, 50 % at 1190 ps, slew 72 ps. While it falls the next input returns
    2 uA, and while it rises it draws 3 uA: over 0.6 V that is 2e-6 * 48e-12 / 0.6 = 0.16 fF falling and
    3e-6 * 72e-12 / 0.6 = 0.36 fF rising.
    """
    ps = 1e-12
    knots = {
        "s4": ([0, 100, 200, 1100, 1300, 2000], [0, 0, 1, 1, 0, 0]),
        "s5": ([0, 120, 125, 130, 210, 1130, 1250, 1255, 1260, 2000], [1, 1, 1.03, 1, 0, 0, 1, 1.01, 1, 1]),
        "sense": ([0, 130, 130.001, 209.999, 210, 1130, 1130.001, 1249.999, 1250, 2000],
                  [0, 0, -2e-6, -2e-6, 0, 0, 3e-6, 3e-6, 0, 0]),
    }
    time = np.unique(np.concatenate([np.linspace(0, 2000, 20001)] + [np.array(times, float) for times, _ in knots.values()]))
    columns = [time * ps] + [np.interp(time, np.array(times, float), np.array(values, float)) for times, values in knots.values()]
    return np.array(columns)


def test_chain_delays_slews_and_loads_by_hand():
    plan = SimpleNamespace(header=HEADER, corner=SimpleNamespace(vdd=1.0))
    chain = waveform.read_chain(plan, made_up_chain(), 700e-12)
    assert chain.delay["fall"] == pytest.approx(20e-12, abs=1e-16)       # 150 ps input, 170 ps output
    assert chain.delay["rise"] == pytest.approx(-10e-12, abs=1e-16)      # 1200 ps input, 1190 ps output
    assert chain.input_slew["fall"] == pytest.approx(60e-12, abs=1e-16)
    assert chain.input_slew["rise"] == pytest.approx(120e-12, abs=1e-16)
    assert chain.output_slew["fall"] == pytest.approx(48e-12, abs=1e-16)
    assert chain.output_slew["rise"] == pytest.approx(72e-12, abs=1e-16)
    assert chain.load["fall"] == pytest.approx(0.16e-15, rel=1e-3)
    assert chain.load["rise"] == pytest.approx(0.36e-15, rel=1e-3)
    assert chain.mean_delay == pytest.approx(5e-12, abs=1e-16)

    # From the rail to 50 %: 40 ps at 2 uA over 0.5 V falling, 60 ps at 3 uA rising
    assert chain.delay_load["fall"] == pytest.approx(0.16e-15, rel=1e-3)
    assert chain.delay_load["rise"] == pytest.approx(0.36e-15, rel=1e-3)


def test_chain_normalised_edges_cut_the_dip():
    plan = SimpleNamespace(header=HEADER, corner=SimpleNamespace(vdd=1.0))
    chain = waveform.read_chain(plan, made_up_chain(), 700e-12)
    # Falling output: leaves the rail at 130 ps after a bump, 50 % at 170 ps, slew 48 ps
    assert chain.fall[0] == pytest.approx((130 - 170) / 48, abs=1e-6)
    assert chain.fall[-1] == pytest.approx((130 + 0.8 * 80 - 170) / 48, abs=1e-6)
    assert chain.rise[0] == pytest.approx((1130 - 1190) / 72, abs=1e-6)


def test_chain_with_a_missing_edge_fails():
    columns = made_up_chain()
    columns[2] = 1.0
    plan = SimpleNamespace(header=HEADER, corner=SimpleNamespace(vdd=1.0))
    with pytest.raises(OpalError):
        waveform.read_chain(plan, columns, 700e-12)


# ----------------------------------------------------------------------
# Sign-off configuration
# ----------------------------------------------------------------------

def test_signoff_line_from_the_edge_start(tmp_path):
    wave = driver.Waveform(np.array([-0.5, 0.0, 0.5, 1.25]), np.array([0.0, 0.5, 0.8, 1.0]))
    assert waveform.toml_points(wave) == "waveform = [[0.000000, 0], [0.500000, 0.5], [1.000000, 0.8], [1.750000, 1]]"
    path = tmp_path / "nokit.toml"
    path.write_text('include = "x"\n\n[models]\nwaveform = []\n\n[[rebuilt]]\n')
    waveform.write_signoff(wave, path)
    assert "[1.750000, 1]]\n\n[[rebuilt]]" in path.read_text()


@pytest.mark.parametrize("content", ['include = "x"\n', '[models]\nwaveform = []\nwaveform = []\n'])
def test_signoff_without_one_waveform_line_fails(tmp_path, content):
    path = tmp_path / "nokit.toml"
    path.write_text(content)
    with pytest.raises(OpalError, match="one waveform line"):
        waveform.write_signoff(driver.Waveform(np.array([0.0, 1.0, 2.0]), np.array([0.0, 0.5, 1.0])), path)


# The kits whose waveform is committed: every built kit, and a kit measured ahead of its cells
MEASURED = tuple(name for name in kits.KITS if driver.path(name).is_file())


@pytest.mark.parametrize("kit, study", [(name, study) for name in MEASURED
                                        for study in ("", "-mc") if study == "" or kits.kit(name).mismatch])
def test_signoff_declares_the_committed_waveform(kit, study):
    line = re.search(r"^waveform = .*$", (ROOT / "signoff" / f"{kit}{study}.toml").read_text(), re.M)
    assert line and line[0] == waveform.toml_points(driver.load(kit))


# ----------------------------------------------------------------------
# Hand-built decks against the committed waveform and Liberty sample
# ----------------------------------------------------------------------

LIBRARIES = {
    "sky130":     ROOT / "lib" / "sky130" / "tt" / "sky130_fd_sc_hd__nand2_1.lib",
    "sg13g2":     ROOT / "lib" / "sg13g2" / "typ" / "sg13g2_nand2_1.lib",
    "asap7-rvt":  ROOT / "lib" / "asap7-rvt" / "tt" / "NAND2xp33_ASAP7_75t_R.lib",
    "asap7-lvt":  ROOT / "lib" / "asap7-lvt" / "tt" / "NAND2xp33_ASAP7_75t_L.lib",
    "asap7-slvt": ROOT / "lib" / "asap7-slvt" / "tt" / "NAND2xp33_ASAP7_75t_SL.lib",
}
DRIVEN    = {"sky130": "A", "sg13g2": "A"}   # the enable gate's top input; B on every ASAP7 flavour
GRID = (6, 3)                 # slew and load index of the table entry


def hand_edge(times, shares, start, slew, vdd, rising, low=0.2, high=0.8):
    """PWL text of one edge: LOW to HIGH of swing spans SLEW, and the edge leaves its rail at START."""
    first, last = (low, high) if rising else (1 - high, 1 - low)
    unit = slew / (np.interp(last, shares, times) - np.interp(first, shares, times))
    moments = start + (times - times[0]) * unit
    volts = shares * vdd if rising else (1 - shares) * vdd
    rail = 0 if rising else vdd
    return f"0 {rail} " + " ".join(f"{moment:.6e} {volt:.6g}" for moment, volt in zip(moments, volts)), moments[-1]


def entry(kit: str, table: str):
    """(slew s, load F, value s) of the driven-input-to-Y table at GRID in the committed sample."""
    library = parse_liberty(LIBRARIES[kit].read_text())
    cell = library.get_groups("cell")[0]
    pin = next(pin for pin in cell.get_groups("pin") if str(pin.args[0]) == "Y")
    driven = DRIVEN.get(kit, "B")
    timing = next(group for group in pin.get_groups("timing")
                  if str(group.get_attribute("related_pin")).strip('"') == driven)
    group = timing.get_groups(table)[0]
    unit = {'"1ns"': 1e-9, '"1ps"': 1e-12}[str(library.get_attribute("time_unit"))]
    capacitance = {"pf": 1e-12, "ff": 1e-15}[str(library.get_attributes("capacitive_load_unit")[0][1]).lower()]
    slews, loads = group.get_array("index_1").ravel(), group.get_array("index_2").ravel()
    i, j = GRID
    return slews[i] * unit, loads[j] * capacitance, group.get_array("values")[i][j] * unit


@pytest.mark.spice
@pytest.mark.parametrize("kit_name", kits.built())
def test_hand_deck_meets_the_chain_and_the_table(kit_name, tmp_path):
    kit = kits.kit(kit_name)
    wave = driver.load(kit_name)
    facts = {name: float(value) for name, value in wave.facts.items() if name.endswith(("_ps", "_ff", "_pct"))}
    typical = kit.corners[next(iter(kit.corners))]
    vdd, header = typical.vdd, kits.read_header(typical.liberty)
    times, shares = wave.times, wave.shares

    slew, load, fall = entry(kit_name, "cell_fall")
    _, _, rise = entry(kit_name, "cell_rise")
    fields, ends = {}, []
    for name, edge_slew, rising in (("chain_rise", facts["chain_input_slew_fall_ps"] * 1e-12, True),
                                    ("chain_fall", facts["chain_input_slew_rise_ps"] * 1e-12, False),
                                    ("grid_rise", slew, True), ("grid_fall", slew, False)):
        edge = "rise" if rising else "fall"
        fields[name], end = hand_edge(times, shares, 100e-12, edge_slew, vdd, rising, header.slew_lower[edge],
                                      header.slew_upper[edge])
        ends.append(end)
    netlist = (CASES / "extract" / "sky130_fd_sc_hd__nand2_1.spice" if kit.extracted
               else kit.cell_netlist(kit.enable, tmp_path / "build"))
    deck = Template((CASES / "waveform" / f"{kit_name}_nand2_1.sp").read_text()).substitute(
        fields, pdk_root=os.environ.get("PDK_ROOT", "/opt/pdk"), netlist=netlist,
        chain_load_fall=f"{facts['delay_load_fall_ff']}f", chain_load_rise=f"{facts['delay_load_rise_ff']}f",
        grid_load=f"{load:.6e}", stop=f"{max(ends) + 2e-9:.6e}")
    log, _ = session.run(deck, tmp_path / "run", list(kit.spiceinit), kit.environment)
    values = session.parse_values(log, ["chain_fall", "chain_rise", "grid_fall", "grid_rise"])

    # The fitted stage meets the chain's mean of rise and fall delay
    chain = (facts["chain_delay_rise_ps"] + facts["chain_delay_fall_ps"]) / 2 * 1e-12
    stage = (values["chain_rise"] + values["chain_fall"]) / 2
    assert stage / chain - 1 == pytest.approx(facts["stage_error_pct"] / 100, abs=0.002)
    assert abs(stage / chain - 1) <= waveform.FIT_TOLERANCE + 0.002

    # One table entry of each edge within 1 %
    assert values["grid_fall"] == pytest.approx(fall, rel=0.01)
    assert values["grid_rise"] == pytest.approx(rise, rel=0.01)


# ----------------------------------------------------------------------
# Smallest step limit of any session
# ----------------------------------------------------------------------

@pytest.mark.spice
@pytest.mark.magic
@pytest.mark.parametrize("kit_name", MEASURED)
def test_smallest_step_runs_with_the_waveform(kit_name, tmp_path, monkeypatch):
    import dataclasses
    import shutil

    from opal_ring.characterise import characterise

    monkeypatch.setattr(characterise, "BUILD", tmp_path)
    (tmp_path / "extract").mkdir()
    for path in (CASES / "extract").glob("*.spice"):
        shutil.copy(path, tmp_path / "extract" / path.name)

    # The point whose transient takes the smallest step limit, over every cell of the kit
    kit = kits.kit(kit_name)
    corner = kits.corner(kit, None)
    chosen = None
    for cell in kit.cells:
        plan = characterise.plan(kit, corner, cell)
        for point in plan.points:
            step = characterise.pulse(plan, point)[2] / characterise.STEPS_PER_RUN
            if chosen is None or step < chosen[0]:
                chosen = (step, plan, point)
    step, plan, point = chosen
    assert point.slew == characterise.FIRST_SLEW

    # The transient as the session runs it: the point with the rest of its group
    group = next(group for group in characterise.groups(plan) if point in group)
    single = dataclasses.replace(plan, points=group, dc_vectors=[])
    deck, names, files = characterise.render(single)
    assert deck.count("\ntran ") == 1
    job = characterise.Session(single, deck, names, files, tmp_path / "runs" / "smallest")
    entry, cached = characterise.run(job)
    assert not cached
    assert all(np.isfinite(value) for value in entry["values"].values())
    for member in group:
        assert entry["values"][f"{member.name}_t1"] > 0 and entry["values"][f"{member.name}_t2"] > 0


# ----------------------------------------------------------------------
# Committed waveform against one measured again
# ----------------------------------------------------------------------

def wave(times, **facts):
    return driver.Waveform(np.array(times, float), np.array([0.0, 0.5, 1.0]), facts)


def test_equal_waveforms_have_no_difference():
    assert waveform.differences(wave([-1, 0, 1.2], segment_slews="0.6"), wave([-1, 0, 1.2], segment_slews="0.6")) == []


@pytest.mark.parametrize("shift", [0.9e-5, -0.9e-5])
def test_rounding_is_no_difference(shift):
    assert waveform.differences(wave([-1, 0, 1.2]), wave([-1, 0, 1.2 + shift])) == []


@pytest.mark.parametrize("shift", [1.1e-5, -1.1e-5])
def test_time_past_the_rounding_differs(shift):
    assert waveform.differences(wave([-1, 0, 1.2]), wave([-1, 0, 1.2 + shift])) == [
        f"share 1 at 1.200000 slews, measured now at {1.2 + shift:.6f}"]


@pytest.mark.parametrize("old, new, differs", [("57.2494", "57.2494", False), ("57.2494", "57.2594", True),
                                               ("9 gates", "7 gates", True)])
def test_chain_figures_compared(old, new, differs):
    found = waveform.differences(wave([-1, 0, 1.2], chain=old), wave([-1, 0, 1.2], chain=new))
    assert bool(found) == differs


def test_a_missing_figure_differs():
    assert waveform.differences(wave([-1, 0, 1.2], trials="12"), wave([-1, 0, 1.2])) == ["trials is 12, measured now as None"]
