"""Tests of the boost source and the boosted peak current"""

import math
import shutil
import subprocess
from pathlib import Path

import pytest
from scipy import optimize

from hoist import size, sizes, spec, sweep

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "buffer.limits.toml"
SIZES = ROOT / "cells" / "buffer.sizes.json"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf", "fs")
STACK_TOLERANCE = 2e-3
SIMULATION_TOLERANCE = 0.30

# Stub network, currents in units of ib
QUIESCENT_UNITS = 100
SOURCE_UNITS = 2
TAIL_UNITS = 4
LOAD = 100e-12
CC_SWING = 10e-12


@pytest.fixture(scope="module")
def engine():
    if not (TABLES / ".done").is_file():
        pytest.fail("the device tables are missing: make test builds them first")
    print("test_boost: loading the tables of every corner", flush=True)
    return size.Engine(spec.read(ROOT / "spec" / "buffer.toml"), TABLES, LIMITS, ROOT / "cells" / "bias_core.sizes.json")


@pytest.fixture(scope="module")
def committed():
    data = sizes.load(SIZES)
    design, ratios = size.design_of(data)
    return data, size.devices(design, ratios)


def source_ratio(found):
    """r, the width of ms23 over that of the unboosted rail diode mb19."""
    return size.width(found["ms23"]) / size.width(found["mb19"])


def stack(corner, found, current):
    """VGS of the switch ms24 over vbb plus VGS of the diode ms25, in V, at one current."""
    vdd = corner.corner.vdd
    switch, diode = found["ms24"], found["ms25"]

    # Settle the diode at its own drain voltage, where the engine reads it at vdd/2
    vbb = vdd / 2
    for _ in range(20):
        vbb = corner.look("nfet_01v8", "vgs", diode["l"], vbb, current / size.width(diode))

    # Add the switch with its source on vbb
    gate = corner.look("nfet_01v8", "vgs", switch["l"], vdd - vbb, current / size.width(switch), vsb=vbb)
    return vbb + gate


def stub_peak(ib, mirror, source_units):
    return size.boost_peak(QUIESCENT_UNITS * ib, ib, source_units * ib, mirror, TAIL_UNITS * ib, LOAD, CC_SWING)


# Peak current against the closed form

# Each case in nA, branch by branch: the 4 ib that no boost reaches, the source, the two mirrors at s times the
# source, the other 96 ib times 1 + s source / ib, and 100 pF at the boosted slew 4 ib (1 + s source / ib) / 10 pF.
# With s at 0 the source still flows into the diode ms25, so the peak keeps it above the quiescent and the load.
PEAK_CASES = [
    pytest.param(10e-9, 10, SOURCE_UNITS, (40, 20, 2 * 200, 21 * 960, 100 * 40 * 21 / 10), id="s 10"),
    pytest.param(10e-9, 20, SOURCE_UNITS, (40, 20, 2 * 400, 41 * 960, 100 * 40 * 41 / 10), id="s 20"),
    pytest.param(20e-9, 10, SOURCE_UNITS, (80, 40, 2 * 400, 21 * 1920, 100 * 80 * 21 / 10), id="ib 20 nA"),
    pytest.param(10e-9, 0, SOURCE_UNITS, (40, 20, 0, 960, 100 * 40 / 10), id="mirror 0"),
]


@pytest.mark.parametrize("ib, mirror, source_units, branches", PEAK_CASES)
def test_peak_against_the_closed_form(ib, mirror, source_units, branches):
    expected = sum(branches) * 1e-9
    peak = stub_peak(ib, mirror, source_units)
    print(f"test_boost: peak at ib {ib * 1e9:g} nA, s {mirror}, source {source_units} ib: "
          f"{peak * 1e9:.1f} nA, in closed form {expected * 1e9:.1f} nA", flush=True)
    assert peak == pytest.approx(expected, rel=0.02)


def test_peak_without_boost_is_the_quiescent_and_the_unboosted_load_current():
    # Charge 100 pF at 40 nA / 10 pF on top of the 1 uA quiescent
    expected = 1000e-9 + 400e-9
    peak = stub_peak(10e-9, 10, 0)
    print(f"test_boost: peak without boost {peak * 1e9:.1f} nA, in closed form {expected * 1e9:.1f} nA", flush=True)
    assert peak == pytest.approx(expected, rel=0.02)


def test_peak_grows_when_s_doubles():
    single, double = stub_peak(10e-9, 10, SOURCE_UNITS), stub_peak(10e-9, 20, SOURCE_UNITS)
    print(f"test_boost: peak at s 10 {single * 1e9:.1f} nA, at s 20 {double * 1e9:.1f} nA", flush=True)
    assert double > single
    assert double / single == pytest.approx(56620 / 29020, rel=0.02)


def test_peak_follows_ib():
    single, double = stub_peak(10e-9, 10, SOURCE_UNITS), stub_peak(20e-9, 10, SOURCE_UNITS)
    print(f"test_boost: peak at ib 10 nA {single * 1e9:.1f} nA, at ib 20 nA {double * 1e9:.1f} nA", flush=True)
    assert double > single
    assert double / single == pytest.approx(2.0, rel=0.02)


# Boost source on the committed sizes

