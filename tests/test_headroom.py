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
DRAINS = np.array([0.01, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.26])
SATURATED_DRAINS = np.array([0.2, 0.6, 1.26])
CONSTANT_DENSITY = 2e-8
SLOPE = 1e-9
SATURATED_SLOPE = 1e-7
SATURATED_THRESHOLD = 0.3
FLOOR = 1e-15
SWING = 0.05
RISE = 0.5
CORE = {"devices": {
    "mb1": {"w": sweep.NARROW_WIDTH, "l": sweep.NARROW_LENGTH, "units": 2},
    "mb2": {"w": sweep.NARROW_WIDTH, "l": sweep.NARROW_LENGTH, "units": 3},
    "mb3": {"w": sweep.PAIR_WIDTH, "l": sweep.PAIR_LENGTH, "units": 1},
    "mb4": {"w": sweep.PAIR_WIDTH, "l": sweep.PAIR_LENGTH, "units": 4},
    **{name: {"w": sweep.MIRROR_WIDTH, "l": sweep.MIRROR_LENGTH, "units": 1} for name in ("mb5", "mb6", "mb7")},
}}


def stub_rows(kind, length, drains, bodies, density):
    """Rows of one length whose id_w is density(vgs, vds, vsb) in A/um."""
    drain_grid, body_grid, gate_grid = np.meshgrid(drains, bodies, GATES, indexing="ij")
    data = {"id_w": density(gate_grid, drain_grid, body_grid)[np.newaxis]}
    axes = {"l": np.array([length]), "vds": np.asarray(drains, float), "vsb": np.asarray(bodies, float), "vgs": GATES}
    table = tables.NarrowTable if kind == "narrow" else tables.Table
    return table(f"{kind} stub", "tt", axes, data, "stub")


def narrow_stage(density, saturated=None, pair=None, mirror=None):
    """A stage at tt whose narrow rows hold density(vgs, vsb) in A/um, and whose other core rows hold the given
    functions of (vgs, vds, vsb)."""
    rows = {"narrow": stub_rows("narrow", sweep.NARROW_LENGTH, [sweep.NARROW_VDS], BODIES,
                                lambda gates, drains, bodies: density(gates, bodies))}
    if saturated is not None:
        rows["saturated"] = stub_rows("saturated", sweep.NARROW_LENGTH, SATURATED_DRAINS, BODIES, saturated)
    if pair is not None:
        rows["pair"] = stub_rows("pair", sweep.PAIR_LENGTH, DRAINS, [0.0], pair)
    if mirror is not None:
        rows["mirror"] = stub_rows("mirror", sweep.MIRROR_LENGTH, DRAINS, [0.0], mirror)
    return headroom.Stage(TYPICAL, pfet=None, nfet=None, **rows)


def constant(gates, bodies):
    return np.full(gates.shape, CONSTANT_DENSITY)


def switched(gates, bodies):
    """A constant density once the gate drive reaches 0.3 V, and next to nothing below it."""
    return np.where(gates > 0.295, CONSTANT_DENSITY, CONSTANT_DENSITY * 1e-9)


def linear(gates, bodies):
    """A density that falls linearly to zero gate drive, kept just above zero there for the log blend."""
    return SLOPE * np.maximum(gates, 1e-9)


def saturated_linear(gates, drains, bodies):
    """A saturated unit whose current rises linearly with its gate drive past SATURATED_THRESHOLD, whatever its drain
    and body voltages, and is next to nothing below it, less than the switched narrow rows pass there."""
    return SATURATED_SLOPE * np.maximum(gates - SATURATED_THRESHOLD, 1e-12)


def exponential(gates, drains, bodies):
    """A device in weak inversion whose current does not depend on its drain voltage."""
    return FLOOR * np.exp(gates / SWING)


def rising(gates, drains, bodies):
    """A device in weak inversion whose current rises by exp(RISE VDS) with its drain voltage."""
    return FLOOR * np.exp(gates / SWING + RISE * drains)


def conductance(density):
    """Conductance of one narrow unit at a density, as the rows give it."""
    return density * sweep.NARROW_WIDTH / sweep.NARROW_VDS


class StubPfet:
    """gm/ID and gmb/ID of mb4 for the body factor, the only 1 um pfet lookups of the bias core."""

    def lookup(self, out, **given):
        return {"gm_id": 25.0, "gmb_id": 6.0}[out]


def stub_core_stage(monkeypatch, density, eta, pair=exponential, mirror=exponential):
    monkeypatch.setattr(headroom, "slope_factor", lambda *arguments: eta)
    stage = narrow_stage(density, saturated=saturated_linear, pair=pair, mirror=mirror)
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

