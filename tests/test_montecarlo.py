# ----------------------------------------------------------------------
# test_montecarlo.py    σ/μ intervals, F test, check --mc and datasheet
# ----------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import special, stats

from conftest import passed
from opal_ring import cli
from opal_ring.check import check, montecarlo
from opal_ring.errors import OpalError
from opal_ring.ring import bench, ring

ROOT     = Path(__file__).parents[1]
LIMITS   = ROOT / "signoff"
CI_LIST  = ROOT / "opal_ring" / "rings" / "mc_ci.txt"
STUDY    = ROOT / "opal_ring" / "rings" / "mc.txt"
SG13G2   = Path(__file__).parent / "cases" / "montecarlo" / "sg13g2_nand3_1.txt"
RUN      = check.Run("abc1234", "2026-12-21 00:10 UTC", "opal-ring check --mc --rings opal_ring/rings/mc_ci.txt")
SEED     = 20261221


def f_cdf(value, numerator, denominator):
    """The F distribution's CDF from the regularized incomplete beta function."""
    return special.betainc(numerator / 2, denominator / 2, numerator * value / (numerator * value + denominator))


# ----------------------------------------------------------------------
# Made-up reports
# ----------------------------------------------------------------------

def rings_of(path, kit=None):
    return [req for req in bench.read_list(path) if kit in (None, req.kit)]


def made_up(rings, sigma=None, nominal=None):
    """{bench name: (nominal s, mean s, σ/μ)} of one kit's rings: 1400 ps and 100 ps more for each ring after
    the first, the mean 0.2 % above the nominal."""
    found = {}
    for index, req in enumerate(rings):
        name = bench.name(req)
        period = (nominal or {}).get(name, (1400 + 100 * index) * 1e-12)
        found[name] = (period, period * 1.002, (sigma or {}).get(name, 0.006))
    return found


def figures(values):
    body = {}
    for name, (nominal, mean, sigma) in values.items():
        for kind, value in (("nominal", nominal), ("mean", mean), ("sigma", sigma)):
            body[f"spec.{name}_{kind}"] = {"value": value, "recorded": False, "scale": None}
    return body


def write_report(folder, name, values, spec=True):
    body = {"version": "1.6c", "name": name, "verdict": "OPEN", "figures": {}, "checks": {}}
    if spec:
        body["checks"]["spec"] = {"status": "n/a", "seconds": 136.3, "items": [], "figures": figures(values)}
        body["figures"] = {key: entry["value"] for key, entry in body["checks"]["spec"]["figures"].items()}
    path = Path(folder) / name / "report.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(body))
    return path


def references_from(values, kits=None):
    """A stand-in for the ring transient reference that gives each ring's nominal period; KITS maps a kit to its
    values where several kits share bench names."""
    return lambda req: ((kits or {}).get(req.kit, values)[bench.name(req)][0], 60.0)


@pytest.fixture
def no_transient(monkeypatch):
    def refuse(req):
        raise AssertionError("a ring transient was started")

    monkeypatch.setattr(montecarlo, "reference_period", refuse)


# ----------------------------------------------------------------------
# Chi-square interval
# ----------------------------------------------------------------------

def test_interval_against_the_chi_square_table():
    # chi-square quantiles of 9 degrees of freedom from a printed table
    low, high = montecarlo.interval(0.006, 10)
    assert low == pytest.approx(0.006 * math.sqrt(9 / 19.023), rel=1e-4)
    assert high == pytest.approx(0.006 * math.sqrt(9 / 2.700), rel=1e-4)


def test_interval_at_a_hundred_samples():
    low, high = montecarlo.interval(0.0055, 100)
    assert low == pytest.approx(0.0055 * math.sqrt(99 / stats.chi2.ppf(0.975, 99)), rel=1e-12)
    assert high == pytest.approx(0.0055 * math.sqrt(99 / stats.chi2.ppf(0.025, 99)), rel=1e-12)
    assert low < 0.0055 < high


@pytest.mark.parametrize("samples", [1, 0, 2.5, True])
def test_interval_needs_two_samples(samples):
    with pytest.raises(OpalError):
        montecarlo.interval(0.006, samples)


# ----------------------------------------------------------------------
# F test
# ----------------------------------------------------------------------

