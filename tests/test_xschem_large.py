"""Tests of the step, step_idle, startup and powerdown benches against stub buffers"""

import math
import re

import pytest
from scipy.optimize import brentq

from test_xschem_benches import GARBLES, GUARD, LIMIT_UA, BenchError, dropped, garbled, run_bench

# Step bench
EDGES = {"settle_rise_us": 5, "settle_fall_us": 7, "settle_rise_noboost_us": 9.2}
STEP_V = 0.8
BAND_V = 0.008
WINDOW_US = 2000
SETTLING_LIMIT_US = 40
STEP_NAMES = [*EDGES, "iboost_peak_ua"]

# Figures of the other benches
IDLE_NAMES = ["iq_up_ua", "iq_down_ua", "iq_after_step_ua", "follow_miss_mv"]
START_NAMES = ["start_us", "restart_us", "iq_after_start_ua", "iq_after_restart_ua"]
POWERDOWN_NAMES = ["ipd_na", "pd_float_uv", "idis_ua", "idis_before_ua", "iq_after_enable_ua"]

# Tolerances
# The step bench keeps a point at least every 0.5 us, step_idle every 1 us, startup and powerdown every 2 us, and
# each reads a time between two points or at the last point outside a band, so a time is good to one step. Stub currents are flat over each
# averaging window, so a current is good to a part in a thousand.
STEP_US = 0.5
START_STEP_US = 2
CURRENT_REL = 1e-3

# Nodes the powerdown bench reads
CLAMPED = ["vbp", "vbq", "vbu", "vcp", "vbn", "vcn", "vsw", "psw", "psw2", "wp", "vo1", "vo2", "r", "z", "vb", "vbb",
           "xcore.pg", "xcore.ng", "xcore.ns", "xcore.pr", "xcore.st", "xcore.sx", "xcore.sk"]


# Stub buffers
def buffer(out=None, supply=0.6, parts=(), nodes=None):
    """A stub that draws supply from vdd, in uA or as a pwl() from current(), and drives out to the expression out.

    With no out the load holds out at vdd/2, unless parts drive it. Each node that the powerdown bench reads sits
    at 0 V, or at its expression in nodes.
    """
    drawn = supply if isinstance(supply, str) else f"{supply:g}u"
    lines = [".subckt buffer vdd vss inp inn out pd en boost_inh", f"isupply vdd vss {drawn}", *parts]
    if out is not None:
        lines.append(f"bout out vss v = {out}")
    lines += [f"bnode{index} {node} vss v = {(nodes or {}).get(node, 0)}" for index, node in enumerate(CLAMPED)]
    return "\n".join(lines + [".ends"])


def current(level, *steps):
    """A supply current in uA from level, stepping to each (time in ms, level) over 1 us."""
    points, now = [f"0 {level:g}u"], level
    for time, value in steps:
        points += [f"{time * 1e-3:.9g} {now:g}u", f"{(time + 0.001) * 1e-3:.9g} {value:g}u"]
        now = value
    return f"pwl({' '.join(points)})"


FOLLOWER = {"out": "v(inp)"}


def lag(tau_us):
    """A first-order buffer of time constant tau_us."""
    return {"out": "v(lag)", "parts": ["rlag inp lag 1meg", f"clag lag vss {tau_us:.9g}p"]}


def slewing(up, down):
    """A buffer that slews toward the input at up and down V/ms, through 1 nF."""
    pull = "tanh(1000*(v(inp) - v(slew)))"
    return {"out": "v(slew)",
            "parts": ["cslew slew vss 1n", f"bslew vss slew i = 1u*({up:g}*max({pull}, 0) + {down:g}*min({pull}, 0))"]}


def gated(*times, driven=True):
    """A follower that is off until the first of times, in ms, and turns off and on again at each next.

    Off, it holds out at 0 V, or when not driven leaves out to the load. On, it drives out to the input.
    """
    points, level = ["0 0"], 0
    for time in times:
        points += [f"{time * 1e-3:.9g} {level}", f"{time * 1e-3 + 1e-8:.9g} {1 - level}"]
        level = 1 - level
    gate = f"vgate gate vss pwl({' '.join(points)})"
    if driven:
        return {"out": "v(inp)*v(gate)", "parts": [gate]}
    return {"parts": [gate, "bout out vss i = 1m*v(gate)*(v(out) - v(inp))"]}


