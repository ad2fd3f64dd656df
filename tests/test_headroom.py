"""Tests of the headroom margins and the mismatch fit"""

import math

import numpy as np
import pytest

from hoist import equations, headroom, mismatch, sweep, tables
from hoist.corners import Corner
from hoist.headroom import Choice, Value

TYPICAL = Corner("tt", "tt", 1.2, 27)
GATES = np.round(np.arange(127) * 0.01, 6)
BODIES = np.array([-0.4, -0.2, 0.0, 0.25, 0.5, 0.8, 1.26])
CONSTANT_DENSITY = 2e-8
SLOPE = 1e-9
CORE = {"devices": {
    "mb1": {"w": sweep.NARROW_WIDTH, "l": sweep.NARROW_LENGTH, "units": 2},
    "mb2": {"w": sweep.NARROW_WIDTH, "l": sweep.NARROW_LENGTH, "units": 3},
    "mb3": {"w": 8.0, "l": 4.0, "units": 1},
    "mb4": {"w": 8.0, "l": 4.0, "units": 4},
}}


def narrow_stage(density):
    """A stage at tt whose narrow rows hold density(vgs, vsb) in A/um."""
    gates, bodies = np.meshgrid(GATES, BODIES)
    data = {"id_w": density(gates, bodies)[np.newaxis, np.newaxis]}
    axes = {"l": np.array([sweep.NARROW_LENGTH]), "vds": np.array([sweep.NARROW_VDS]), "vsb": BODIES, "vgs": GATES}
    rows = tables.NarrowTable("narrow stub", "tt", axes, data, "stub")
    return headroom.Stage(TYPICAL, pfet=None, nfet=None, narrow=rows)


def constant(gates, bodies):
    return np.full(gates.shape, CONSTANT_DENSITY)


def switched(gates, bodies):
    """A constant density once the gate drive reaches 0.3 V, and next to nothing below it."""
    return np.where(gates > 0.295, CONSTANT_DENSITY, CONSTANT_DENSITY * 1e-9)


def linear(gates, bodies):
    """A density that falls linearly to zero gate drive, kept just above zero there for the log blend."""
    return SLOPE * np.maximum(gates, 1e-9)


def conductance(density):
    """Conductance of one narrow unit at a density, as the rows give it."""
    return density * sweep.NARROW_WIDTH / sweep.NARROW_VDS


class StubPfet:
    """gm/ID and gmb/ID of mb4 for the body factor, the only pfet lookups left once eta is set."""

    def lookup(self, out, **given):
        return {"gm_id": 25.0, "gmb_id": 6.0}[out]


def stub_core_stage(monkeypatch, density, eta):
    monkeypatch.setattr(headroom, "slope_factor", lambda *arguments: eta)
    stage = narrow_stage(density)
    stage.pfet = StubPfet()
    return stage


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


# Chains of narrow units

@pytest.mark.parametrize("centred", [False, True])
@pytest.mark.parametrize("vsg, across, units", [(0.6, 0.07, 2), (1.0, 0.3, 3), (0.8, 0.8, 3)])
def test_chain_of_constant_conductance(vsg, across, units, centred):
    stage = narrow_stage(constant)
    found = headroom.chain_current(stage, vsg, across, units, centred=centred)
    expected = conductance(CONSTANT_DENSITY) * across / units
    print(f"test_headroom: {units} units, {across:g} V across, {found * 1e9:.4f} nA against {expected * 1e9:.4f} nA", flush=True)
    assert found == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("vsg, units", [(0.6, 3), (1.1, 2)])
def test_diode_of_linear_conductance_follows_the_square_law(vsg, units):
    found = headroom.chain_current(narrow_stage(linear), vsg, vsg, units)
    expected = conductance(SLOPE) * vsg ** 2 / (2 * units)
    print(f"test_headroom: diode at {vsg:g} V, {found * 1e9:.4f} nA against {expected * 1e9:.4f} nA", flush=True)
    assert found == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("centred", [False, True])
def test_triode_chain_of_linear_conductance(centred):
    vsg, across, units = 1.0, 0.07, 2
    found = headroom.chain_current(narrow_stage(linear), vsg, across, units, centred=centred)
    shift = sweep.NARROW_VDS / 2 if centred else 0.0
    expected = conductance(SLOPE) * (vsg + shift - across / 2) * across / units
    assert found == pytest.approx(expected, rel=1e-4)


def test_chain_with_nothing_across_carries_nothing():
    assert headroom.chain_current(narrow_stage(constant), 0.8, 0.0, 2) == 0.0