def test_f_test_against_the_table_in_both_orders():
    # F(0.975; 9, 9) = 4.026 from a printed table, and F(0.025; 9, 9) is its inverse
    top = montecarlo.f_test(0.0075, 10, 0.005, 10)
    bottom = montecarlo.f_test(0.005, 10, 0.0075, 10)
    p = 2 * min(f_cdf(2.25, 9, 9), 1 - f_cdf(2.25, 9, 9))
    assert top.statistic == pytest.approx(2.25, rel=1e-12)
    assert top.ratio == pytest.approx(1.5, rel=1e-12)
    assert (top.low, top.high) == pytest.approx((math.sqrt(2.25 / 4.026), math.sqrt(2.25 * 4.026)), rel=1e-4)
    assert top.p == pytest.approx(p, rel=1e-9)
    assert bottom.statistic == pytest.approx(1 / 2.25, rel=1e-12)
    assert (bottom.low, bottom.high) == pytest.approx((1 / top.high, 1 / top.low), rel=1e-9)
    assert bottom.p == pytest.approx(p, rel=1e-9)
    assert not top.rejects and not bottom.rejects


@pytest.mark.parametrize("order", [1, -1])
def test_f_test_with_unequal_counts_in_both_orders(order):
    (first, first_count), (second, second_count) = [(0.0070, 30), (0.0056, 60)][::order]
    found = montecarlo.f_test(first, first_count, second, second_count)
    statistic = (first / second) ** 2
    numerator, denominator = first_count - 1, second_count - 1
    below = f_cdf(statistic, numerator, denominator)
    assert found.p == pytest.approx(2 * min(below, 1 - below), rel=1e-9)
    assert found.low == pytest.approx(math.sqrt(statistic / stats.f.ppf(0.975, numerator, denominator)), rel=1e-12)
    assert found.high == pytest.approx(math.sqrt(statistic / stats.f.ppf(0.025, numerator, denominator)), rel=1e-12)


def test_paired_samples_reject_less_often_than_the_level():
    # Pairs drawn with a correlation of 0.5 and equal σ/μ, as signoff's shared seeds give a cell's rings
    rng = np.random.default_rng(SEED)
    covariance = [[1.0, 0.5], [0.5, 1.0]]
    rejected = 0
    for _ in range(400):
        drawn = rng.multivariate_normal([0.0, 0.0], covariance, size=100)
        top, bottom = 1.4e-9 * (1 + 0.006 * drawn[:, 0]), 1.7e-9 * (1 + 0.006 * drawn[:, 1])
        spread = [values.std(ddof=1) / values.mean() for values in (top, bottom)]
        rejected += montecarlo.f_test(spread[0], 100, spread[1], 100).rejects
    assert rejected / 400 < 0.05


@pytest.mark.parametrize("first, second", [(0.0, 0.006), (0.006, -0.006), (float("nan"), 0.006), (0.006, "0.006")])
def test_garbled_spread_fails_the_f_test(first, second):
    with pytest.raises(OpalError):
        montecarlo.f_test(first, 100, second, 100)


# ----------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------

@pytest.mark.parametrize("first, second, verdict", [
    (0.009, 0.006, "holds"),                # a ratio of 1.5 at 100 samples is decided
    (0.006, 0.009, "does not hold"),
    (0.006, 0.006, "not decided"),
    (0.0065, 0.006, "not decided"),
    (0.006, 0.0065, "not decided"),
])
def test_verdict_at_a_hundred_samples(first, second, verdict):
    assert montecarlo.f_test(first, 100, second, 100).verdict == verdict


def test_least_decided_ratio_at_a_hundred_samples():
    least = montecarlo.least_decided(100)
    assert least == pytest.approx(math.sqrt(stats.f.ppf(0.975, 99, 99)), rel=1e-12)
    assert montecarlo.f_test(least * 1.001, 100, 1.0, 100).verdict == "holds"
    assert montecarlo.f_test(least * 0.999, 100, 1.0, 100).verdict == "not decided"


@pytest.mark.parametrize("verdicts, found", [
    (["holds", "holds"], "holds"),
    (["holds", "not decided"], "not decided"),
    (["not decided", "does not hold"], "does not hold"),
    (["does not hold", "holds"], "does not hold"),
])
def test_combined_verdict(verdicts, found):
    assert montecarlo.combined(verdicts) == found


def test_claim_without_a_pair_fails():
    with pytest.raises(OpalError):
        montecarlo.combined([])


def evaluated(values, list_path=SG13G2):
    rings = rings_of(list_path)
    report = montecarlo.Report(rings[0].kit, rings[0].kit, Path("report.json"), 1.0, {
        req: montecarlo.Figures(*values[bench.name(req)][:3], 100, 100) for req in rings}, 0.0)
    return montecarlo.evaluate(report, rings, {req: (values[bench.name(req)][0], 1.0) for req in rings})