# Settling of a first-order buffer
# Gear's 0.5 us steps shorten the tail of a fast lag, so the bench reads a 4.3 us lag 0.08 us (0.4 %) early and an
# 8.7 us one 0.04 us early, well inside the 2 % asked of the measurement.
SETTLING_REL = 0.02


def settling_us(tau_us):
    return tau_us * math.log(STEP_V / BAND_V)


def test_first_order_settling(decks, tmp_path):
    tau_us = 20 / math.log(STEP_V / BAND_V)
    figures = run_bench(decks, tmp_path, "step", buffer(**lag(tau_us)), STEP_NAMES)
    for name in EDGES:
        print(f"first order, tau {tau_us:.4g} us: {name} = {figures[name]:.5g}, expected {settling_us(tau_us):.5g}")
        assert figures[name] == pytest.approx(settling_us(tau_us), rel=SETTLING_REL)


LIMITS = [("just inside the limit", 39.6), ("just past the limit", 40.4)]


@pytest.mark.parametrize("case, settle_us", LIMITS, ids=[case[0] for case in LIMITS])
def test_settling_limit(decks, tmp_path, case, settle_us):
    tau_us = settle_us / math.log(STEP_V / BAND_V)
    figures = run_bench(decks, tmp_path, "step", buffer(**lag(tau_us)), STEP_NAMES)
    for name in ["settle_rise_us", "settle_fall_us"]:
        print(f"{case}: {name} = {figures[name]:.5g}, expected {settle_us}")
        assert figures[name] == pytest.approx(settle_us, rel=SETTLING_REL)
        assert (figures[name] <= SETTLING_LIMIT_US) == (settle_us <= SETTLING_LIMIT_US)


# Settling of a ringing buffer
# A series RLC rings down by RATIO each half period, so the error's extremes are STEP_V times its powers. The ratio
# puts the band halfway between the sixth and seventh extremes, in log, so that the last entry is clear of both.
# Gear's 0.5 us steps stretch the ringing, by 0.2 us at the last entry for a 40 us half period, within one step.
HALF_PERIOD_US = 40
RATIO = (BAND_V / STEP_V) ** (1 / 6.5)


def ringing():
    """A buffer of second order, from the input through R, L and 1 nF."""
    damping = math.log(1 / RATIO) / HALF_PERIOD_US * 1e6
    frequency = math.pi / HALF_PERIOD_US * 1e6
    inductance = 1 / ((frequency**2 + damping**2) * 1e-9)
    return {"out": "v(ring)", "parts": [f"rring inp ringr {2 * damping * inductance:.9g}",
                                        f"lring ringr ring {inductance:.9g}", "cring ring vss 1n"]}


def ringing_error(time_us):
    """The distance of out from its final value after an edge, in V."""
    damping = math.log(1 / RATIO) / HALF_PERIOD_US
    phase = math.pi * time_us / HALF_PERIOD_US
    return STEP_V * math.exp(-damping * time_us) * (math.cos(phase)
                                                     + damping * HALF_PERIOD_US / math.pi * math.sin(phase))


def entry_us(extreme):
    """The time after the edge at which out enters the band, between an extreme and the next zero."""
    zero = (extreme + 1 - math.atan(math.pi / math.log(1 / RATIO)) / math.pi) * HALF_PERIOD_US
    return brentq(lambda time: abs(ringing_error(time)) - BAND_V, extreme * HALF_PERIOD_US, zero)


def last_entry_us():
    """The entry after the last extreme outside the band."""
    return entry_us(math.floor(math.log(STEP_V / BAND_V) / math.log(1 / RATIO)))


def test_ringing_settles_at_its_last_entry(decks, tmp_path):
    figures = run_bench(decks, tmp_path, "step", buffer(**ringing()), STEP_NAMES)
    print(f"ringing by {RATIO:.4g} each {HALF_PERIOD_US} us: first entry at {entry_us(0):.4g} us, "
          f"last at {last_entry_us():.5g} us")
    assert last_entry_us() - entry_us(0) > 10 * STEP_US
    for name in EDGES:
        print(f"ringing: {name} = {figures[name]:.5g}, expected {last_entry_us():.5g}")
        assert figures[name] == pytest.approx(last_entry_us(), abs=STEP_US)


