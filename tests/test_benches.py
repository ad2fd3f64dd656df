"""Tests of the bias core benches against stub cores"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
STARTUP = "bias_core_startup.spice"
OPERATING = "bias_core_op.spice"
LINE = "bias_core_line.spice"
SUBCKT = ".subckt bias_core vdd vss pd isrc isnk isnk2"
INNER_NODES = ["pg", "ng", "ns", "st", "sx", "sk", "ms3_1", "pr", "mb1_1", "mb2_1", "mb2_2"]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)

# ngspice ends with status 0 after an error in .control, so its messages are read as the failure.
ERROR = re.compile(r"^(?:Error|Warning from checkvalid).*$", re.MULTILINE)

# Start-up bench times in us
RAMP_END = 10000
PD_RISE = 12000
PD_FALL = 12500
DIP_START = 14500
DIP_END = 14620
WINDOW = 2000
PULSE = 500
STEP = 2
STARTUP_NAMES = ["start_us", "restart_us", "brownout_us"]

# Limit of row bias_brownout, in us
BROWNOUT_LIMIT = 1000

# Limit of row bias_line, in percent
LINE_LIMIT = 10


class BenchError(Exception):
    pass


def run_bench(tmp_path, bench, stub, names, at=None):
    """Run a bench against a stub core and return its figures, which must include names.

    at maps the bench's parameters to values, set as signoff sets them: by .param lines after the bench's own.
    """
    title, rest = (BENCHES / bench).read_text().split("\n", 1)
    body = rest.rstrip().removesuffix(".end").rstrip()
    settings = [f".param {name}={value}" for name, value in (at or {}).items()]
    deck = tmp_path / bench
    deck.write_text("\n".join([title, ".param vdd=1.2", stub, body, *settings, ".end", ""]))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr

    # Check exit, errors and figures
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {bench}:\n{log}")
    if errors := ERROR.findall(log):
        raise BenchError(f"ngspice reported errors on {bench}: " + "; ".join(errors))
    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise BenchError(f"{bench} printed {name} = {value}, not a finite number:\n{log}")
        figures[name] = number
    if missing := [name for name in names if name not in figures]:
        raise BenchError(f"{bench} printed no {', '.join(missing)}:\n{log}")
    return figures


def edit_bench(tmp_path, monkeypatch, bench, edit):
    """Copy a bench with edit applied to each of its lines, and make run_bench read the copy."""
    folder = tmp_path / "benches"
    folder.mkdir()
    lines = (BENCHES / bench).read_text().splitlines(keepends=True)
    (folder / bench).write_text("".join(edit(line) for line in lines))
    monkeypatch.setattr(sys.modules[__name__], "BENCHES", folder)


def pwl(start, *steps):
    """A current in nA from start, stepping to each (time in us, value) over 1 us."""
    points, level = [f"0 {start}n"], start
    for time, value in steps:
        points += [f"{time}u {level}n", f"{time + 1}u {value}n"]
        level = value
    return f"pwl({' '.join(points)})"


# Start-up
# The stub sinks the reference from isnk and draws the supply from vdd, settled at 40 nA.
SETTLED = pwl(40)


def startup_stub(reference, supply=SETTLED):
    return "\n".join([SUBCKT, f"iref isnk vss {reference}", f"isupply vdd vss {supply}", ".ends"])


STARTS = [
    ("in band 300 us after the ramp", pwl(0, (RAMP_END + 300, 10)), SETTLED, 300),
    ("in band during the ramp", pwl(0, (5000, 10)), SETTLED, 0),
    ("never in band", pwl(0), SETTLED, WINDOW),
    ("just above the band", pwl(23.8), SETTLED, WINDOW),
    ("just below the band", pwl(4.4), SETTLED, WINDOW),
    ("just inside the top", pwl(23.6), SETTLED, 0),
    ("just inside the bottom", pwl(4.6), SETTLED, 0),
    ("long wait, then short dropout above the band",
     pwl(0, (RAMP_END + 400, 10), (RAMP_END + 600, 30), (RAMP_END + 650, 10)), SETTLED, 650),
    ("short wait, then long dropout below the band",
     pwl(0, (RAMP_END + 50, 10), (RAMP_END + 300, 2), (RAMP_END + 700, 10)), SETTLED, 700),
    ("supply below half until 400 us", pwl(0, (RAMP_END + 100, 10)), pwl(15, (RAMP_END + 400, 40)), 400),
]


@pytest.mark.parametrize("case, reference, supply, expected", STARTS, ids=[case[0] for case in STARTS])
def test_start_time(tmp_path, case, reference, supply, expected):
    figures = run_bench(tmp_path, STARTUP, startup_stub(reference, supply), ["start_us"])
    print(f"{case}: start_us = {figures['start_us']:g}, expected {expected}")
    assert abs(figures["start_us"] - expected) <= STEP


# Restart
RESTARTS = [
    ("back 50 us after pd falls", pwl(10, (PD_RISE, 0), (PD_FALL + 50, 10)), 50),
    ("never back", pwl(10, (PD_RISE, 0)), WINDOW),
]


@pytest.mark.parametrize("case, reference, expected", RESTARTS, ids=[case[0] for case in RESTARTS])
def test_restart_time(tmp_path, case, reference, expected):
    figures = run_bench(tmp_path, STARTUP, startup_stub(reference), ["start_us", "restart_us"])
    print(f"{case}: start_us = {figures['start_us']:g}, restart_us = {figures['restart_us']:g}, expected {expected}")
    assert figures["start_us"] == 0
    assert abs(figures["restart_us"] - expected) <= STEP


# Restart after a train of pulses
# pd rises every PULSE + WINDOW, and only the window after the last pulse is judged.
PULSES = 3
RISES = [PD_RISE + index * (PULSE + WINDOW) for index in range(PULSES)]


def pulse_train(*delays):
    """A reference that drops at each rise of pd and comes back the delay in us after its fall, or never for None."""
    steps = []
    for rise, delay in zip(RISES, delays):
        steps.append((rise, 0))
        if delay is not None:
            steps.append((rise + PULSE + delay, 10))
    return pwl(10, *steps)


# A core that misses a restart before the last pulse should print the window end, but the bench judges only the
# window after the last pulse, so that case is a listed miss.
MISSED_EARLY = pytest.mark.xfail(strict=True, reason="restart is judged only in the window after the last pulse")
TRAINS = [
    ("back 50 us after each pulse", pulse_train(50, 50, 50), 50),
    ("back after the first pulse, never after the last", pulse_train(50, 50, None), WINDOW),
    pytest.param("back only 50 us after the last pulse", pulse_train(None, None, 50), WINDOW, marks=MISSED_EARLY,
                 id="back only 50 us after the last pulse"),
]


@pytest.mark.parametrize("case, reference, expected", TRAINS,
                         ids=[case[0] if isinstance(case, tuple) else case.id for case in TRAINS])
def test_restart_after_pulses(tmp_path, case, reference, expected):
    figures = run_bench(tmp_path, STARTUP, startup_stub(reference), ["start_us", "restart_us"], at={"pulses": PULSES})
    print(f"{PULSES} pulses, {case}: start_us = {figures['start_us']:g}, restart_us = {figures['restart_us']:g}, "
          f"expected {expected}")
    assert figures["start_us"] == 0
    assert abs(figures["restart_us"] - expected) <= STEP


# Other ramps
# The stub comes into band 300 us after the ramp ends and back 50 us after pd falls, wherever the ramp puts them.
RAMPS = [1, 100]


@pytest.mark.parametrize("ramp", RAMPS, ids=[f"{ramp} ms" for ramp in RAMPS])
def test_times_after_another_ramp(tmp_path, ramp):
    ramp_end = 1000 * ramp
    reference = pwl(0, (ramp_end + 300, 10), (ramp_end + WINDOW, 0), (ramp_end + WINDOW + PULSE + 50, 10))
    figures = run_bench(tmp_path, STARTUP, startup_stub(reference), ["start_us", "restart_us"],
                        at={"ramp": f"{ramp}m"})
    print(f"{ramp} ms ramp: start_us = {figures['start_us']:g}, restart_us = {figures['restart_us']:g}, "
          "expected 300 and 50")
    assert abs(figures["start_us"] - 300) <= STEP
    assert abs(figures["restart_us"] - 50) <= STEP


# Brown-out
# The stub comes into band 300 us after the ramp and back 50 us after pd falls, so that every case also checks
# that the dip leaves start_us and restart_us alone.
BEFORE_DIP = [(RAMP_END + 300, 10), (PD_RISE, 0), (PD_FALL + 50, 10)]


def dipped(delay):
    """A reference that drops as the dip starts and comes back the delay in us after it ends, or never for None."""
    steps = [*BEFORE_DIP, (DIP_START, 0)]
    if delay is not None:
        steps.append((DIP_END + delay, 10))
    return pwl(0, *steps)


def run_brownout(tmp_path, case, reference, expected, supply=SETTLED):
    """Run the start-up bench, print its figures, check start_us and restart_us and return brownout_us."""
    figures = run_bench(tmp_path, STARTUP, startup_stub(reference, supply), STARTUP_NAMES)
    print(f"{case}: " + ", ".join(f"{name} = {figures[name]:g}" for name in STARTUP_NAMES) + f", expected {expected}")
    assert abs(figures["start_us"] - 300) <= STEP
    assert abs(figures["restart_us"] - 50) <= STEP
    return figures["brownout_us"]


# Just past and just inside the limit, 5 us each side
DIP_LIMITS = [
    ("back just past the limit", BROWNOUT_LIMIT + 5, False),
    ("back just inside the limit", BROWNOUT_LIMIT - 5, True),
]


@pytest.mark.parametrize("case, delay, passes", DIP_LIMITS, ids=[case[0] for case in DIP_LIMITS])
def test_brownout_against_the_limit(tmp_path, case, delay, passes):
    brownout = run_brownout(tmp_path, case, dipped(delay), delay)
    assert abs(brownout - delay) <= STEP
    assert (brownout <= BROWNOUT_LIMIT) == passes


BROWNOUTS = [
    ("never back", dipped(None), SETTLED, WINDOW),
    ("undisturbed by the dip", pwl(0, *BEFORE_DIP), SETTLED, 0),
    ("back before the dip ends", pwl(0, *BEFORE_DIP, (DIP_START, 0), (DIP_START + 50, 10)), SETTLED, 0),
    ("supply below half until 400 us", dipped(100), pwl(40, (DIP_START, 15), (DIP_END + 400, 40)), 400),
]


@pytest.mark.parametrize("case, reference, supply, expected", BROWNOUTS, ids=[case[0] for case in BROWNOUTS])
def test_brownout_time(tmp_path, case, reference, supply, expected):
    brownout = run_brownout(tmp_path, case, reference, expected, supply)
    assert abs(brownout - expected) <= STEP


@pytest.mark.parametrize("name", STARTUP_NAMES)
def test_startup_with_a_missing_figure_fails(tmp_path, monkeypatch, name):
    print(f"bench without {name}")

    # Copy the bench without the echo of name and run the copy
    edit_bench(tmp_path, monkeypatch, STARTUP, lambda line: "" if line.startswith(f'echo "{name} = ') else line)
    with pytest.raises(BenchError, match=rf"printed no {name}\b"):
        run_bench(tmp_path, STARTUP, startup_stub(dipped(50)), STARTUP_NAMES)


# A word in place of brownout_us, and a value that is not finite
GARBLED = ["late", "nan"]


@pytest.mark.parametrize("word", GARBLED)
def test_startup_with_a_garbled_figure_fails(tmp_path, monkeypatch, word):
    print(f"bench printing brownout_us = {word}")

    # Copy the bench with the echo of brownout_us printing word and run the copy
    echo = 'echo "brownout_us = '
    edit_bench(tmp_path, monkeypatch, STARTUP, lambda line: f'{echo}{word}"\n' if line.startswith(echo) else line)
    with pytest.raises(BenchError, match=rf"printed brownout_us = {word}, not a finite number"):
        run_bench(tmp_path, STARTUP, startup_stub(dipped(50)), STARTUP_NAMES)


# Operating point
def operating_stub(held=None, millivolts=0, missing=None):
    """A core drawing 30 nA, sourcing 5 nA and sinking 10 nA, its inner nodes on rails."""
    lines = [SUBCKT, "isupply vdd vss 30n", "isource vdd isrc 5n", "iref isnk vss 10n"]

    # Tie the first five nodes to vdd and the rest to vss
    for index, node in enumerate(INNER_NODES):
        rail = "vdd" if index < 5 else "vss"
        if node == held:
            offset = -millivolts if rail == "vdd" else millivolts
            lines.append(f"vhold {node} {rail} {offset}m")
        elif node != missing:
            lines.append(f"r{node} {node} {rail} 1k")
    return "\n".join(lines + [".ends"])


def test_settled_figures(tmp_path):
    names = ["ipd_na", "iref_na", "isrc_na", "iq_na", "dv_mv"]
    figures = run_bench(tmp_path, OPERATING, operating_stub(held="ns", millivolts=72), names)
    print("settled: " + ", ".join(f"{name} = {figures[name]:g}" for name in names))

    # Count the source current in ipd_na but not in iq_na
    assert figures["ipd_na"] == pytest.approx(35)
    assert figures["iref_na"] == pytest.approx(10)
    assert figures["isrc_na"] == pytest.approx(5)
    assert figures["iq_na"] == pytest.approx(30)
    assert figures["dv_mv"] == pytest.approx(72)


def test_float_with_every_node_on_a_rail(tmp_path):
    figures = run_bench(tmp_path, OPERATING, operating_stub(), ["pd_float_uv"])
    print(f"all on rails: pd_float_uv = {figures['pd_float_uv']:g}")
    assert abs(figures["pd_float_uv"]) < 1


@pytest.mark.parametrize("node", [INNER_NODES[0], INNER_NODES[-1]])
def test_float_with_one_node_off_its_rail(tmp_path, node):
    figures = run_bench(tmp_path, OPERATING, operating_stub(held=node, millivolts=2), ["pd_float_uv"])
    print(f"{node} 2 mV off its rail: pd_float_uv = {figures['pd_float_uv']:g}")
    assert figures["pd_float_uv"] == pytest.approx(2000, abs=1)


# A missing node leaves ngspice's last value in the loop, so only the failure of the run shows it.
@pytest.mark.parametrize("node", [INNER_NODES[0], "sk", "mb2_1"])
def test_float_with_a_missing_node_fails(tmp_path, node):
    print(f"stub without {node}")
    with pytest.raises(BenchError, match=rf"xdut\.{node}"):
        run_bench(tmp_path, OPERATING, operating_stub(missing=node), ["pd_float_uv"])


# Line regulation
# The stub sinks center_na at 1.2 V and moves with the supply by slope per volt and curve per volt squared.
NOMINAL, LOW, HIGH = 1.2, 1.14, 1.26


def line_stub(slope=0.0, curve=0.0, center_na=10):
    offset = f"(v(vdd)-{NOMINAL})"
    current = f"{center_na}n*(1 {slope:+g}*{offset} {-curve:+g}*{offset}*{offset})"
    return "\n".join([SUBCKT, f"bref isnk vss i = {current}", ".ends"])


def line_reference(volts, slope=0.0, curve=0.0, center_na=10):
    offset = volts - NOMINAL
    return center_na * (1 + slope * offset - curve * offset**2)


def line_by_hand(slope=0.0, curve=0.0):
    currents = [line_reference(volts, slope, curve) for volts in (NOMINAL, LOW, HIGH)]
    return 100 * (max(currents) - min(currents)) / currents[0]


def check_plateaus(figures, slope, curve):
    for name, volts in [("iref_na", NOMINAL), ("iref_low_na", LOW), ("iref_high_na", HIGH)]:
        assert figures[name] == pytest.approx(line_reference(volts, slope, curve), rel=1e-3)


LINE_NAMES = ["iref_na", "iref_low_na", "iref_high_na", "line_pct"]

# A slope of 0.85 per volt moves the reference by 10.2 % across the range, 0.82 per volt by 9.84 %
SLOPES = [
    ("rising, just past the limit", 0.85, False),
    ("rising, just inside the limit", 0.82, True),
    ("falling, just past the limit", -0.85, False),
    ("falling, just inside the limit", -0.82, True),
]


@pytest.mark.parametrize("case, slope, passes", SLOPES, ids=[case[0] for case in SLOPES])
def test_line_against_the_limit(tmp_path, case, slope, passes):
    figures = run_bench(tmp_path, LINE, line_stub(slope), LINE_NAMES)
    expected = line_by_hand(slope)
    print(f"{case}: line_pct = {figures['line_pct']:g}, in closed form {expected:g}")
    check_plateaus(figures, slope, 0.0)
    assert figures["line_pct"] == pytest.approx(expected, rel=0.005)
    assert (figures["line_pct"] < LINE_LIMIT) == passes


# A curve of 20 per volt squared puts the peak at 1.2 V; the slope sets which end is lower.
PEAKS = [
    ("peak at 1.2 V, low end lower", 0.5),
    ("peak at 1.2 V, high end lower", -0.5),
]


@pytest.mark.parametrize("case, slope", PEAKS, ids=[case[0] for case in PEAKS])
def test_line_takes_greatest_minus_least(tmp_path, case, slope):
    figures = run_bench(tmp_path, LINE, line_stub(slope, curve=20), LINE_NAMES)
    expected = line_by_hand(slope, curve=20)
    print(f"{case}: " + ", ".join(f"{name} = {figures[name]:g}" for name in LINE_NAMES) + f", in closed form {expected:g}")
    check_plateaus(figures, slope, 20)
    assert figures["line_pct"] == pytest.approx(expected, rel=0.005)


DEAD = [
    ("no reference current", 0),
    ("reversed reference current", -10),
]


@pytest.mark.parametrize("case, center_na", DEAD, ids=[case[0] for case in DEAD])
def test_line_fails_a_dead_core(tmp_path, case, center_na):
    figures = run_bench(tmp_path, LINE, line_stub(center_na=center_na), LINE_NAMES)
    print(f"{case}: iref_na = {figures['iref_na']:g}, line_pct = {figures['line_pct']:g}")
    assert figures["line_pct"] > LINE_LIMIT


@pytest.mark.parametrize("name", LINE_NAMES)
def test_line_with_a_missing_figure_fails(tmp_path, monkeypatch, name):
    print(f"bench without {name}")

    # Copy the bench without the echo of name and run the copy
    edit_bench(tmp_path, monkeypatch, LINE, lambda line: "" if line.startswith(f'echo "{name} = ') else line)
    with pytest.raises(BenchError, match=rf"printed no {name}\b"):
        run_bench(tmp_path, LINE, line_stub(), LINE_NAMES)
