"""Tests of the comparison of predictions with the sign-off benches"""

import pytest

from hoist import benchcheck

QUIESCENT = benchcheck.Comparison("quiescent", "iq_ua", "iq_ua")
LOOPGAIN = benchcheck.Comparison("loopgain", "pm_deg", "pm_deg_100p", at="cload=100p")
OFFSET = benchcheck.Comparison("offset", "vos_mv", "offset_sigma_mv", statistic="sigma")


WORST = "ss_cold"


def printed_runs(**figures):
    """The text that signoff sim prints for every comparison, from the figure of each key."""
    runs = {}
    for comparison in benchcheck.COMPARISONS:
        value = figures.get(comparison.key, 1.0)
        corner = WORST if comparison.worst else "tt"
        head = f"{comparison.bench} {corner}" + (f" {comparison.at}" if comparison.at else "")
        if comparison.statistic:
            text = f"{head}: {comparison.figure}=0.1\n{head} mismatch: other=1..2(sigma 0.5), {comparison.figure}=-7.7..2.9(sigma {value})\n"
        else:
            text = f"{head}: other=3, {comparison.figure}={value}\nrow something, met\n"
        runs[comparison.key] = text
    return runs


def record(worst=None, **values):
    """Predictions at tt and the worst corner of every compared figure, 1.0 unless given in values or worst."""
    tt = {comparison.prediction: values.get(comparison.prediction, 1.0) for comparison in benchcheck.COMPARISONS}
    return {"worst_corner": WORST, "corners": {"tt": tt, WORST: {**tt, **(worst or {})}}}


# Reading the runs
def test_parse_reads_a_nominal_figure():
    assert benchcheck.parse("quiescent tt: ivdd_a=-5.7e-07, iq_ua=0.57106\n", QUIESCENT) == pytest.approx(0.57106)


def test_parse_reads_the_line_of_its_load():
    text = "loopgain tt cload=10p: pm_deg=80.1, ugf_khz=6\nloopgain tt cload=100p: pm_deg=69.2, ugf_khz=5.7\n"
    assert benchcheck.parse(text, LOOPGAIN) == pytest.approx(69.2)


def test_parse_reads_the_sigma_of_the_samples():
    text = "offset tt: vos_mv=-1.45\noffset tt mismatch: vos_v=-0.0077..0.0030(sigma 0.00239), vos_mv=-7.7378..2.9826(sigma 2.39)\n"
    assert benchcheck.parse(text, OFFSET) == pytest.approx(2.39)


@pytest.mark.parametrize("text", [
    "",
    "quiescent ss_cold: iq_ua=0.44\n",
    "quiescent tt: ivdd_a=-5.7e-07\n",
    "quiescent tt: iq_ua=nan\n",
    "quiescent tt: iq_ua=0.5\nquiescent tt: iq_ua=0.6\n",
])
def test_parse_refuses_missing_doubled_or_garbled_output(text):
    print(f"refusing {text!r}")
    with pytest.raises(benchcheck.BenchCheckError):
        benchcheck.parse(text, QUIESCENT)


def test_parse_refuses_a_sigma_it_cannot_read():
    with pytest.raises(benchcheck.BenchCheckError, match="sigma"):
        benchcheck.parse("offset tt mismatch: vos_mv=-7.7..2.9\n", OFFSET)