# Buffers that never settle
# The slewing stub rises 0.4 V in a window and falls 0.2 V, so it ends every window far from the input's level.
NEVER = [("dead", {}), ("slewing at 0.2 V/ms up, 0.1 V/ms down", slewing(0.2, 0.1))]


@pytest.mark.parametrize("case, kind", NEVER, ids=[case[0] for case in NEVER])
def test_unsettled_prints_the_window(decks, tmp_path, case, kind):
    figures = run_bench(decks, tmp_path, "step", buffer(**kind), STEP_NAMES)
    for name in EDGES:
        print(f"{case}: {name} = {figures[name]:g}, expected {WINDOW_US}")
        assert figures[name] == WINDOW_US


# Boost peak
# Each peak is flat for 20 us, so that the bench's points land on it.
PEAKS = [
    ("one peak", current(0.6, (5.02, 3.1), (5.04, 0.6)), 3.1),
    ("higher peak first", current(0.6, (5.02, 3.1), (5.04, 0.6), (5.5, 2.2), (5.52, 0.6)), 3.1),
    ("higher peak second", current(0.6, (5.02, 2.2), (5.04, 0.6), (5.5, 3.1), (5.52, 0.6)), 3.1),
    ("higher peak in the falling step", current(0.6, (5.02, 2.2), (5.04, 0.6), (7.02, 3.1), (7.04, 0.6)), 2.2),
]


@pytest.mark.parametrize("case, supply, peak_ua", PEAKS, ids=[case[0] for case in PEAKS])
def test_boost_peak(decks, tmp_path, case, supply, peak_ua):
    figures = run_bench(decks, tmp_path, "step", buffer(supply=supply, **FOLLOWER), STEP_NAMES)
    print(f"{case}: iboost_peak_ua = {figures['iboost_peak_ua']:g}, expected {peak_ua}")
    assert figures["iboost_peak_ua"] == pytest.approx(peak_ua, rel=CURRENT_REL)


# Supply current after a step
IDLE = [
    ("higher after the up edge", 1.2, 0.8),
    ("higher after the down edge", 0.8, 1.2),
    ("just past the limit after the up edge", 1.51, 1.49),
    ("just past the limit after the down edge", 1.49, 1.51),
    ("just inside the limit", 1.49, 1.49),
]


@pytest.mark.parametrize("case, up_ua, down_ua", IDLE, ids=[case[0] for case in IDLE])
def test_current_after_step(decks, tmp_path, case, up_ua, down_ua):
    supply = current(0.6, (5.05, up_ua), (5.2, 0.6), (9.05, down_ua), (9.2, 0.6))
    figures = run_bench(decks, tmp_path, "step_idle", buffer(supply=supply, **FOLLOWER), IDLE_NAMES)
    print(f"{case}: " + ", ".join(f"{name} = {figures[name]:g}" for name in IDLE_NAMES))
    assert figures["iq_up_ua"] == pytest.approx(up_ua, rel=CURRENT_REL)
    assert figures["iq_down_ua"] == pytest.approx(down_ua, rel=CURRENT_REL)
    assert figures["iq_after_step_ua"] == pytest.approx(max(up_ua, down_ua), rel=CURRENT_REL)
    assert (figures["iq_after_step_ua"] <= LIMIT_UA) == (max(up_ua, down_ua) <= LIMIT_UA)


def test_dead_buffer_after_step(decks, tmp_path):
    figures = run_bench(decks, tmp_path, "step_idle", buffer(), IDLE_NAMES)
    print("dead: " + ", ".join(f"{name} = {figures[name]:g}" for name in IDLE_NAMES))
    assert figures["iq_after_step_ua"] == GUARD


# Decaying boost after a step
# A boost of amplitude A that jumps at an edge and decays with time constant tau has the mean
# A*tau*(exp(-100/tau) - exp(-150/tau))/50 over the bench's window, 100 us to 150 us after the edge, so each case sets
# A to give a chosen window mean. At tau 10 us that puts A near 0.1 A, which the ideal supply source does not mind.
UP_MS = 5
DOWN_MS = 9
WINDOW_START_US = 100
WINDOW_END_US = 150
IDLE_UA = 0.6
IDLE_STEP_US = 1