@pytest.mark.parametrize("vsg, across, units", [(0.6, 0.07, 2), (1.0, 0.3, 3), (0.8, 0.8, 3)])
def test_chain_of_constant_conductance(vsg, across, units):
    stage = narrow_stage(constant)
    found = headroom.chain_current(stage, vsg, across, units)
    expected = conductance(CONSTANT_DENSITY) * across / units
    print(f"test_headroom: {units} units, {across:g} V across, {found * 1e9:.4f} nA against {expected * 1e9:.4f} nA", flush=True)
    assert found == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("vsg, units", [(0.6, 3), (1.1, 2)])
def test_chain_of_linear_conductance_over_its_whole_drop(vsg, units):
    # Read half a step nearer vdd, a unit at v has gate drive vsg - v + 5 mV, so the square law gains a term
    found = headroom.chain_current(narrow_stage(linear), vsg, vsg, units)
    shift = sweep.NARROW_VDS / 2
    expected = conductance(SLOPE) * (vsg ** 2 / 2 + shift * vsg) / units
    print(f"test_headroom: whole drop of {vsg:g} V, {found * 1e9:.4f} nA against {expected * 1e9:.4f} nA", flush=True)
    assert found == pytest.approx(expected, rel=1e-3)


def test_triode_chain_of_linear_conductance():
    vsg, across, units = 1.0, 0.07, 2
    found = headroom.chain_current(narrow_stage(linear), vsg, across, units)
    expected = conductance(SLOPE) * (vsg + sweep.NARROW_VDS / 2 - across / 2) * across / units
    assert found == pytest.approx(expected, rel=1e-4)


def test_chain_profile_ends_in_the_chain_current():
    stage = narrow_stage(linear)
    potential = np.linspace(0.0, 0.3, 151)
    profile = headroom.chain_profile(stage, 1.0, potential, 2)
    assert profile[0] == 0.0
    assert np.all(np.diff(profile) > 0)
    for index in (20, 75, 150):
        assert profile[index] == pytest.approx(headroom.chain_current(stage, 1.0, potential[index], 2), rel=1e-6)


def test_chain_with_nothing_across_carries_nothing():
    assert headroom.chain_current(narrow_stage(constant), 0.8, 0.0, 2) == 0.0


def test_triode_density_equals_a_lookup_in_the_rows():
    stage = narrow_stage(lambda gates, bodies: 1e-12 * np.exp(12 * gates - 3 * bodies + 2 * gates * bodies))
    points = [(0.005, -0.3), (0.431, 0.0), (0.777, 0.13), (1.0269, 0.6), (1.255, 1.1)]
    found = headroom.triode_density(stage, np.array([gate for gate, _ in points]), np.array([body for _, body in points]))
    for (gate, body), value in zip(points, found):
        assert value == pytest.approx(stage.narrow.lookup("id_w", vsb=body, vgs=gate), rel=1e-9)


def test_row_density_equals_a_lookup_in_rows_of_three_axes():
    def density(gates, drains, bodies):
        return 1e-12 * np.exp(12 * gates - 3 * bodies + 2 * gates * bodies + drains * gates)
    stage = narrow_stage(constant, saturated=density)
    points = [(0.005, 0.3, -0.3), (0.431, 0.9, 0.0), (0.777, 1.1, 0.13), (1.255, 0.21, 1.1)]
    for gate, drain, body in points:
        found = headroom.row_density(stage, "saturated", vgs=gate, vds=drain, vsb=body)
        assert found == pytest.approx(stage.saturated.lookup("id_w", l=sweep.NARROW_LENGTH, vds=drain, vsb=body, vgs=gate),
                                      rel=1e-9)


def test_row_density_needs_every_axis_that_holds_more_than_one_value():
    stage = narrow_stage(constant, saturated=saturated_linear)
    with pytest.raises(headroom.BiasError, match="holds 3 values of vds"):
        headroom.row_density(stage, "saturated", vgs=0.5, vsb=0.0)


def test_triode_density_outside_the_rows_fails():
    with pytest.raises(tables.TablesError, match="vsb from"):
        headroom.triode_density(narrow_stage(constant), np.array([0.5]), np.array([1.5]))


def test_chain_without_narrow_rows_fails():
    stage = headroom.Stage(TYPICAL, pfet=None, nfet=None)
    with pytest.raises(headroom.BiasError, match="no narrow triode rows"):
        headroom.chain_current(stage, 0.8, 0.07, 2)