def test_equal_spread_with_unequal_means_is_not_decided():
    # A test on raw periods would call the slower bottom ring more variable: its σ is 1.5 times the top's
    values = {"ring_nand3_1_a": (1.4e-9, 1.4e-9, 0.006), "ring_nand3_1_b": (1.7e-9, 1.7e-9, 0.006),
              "ring_nand3_1_c": (2.1e-9, 2.1e-9, 0.006)}
    pairs, notes = montecarlo.stack_pairs(evaluated(values))
    assert notes == [] and len(pairs) == 1
    assert (pairs[0].first.pin, pairs[0].second.pin, pairs[0].network) == ("A", "C", "n")
    assert pairs[0].test.verdict == "not decided"
    assert pairs[0].speed_pct == pytest.approx(100 * (1.4 / 2.1 - 1), rel=1e-9)
    assert montecarlo.f_test(0.006 * 2.1, 100, 0.006 * 1.4, 100).rejects


@pytest.mark.parametrize("order", [1, -1])
def test_ratio_of_one_and_a_half_is_decided_in_both_orders(order):
    top, bottom = (0.009, 0.006)[::order]
    values = {"ring_nand3_1_a": (1.4e-9, 1.4e-9, top), "ring_nand3_1_b": (1.6e-9, 1.6e-9, 0.007),
              "ring_nand3_1_c": (1.7e-9, 1.7e-9, bottom)}
    pairs, _ = montecarlo.stack_pairs(evaluated(values))
    assert pairs[0].test.verdict == ("holds" if order == 1 else "does not hold")


def test_stack_without_its_bottom_ring_is_named():
    rings = [item for item in evaluated({"ring_nand3_1_a": (1.4e-9, 1.4e-9, 0.006), "ring_nand3_1_b": (1.6e-9, 1.6e-9, 0.006),
                                         "ring_nand3_1_c": (1.7e-9, 1.7e-9, 0.006)}) if item.pin != "C"]
    pairs, notes = montecarlo.stack_pairs(rings)
    assert pairs == [] and notes == ["the ring list holds no ring of sg13g2 sg13g2_nand3_1:C, so its NMOS stack is "
                                     "not compared"]


# ----------------------------------------------------------------------
# Bounds of the nominal and the mean
# ----------------------------------------------------------------------

def bounded(nominal, mean, reference):
    rings = rings_of(SG13G2)
    item = montecarlo.Ring(rings[0], {"A": {"n": 0, "p": 0}}, montecarlo.Figures(nominal, mean, 0.006, 10, 10),
                           reference)
    return {row.role: row for row in item.comparisons("sg13g2")}


@pytest.mark.parametrize("share, passed", [(1.000999, True), (1.001001, False), (0.999001, True), (0.998999, False)])
def test_nominal_against_the_ring_transient(share, passed):
    row = bounded(1.4e-9 * share, 1.4e-9 * share, 1.4e-9)["nominal period"]
    assert row.passed is passed and row.gated and row.reference == "mc"


@pytest.mark.parametrize("share, passed", [(1.00999, True), (1.01001, False), (0.99001, True), (0.98999, False)])
def test_mean_against_the_nominal(share, passed):
    row = bounded(1.4e-9, 1.4e-9 * share, 1.4e-9)["sample mean"]
    assert row.passed is passed and row.gated


# ----------------------------------------------------------------------
# Reading signoff's report
# ----------------------------------------------------------------------

def test_complete_report_gives_every_ring(tmp_path):
    rings = rings_of(CI_LIST)
    values = made_up(rings_of(CI_LIST, "sg13g2"))
    report, failures = montecarlo.read_report(write_report(tmp_path, "sg13g2", values), rings, folder=LIMITS)
    assert failures == []
    assert report.kit == "sg13g2" and report.seconds == 136.3
    first = report.figures[rings[3]]
    assert (first.nominal, first.sigma, first.mean_samples, first.samples) == (values["ring_nand3_1_a"][0], 0.006, 10, 10)


def garbled(tmp_path, case):
    rings = rings_of(CI_LIST)
    values = made_up(rings_of(CI_LIST, "sg13g2"))
    path = write_report(tmp_path, "sg13g2", values, spec=case != "no spec check")
    body = json.loads(path.read_text())
    table = body["checks"].get("spec", {}).get("figures", {})
    if case == "row missing":
        del table["spec.ring_nand3_1_b_sigma"]
    elif case in ("string", "nan", "negative", "zero", "null"):
        table["spec.ring_nand3_1_b_mean"]["value"] = {"string": "1.58e-9", "nan": float("nan"), "negative": -1.58e-9,
                                                      "zero": 0.0, "null": None}[case]
    path.write_text(json.dumps(body))
    return rings, path


@pytest.mark.parametrize("case, message", [
    ("no spec check", "has no spec check"),
    ("row missing", "sg13g2_nand3_1:B has no figure spec.ring_nand3_1_b_sigma"),
    ("string", "spec.ring_nand3_1_b_mean is '1.58e-9', not a finite positive number"),
    ("nan", "spec.ring_nand3_1_b_mean is nan, not a finite positive number"),
    ("negative", "spec.ring_nand3_1_b_mean is -1.58e-09, not a finite positive number"),
    ("zero", "not a finite positive number"),
    ("null", "not a finite positive number"),
])
def test_garbled_report_fails(tmp_path, case, message):
    rings, path = garbled(tmp_path, case)
    report, failures = montecarlo.read_report(path, rings, folder=LIMITS)
    assert len(failures) == 1 and message in failures[0]
    assert report is None or rings[4] not in report.figures