def decaying(idle_ua, *boosts):
    """A supply of idle_ua in uA plus, for each (edge in ms, amplitude in uA, tau in us), a boost that jumps at the
    edge and decays as exp(-(t - edge)/tau)."""
    terms = [f"{amplitude:.9g}u*u(time - {edge:g}m)*exp(-max(time - {edge:g}m, 0)/{tau:g}u)"
             for edge, amplitude, tau in boosts]
    return {"supply": idle_ua, "parts": [f"bboost vdd vss i = {' + '.join(terms) or 0}"]}


def window_mean_ua(idle_ua, amplitude_ua, tau_us, start_us=WINDOW_START_US, end_us=WINDOW_END_US):
    """The mean of idle_ua plus a decaying boost from start_us to end_us after its edge."""
    boost_ua = amplitude_ua * tau_us * (math.exp(-start_us / tau_us) - math.exp(-end_us / tau_us))
    return idle_ua + boost_ua / (end_us - start_us)


def amplitude_ua(mean_ua, tau_us):
    """The amplitude that puts the window mean at mean_ua."""
    return (mean_ua - IDLE_UA) / window_mean_ua(0, 1, tau_us)


def edge_boosts(up_ua, down_ua, tau_us):
    """The boosts that give window means up_ua after the up edge and down_ua after the down edge."""
    return [(edge, amplitude_ua(mean_ua, tau_us), tau_us) for edge, mean_ua in [(UP_MS, up_ua), (DOWN_MS, down_ua)]
            if mean_ua > IDLE_UA]


# Tolerance of a decaying boost
# ngspice's avg integrates only the points between from= and to= and divides by their span, so either end of the
# window may sit up to one 1 us step inside. A decaying boost then reads between its means over the window cut short
# by one step at the start and at the end.
def window_bounds_ua(mean_ua, tau_us):
    amplitude = amplitude_ua(mean_ua, tau_us)
    return (window_mean_ua(IDLE_UA, amplitude, tau_us, start_us=WINDOW_START_US + IDLE_STEP_US),
            window_mean_ua(IDLE_UA, amplitude, tau_us, end_us=WINDOW_END_US - IDLE_STEP_US))


SHORT_WINDOW = pytest.mark.xfail(strict=True, raises=AssertionError,
                                 reason="ngspice's avg averages only the bench's 1 us points inside the window, which "
                                        "here run from 100.5 us to 149.5 us after the edge, so the bench reads a "
                                        "decaying boost low, by 3.4 % of the boost at tau 10 us and 0.6 % at 30 us")
MISSED_LIMIT = pytest.mark.xfail(strict=True, raises=AssertionError,
                                 reason="the bench's window runs from 100.5 us to 149.5 us after the edge, not from "
                                        "100 us to 150 us, so a boost that decays with tau 10 us to a window mean "
                                        "of 1.51 uA reads 1.479 uA and passes the row")

DECAYS = [
    ("after the up edge, tau 10 us", 1.2, IDLE_UA, 10),
    ("after the down edge, tau 10 us", IDLE_UA, 1.2, 10),
    pytest.param("just past the limit after the up edge, tau 10 us", 1.51, 1.49, 10, marks=MISSED_LIMIT,
                 id="just past the limit after the up edge, tau 10 us"),
    pytest.param("just past the limit after the down edge, tau 10 us", 1.49, 1.51, 10, marks=MISSED_LIMIT,
                 id="just past the limit after the down edge, tau 10 us"),
    ("just inside the limit, tau 10 us", 1.49, 1.49, 10),
    ("after the up edge, tau 30 us", 1.2, IDLE_UA, 30),
    ("after the down edge, tau 30 us", IDLE_UA, 1.2, 30),
    ("just past the limit after the up edge, tau 30 us", 1.51, 1.49, 30),
    ("just past the limit after the down edge, tau 30 us", 1.49, 1.51, 30),
    ("just inside the limit, tau 30 us", 1.49, 1.49, 30),
]


@pytest.mark.parametrize("case, up_ua, down_ua, tau_us", DECAYS,
                         ids=[case[0] if isinstance(case, tuple) else case.id for case in DECAYS])