# Diodes of narrow units

def diode_by_hand(vsg, units):
    """Current and bottom source of a diode of units of constant conductance over a bottom unit of saturated_linear.

    The upper units pass G v / (N - 1) with the bottom source v below vdd, and the bottom unit W S (vsg - v - V0)."""
    upper = conductance(CONSTANT_DENSITY) / (units - 1)
    bottom = sweep.NARROW_WIDTH * SATURATED_SLOPE
    source = bottom * (vsg - SATURATED_THRESHOLD) / (upper + bottom)
    return upper * source, source


@pytest.mark.parametrize("vsg, units", [(0.5, 3), (0.9, 3), (1.1, 2)])
def test_diode_of_a_saturated_bottom_unit_by_hand(vsg, units):
    stage = narrow_stage(constant, saturated=saturated_linear)
    current, source = headroom.diode_chain(stage, vsg, units)
    expected, expected_source = diode_by_hand(vsg, units)
    print(f"test_headroom: diode at {vsg:g} V carries {current * 1e9:.4f} nA against {expected * 1e9:.4f} nA, bottom "
          f"source {source * 1000:.3f} mV against {expected_source * 1000:.3f} mV", flush=True)
    assert current == pytest.approx(expected, rel=1e-3)
    assert source == pytest.approx(expected_source, rel=1e-3)


def test_upper_units_of_a_diode_pass_what_its_bottom_unit_passes():
    slope = 10 * SLOPE
    stage = narrow_stage(linear, saturated=lambda gates, drains, bodies: slope * np.maximum(gates, 1e-9))
    current, source = headroom.diode_chain(stage, 0.9, 3)
    bottom = slope * (0.9 - source) * sweep.NARROW_WIDTH
    print(f"test_headroom: bottom source {source * 1000:.2f} mV, {current * 1e9:.4f} nA", flush=True)
    assert headroom.chain_current(stage, 0.9, source, 2) == pytest.approx(current, rel=1e-3)
    assert bottom == pytest.approx(current, rel=1e-3)


def test_diode_of_one_unit_is_its_saturated_rows():
    stage = narrow_stage(constant, saturated=saturated_linear)
    expected = SATURATED_SLOPE * (0.7 - SATURATED_THRESHOLD) * sweep.NARROW_WIDTH
    assert headroom.diode_chain(stage, 0.7, 1) == (pytest.approx(expected), 0.0)


def test_diode_below_the_saturated_rows_fails():
    stage = narrow_stage(constant, saturated=saturated_linear)
    with pytest.raises(headroom.BiasError, match="below the saturated rows"):
        headroom.diode_chain(stage, 0.1, 3)


def test_diode_without_saturated_rows_fails():
    with pytest.raises(headroom.BiasError, match="no saturated narrow rows"):
        headroom.diode_chain(narrow_stage(constant), 0.8, 3)


@pytest.mark.parametrize("current", [5e-9, 15e-9, 25e-9])
def test_diode_carries_the_asked_current(current):
    stage = narrow_stage(constant, saturated=saturated_linear)
    vsg = headroom.diode_vsg(stage, current, 3)
    source = 2 * current / conductance(CONSTANT_DENSITY)
    expected = source + SATURATED_THRESHOLD + current / (sweep.NARROW_WIDTH * SATURATED_SLOPE)
    print(f"test_headroom: {current * 1e9:g} nA gives VSG {vsg * 1000:.2f} mV against {expected * 1000:.2f} mV", flush=True)
    assert headroom.diode_chain(stage, vsg, 3)[0] == pytest.approx(current, rel=1e-4)
    assert vsg == pytest.approx(expected, rel=1e-3)


def test_fed_diode_carries_what_its_feed_passes():
    stage = narrow_stage(constant, saturated=saturated_linear)
    current = 20e-9

    def feed(drain):
        return 0.8 + 0.1 * drain

    vsg = headroom.diode_vsg(stage, current, 3, feed=feed)
    passed = current * feed(TYPICAL.vdd - vsg)
    print(f"test_headroom: fed diode at VSG {vsg * 1000:.2f} mV passes {passed * 1e9:.4f} nA", flush=True)
    assert passed < current
    assert headroom.diode_chain(stage, vsg, 3)[0] == pytest.approx(passed, rel=1e-4)


def test_diode_that_cannot_carry_the_current_holds_its_gate_at_vss():
    stage = narrow_stage(constant, saturated=saturated_linear)
    most = headroom.diode_chain(stage, TYPICAL.vdd, 3)[0]
    assert headroom.diode_vsg(stage, 2 * most, 3) == TYPICAL.vdd