@pytest.mark.parametrize("name", CORNERS)
def test_boost_source_at_each_corner(engine, committed, name):
    _, found = committed
    corner = engine.state[name]
    vdd, ib = corner.corner.vdd, corner.bias["ib"]
    limit = source_ratio(found) * ib
    current = size.boost_source(corner, found, ib)
    print(f"test_boost: {name} boost source {current * 1e9:.3f} nA of r ib {limit * 1e9:.3f} nA, "
          f"stack {stack(corner, found, current):.4f} V at vdd {vdd} V", flush=True)
    assert current <= limit
    if current < limit:
        assert stack(corner, found, current) == pytest.approx(vdd, abs=STACK_TOLERANCE)
    else:
        assert stack(corner, found, limit) <= vdd


def made_up_switch(engine, committed, label, switch):
    """The boost source at tt with ms24 replaced, and r ib."""
    _, found = committed
    corner = engine.state["tt"]
    ib = corner.bias["ib"]
    limit = source_ratio(found) * ib
    current = size.boost_source(corner, dict(found, ms24=switch), ib)
    print(f"test_boost: tt {label} switch {size.width(switch):g} um / {switch['l']:g} um passes "
          f"{current * 1e9:.3f} nA of r ib {limit * 1e9:.3f} nA", flush=True)
    return current, limit


def test_a_huge_switch_passes_r_ib(engine, committed):
    current, limit = made_up_switch(engine, committed, "huge", size.fet("nfet_01v8", 1.0, 10000, "boost switch"))
    assert current == limit


def test_a_tiny_switch_cuts_the_source(engine, committed):
    tiny = {"model": "nfet_01v8", "w": size.MINIMUM_WIDTH, "l": 8.0, "units": 1, "role": "boost switch"}
    current, limit = made_up_switch(engine, committed, "tiny", tiny)
    assert current < limit / 4


@pytest.mark.parametrize("name, lesser", [("ff_hot", "r ib"), ("ss_cold", "stack")])
def test_boost_source_takes_the_lesser_in_both_orders(engine, committed, name, lesser):
    _, found = committed
    corner = engine.state[name]
    vdd, ib = corner.corner.vdd, corner.bias["ib"]
    limit = source_ratio(found) * ib

    # Find where the stack reaches vdd, searching up to 4 r ib so that either order can show
    crossing = math.exp(optimize.brentq(lambda value: stack(corner, found, math.exp(value)) - vdd,
                                        math.log(limit * 1e-3), math.log(limit * 4), xtol=1e-9))
    current = size.boost_source(corner, found, ib)
    print(f"test_boost: {name} r ib {limit * 1e9:.3f} nA, stack limit {crossing * 1e9:.3f} nA, "
          f"boost source {current * 1e9:.3f} nA", flush=True)
    if lesser == "r ib":
        assert limit < 0.9 * crossing
    else:
        assert crossing < 0.9 * limit
    assert current == pytest.approx(min(limit, crossing), rel=0.02)


# Second simulation of the stack

def instance(name, entry, drain, gate, source, body):
    """The first unit of a device as the netlist template writes it."""
    count = entry.get("fingers", 1)
    text = f"x{name}_1 {drain} {gate} {source} {body} sky130_fd_pr__{entry['model']} w={round(entry['w'] * count, 3)} l={entry['l']}"
    return text + (f" nf={count}" if count > 1 else "")


STACK_DECK = """* boost switch and diode at {name}
.lib {library} {process}
.temp {temp}
.option gmin=1e-15
vdd vdd 0 {vdd}
{switch}
{diode}
.control
op
let current = -i(vdd)
let node = v(vbb)
echo "current = $&current"
echo "vbb = $&node"
.endc
.end
"""


def test_boost_source_against_ngspice(engine, committed, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    data, found = committed
    devices = data["devices"]
    assert devices["ms24"]["units"] == devices["ms25"]["units"] == 1

    # Check the instances against the netlist
    netlisted = (ROOT / "cells" / "buffer.spice").read_text().splitlines()
    assert instance("ms24", devices["ms24"], "ms33", "vb", "vbb", "vss") in netlisted
    assert instance("ms25", devices["ms25"], "vbb", "vbb", "vss", "vss") in netlisted

    # Tie the switch's drain to vdd, where ms23 in triode leaves it when the switch binds
    corner = engine.state["ss_cold"]
    setting = corner.corner
    library = sizes.kit_root("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = STACK_DECK.format(name=setting.name, library=library, process=setting.process, temp=setting.temp,
                             vdd=setting.vdd, switch=instance("ms24", devices["ms24"], "vdd", "vdd", "vbb", "0"),
                             diode=instance("ms25", devices["ms25"], "vbb", "vbb", "0", "0"))
    (tmp_path / ".spiceinit").write_text(sweep.SPICEINIT)
    (tmp_path / "deck.sp").write_text(deck)

    # Run and read the current
    print(f"test_boost: ngspice on the stack at {setting.name}, {setting.process}, {setting.vdd} V, {setting.temp} C", flush=True)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    readings = {}
    for line in done.stdout.splitlines():
        key, _, value = line.partition(" = ")
        if key in ("current", "vbb"):
            readings[key] = float(value)
    assert done.returncode == 0 and len(readings) == 2, done.stdout + done.stderr

    # Compare with the engine
    predicted = size.boost_source(corner, found, corner.bias["ib"])
    print(f"test_boost: {setting.name} stack current ngspice {readings['current'] * 1e9:.3f} nA at vbb "
          f"{readings['vbb']:.4f} V, engine {predicted * 1e9:.3f} nA", flush=True)
    assert predicted == pytest.approx(readings["current"], rel=SIMULATION_TOLERANCE)