def test_decaying_boost_after_step(decks, tmp_path, case, up_ua, down_ua, tau_us):
    stub = buffer(**decaying(IDLE_UA, *edge_boosts(up_ua, down_ua, tau_us)), **FOLLOWER)
    figures = run_bench(decks, tmp_path, "step_idle", stub, IDLE_NAMES)
    print(f"{case}: " + ", ".join(f"{name} = {figures[name]:g}" for name in IDLE_NAMES))

    # Each edge within one step of its window
    for name, mean_ua in [("iq_up_ua", up_ua), ("iq_down_ua", down_ua)]:
        lower, upper = window_bounds_ua(mean_ua, tau_us)
        print(f"{case}: {name} = {figures[name]:.6g}, window mean {mean_ua}, one step in {lower:.6g} to {upper:.6g}")
        assert lower * (1 - CURRENT_REL) <= figures[name] <= upper * (1 + CURRENT_REL)

    # Larger of the two
    larger = "iq_up_ua" if up_ua >= down_ua else "iq_down_ua"
    assert figures["iq_after_step_ua"] == figures[larger]

    # Row against the window mean
    assert (figures["iq_after_step_ua"] <= LIMIT_UA) == (max(up_ua, down_ua) <= LIMIT_UA)


# Window of a decaying boost
# With the window exactly 100 us to 150 us, only the trapezoid rule over 1 us points would part the bench's figure
# from the closed form: it reads an exponential high by (step/tau)**2/12 of the boost, 8e-4 at tau 10 us.
@pytest.mark.parametrize("tau_us", [pytest.param(10, marks=SHORT_WINDOW), pytest.param(30, marks=SHORT_WINDOW)])
def test_decaying_boost_reads_its_window_mean(decks, tmp_path, tau_us):
    mean_ua = 1.2
    stub = buffer(**decaying(IDLE_UA, *edge_boosts(mean_ua, IDLE_UA, tau_us)), **FOLLOWER)
    figures = run_bench(decks, tmp_path, "step_idle", stub, IDLE_NAMES)
    tolerance_ua = (mean_ua - IDLE_UA) * (IDLE_STEP_US / tau_us) ** 2 / 12 + CURRENT_REL * mean_ua
    print(f"tau {tau_us} us: iq_up_ua = {figures['iq_up_ua']:.6g}, expected {mean_ua} within {tolerance_ua:.2g}")
    assert figures["iq_up_ua"] == pytest.approx(mean_ua, abs=tolerance_ua)


# Boost held after a step
HELD = [
    ("held after the up edge", current(IDLE_UA, (UP_MS, 5)), 5, 5),
    ("held after the down edge", current(IDLE_UA, (DOWN_MS, 5)), IDLE_UA, 5),
]


@pytest.mark.parametrize("case, supply, up_ua, down_ua", HELD, ids=[case[0] for case in HELD])
def test_held_boost_after_step(decks, tmp_path, case, supply, up_ua, down_ua):
    figures = run_bench(decks, tmp_path, "step_idle", buffer(supply=supply, **FOLLOWER), IDLE_NAMES)
    print(f"{case}: " + ", ".join(f"{name} = {figures[name]:g}" for name in IDLE_NAMES))
    assert figures["iq_up_ua"] == pytest.approx(up_ua, rel=CURRENT_REL)
    assert figures["iq_down_ua"] == pytest.approx(down_ua, rel=CURRENT_REL)
    assert figures["iq_after_step_ua"] == pytest.approx(max(up_ua, down_ua), rel=CURRENT_REL)
    assert figures["iq_after_step_ua"] > LIMIT_UA


# Start and restart
# The supply ramp ends at 10 ms, the input moves at 12 ms and 16 ms, and pd is high from 13.5 ms to 14 ms.
# A buffer that is off while the load holds out at vdd/2 sits in the band, since the input is there too, so only
# its supply current, below half its settled value, shows that it has not started.
HIDDEN_START = pytest.mark.xfail(strict=True, raises=AssertionError,
                                 reason="the load holds an output that is still off at vdd/2, the input's level, and "
                                        "the bench tells a late start only by the supply current, so a stub that "
                                        "draws its settled current while off and starts 1.5 ms after the ramp or pd "
                                        "reads 0 us")
