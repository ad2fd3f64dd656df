"""Tests of the predictions check"""

import cmath
import json
import math
from pathlib import Path

import pytest

from hoist import benchcheck, check, corners
from hoist.check import CheckError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LIMITS = ROOT / "signoff" / "buffer.limits.toml"

# Stub amplifier: a transconductor into the dominant pole, then a follower behind a series resistor
GM, R1, C1, R2, LOAD = 1e-6, 1e10, 1e-11, 1e5, 1e6
STUB = f"""* stub buffer with two known poles
.subckt buffer vdd vss inp inn out pd en boost_inh
g1 0 n1 inp inn {GM}
r1 n1 0 {R1}
c1 n1 0 {C1}
e1 n2 0 n1 0 1
r2 n2 out {R2}
xmb10_1 nb nb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
ibias nb 0 10n
.ends buffer
"""


@pytest.fixture(scope="module")
def tt():
    return {corner.name: corner for corner in corners.read(LIMITS)}["tt"]


def stub_loop(frequency, load):
    """Loop gain of the stub at one frequency with the bench's 1 Mohm and load capacitor."""
    s = 2j * math.pi * frequency
    first = GM * R1 / (1 + s * R1 * C1)
    output = 1 / (1 / LOAD + s * load)
    return first * output / (R2 + output)