# Mirror copies and diodes of the core rows

@pytest.mark.parametrize("drain, reference", [(0.08, 0.53), (0.53, 0.08), (0.3, 0.3), (1.1, 0.45)])
def test_copy_of_a_mirror_flat_in_its_drain_voltage_is_one(drain, reference):
    stage = narrow_stage(constant, mirror=exponential)
    assert headroom.copy_ratio(stage, 0.45, drain, reference) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("drain, reference", [(0.083, 0.527), (0.527, 0.083), (0.137, 0.46), (0.9, 0.46)])
def test_copy_of_a_mirror_rising_with_its_drain_voltage_by_hand(drain, reference):
    # The rows rise by exp(RISE VDS), which the log blend follows exactly
    stage = narrow_stage(constant, mirror=rising)
    found = headroom.copy_ratio(stage, 0.45, drain, reference)
    expected = math.exp(RISE * (drain - reference))
    print(f"test_headroom: copy at {drain:g} V of a diode at {reference:g} V is {found:.6f} against {expected:.6f}", flush=True)
    assert found == pytest.approx(expected, rel=1e-9)
    assert (found < 1) == (drain < reference)


def test_copies_in_both_orders_are_reciprocal():
    stage = narrow_stage(constant, mirror=rising)
    forward = headroom.copy_ratio(stage, 0.5, 0.08, 0.5)
    backward = headroom.copy_ratio(stage, 0.5, 0.5, 0.08)
    assert forward * backward == pytest.approx(1.0, rel=1e-12)
    assert forward < 1 < backward


def test_copy_falls_to_nothing_below_the_rows():
    stage = narrow_stage(constant, mirror=exponential)
    lowest = DRAINS[0]
    assert headroom.copy_ratio(stage, 0.45, lowest / 2, 0.45) == pytest.approx(0.5, rel=1e-9)
    assert headroom.copy_ratio(stage, 0.45, 0.0, 0.45) == 0.0


def test_mirror_diode_by_hand():
    # A diode of the rising rows carries FLOOR exp(x / SWING + RISE x) per um at x = VGS = VDS
    stage = narrow_stage(constant, mirror=rising)
    density = 2e-9
    found = headroom.device_diode(stage, "mirror", density)
    expected = math.log(density / FLOOR) / (1 / SWING + RISE)
    assert found == pytest.approx(expected, abs=1e-5)


def test_fed_pair_diode_carries_what_its_feed_passes():
    stage = narrow_stage(constant, pair=exponential)
    density = 1e-9
    found = headroom.device_diode(stage, "pair", density, feed=lambda drain: 0.9)
    assert FLOOR * math.exp(found / SWING) == pytest.approx(0.9 * density, rel=1e-4)


def test_diode_beyond_the_rows_fails():
    stage = narrow_stage(constant, mirror=exponential)
    with pytest.raises(headroom.BiasError, match="holds no diode at"):
        headroom.device_diode(stage, "mirror", 1.0)


# Bias core root

def test_bias_root_of_constant_conductance(monkeypatch):
    # Hold the gate drive of mb1 past 0.3 V: at the root its conductance is then constant, and ib is g delta / 2
    eta = 1.5
    stage = stub_core_stage(monkeypatch, switched, eta)
    found = headroom.bias_prediction(stage, CORE)
    delta = equations.DELTA_VGS(eta=eta, V_T=TYPICAL.thermal_voltage, b=4)
    expected = conductance(CONSTANT_DENSITY) * delta / 2
    print(f"test_headroom: ib {found['ib'] * 1e9:.4f} nA against {expected * 1e9:.4f} nA in closed form", flush=True)
    assert found["ib"] == pytest.approx(expected, rel=1e-5)
    assert found["delta"] == pytest.approx(delta)
    assert found["resistance"] == pytest.approx(2 / conductance(CONSTANT_DENSITY), rel=1e-5)
    assert found["b"] == 4
    assert found["body"] == pytest.approx(1 + 6 / 25)
    assert found["copy_pair"] == pytest.approx(1.0) and found["copy_diode"] == pytest.approx(1.0)
    assert found["shift"] == pytest.approx(0.0, abs=1e-9)

    # Work out the diode mb2 in closed form: two upper units of constant conductance over a linear bottom unit
    source = 2 * expected / conductance(CONSTANT_DENSITY)
    bottom = SATURATED_THRESHOLD + expected / (sweep.NARROW_WIDTH * SATURATED_SLOPE)
    assert found["vsg_diode"] == pytest.approx(source + bottom, rel=1e-3)