STARTS = [
    ("dead", {}, WINDOW_US, WINDOW_US),
    ("starts 300 us after the ramp, restarts 250 us after pd", gated(10.3, 13.5, 14.25), 300, 250),
    ("starts during the ramp, restarts as pd falls", gated(5, 13.5, 14), 0, 0),
    ("starts 1.5 ms after the ramp, on through pd", gated(11.5), 1500, 0),
    ("starts and restarts after each move", gated(12.5, 13.5, 16.5), WINDOW_US, WINDOW_US),
    ("starts and restarts 1.5 ms late, left to the load and drawing a tenth while off",
     {**gated(11.5, 13.5, 15.5, driven=False), "supply": current(0.06, (11.5, 0.6), (13.5, 0.06), (15.5, 0.6))},
     1500, 1500),
    pytest.param("starts and restarts 1.5 ms late, left to the load", gated(11.5, 13.5, 15.5, driven=False),
                 1500, 1500, marks=HIDDEN_START, id="starts and restarts 1.5 ms late, left to the load"),
]


@pytest.mark.parametrize("case, kind, start_us, restart_us", STARTS,
                         ids=[case[0] if isinstance(case, tuple) else case.id for case in STARTS])
def test_start_times(decks, tmp_path, case, kind, start_us, restart_us):
    figures = run_bench(decks, tmp_path, "startup", buffer(**kind), START_NAMES)
    print(f"{case}: start_us = {figures['start_us']:g}, expected {start_us}; "
          f"restart_us = {figures['restart_us']:g}, expected {restart_us}")
    assert figures["start_us"] == pytest.approx(start_us, abs=START_STEP_US)
    assert figures["restart_us"] == pytest.approx(restart_us, abs=START_STEP_US)


STARTED = [
    ("higher after the start", 1.2, 0.8),
    ("higher after the restart", 0.8, 1.2),
    ("just past the limit after the start", 1.51, 1.49),
    ("just past the limit after the restart", 1.49, 1.51),
]


@pytest.mark.parametrize("case, start_ua, restart_ua", STARTED, ids=[case[0] for case in STARTED])
def test_current_after_start(decks, tmp_path, case, start_ua, restart_ua):
    stub = buffer(supply=current(start_ua, (14.05, restart_ua)), **FOLLOWER)
    figures = run_bench(decks, tmp_path, "startup", stub, START_NAMES)
    print(f"{case}: " + ", ".join(f"{name} = {figures[name]:g}" for name in START_NAMES))
    for name, expected in [("iq_after_start_ua", start_ua), ("iq_after_restart_ua", restart_ua)]:
        assert figures[name] == pytest.approx(expected, rel=CURRENT_REL)
        assert (figures[name] <= LIMIT_UA) == (expected <= LIMIT_UA)


# Power-down
# pd is high from 5 ms to 10 ms and en rises at 13 ms. The stub's current moves 20 us to 50 us after each edge,
# clear of the averaging windows and of the point past each window's end that ngspice's avg takes in.
def powerdown_current(before_ua, pd_na, after_ua, enabled_ua):
    return current(before_ua, (5.05, pd_na / 1000), (10.05, after_ua), (13.02, enabled_ua))


DISABLED = [
    ("back after pd", 0.8, 5, 0.7, 0.9, 0.7),
    ("back to just over half", 0.8, 20, 0.41, 0.9, 0.41),
    ("back to just under half", 0.8, 5, 0.39, 0.9, GUARD),
    ("just inside the limit", 1.49, 5, 1.49, 1.2, 1.49),
    ("just past the limit", 1.51, 5, 1.51, 1.2, 1.51),
]


@pytest.mark.parametrize("case, before_ua, pd_na, after_ua, enabled_ua, expected_ua", DISABLED,
                         ids=[case[0] for case in DISABLED])
