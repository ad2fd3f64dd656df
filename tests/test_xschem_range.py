"""Tests of the range, rejection and noise benches of the buffer against stub buffers"""

import math
import tomllib

import pytest

from test_xschem_benches import GARBLES, ROOT, BenchError, dropped, garbled, run_bench

VDD = 1.2
EDGE = 0.05
WIDTH = VDD - 2 * EDGE
GUARD = 1000

# Boltzmann's constant as ngspice takes it, and the stub's temperature
BOLTZMANN = 1.38064852e-23
KELVIN = 300.15


def limit(figure, bound):
    """The bound of the row that holds figure at every corner, from the locked limits."""
    with open(ROOT / "signoff" / "buffer.limits.toml", "rb") as file:
        rows = tomllib.load(file)["spec"]
    found = [row[bound] for row in rows if row["figure"] == figure and "at" not in row and bound in row]
    assert len(found) == 1, f"{len(found)} rows give {figure} a {bound}"
    return found[0]


SHIFT_MAX_MV = limit("offset_range.shift_mv", "max")
PSRR_MIN_DB = limit("psrr.psrr_db", "min")
NOISE_MAX_UV = limit("noise.onoise_1k_uv", "max")



def stub(target="v(inp)", common=0.0, live=True, extra=()):
    """A buffer drawing 0.6 uA that drives out in a loop of gain 1e6 through inn to target, an expression of its pins.

    common is its gain from the mean of inp and inn, taken from vdd/2; extra adds elements inside the cell. A dead
    one leaves out to the load.
    """
    lines = [".subckt buffer vdd vss inp inn out pd en boost_inh", f"rsupply vdd vss {VDD / 0.6e-6:.6g}", *extra]
    if live:
        lines.append(f"bout out vss v = 1e6*({target} - v(inn)) + {common:g}*((v(inp) + v(inn))/2 - v(vdd)/2)")
    return "\n".join(lines + [".ends"])


def across(offset):
    """A target that adds offset, an expression of {u}, the input's place in the judged range from 0 to 1."""
    return f"v(inp) + ({offset.format(u=f'((v(inp) - {EDGE:g})/{WIDTH:g})')})"


# Offset range
# Each profile is s A (u - c)^2, so its peak-to-peak over the range is A max(c, 1 - c)^2, with the extreme at
# the end farther from c. Its gain, 1 + 2 s A (u - c) / WIDTH, is least at the top where s is negative and at
# the bottom where s is positive.
PROFILES = [
    ("peak at the top, least gain at the bottom", 1, 6, 0.3),
    ("peak at the bottom, least gain at the bottom", 1, 8, 0.7),
    ("peak at the top, least gain at the top", -1, 10, 0.3),
    ("peak at the bottom, least gain at the top", -1, 12, 0.7),
]

# The least gain is read over the first or last step of the resample, 5 ms of a 1000 ms ramp
HALF_STEP = 0.0025


@pytest.mark.parametrize("case, sign, amplitude_mv, centre", PROFILES, ids=[case[0] for case in PROFILES])
def test_offset_profile(decks, tmp_path, case, sign, amplitude_mv, centre):
    offset = f"{sign * amplitude_mv:g}m*({{u}} - {centre:g})*({{u}} - {centre:g}) + 2m"
    names = ["shift_mv", "follow_gain_min", "follow_gain_min_input_mv"]
    figures = run_bench(decks, tmp_path, "offset_range", stub(across(offset)), names)

    # Work out the figures in closed form
    shift = amplitude_mv * max(centre, 1 - centre) ** 2
    slopes = {0: -centre, 1: 1 - centre}
    end = min(slopes, key=lambda u: sign * slopes[u])
    place = abs(end - HALF_STEP)
    gain = 1 + 2 * sign * amplitude_mv * 1e-3 * (place - centre) / WIDTH
    input_mv = 1000 * (EDGE + place * WIDTH)
    print(f"{case}: " + ", ".join(f"{name} = {figures[name]:g}" for name in names)
          + f"; expected {shift:g} mV, {gain:.6f} at {input_mv:g} mV")
    assert figures["shift_mv"] == pytest.approx(shift, abs=0.01)
    assert figures["follow_gain_min"] == pytest.approx(gain, abs=1e-5)
    assert figures["follow_gain_min_input_mv"] == pytest.approx(input_mv, abs=0.5)