@pytest.mark.parametrize("sigma, message", [
    (0.5000001, "is 0.5000001, past 0.5, a σ/μ of 50 % that no ring reaches"),
    (1e300, "is 1e+300, past 0.5, a σ/μ of 50 % that no ring reaches"),
    (float("nan"), "is nan, not a finite positive number"),
    (float("inf"), "is inf, not a finite positive number"),
    (0.0, "is 0.0, not a finite positive number"),
    (-0.006, "is -0.006, not a finite positive number"),
])
def test_garbled_spread_fails_the_report(tmp_path, sigma, message):
    rings = rings_of(CI_LIST)
    values = made_up(rings_of(CI_LIST, "sg13g2"), sigma={"ring_nand3_1_b": sigma})
    path = write_report(tmp_path, "sg13g2", values)
    report, failures = montecarlo.read_report(path, rings, folder=LIMITS)
    assert failures == [f"{path}: spec.ring_nand3_1_b_sigma {message}"]
    assert rings[4] not in report.figures


@pytest.mark.parametrize("sigma", [0.4999999, 0.5])
def test_spread_just_under_the_bound_is_read(tmp_path, sigma):
    rings = rings_of(CI_LIST)
    values = made_up(rings_of(CI_LIST, "sg13g2"), sigma={"ring_nand3_1_b": sigma})
    report, failures = montecarlo.read_report(write_report(tmp_path, "sg13g2", values), rings, folder=LIMITS)
    assert failures == []
    assert report.figures[rings[4]].sigma == sigma


def test_spread_past_the_bound_in_sim_values_fails(tmp_path):
    rings = rings_of(CI_LIST, "sg13g2")[:1]
    nominal, mean, _ = made_up(rings)["ring_nand3_1_a"]
    path = write_values(tmp_path, "sg13g2", {"ring_nand3_1_a": (nominal, mean, 0.5000001)})
    report, failures = montecarlo.read_report(path, rings, folder=LIMITS)
    assert len(failures) == 1 and failures[0].endswith("spec.ring_nand3_1_a_sigma is 0.5000001, past 0.5, a σ/μ of "
                                                      "50 % that no ring reaches")
    assert report.figures == {}


def write_values(folder, name, values, bench_name="ring_nand3_1_a"):
    """The spec/values.csv of signoff sim NAME BENCH."""
    path = Path(folder) / f"{name}.sim.{bench_name}" / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for bench_row, (nominal, mean, sigma) in values.items():
        lines += [f"{bench_row}_nominal,typ,{nominal!r},,schematic",
                  f'{bench_row}_mean,"typ, mean of 10 samples",{mean!r},,schematic',
                  f'{bench_row}_sigma,"typ, sigma/mean of 10 samples",{sigma!r},,schematic']
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sim_values_give_the_bench_rings(tmp_path):
    rings = rings_of(CI_LIST, "sg13g2")[:1]
    values = {"ring_nand3_1_a": made_up(rings)["ring_nand3_1_a"]}
    report, failures = montecarlo.read_report(write_values(tmp_path, "sg13g2", values), rings, folder=LIMITS)
    assert failures == [] and report.name == "sg13g2"
    assert report.figures[rings[0]].nominal == values["ring_nand3_1_a"][0]


@pytest.mark.parametrize("change, message", [
    (lambda path: path.write_text(path.read_text().replace("1.4e-09", "x", 1)), "not a number"),
    (lambda path: path.write_text("a,b\n1,2\n"), "has no row and value columns"),
    (lambda path: path.rename(path.parent.parent / "values.csv"), "is not the spec/values.csv"),
])
def test_garbled_sim_values_fail(tmp_path, change, message):
    rings = rings_of(CI_LIST, "sg13g2")[:1]
    path = write_values(tmp_path, "sg13g2", {"ring_nand3_1_a": made_up(rings)["ring_nand3_1_a"]})
    change(path)
    moved = path if path.exists() else path.parent.parent / "values.csv"
    report, failures = montecarlo.read_report(moved, rings, folder=LIMITS)
    assert report is None and len(failures) == 1 and message in failures[0]


# signoff sim leaves the header alone when a bench's measure finds nothing, as on a ring that runs too slowly
def test_sim_values_without_a_figure_list_each_one(tmp_path):
    rings = rings_of(CI_LIST, "sg13g2")[:1]
    path = write_values(tmp_path, "sg13g2", {})
    report, failures = montecarlo.read_report(path, rings, folder=LIMITS)
    assert report.figures == {}
    assert [failure.rsplit(" ", 1)[1] for failure in failures] == [
        "spec.ring_nand3_1_a_nominal", "spec.ring_nand3_1_a_mean", "spec.ring_nand3_1_a_sigma"]


