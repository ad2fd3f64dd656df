"""Tests of the headroom margins and the mismatch fit"""

import math

import pytest

from hoist import headroom, mismatch
from hoist.corners import Corner
from hoist.headroom import Choice, Value


def choice(figures):
    """A design whose margins at each corner are (bottom, gap, top) in volts."""
    results = {}
    for corner, margins in figures.items():
        values = tuple(Value(*margin) if isinstance(margin, tuple) else Value(margin) for margin in margins)
        results[corner] = (min(value.value for value in values), values, 0.0, 0.0)
    return Choice(0.15, 0.15, 1.0, results)


@pytest.mark.parametrize("first, second, expected", [
    (Value(1.0), Value(0.4), Value(0.6)),
    (Value(1.0, "<"), Value(0.4), Value(0.6, "<")),
    (Value(1.0), Value(0.4, "<"), Value(0.6, ">")),
    (Value(1.0, "<"), Value(0.4, ">"), Value(0.6, "<")),
    (Value(1.0, "<"), Value(0.4, "<"), Value(0.6, "?")),
    (Value(1.0, "?"), Value(0.4), Value(0.6, "?")),
])
def test_bounds_of_a_difference(first, second, expected):
    found = headroom.difference(first, second)
    assert found.value == pytest.approx(expected.value)
    assert found.bound == expected.bound


def test_value_text():
    assert Value(-0.1974).text() == "-197"
    assert Value(0.0004).text() == "0"
    assert Value(-0.197, "<").text() == "<-197"
    assert Value(0.6534).text(1, 3, sign=False) == "0.653"
    assert Value(0.1, "?").text() == "unknown"


@pytest.mark.parametrize("figures, expected", [
    ({"tt": (0.10, 0.20, 0.30), "ss_cold": (0.30, -0.05, 0.20)}, ("ss_cold", -0.05, "gap")),
    ({"tt": (0.30, -0.05, 0.20), "ss_cold": (0.10, 0.20, 0.30)}, ("tt", -0.05, "gap")),
    ({"tt": (0.10, 0.20, -0.01), "ff_hot": (-0.02, 0.20, 0.30)}, ("ff_hot", -0.02, "bottom")),
    ({"tt": (-0.02, 0.20, 0.30), "ff_hot": (0.10, 0.20, -0.01)}, ("tt", -0.02, "bottom")),
])
def test_least_margin_in_both_orders(figures, expected):
    corner, value, which = choice(figures).least()
    assert (corner, which) == (expected[0], expected[2])
    assert value == pytest.approx(expected[1])


def test_finding_just_past_zero():
    met = headroom.finding("Well", choice({"tt": (0.001, 0.2, 0.2), "ss_cold": (0.2, 0.2, 0.2)}))
    missed = headroom.finding("Well", choice({"tt": (-0.001, 0.2, 0.2), "ss_cold": (0.2, 0.2, 0.2)}))
    assert "all three margins hold" in met
    assert "No length meets" in missed and "-1 mV, the bottom margin at tt" in missed


def test_finding_with_an_upper_bound_is_not_met():
    text = headroom.finding("Well", choice({"ff_hot": ((0.01, "<"), 0.2, 0.2)}))
    assert "No length meets" in text and "less than" in text


def test_input_density_follows_the_area():
    assert headroom.input_density(0.15) == pytest.approx(25e-9 * 0.15 / 11)
    assert headroom.input_density(1.0) == pytest.approx(2.2727e-9, rel=1e-4)


def groups_with(sigmas, check_sigma, samples=40):
    """Offsets whose sample deviation is exactly the given sigma at each size."""
    def offsets(sigma):
        half = samples // 2
        scale = sigma * math.sqrt((samples - 1) / samples)
        return [scale] * half + [-scale] * half
    groups = {("pfet_01v8", 10, length, "fit"): offsets(sigma) for length, sigma in sigmas.items()}
    groups[("pfet_01v8", 4, 1.0, "check")] = offsets(check_sigma)
    return groups


def test_pair_coefficient_against_hand_calculation():
    coefficient = 0.009
    sigmas = {length: coefficient / math.sqrt(10 * length) for length in (0.15, 0.5, 2.0)}
    result = mismatch.fit(groups_with(sigmas, 0.005), "pfet_01v8")
    assert result.coefficient == pytest.approx(coefficient, rel=1e-9)
    assert result.predicted == pytest.approx(coefficient / 2.0, rel=1e-9)
    assert result.check[2] == pytest.approx(0.005, rel=1e-9)


def test_pair_fit_needs_its_sizes():
    sigmas = {0.15: 0.008}
    with pytest.raises(mismatch.MismatchError, match="too few sizes"):
        mismatch.fit(groups_with(sigmas, 0.005), "pfet_01v8")
    with pytest.raises(mismatch.MismatchError, match="too few sizes"):
        mismatch.fit(groups_with({0.15: 0.008, 0.5: 0.004}, 0.005), "nfet_01v8")


def test_mismatch_file_faults(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="make tables"):
        mismatch.read(tmp_path / "mismatch.csv")
    path = tmp_path / "bad.csv"
    path.write_text("# x\ndevice,fingers,l,current,role,sample,delta_v\npfet_01v8,10,0.15,2.5e-08,fit,0,abc\n")
    with pytest.raises(mismatch.MismatchError, match="row 2 is garbled"):
        mismatch.read(path)
    path.write_text("# x\ndevice,fingers,l,role\n")
    with pytest.raises(mismatch.MismatchError, match="header"):
        mismatch.read(path)
    path.write_text("# x\ndevice,fingers,l,current,role,sample,delta_v\nnfet_03v3,10,0.15,2.5e-08,fit,0,0.001\n")
    with pytest.raises(mismatch.MismatchError, match="garbled"):
        mismatch.read(path)


def test_mismatch_log_without_a_voltage_fails(tmp_path):
    (tmp_path / "ngspice.log").write_text("v(m0_0a) = 4.2e-01\n")
    with pytest.raises(mismatch.MismatchError, match="no voltage"):
        mismatch.collect(tmp_path, tmp_path)


def test_mismatch_run_needs_a_typical_corner():
    with pytest.raises(mismatch.MismatchError, match="no tt corner"):
        mismatch.run([Corner("ss_cold", "ss", 1.14, -40)], "sky130A")