def test_powerdown_currents(decks, tmp_path, case, before_ua, pd_na, after_ua, enabled_ua, expected_ua):
    supply = powerdown_current(before_ua, pd_na, after_ua, enabled_ua)
    figures = run_bench(decks, tmp_path, "powerdown", buffer(supply=supply, **FOLLOWER), POWERDOWN_NAMES)
    print(f"{case}: " + ", ".join(f"{name} = {figures[name]:g}" for name in POWERDOWN_NAMES))
    assert figures["ipd_na"] == pytest.approx(pd_na, rel=CURRENT_REL)
    assert figures["idis_before_ua"] == pytest.approx(before_ua, rel=CURRENT_REL)
    assert figures["idis_ua"] == pytest.approx(expected_ua, rel=CURRENT_REL)
    assert (figures["idis_ua"] <= LIMIT_UA) == (expected_ua <= LIMIT_UA)
    assert figures["iq_after_enable_ua"] == pytest.approx(enabled_ua, rel=CURRENT_REL)


def test_dead_buffer_after_enable(decks, tmp_path):
    stub = buffer(supply=powerdown_current(0.8, 5, 0.7, 0.9))
    figures = run_bench(decks, tmp_path, "powerdown", stub, POWERDOWN_NAMES)
    print("dead: " + ", ".join(f"{name} = {figures[name]:g}" for name in POWERDOWN_NAMES))
    assert figures["idis_ua"] == pytest.approx(0.7, rel=CURRENT_REL)
    assert figures["iq_after_enable_ua"] == GUARD


# Clamped nodes
FLOATS = [
    ("on the rails", {}, 0),
    ("vbp the farther", {"vbp": "v(vdd) - 0.4m", "xcore.sx": "0.25m"}, 400),
    ("xcore.sx the farther", {"vbp": "v(vdd) - 0.25m", "xcore.sx": "0.4m"}, 400),
    ("vb at vdd/2", {"vb": "v(vdd)/2", "vbn": "1m"}, 600000),
]


@pytest.mark.parametrize("case, nodes, float_uv", FLOATS, ids=[case[0] for case in FLOATS])
def test_largest_float(decks, tmp_path, case, nodes, float_uv):
    figures = run_bench(decks, tmp_path, "powerdown", buffer(nodes=nodes, **FOLLOWER), POWERDOWN_NAMES)
    print(f"{case}: pd_float_uv = {figures['pd_float_uv']:g}, expected {float_uv}")
    assert figures["pd_float_uv"] == pytest.approx(float_uv, abs=0.01)


# Input and control edges
def pwl_times(deck):
    """Source name -> the time points of its pwl(), in s."""
    text = deck.read_text().replace("\n+", " ")
    times = {}
    for name, points in re.findall(r"^(v\w+) \w+ \w+ pwl\((.*)\)$", text, re.MULTILINE):
        words = points.split()
        times[name] = [float(word[:-1]) * 1e-3 if word.endswith("m") else float(word) for word in words[::2]]
    return times


DECKS = ["step", "step_idle", "startup", "powerdown"]


@pytest.mark.parametrize("bench", DECKS)
def test_edges_take_time(decks, bench):
    times = pwl_times(decks / f"{bench}.spice")
    for name, points in times.items():
        shortest = min(later - earlier for earlier, later in zip(points, points[1:]))
        print(f"{bench} {name}: shortest interval {shortest * 1e6:.3g} us")
    assert times
    assert all(later > earlier for points in times.values() for earlier, later in zip(points, points[1:]))


# Figures the benches must print
FIGURES = [*[("step", name) for name in STEP_NAMES], ("step_idle", "iq_after_step_ua"), ("startup", "start_us"),
           ("startup", "iq_after_restart_ua"), ("powerdown", "idis_ua"), ("powerdown", "pd_float_uv")]


@pytest.mark.parametrize("bench, name", FIGURES)
def test_missing_figure_raises(decks, tmp_path, bench, name):
    print(f"{bench} without its echo of {name}")
    with pytest.raises(BenchError, match=rf"printed no {name}\b"):
        run_bench(decks, tmp_path, bench, buffer(**FOLLOWER), [name], edit=dropped(name))


@pytest.mark.parametrize("bench, name", FIGURES)
@pytest.mark.parametrize("case, value", GARBLES, ids=[case[0] for case in GARBLES])
def test_garbled_figure_raises(decks, tmp_path, bench, name, case, value):
    print(f"{bench} printing {name} = {value}")
    with pytest.raises(BenchError, match=rf"printed {name} as"):
        run_bench(decks, tmp_path, bench, buffer(**FOLLOWER), [name], edit=garbled(name, value))