def test_every_absent_figure_is_listed(tmp_path):
    rings = rings_of(CI_LIST)
    values = made_up(rings_of(CI_LIST, "sg13g2"))
    del values["ring_nand3_1_a"], values["ring_nand3_1_c"]
    _, failures = montecarlo.read_report(write_report(tmp_path, "sg13g2", values), rings, folder=LIMITS)
    assert len(failures) == 6
    assert all("has no figure spec.ring_nand3_1_" in line for line in failures)


@pytest.mark.parametrize("name, message", [
    ("nokit-mc", "which is no kit's configuration"),
    ("sky130", "where one of sg13g2 is due"),
])
def test_report_of_another_configuration_fails(tmp_path, name, message):
    rings = rings_of(CI_LIST)
    path = write_report(tmp_path, name, made_up(rings_of(CI_LIST, "sg13g2")))
    report, failures = montecarlo.read_report(path, rings, "sg13g2", folder=LIMITS)
    assert report is None and message in failures[0]


def limits_without(tmp_path, row, name="sg13g2"):
    text = (LIMITS / f"{name}.limits.toml").read_text()
    blocks = text.split("[[spec]]")
    kept = [block for block in blocks if f'name      = "{row}"' not in block and f'name    = "{row}"' not in block]
    assert len(kept) == len(blocks) - 1
    folder = tmp_path / "limits"
    folder.mkdir()
    (folder / f"{name}.limits.toml").write_text("[[spec]]".join(kept))
    return folder


@pytest.mark.parametrize("row", ["ring_nand3_1_c_nominal", "ring_nand3_1_c_mean", "ring_nand3_1_c_sigma"])
def test_limits_file_missing_a_row_fails(tmp_path, row):
    rings = rings_of(CI_LIST)
    path = write_report(tmp_path, "sg13g2", made_up(rings_of(CI_LIST, "sg13g2")))
    report, failures = montecarlo.read_report(path, rings, folder=limits_without(tmp_path, row))
    assert len(failures) == 1 and failures[0].endswith(f"sg13g2.limits.toml has no row {row}")
    assert rings[5] not in report.figures


def test_missing_limits_file_fails(tmp_path):
    rings = rings_of(CI_LIST)
    path = write_report(tmp_path, "sg13g2", made_up(rings_of(CI_LIST, "sg13g2")))
    _, failures = montecarlo.read_report(path, rings, folder=tmp_path / "nowhere")
    assert len(failures) == 1 and "sg13g2.limits.toml is missing" in failures[0]


def test_sample_counts_come_from_the_limits_file(tmp_path):
    rings = rings_of(STUDY, "sg13g2")
    path = write_report(tmp_path, "sg13g2-mc", made_up(rings))
    report, failures = montecarlo.read_report(path, rings, folder=LIMITS)
    assert failures == [] and {item.samples for item in report.figures.values()} == {100}


# ----------------------------------------------------------------------
# check --mc
# ----------------------------------------------------------------------

def test_check_passes_and_writes_its_rows(tmp_path, monkeypatch, capsys):
    rings = rings_of(SG13G2)
    values = made_up(rings, sigma={"ring_nand3_1_a": 0.009, "ring_nand3_1_c": 0.006})
    path = write_report(tmp_path / "signoff", "sg13g2", values)
    monkeypatch.setattr(montecarlo, "reference_period", references_from(values))
    assert montecarlo.run_check([SG13G2], [path], 1, tmp_path, LIMITS, run=RUN) == 0
    out = capsys.readouterr().out
    assert re.search(r"sg13g2_nand3_1:A\s+0/0\s+1400\.00\s+1400\.00\s+\+0\.000\s+1402\.80\s+\+0\.200\s+0\.900 \[", out)
    assert re.search(r"sg13g2_nand3_1:A \(0/0\)\s+sg13g2_nand3_1:C \(2/0\)\s+NMOS\s+0\.900\s+0\.600\s+1\.500 .* "
                     r"not decided", out)
    assert "sample k of every bench of a cell draws the same mismatch device for device" in out
    assert "is conservative under that positive pairing" in out
    rows = (tmp_path / "check" / "rows" / "sg13g2_mc.csv").read_text().splitlines()
    assert rows[0] == RUN.line(6) and len(rows) == 8
    assert (tmp_path / "check" / "sg13g2_mc.png").stat().st_size > 0
    assert "sg13g2,mc,sg13g2_nand3_1:C" in (tmp_path / "check" / "comparisons.csv").read_text()