# A buffer that stalls over part of the range: its shift, and the span of input where its gain is 0, in mV
STALLS = [
    ("dead band of 20 mV at vdd/2", "v(inp) - 20m*max(0, 1 - abs(v(inp) - 0.6)/20m)", 20, 580, 600),
    ("triode bottom end up to 80 mV", "max(v(inp), 80m)", 30, 50, 80),
    ("output that stops at 900 mV", "min(v(inp), 0.9)", 250, 900, 1150),
]


@pytest.mark.parametrize("case, target, shift, low_mv, high_mv", STALLS, ids=[case[0] for case in STALLS])
def test_stall_shows_in_shift_and_gain(decks, tmp_path, case, target, shift, low_mv, high_mv):
    names = ["shift_mv", "follow_gain_min", "follow_gain_min_input_mv"]
    figures = run_bench(decks, tmp_path, "offset_range", stub(target), names)
    print(f"{case}: " + ", ".join(f"{name} = {figures[name]:g}" for name in names))
    assert figures["shift_mv"] == pytest.approx(shift, abs=0.1)
    assert figures["follow_gain_min"] == pytest.approx(0, abs=1e-4)
    assert low_mv <= figures["follow_gain_min_input_mv"] <= high_mv


# An offset growing linearly across the range by the shift
LINEAR = [
    ("flat", 0, False),
    ("well inside the limit", 4, False),
    ("just inside the limit", SHIFT_MAX_MV - 0.1, False),
    ("just past the limit", SHIFT_MAX_MV + 0.1, True),
]


@pytest.mark.parametrize("case, shift, fails", LINEAR, ids=[case[0] for case in LINEAR])
def test_shift_against_the_limit(decks, tmp_path, case, shift, fails):
    figures = run_bench(decks, tmp_path, "offset_range", stub(across(f"{shift:g}m*{{u}} - 3m")),
                        ["shift_mv", "follow_gain_min"])
    gain = 1 + shift * 1e-3 / WIDTH
    print(f"{case}: shift_mv = {figures['shift_mv']:g}, follow_gain_min = {figures['follow_gain_min']:.6f}, "
          f"expected {shift:g} and {gain:.6f}, limit {SHIFT_MAX_MV:g}")
    assert figures["shift_mv"] == pytest.approx(shift, abs=0.01)
    assert figures["follow_gain_min"] == pytest.approx(gain, abs=1e-5)
    assert (figures["shift_mv"] > SHIFT_MAX_MV) == fails


def test_dead_buffer_prints_a_large_shift(decks, tmp_path):
    figures = run_bench(decks, tmp_path, "offset_range", stub(live=False), ["shift_mv", "follow_gain_min"])
    print(f"dead: shift_mv = {figures['shift_mv']:g}, follow_gain_min = {figures['follow_gain_min']:g}")
    assert figures["shift_mv"] == pytest.approx(1000 * WIDTH, abs=0.1)
    assert figures["shift_mv"] > 100 * SHIFT_MAX_MV
    assert figures["follow_gain_min"] == pytest.approx(0, abs=1e-4)


# Supply rejection
# The stub passes coupling times the supply to out, so its rejection is -20 log10(coupling).
REJECTIONS = [
    ("as the buffer at tt", 50.0, True),
    ("just past the limit", PSRR_MIN_DB - 0.2, True),
    ("just inside the limit", PSRR_MIN_DB + 0.2, False),
    ("well inside the limit", 90.0, False),
]


@pytest.mark.parametrize("case, psrr_db, fails", REJECTIONS, ids=[case[0] for case in REJECTIONS])
def test_supply_rejection(decks, tmp_path, case, psrr_db, fails):
    coupling = 10 ** (-psrr_db / 20)
    figures = run_bench(decks, tmp_path, "psrr", stub(f"v(inp) + {coupling:.9g}*v(vdd)"), ["psrr_db", "follow_gain"])
    print(f"{case}: psrr_db = {figures['psrr_db']:g}, follow_gain = {figures['follow_gain']:g}, expected {psrr_db:g}, "
          f"limit {PSRR_MIN_DB:g}")
    assert figures["psrr_db"] == pytest.approx(psrr_db, abs=0.01)
    assert figures["follow_gain"] == pytest.approx(1, abs=1e-5)
    assert (figures["psrr_db"] < PSRR_MIN_DB) == fails


# Common-mode rejection
# The stub's differential gain is 1e6, so its rejection is 1e6 over its common-mode gain.
COMMONS = [0.1, 10, 1000]


@pytest.mark.parametrize("common", COMMONS)
def test_common_mode_rejection(decks, tmp_path, common):
    figures = run_bench(decks, tmp_path, "cmrr", stub(common=common), ["cmrr_db", "follow_gain"])
    expected = 20 * math.log10((1e6 - common / 2) / common)
    print(f"common gain {common:g}: cmrr_db = {figures['cmrr_db']:g}, expected {expected:g}")
    assert figures["cmrr_db"] == pytest.approx(expected, abs=0.01)