# Tolerance edges, both signs
@pytest.mark.parametrize("ratio, inside", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_relative_edges(ratio, inside):
    results = benchcheck.compare(record(iq_ua=0.5), printed_runs(**{"quiescent.iq_ua": 0.5 * ratio}), {})
    found = next(result for result in results if result[0].key == "quiescent.iq_ua")
    print(benchcheck.line(*found))
    assert found[4] is inside


@pytest.mark.parametrize("difference, inside", [(9.99, True), (10.01, False), (-9.99, True), (-10.01, False)])
def test_absolute_edges(difference, inside):
    results = benchcheck.compare(record(pm_deg_100p=60.0), printed_runs(**{"loopgain.pm_deg@cload=100p": 60.0 + difference}), {})
    found = next(result for result in results if result[0].key == "loopgain.pm_deg@cload=100p")
    assert found[4] is inside


def test_sigma_tolerance_catches_a_factor_of_two():
    results = benchcheck.compare(record(offset_sigma_mv=2.0), printed_runs(**{"offset.vos_mv.sigma": 4.0}), {})
    found = next(result for result in results if result[0].key == "offset.vos_mv.sigma")
    assert not found[4]


# Listed misses and missing inputs
def test_a_listed_miss_carries_its_reason():
    results = benchcheck.compare(record(psrr_db=86.0), printed_runs(**{"psrr.psrr_db": 50.0}),
                                 {("psrr.psrr_db", "tt"): "no model of the supply path"})
    found = next(result for result in results if result[0].key == "psrr.psrr_db")
    assert not found[4] and found[5] == "no model of the supply path"


def test_a_missing_run_fails():
    runs = printed_runs()
    del runs["openloop.gain_db"]
    with pytest.raises(benchcheck.BenchCheckError, match="openloop"):
        benchcheck.compare(record(), runs, {})


def test_a_missing_prediction_fails():
    predictions = record()
    del predictions["corners"]["tt"]["gain_db"]
    with pytest.raises(benchcheck.BenchCheckError, match="gain_db"):
        benchcheck.compare(predictions, printed_runs(), {})


def test_every_comparison_has_a_tolerance():
    for comparison in benchcheck.COMPARISONS:
        benchcheck.tolerance(comparison.prediction)


def test_missing_signoff_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(benchcheck.BenchCheckError, match="not installed"):
        benchcheck.simulate(QUIESCENT)


# Step comparisons at the worst corner
RISE_WORST = "step.settle_rise_us@cload=100p.worst"


def test_step_is_compared_at_tt_and_the_worst_corner():
    results = benchcheck.compare(record(), printed_runs(), {})
    corners = {(result[0].figure, result[1]) for result in results if result[0].bench == "step"}
    print(sorted(corners))
    assert corners == {(figure, corner) for figure in ("settle_rise_us", "settle_fall_us", "settle_rise_noboost_us")
                       for corner in ("tt", WORST)}


@pytest.mark.parametrize("measured, inside", [(40.4, True), (40.6, False), (19.6, True), (19.4, False)])
def test_worst_corner_step_reads_its_own_prediction(measured, inside):
    predictions = record(settle_boost_us=15.0, worst={"settle_boost_us": 30.0})
    results = benchcheck.compare(predictions, printed_runs(**{RISE_WORST: measured}), {})
    found = next(result for result in results if result[0].key == RISE_WORST)
    print(benchcheck.line(*found))
    assert found[1] == WORST and found[2] == 30.0 and found[4] is inside


def test_a_listed_miss_at_the_worst_corner_names_that_corner():
    predictions = record(worst={"settle_boost_us": 30.0})
    misses = {(RISE_WORST, WORST): "late detector", (RISE_WORST, "tt"): "wrong corner"}
    results = benchcheck.compare(predictions, printed_runs(**{RISE_WORST: 75.0}), misses)
    found = next(result for result in results if result[0].key == RISE_WORST)
    assert not found[4] and found[5] == "late detector"


def test_a_missing_worst_corner_fails():
    predictions = record()
    del predictions["worst_corner"]
    with pytest.raises(benchcheck.BenchCheckError, match="worst corner"):
        benchcheck.compare(predictions, printed_runs(), {})


# Exit codes of signoff sim
MISSED = "step ss_cold cload=100p: settle_rise_us=72.5\nrow settling_rise, missed on the schematic: 72.5 us (at most 40)\n"
VOIDED = ("step ss_cold cload=100p: ngspice: Error: vector x is not available\n"
          "row settling_rise, not measured: 1 of 1 runs gave no value\n")
RUNS = [
    ("a missed row", MISSED, 1, True),
    ("all rows met", "step ss_cold cload=100p: settle_rise_us=20\nrow settling_rise, met on the schematic\n", 0, True),
    ("a run that gave no value", VOIDED, 1, False),
    ("exit 1 with no missed row", "step ss_cold cload=100p: settle_rise_us=20\n", 1, False),
    ("a configuration it can't read", "SIGNOFF ERROR: no such file\n", 2, False),
]


@pytest.mark.parametrize("case, text, code, accepted", RUNS, ids=[run[0] for run in RUNS])
def test_signoff_sim_exit_codes(tmp_path, monkeypatch, case, text, code, accepted):
    fake = tmp_path / "signoff"
    fake.write_text(f"#!/bin/sh\nprintf '%s' '{text}'\nexit {code}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    comparison = benchcheck.Comparison("step", "settle_rise_us", "settle_boost_us", at="cload=100p", worst=True)
    print(f"{case}: exit {code}")
    if accepted:
        assert benchcheck.simulate(comparison, out=tmp_path / "out", corner=WORST) == text
    else:
        with pytest.raises(benchcheck.BenchCheckError, match="failed with exit code"):
            benchcheck.simulate(comparison, out=tmp_path / "out", corner=WORST)