def test_check_fails_on_a_missed_bound(tmp_path, monkeypatch, capsys):
    rings = rings_of(SG13G2)
    values = made_up(rings)
    path = write_report(tmp_path / "signoff", "sg13g2", values)
    wired_wrong = dict(values, ring_nand3_1_b=(values["ring_nand3_1_c"][0],) + values["ring_nand3_1_b"][1:])
    monkeypatch.setattr(montecarlo, "reference_period", references_from(wired_wrong))
    assert montecarlo.run_check([SG13G2], [path], 1, tmp_path, LIMITS, run=RUN) == 1
    assert re.search(r"sg13g2_nand3_1:B .* FAIL nominal", capsys.readouterr().out)


def test_check_lists_every_absent_figure_before_any_transient(tmp_path, no_transient, capsys):
    sky130 = made_up(rings_of(CI_LIST, "sky130"))
    del sky130["ring_nand3_1_b"]
    write_report(tmp_path / "signoff", "sky130", sky130)
    assert montecarlo.run_check([CI_LIST], [], 1, tmp_path, LIMITS, run=RUN) == 1
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 4
    assert sum("sky130_fd_sc_hd__nand3_1:B has no figure" in line for line in errors) == 3
    assert "sg13g2/report.json is missing" in errors[3]
    assert (tmp_path / "check" / "rows" / "sky130_mc.csv").read_text().splitlines()[0] == RUN.line(0)


def test_check_fails_where_the_reference_cannot_run(tmp_path, monkeypatch, capsys):
    rings = rings_of(SG13G2)
    values = made_up(rings)
    path = write_report(tmp_path / "signoff", "sg13g2", values)

    def reference(req):
        if req.stage[1] == "B":
            raise OpalError("ngspice exited with 1")
        return values[bench.name(req)][0], 60.0

    monkeypatch.setattr(montecarlo, "reference_period", reference)
    assert montecarlo.run_check([SG13G2], [path], 1, tmp_path, LIMITS, run=RUN) == 1
    assert "sg13g2_nand3_1:B: the ring transient reference failed: ngspice exited with 1" in capsys.readouterr().err


LATER    = check.Run("0a1b2c3", "2026-12-23 14:05 UTC", "opal-ring check --mc --rings opal_ring/rings/mc_ci.txt")


def mc_lines(build, kit):
    return (build / "check" / "rows" / f"{kit}_mc.csv").read_text().splitlines()


def test_absent_figure_keeps_the_rows_of_both_kits(tmp_path, monkeypatch, capsys, outcomes):
    values = {kit: made_up(rings_of(CI_LIST, kit)) for kit in ("sky130", "sg13g2")}
    for kit, found in values.items():
        write_report(tmp_path / "signoff", kit, found)
    monkeypatch.setattr(montecarlo, "reference_period", references_from(None, values))
    assert montecarlo.run_check([CI_LIST], [], 1, tmp_path, LIMITS, run=RUN) == 0
    before = {kit: mc_lines(tmp_path, kit) for kit in values}
    assert [len(lines) for lines in before.values()] == [8, 8]

    # One figure goes from the sky130 report; no row of either kit goes with it
    del values["sky130"]["ring_nand3_1_b"]
    write_report(tmp_path / "signoff", "sky130", values["sky130"])
    assert montecarlo.run_check([CI_LIST], [], 1, tmp_path, LIMITS, run=LATER) == 1
    assert "sky130_fd_sc_hd__nand3_1:B has no figure" in capsys.readouterr().err
    for kit, lines in before.items():
        after = mc_lines(tmp_path, kit)
        assert after[4:] == lines
        cell = {"sky130": "sky130_fd_sc_hd__nand3_1", "sg13g2": "sg13g2_nand3_1"}[kit]
        assert after[:4] == [LATER.line(0), *(f"# no row for {cell}:{pin}" for pin in "ABC")]
    assert "sky130,mc,sky130_fd_sc_hd__nand3_1:B" in (tmp_path / "check" / "comparisons.csv").read_text()
    passed(outcomes, "check --mc with one figure absent keeps both kits' rows",
           ["check", "--mc", "--rings", "opal_ring/rings/mc_ci.txt"], 1, 1,
           "every ring keeps its rows; the report and the ring transients stood in")