def stub_crossing(load):
    low, high = 1.0, 1e7
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(stub_loop(middle, load)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(cmath.phase(stub_loop(low, load)))


# Tolerances

@pytest.mark.parametrize("figure, predicted, measured, expected", [
    ("ugf_khz", 10.0, 12.99, True),
    ("ugf_khz", 10.0, 13.01, False),
    ("ugf_khz", 10.0, 7.01, True),
    ("ugf_khz", 10.0, 6.99, False),
    ("gain_db", 80.0, 83.99, True),
    ("gain_db", 80.0, 84.01, False),
    ("gain_db", 80.0, 75.99, False),
    ("pm_deg_100p", 60.0, 69.9, True),
    ("pm_deg_100p", 60.0, 49.9, False),
])
def test_tolerance_just_inside_and_just_past(figure, predicted, measured, expected):
    assert check.within(figure, predicted, measured) is expected


def test_every_tolerance_catches_a_factor_of_two():
    for figure, band in check.RELATIVE.items():
        assert not check.within(figure, 1.0, 2.0) and not check.within(figure, 2.0, 1.0), figure
    for figure, band in check.ABSOLUTE.items():
        assert band < 6.0 if figure.endswith("_db") else band < 30.0, figure


def test_figure_without_tolerance_fails():
    with pytest.raises(CheckError, match="no tolerance"):
        check.within("area_um2", 1.0, 1.0)


def test_non_positive_relative_prediction_fails():
    with pytest.raises(CheckError, match="ugf_khz predicted as 0"):
        check.within("ugf_khz", 0.0, 1.0)


# Comparison and listed misses

def figures(value):
    return {figure: value for figure in {*check.RELATIVE, *check.ABSOLUTE}}


def test_a_listed_miss_is_kept_in_view():
    predicted, measured = figures(10.0), figures(10.0)
    measured["ugf_khz"] = 30.0
    results = check.compare(predicted, measured, "tt", {("ugf_khz", "tt"): "known"})
    missed = [result for result in results if not result.within]
    assert [(result.figure, result.listed) for result in missed] == [("ugf_khz", "known")]
    assert "listed miss" in missed[0].line()


def test_an_unlisted_miss_fails():
    predicted, measured = figures(10.0), figures(10.0)
    measured["iq_ua"] = 30.0
    results = check.compare(predicted, measured, "fs", {("iq_ua", "tt"): "listed at another corner"})
    missed = [result for result in results if not result.within]
    assert len(missed) == 1 and missed[0].listed == "" and "FAIL" in missed[0].line()



# A listed miss holds whatever ngspice gives, so a fault that worsens a listed figure goes unseen: boost_ratio_zero
# takes the boosted step at ss_cold from the listed 74 us to 836 us and it still reads as the listed miss.
@pytest.mark.xfail(strict=True, reason="a listed miss accepts any measured value, however far past the one it "
                                       "was listed with")
def test_a_listed_miss_far_past_its_listed_value_fails():
    predicted, measured = figures(10.0), figures(10.0)
    measured["settle_boost_us"] = 262.0
    results = check.compare(predicted, measured, "ss_cold", {("settle_boost_us", "ss_cold"): "listed at 23 us"})
    missed = [result for result in results if not result.within]
    print(missed[0].line())
    assert missed[0].listed == ""

@pytest.mark.parametrize("figure", ["psrr_db", "boost_decay_us", "boost_decay_op_us"])
def test_a_figure_ngspice_did_not_print_fails(figure):
    measured = figures(10.0)
    del measured[figure]
    with pytest.raises(CheckError, match=f"ngspice printed no {figure}"):
        check.compare(figures(10.0), measured, "tt", {})


def test_a_figure_the_engine_did_not_predict_fails():
    predicted = figures(10.0)
    del predicted["noise_1k_uv"]
    with pytest.raises(CheckError, match="predictions at tt hold no noise_1k_uv"):
        check.compare(predicted, figures(10.0), "tt", {})


def test_missing_list_of_misses_fails(tmp_path):
    with pytest.raises(CheckError, match="no list of misses"):
        check.read_misses(tmp_path / "absent.toml")


def test_garbled_list_of_misses_fails(tmp_path):
    path = tmp_path / "misses.toml"
    path.write_text("[[miss]\nfigure = ")
    with pytest.raises(CheckError, match="not valid TOML"):
        check.read_misses(path)


def test_miss_without_reason_fails(tmp_path):
    path = tmp_path / "misses.toml"
    path.write_text('[[miss]]\nfigure = "gain_db"\ncorner = "tt"\n')
    with pytest.raises(CheckError, match="lacks 'reason'"):
        check.read_misses(path)


def test_committed_misses_read():
    misses = check.read_misses(ROOT / "spec" / "prediction_misses.toml")
    known = {*check.RELATIVE, *check.ABSOLUTE, *(comparison.key for comparison in benchcheck.COMPARISONS)}
    assert all(figure in known for figure, _ in misses)


# Predictions file

def test_missing_predictions_fail(tmp_path):
    with pytest.raises(CheckError, match="no predictions"):
        check.check(tmp_path / "absent.json", out=tmp_path)


def test_garbled_predictions_fail(tmp_path):
    path = tmp_path / "predictions.json"
    path.write_text("{\"corners\": ")
    with pytest.raises(CheckError, match="not valid JSON"):
        check.check(path, out=tmp_path)


def test_predictions_without_worst_corner_fail(tmp_path):
    path = tmp_path / "predictions.json"
    path.write_text(json.dumps({"corners": {"tt": {}}, "slowest_noboost_corner": "tt"}))
    with pytest.raises(CheckError, match="worst_corner"):
        check.check(path, out=tmp_path)


def test_power_up_without_node_voltages_fails(tmp_path):
    with pytest.raises(CheckError, match="wrote no"):
        check.nodesets(tmp_path)
    (tmp_path / "settled.ic").write_text("* no nodes\n")
    with pytest.raises(CheckError, match="holds no node voltages"):
        check.nodesets(tmp_path)


# Measurements on the stub against the hand calculation

@pytest.mark.parametrize("load", [100e-12, 10e-12])
def test_open_loop_measures_match_the_stub(tmp_path, tt, load):
    netlist = tmp_path / "stub.spice"
    netlist.write_text(STUB)
    print(f"test_check: open loop of the stub at {load * 1e12:g} pF", flush=True)
    found = check.run(check.open_deck(tt, netlist, "sky130A", load, "", tt.vdd / 2), tmp_path / "open")
    label = f"{load * 1e12:g}p"
    frequency, margin = stub_crossing(load)
    gain = 20 * math.log10(GM * R1 * LOAD / (LOAD + R2))
    print(f"test_check: gain {found['gain_db']:.3f} dB against {gain:.3f}, crossing {found['ugf_khz_' + label]:.3f} kHz "
          f"against {frequency / 1e3:.3f}, margin {found['pm_deg_' + label]:.2f} against {margin:.2f}", flush=True)
    assert found["gain_db"] == pytest.approx(gain, abs=0.2)
    assert found[f"ugf_khz_{label}"] == pytest.approx(frequency / 1e3, rel=0.02)
    assert found[f"pm_deg_{label}"] == pytest.approx(margin, abs=1.0)
    assert found["ib_na"] == pytest.approx(10.0, rel=0.01)


def test_step_measures_match_the_stub(tmp_path, tt):
    # Drop the series resistor, so the closed loop is one pole at GM / (2 pi C1)
    netlist = tmp_path / "stub.spice"
    netlist.write_text(STUB.replace(f"r2 n2 out {R2}", "r2 n2 out 1"))
    print("test_check: unboosted step of the one-pole stub", flush=True)
    found = check.run(check.step_deck(tt, netlist, "sky130A", 200, boost=False), tmp_path / "step")
    tau = C1 / GM
    step = check.STEP[1] - check.STEP[0]
    settle = tau * math.log(step / (check.BAND_MV / 1000)) * 1e6
    slew = 0.8 * step / (tau * math.log(9)) / 1e6
    print(f"test_check: settle {found['settle_noboost_us']:.2f} us against {settle:.2f}, "
          f"slew {found['slew_v_per_us']:.4f} V/us against {slew:.4f}", flush=True)
    assert found["settle_noboost_us"] == pytest.approx(settle, rel=0.03)
    assert found["slew_v_per_us"] == pytest.approx(slew, rel=0.03)


def test_noise_and_supply_rejection_match_a_resistor_stub(tmp_path, tt):
    # Follow inp, add a thousandth of vdd, and drive out through 1 Mohm against the bench's 1 Mohm and 100 pF
    netlist = tmp_path / "stub.spice"
    netlist.write_text("""* stub buffer with supply coupling and one noisy resistor
.subckt buffer vdd vss inp inn out pd en boost_inh
e1 n1 0 inp 0 1
e2 n2 n1 vdd 0 0.001
rn n2 out 1e6
.ends buffer
""")
    print("test_check: noise and supply rejection of the resistor stub", flush=True)
    found = check.run(check.closed_deck(tt, netlist, "sky130A", ""), tmp_path / "closed")
    parallel = 0.5e6
    thermal = math.sqrt(4 * 1.380649e-23 * (tt.temp + 273.15) * parallel)
    noise = thermal / abs(1 + 2j * math.pi * 1e3 * parallel * 100e-12) * 1e6
    rejection = -20 * math.log10(0.001 * 0.5)
    print(f"test_check: noise {found['noise_1k_uv']:.5f} uV/rtHz against {noise:.5f}, "
          f"rejection {found['psrr_db']:.3f} dB against {rejection:.3f}", flush=True)
    assert found["noise_1k_uv"] == pytest.approx(noise, rel=0.02)
    assert found["psrr_db"] == pytest.approx(rejection, abs=0.1)


# Peak supply current of the boosted step

PULSE_RISE_US, PULSE_TOP_US = 1, 4
BIAS_UA = 0.01


def pulse_stub(pulses):
    """The one-pole stub drawing a flat-topped supply pulse of peak_ua from vdd at each (start_us, peak_ua)."""
    sources = ""
    for number, (start, peak) in enumerate(pulses, 1):
        top, end = start + PULSE_RISE_US, start + PULSE_RISE_US + PULSE_TOP_US
        sources += (f"isupply{number} vdd vss pwl(0 0 {start}u 0 {top}u {peak}u {end}u {peak}u "
                    f"{end + PULSE_RISE_US}u 0)\n")
    return STUB.replace(f"r2 n2 out {R2}", "r2 n2 out 1").replace(".ends buffer", sources + ".ends buffer")


@pytest.mark.parametrize("case, pulses, peak", [
    ("one pulse after the step", [(2010, 5.0)], 5.0),
    ("larger pulse in the power-up ramp", [(3, 20.0), (2010, 4.0)], 4.0),
    ("larger pulse first", [(2010, 6.0), (2030, 3.0)], 6.0),
    ("larger pulse second", [(2010, 3.0), (2030, 6.0)], 6.0),
])
def test_boost_peak_matches_the_stub_pulse(tmp_path, tt, case, pulses, peak):
    netlist = tmp_path / "stub.spice"
    netlist.write_text(pulse_stub(pulses))
    print(f"test_check: boosted step, {case}", flush=True)
    found = check.run(check.step_deck(tt, netlist, "sky130A", 200, boost=True), tmp_path / "boost")

    # Add the 10 nA the stub's bias mirror draws from vdd throughout
    expected = peak + BIAS_UA
    print(f"test_check: peak {found['iboost_peak_ua']:.4f} uA against {expected:.4f}", flush=True)
    assert found["iboost_peak_ua"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("predicted, measured, expected", [
    (10.0, 13.49, True),
    (10.0, 13.51, False),
    (10.0, 6.51, True),
    (10.0, 6.49, False),
    (10.0, 20.0, False),
    (10.0, 5.0, False),
])
def test_boost_peak_tolerance(predicted, measured, expected):
    print(f"test_check: iboost_peak_ua predicted {predicted:g} measured {measured:g}, expected "
          f"{'pass' if expected else 'fail'}", flush=True)
    assert check.within("iboost_peak_ua", predicted, measured) is expected


def assert_peak_missing(found):
    """compare must refuse a run that printed no boost peak."""
    assert "iboost_peak_ua" not in found

    # Fill every other figure, so that only the peak is missing
    measured = figures(10.0)
    del measured["iboost_peak_ua"]
    measured.update(found)
    with pytest.raises(CheckError, match="ngspice printed no iboost_peak_ua"):
        check.compare(figures(10.0), measured, "tt", {})


def test_a_run_without_boost_peak_fails(tmp_path, tt):
    netlist = tmp_path / "stub.spice"
    netlist.write_text(pulse_stub([(2010, 5.0)]))
    print("test_check: unboosted step alone, so no boost peak is printed", flush=True)
    assert_peak_missing(check.run(check.step_deck(tt, netlist, "sky130A", 200, boost=False), tmp_path / "step"))


def garbled_deck(value):
    return f"""* boost peak printed as {value!r}
v1 a 0 1
r1 a 0 1
.control
op
echo "iboost_peak_ua = {value}"
.endc
.end
"""


# An empty value is what ngspice echoes when the measure before it failed
@pytest.mark.parametrize("value", ["high", "nan", ""])
def test_a_garbled_boost_peak_fails(tmp_path, value):
    print(f"test_check: boost peak printed as {value!r}", flush=True)
    assert_peak_missing(check.run(garbled_deck(value), tmp_path / "garbled"))


# A value of dots and digits passes the figure pattern but not float()
@pytest.mark.parametrize("value", [".", "1.2.3"])
def test_a_garbled_number_fails_as_a_check_error(tmp_path, value):
    print(f"test_check: boost peak printed as {value!r}", flush=True)
    with pytest.raises(CheckError):
        check.run(garbled_deck(value), tmp_path / "garbled")


# Decay of the boost

# A stub whose vbb is charged by a pulse and then left to a chain of four diode-connected units, with the gates of
# ms25, ms26 and ms26p on it, and 10 nA in the unboosted rail diode mb19
DECAY_STUB = STUB.replace(f"r2 n2 out {R2}", "r2 n2 out 1").replace(".ends buffer", """xmb19_1 nu nu vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=8
iu nu 0 10n
iboost 0 vbb pwl(0 0 2010u 0 2010.1u 200n 2015u 200n 2015.1u 0)
xms25_1 0 vbb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
xms26_1 vdd vbb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 nf=2
xms26p_1 vdd vbb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 nf=2
xms42_1 c1 vbb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8
xms42_2 c2 vbb c1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8
xms42_3 c3 vbb c2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8
xms42_4 vbb vbb c3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8
.ends buffer""")

# Time the boost from twice ib down to ib as well; in a 1/t fall that takes half the time constant at ib
HALF_TIME = """let decay_double = 2 * decay_ib
meas tran decay_at_double when decay_boost=$&decay_double fall=1 from=2000u
let decay_half_us = 1e6 * (decay_at - decay_at_double)
echo "decay_half_us = $&decay_half_us"
.endc"""


def test_decay_units_counts_the_chain(tmp_path):
    netlist = tmp_path / "stub.spice"
    netlist.write_text(DECAY_STUB)
    assert check.decay_units(netlist) == 4


def test_a_netlist_without_decay_chain_fails(tmp_path):
    netlist = tmp_path / "stub.spice"
    netlist.write_text(STUB)
    with pytest.raises(CheckError, match="no decay chain"):
        check.decay_units(netlist)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="no netlist"):
        check.decay_units(tmp_path / "absent.spice")


def test_decay_matches_its_half_time_and_the_operating_point(tmp_path, tt):
    netlist = tmp_path / "stub.spice"
    netlist.write_text(DECAY_STUB)
    print("test_check: boosted step of the decay stub", flush=True)
    deck = check.step_deck(tt, netlist, "sky130A", 400, boost=True, decay=True).replace(".endc", HALF_TIME, 1)
    found = check.run(deck, tmp_path / "decay")
    print(f"test_check: decay {found['boost_decay_us']:.2f} us, from the operating point "
          f"{found['boost_decay_op_us']:.2f} us, twice the half time {2 * found['decay_half_us']:.2f} us", flush=True)
    assert found["boost_decay_us"] == pytest.approx(2 * found["decay_half_us"], rel=0.1)
    assert found["boost_decay_op_us"] == pytest.approx(found["boost_decay_us"], rel=0.1)


@pytest.mark.parametrize("timed, recomputed, expected", [
    (10.0, 13.49, True),
    (10.0, 13.51, False),
    (7.4, 10.0, False),
    (10.0, 6.51, True),
    (10.0, 6.49, False),
])
def test_second_calculation_of_the_decay(timed, recomputed, expected):
    measured = figures(10.0)
    measured.update(boost_decay_us=timed, boost_decay_op_us=recomputed)
    results = check.compare(figures(10.0) | {"boost_decay_us": timed}, measured, "tt", {})
    second = [result for result in results if result.figure == "boost_decay_op_us"]
    print(f"test_check: {second[0].line()}", flush=True)
    assert second[0].within is expected