# Output noise
# A resistor of R ohms alone on a node of the stub gives it sqrt(4 k T R), which the loop passes to out.
NOISES = [
    ("as the buffer at tt", 0.64, False),
    ("just inside the limit", NOISE_MAX_UV - 0.2, False),
    ("just past the limit", NOISE_MAX_UV + 0.2, True),
]


@pytest.mark.parametrize("case, noise_uv, fails", NOISES, ids=[case[0] for case in NOISES])
def test_output_noise(decks, tmp_path, case, noise_uv, fails):
    ohms = (noise_uv * 1e-6) ** 2 / (4 * BOLTZMANN * KELVIN)
    figures = run_bench(decks, tmp_path, "noise", stub("v(inp) + v(hiss)", extra=[f"rhiss hiss vss {ohms:.9g}"]),
                        ["onoise_1k_uv", "follow_gain"])
    print(f"{case}: {ohms:.4g} ohm gives onoise_1k_uv = {figures['onoise_1k_uv']:g}, expected {noise_uv:g}, "
          f"limit {NOISE_MAX_UV:g}")
    assert figures["onoise_1k_uv"] == pytest.approx(noise_uv, rel=1e-3)
    assert (figures["onoise_1k_uv"] > NOISE_MAX_UV) == fails


# Dead-sample guard of the small-signal benches
# The load holds a dead output at vdd/2, where it passes none of the supply and little noise, so the follow
# sweep must set each figure past its limit.
SMALL_SIGNAL = [("psrr", "psrr_db", -GUARD), ("cmrr", "cmrr_db", -GUARD), ("noise", "onoise_1k_uv", GUARD)]


@pytest.mark.parametrize("bench, name, guard", SMALL_SIGNAL, ids=[bench[0] for bench in SMALL_SIGNAL])
def test_dead_buffer_prints_the_guard(decks, tmp_path, bench, name, guard):
    figures = run_bench(decks, tmp_path, bench, stub(live=False), [name, "follow_gain"])
    print(f"dead {bench}: {name} = {figures[name]:g}, follow_gain = {figures['follow_gain']:g}")
    assert figures["follow_gain"] == pytest.approx(0, abs=1e-3)
    assert figures[name] == guard


# A stub that follows 0.91 of the input misses it by 9%, one that follows 0.89 by 11%, past the 10 mV in 100 mV
FOLLOWS = [("follows within the band", 0.91, False), ("follows just past the band", 0.89, True)]


@pytest.mark.parametrize("bench, name, guard", SMALL_SIGNAL, ids=[bench[0] for bench in SMALL_SIGNAL])
@pytest.mark.parametrize("case, follow, guarded", FOLLOWS, ids=[case[0] for case in FOLLOWS])
def test_partial_follow(decks, tmp_path, bench, name, guard, case, follow, guarded):
    target = f"v(vdd)/2 + {follow:g}*(v(inp) - v(vdd)/2)"
    figures = run_bench(decks, tmp_path, bench, stub(target, common=1), [name, "follow_gain"])
    print(f"{bench}, {case}: {name} = {figures[name]:g}, follow_gain = {figures['follow_gain']:g}")
    assert figures["follow_gain"] == pytest.approx(follow, abs=1e-4)
    assert (figures[name] == guard) == guarded


# Helper failures
FIGURES = [("offset_range", "shift_mv"), ("psrr", "psrr_db"), ("cmrr", "cmrr_db"), ("noise", "onoise_1k_uv")]


@pytest.mark.parametrize("bench, name", FIGURES, ids=[bench[0] for bench in FIGURES])
def test_missing_figure_raises(decks, tmp_path, bench, name):
    print(f"{bench} without its echo of {name}")
    with pytest.raises(BenchError, match=rf"printed no {name}\b"):
        run_bench(decks, tmp_path, bench, stub(), [name], edit=dropped(name))


@pytest.mark.parametrize("bench, name", FIGURES, ids=[bench[0] for bench in FIGURES])
@pytest.mark.parametrize("case, value", GARBLES, ids=[case[0] for case in GARBLES])
def test_garbled_figure_raises(decks, tmp_path, bench, name, case, value):
    print(f"{bench} printing {name} = {value}")
    with pytest.raises(BenchError, match=rf"printed {name} as"):
        run_bench(decks, tmp_path, bench, stub(), [name], edit=garbled(name, value))