def test_narrowed_ring_list_keeps_the_other_rings(tmp_path, monkeypatch):
    values = made_up(rings_of(SG13G2))
    path = write_report(tmp_path / "signoff", "sg13g2", values)
    monkeypatch.setattr(montecarlo, "reference_period", references_from(values))
    assert montecarlo.run_check([SG13G2], [path], 1, tmp_path, LIMITS, run=RUN) == 0
    before = mc_lines(tmp_path, "sg13g2")

    one = tmp_path / "one.txt"
    one.write_text("sg13g2 sg13g2_nand3_1:B\n")
    monkeypatch.setattr(montecarlo, "reference_period", lambda req: (values[bench.name(req)][0] * 1.0005, 60.0))
    assert montecarlo.run_check([one], [path], 1, tmp_path, LIMITS, run=LATER) == 0
    after = mc_lines(tmp_path, "sg13g2")
    assert after[0] == LATER.line(2) and after[1] == RUN.line(4) and len(after) == 9
    untouched = [line for line in before[2:] if ",sg13g2_nand3_1:B," not in line]
    assert [line for line in after[3:] if ",sg13g2_nand3_1:B," not in line] == untouched
    assert len(untouched) == 4


def test_two_reports_of_one_kit_fail(tmp_path, no_transient, capsys):
    values = made_up(rings_of(SG13G2))
    first = write_report(tmp_path / "one", "sg13g2", values)
    second = write_report(tmp_path / "two", "sg13g2", values)
    assert montecarlo.run_check([SG13G2], [first, second], 1, tmp_path, LIMITS, run=RUN) == 1
    assert "are both sg13g2 reports" in capsys.readouterr().err


def test_command_line_runs_the_check(tmp_path, monkeypatch, capsys):
    values = made_up(rings_of(SG13G2))
    path = write_report(tmp_path / "signoff", "sg13g2", values)
    monkeypatch.setattr(montecarlo, "reference_period", references_from(values))
    monkeypatch.setattr(montecarlo.characterise, "BUILD", tmp_path)
    monkeypatch.chdir(ROOT)
    assert cli.main(["check", "--mc", "--rings", str(SG13G2), "--report", str(path), "--jobs", "1"]) == 0
    assert "sg13g2 top against bottom" in capsys.readouterr().out


def nominal_values(tmp_path, values):
    """The spec/values.csv of signoff sim at --samples 0: the nominal rows alone."""
    path = write_values(tmp_path, "sg13g2", values)
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if "_mean," not in line and "_sigma," not in line) + "\n")
    return path


@pytest.mark.parametrize("share, status", [(1.000999, 0), (1.001001, 1), (0.998999, 1)])
def test_nominal_alone_against_the_ring_transient(tmp_path, monkeypatch, capsys, share, status):
    rings = rings_of(SG13G2)[:1]
    values = {"ring_nand3_1_a": made_up(rings)["ring_nand3_1_a"]}
    path = nominal_values(tmp_path, values)
    monkeypatch.setattr(montecarlo, "reference_period", lambda req: (values["ring_nand3_1_a"][0] / share, 60.0))
    lists = tmp_path / "ring.txt"
    lists.write_text("sg13g2 sg13g2_nand3_1:A\n")
    assert montecarlo.run_nominal([lists], [path], 1, tmp_path, LIMITS) == status
    printed = capsys.readouterr()
    assert ("within 0.1 %" if status == 0 else "past 0.1 %") in printed.out
    assert ("nominal period" in printed.err) == bool(status)


def test_nominal_alone_without_its_figure_fails(tmp_path, no_transient, capsys):
    path = nominal_values(tmp_path, {})
    lists = tmp_path / "ring.txt"
    lists.write_text("sg13g2 sg13g2_nand3_1:A\n")
    assert montecarlo.run_nominal([lists], [path], 1, tmp_path, LIMITS) == 1
    assert "has no figure spec.ring_nand3_1_a_nominal" in capsys.readouterr().err


@pytest.mark.parametrize("arguments, message", [
    (["check", "--mc"], "--mc needs --rings FILE"),
    (["check", "--mc", "--spice", "--rings", "x.txt"], "--mc takes --rings, --report and --jobs, not --spice"),
    (["check", "--spice", "--report", "x.json"], "--report and --nominal belong to --mc"),
    (["check", "--spice", "--nominal"], "--report and --nominal belong to --mc"),
    (["report", "--report", "x.json"], "--report belongs to --monte-carlo"),
    (["report", "--monte-carlo", "--studies"], "not --studies"),
])
def test_refused_command_lines(arguments, message, capsys):
    assert cli.main(arguments) == 2
    assert message in capsys.readouterr().err


# ----------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------

SKY130_SIGMA = {"ring_nand2_1_a": 0.009, "ring_nand2_1_b": 0.006, "ring_nand3_1_a": 0.009, "ring_nand3_1_b": 0.007,
                "ring_nand3_1_c": 0.006, "ring_nor3_2_a": 0.006, "ring_nor3_2_b": 0.006, "ring_nor3_2_c": 0.006,
                "ring_inv_8_a": 0.003}
SG13G2_SIGMA = {"ring_inv_1_a": 0.004, "ring_nand2_1_a": 0.006, "ring_nand2_1_b": 0.006, "ring_nand2_2_a": 0.006,
                "ring_nand2_2_b": 0.004, "ring_nand3_1_a": 0.009, "ring_nand3_1_b": 0.011, "ring_nand3_1_c": 0.0135,
                "ring_nor2_1_a": 0.006, "ring_nor2_1_b": 0.009}