def test_triode_density_equals_a_lookup_in_the_rows():
    stage = narrow_stage(lambda gates, bodies: 1e-12 * np.exp(12 * gates - 3 * bodies + 2 * gates * bodies))
    points = [(0.005, -0.3), (0.431, 0.0), (0.777, 0.13), (1.0269, 0.6), (1.255, 1.1)]
    found = headroom.triode_density(stage, np.array([gate for gate, _ in points]), np.array([body for _, body in points]))
    for (gate, body), value in zip(points, found):
        assert value == pytest.approx(stage.narrow.lookup("id_w", vsb=body, vgs=gate), rel=1e-9)


def test_triode_density_outside_the_rows_fails():
    with pytest.raises(tables.TablesError, match="vsb from"):
        headroom.triode_density(narrow_stage(constant), np.array([0.5]), np.array([1.5]))


def test_chain_without_narrow_rows_fails():
    stage = headroom.Stage(TYPICAL, pfet=None, nfet=None)
    with pytest.raises(headroom.BiasError, match="no narrow triode rows"):
        headroom.chain_current(stage, 0.8, 0.07, 2)


# Diode inversion

@pytest.mark.parametrize("current", [1e-9, 3e-9, 6e-9])
def test_diode_carries_the_asked_current(current):
    stage = narrow_stage(linear)
    vsg = headroom.diode_vsg(stage, current, 3)
    print(f"test_headroom: {current * 1e9:g} nA gives VSG {vsg * 1000:.2f} mV", flush=True)
    assert headroom.chain_current(stage, vsg, vsg, 3) == pytest.approx(current, rel=1e-4)
    assert vsg == pytest.approx(math.sqrt(2 * 3 * current / conductance(SLOPE)), rel=1e-3)


def test_fed_diode_carries_what_its_feed_passes():
    stage = narrow_stage(linear)
    current = 20e-9
    vsg = headroom.diode_vsg(stage, current, 3, fed=True)
    passed = current * (1 - math.exp(-(TYPICAL.vdd - vsg) / TYPICAL.thermal_voltage))
    print(f"test_headroom: fed diode at VSG {vsg * 1000:.2f} mV passes {passed * 1e9:.4f} nA", flush=True)
    assert passed < current
    assert headroom.chain_current(stage, vsg, vsg, 3) == pytest.approx(passed, rel=1e-4)


def test_diode_that_cannot_carry_the_current_holds_its_gate_at_vss():
    stage = narrow_stage(linear)
    most = headroom.chain_current(stage, TYPICAL.vdd, TYPICAL.vdd, 3)
    assert headroom.diode_vsg(stage, 2 * most, 3) == TYPICAL.vdd


# Bias core fixed point

def test_bias_root_of_constant_conductance(monkeypatch):
    # Hold the gate drive of mb2 past 0.3 V: at the root the conductance of mb1 is then constant, and ib is g delta / 2
    eta = 1.5
    stage = stub_core_stage(monkeypatch, switched, eta)
    found = headroom.bias_prediction(stage, CORE)
    delta = equations.DELTA_VGS(eta=eta, V_T=TYPICAL.thermal_voltage, b=4)
    expected = conductance(CONSTANT_DENSITY) * delta / 2
    print(f"test_headroom: ib {found['ib'] * 1e9:.4f} nA against {expected * 1e9:.4f} nA by hand", flush=True)
    assert found["ib"] == pytest.approx(expected, rel=1e-5)
    assert found["delta"] == pytest.approx(delta)
    assert found["resistance"] == pytest.approx(2 / conductance(CONSTANT_DENSITY), rel=1e-5)
    assert found["b"] == 4
    assert found["body"] == pytest.approx(1 + 6 / 25)
    assert found["vsg_diode"] == pytest.approx(0.3 + 3 * expected / conductance(CONSTANT_DENSITY), abs=0.01)


def test_bias_bracket_without_a_root_fails(monkeypatch):
    # Scale the conductance so that the root lies below 0.1 nA
    stage = stub_core_stage(monkeypatch, lambda gates, bodies: switched(gates, bodies) / 1000, 1.5)
    with pytest.raises(headroom.BiasError, match="no current between 0.1 nA and 1000 nA at tt"):
        headroom.bias_prediction(stage, CORE)


def test_bias_core_with_units_the_rows_do_not_describe_fails(monkeypatch):
    stage = stub_core_stage(monkeypatch, switched, 1.5)
    core = {"devices": {**CORE["devices"], "mb1": {"w": 0.42, "l": 8.0, "units": 6}}}
    with pytest.raises(headroom.BiasError, match="mb1 has 0.42 x 8 um units"):
        headroom.bias_prediction(stage, core)