def test_bias_root_with_copies_at_their_own_drain_voltages(monkeypatch):
    # With the rising mirror, mb3 carries r5 ib and mb2 r7 ib, each copy exp(RISE (drain - VGS(mb6)))
    eta = 1.5
    stage = stub_core_stage(monkeypatch, switched, eta, mirror=rising)
    found = headroom.bias_prediction(stage, CORE)
    vdd, gate = TYPICAL.vdd, found["vgs_mirror"]
    copy_pair = math.exp(RISE * (vdd - found["vsg_pair"] - gate))
    copy_diode = math.exp(RISE * (vdd - found["vsg_diode"] - gate))
    print(f"test_headroom: r5 {found['copy_pair']:.5f} against {copy_pair:.5f}, r7 {found['copy_diode']:.5f} against "
          f"{copy_diode:.5f}", flush=True)
    assert found["copy_pair"] == pytest.approx(copy_pair, rel=1e-4)
    assert found["copy_diode"] == pytest.approx(copy_diode, rel=1e-4)
    assert copy_pair < 1 and copy_diode < 1, "both drains sit below VGS(mb6) in this stub"

    # Check the currents that mb6, mb3 and mb2 carry
    assert FLOOR * math.exp(gate / SWING + RISE * gate) * sweep.MIRROR_WIDTH == pytest.approx(found["ib"], rel=1e-4)
    assert FLOOR * math.exp(found["vsg_pair"] / SWING) * sweep.PAIR_WIDTH == pytest.approx(copy_pair * found["ib"], rel=1e-4)
    assert headroom.diode_chain(stage, found["vsg_diode"], 3)[0] == pytest.approx(copy_diode * found["ib"], rel=1e-4)

    # Check delta-VGS at the density ratio b r5, and ib = g delta / 2
    delta = equations.DELTA_VGS(eta=eta, V_T=TYPICAL.thermal_voltage, b=4 * copy_pair)
    assert found["delta"] == pytest.approx(delta, rel=1e-6)
    assert found["ib"] == pytest.approx(conductance(CONSTANT_DENSITY) * delta / 2, rel=1e-5)


def test_bias_root_shifts_mb4_to_its_own_drain_voltage(monkeypatch):
    # A pair that rises by exp(RISE VDS) needs SWING RISE less VSG per volt of drain
    stage = stub_core_stage(monkeypatch, switched, 1.5, pair=rising)
    found = headroom.bias_prediction(stage, CORE)
    same_drain = found["delta"] - found["shift"]
    drain = TYPICAL.vdd - same_drain - found["vgs_mirror"]
    expected = -SWING * RISE * (found["vsg_pair"] - drain)
    print(f"test_headroom: shift {found['shift'] * 1000:.4f} mV against {expected * 1000:.4f} mV in closed form", flush=True)
    assert found["shift"] == pytest.approx(expected, rel=1e-4)
    assert found["shift"] < 0


def test_bias_bracket_without_a_root_fails(monkeypatch):
    # Scale the conductance so that the root lies below 0.1 nA
    stage = stub_core_stage(monkeypatch, lambda gates, bodies: switched(gates, bodies) / 1000, 1.5)
    with pytest.raises(headroom.BiasError, match="no current between 0.1 nA and 1000 nA at tt"):
        headroom.bias_prediction(stage, CORE)


@pytest.mark.parametrize("name, device, message", [
    ("mb1", {"w": 0.42, "l": 8.0, "units": 6}, "mb1 has 0.42 x 8 um units, but the narrow triode rows describe"),
    ("mb4", {"w": 4.0, "l": 4.0, "units": 8}, "mb4 has 4 x 4 um units, but the pair rows describe"),
    ("mb7", {"w": 4.0, "l": 8.0, "units": 1}, "mb7 has 4 x 8 um units, but the mirror rows describe"),
])
def test_bias_core_with_units_the_rows_do_not_describe_fails(monkeypatch, name, device, message):
    stage = stub_core_stage(monkeypatch, switched, 1.5)
    core = {"devices": {**CORE["devices"], name: device}}
    with pytest.raises(headroom.BiasError, match=message):
        headroom.bias_prediction(stage, core)


def test_bias_core_without_mirror_rows_fails(monkeypatch):
    stage = stub_core_stage(monkeypatch, switched, 1.5)
    stage.mirror = None
    with pytest.raises(headroom.BiasError, match="no mirror rows"):
        headroom.bias_prediction(stage, CORE)