def study_reports(tmp_path):
    values = {}
    for kit, sigma in (("sky130", SKY130_SIGMA), ("sg13g2", SG13G2_SIGMA)):
        values[kit] = made_up(rings_of(STUDY, kit), sigma=sigma)
        write_report(tmp_path / "signoff", f"{kit}-mc", values[kit])
    return values


def claims(text):
    """{(kit, claim): verdict} from the claims table."""
    found = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 5 and cells[0] in ("sky130", "sg13g2") and cells[1].startswith(("a taller", "top switching")):
            found[(cells[0], cells[1])] = cells[4]
    return found


def test_datasheet_of_both_kits(tmp_path, monkeypatch):
    values = study_reports(tmp_path)
    monkeypatch.setattr(montecarlo, "reference_period", references_from(None, values))
    path = montecarlo.write_sheet(tmp_path / "monte_carlo.md", [], 1, tmp_path, LIMITS, ROOT, "commit abc1234")
    text = path.read_text()
    lines = text.splitlines()
    assert lines[0] == "# Monte Carlo study of the ring period"
    assert "generated by `opal-ring report --monte-carlo` and must not be edited by hand" in lines[2]
    assert "written at commit abc1234" in text
    assert "| sky130 | sky130-mc |" in text and "| 100 | 136 |" in text
    assert "Every one of the 19 rings passes both checks." in text
    assert "sample k of every bench of a cell draws the same mismatch device for device" in text
    assert "At 100 samples a ring, the test decides a ratio of σ/μ of 1.22 or more, or 0.82 or less." in text
    assert [line for line in lines if line.startswith("## ")] == [
        "## 1 Run", "## 2 Method", "## 3 Nominal checks", "## 4 sky130", "## 5 sg13g2", "## 6 Claims of Section III.B"]

    # Top against bottom, with the nominal period difference beside it
    row = next(line for line in lines if "| sky130_fd_sc_hd__nor3_2:C (0/0) | sky130_fd_sc_hd__nor3_2:A (0/2) |" in line)
    assert row.startswith("| sky130_fd_sc_hd__nor3_2 | PMOS |") and "| not decided |" in row
    assert f"| {100 * (values['sky130']['ring_nor3_2_c'][0] / values['sky130']['ring_nor3_2_a'][0] - 1):+.2f} |" in row

    # Heights take the smallest drive of each, and name the cell left out
    assert "The sg13g2 cell sg13g2_nand2_2 stands at height 2 beside sg13g2_nand2_1" in text
    assert "sky130_fd_sc_hd__inv_8 (drive 8)" in text

    assert claims(text) == {
        ("sky130", "a taller NMOS stack gives a larger σ/μ"): "not decided",
        ("sky130", "top switching gives a larger σ/μ in the NMOS stack"): "holds",
        ("sky130", "top switching gives a larger σ/μ in the PMOS stack"): "not decided",
        ("sg13g2", "a taller NMOS stack gives a larger σ/μ"): "holds",
        ("sg13g2", "top switching gives a larger σ/μ in the NMOS stack"): "does not hold",
        ("sg13g2", "top switching gives a larger σ/μ in the PMOS stack"): "holds",
    }


def test_datasheet_states_a_failed_nominal_check(tmp_path, monkeypatch):
    values = study_reports(tmp_path)
    inverter = values["sg13g2"]["ring_inv_1_a"]
    values["sg13g2"]["ring_inv_1_a"] = (inverter[0] * 1.01,) + inverter[1:]
    monkeypatch.setattr(montecarlo, "reference_period", references_from(None, values))
    text = montecarlo.write_sheet(tmp_path / "monte_carlo.md", [], 1, tmp_path, LIMITS, ROOT, "commit abc1234").read_text()
    assert "18 of the 19 rings pass both checks. The others fail: sg13g2 sg13g2_inv_1:A (nominal)." in text


@pytest.mark.parametrize("case", ["figure", "report"])
def test_datasheet_without_a_ring_writes_nothing(tmp_path, no_transient, case):
    values = study_reports(tmp_path)
    if case == "figure":
        del values["sg13g2"]["ring_nor2_1_b"]
        write_report(tmp_path / "signoff", "sg13g2-mc", values["sg13g2"])
    else:
        (tmp_path / "signoff" / "sky130-mc" / "report.json").unlink()
    with pytest.raises(OpalError, match="needs every ring's figures"):
        montecarlo.write_sheet(tmp_path / "monte_carlo.md", [], 1, tmp_path, LIMITS, ROOT, "commit abc1234")
    assert not (tmp_path / "monte_carlo.md").exists()
