"""Tests of the boost source and the boosted peak current"""

import math
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest
from scipy import optimize

from hoist import size, sizes, spec, sweep

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "buffer.limits.toml"
SIZES = ROOT / "cells" / "buffer.sizes.json"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf", "fs")
STACK_TOLERANCE = 2e-3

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

def room(corner, found, current):
    """vdd less the saturation of ms23 and the VGS of the diode ms25 at one current, in V."""
    vdd = corner.corner.vdd
    diode = found["ms25"]

    # Settle the diode at its own drain voltage, where the engine reads it at vdd/2
    vbb = vdd / 2
    for _ in range(20):
        vbb = corner.look("nfet_01v8", "vgs", diode["l"], vbb, current / size.width(diode))
    return vdd - corner.stage.saturation - vbb


@pytest.mark.parametrize("name", CORNERS)
def test_boost_source_at_each_corner(engine, committed, name):
    _, found = committed
    corner = engine.state[name]
    ib = corner.bias["ib"]
    limit = source_ratio(found) * ib
    current = size.boost_source(corner, found, ib)
    print(f"test_boost: {name} boost source {current * 1e9:.3f} nA of r ib {limit * 1e9:.3f} nA, "
          f"room {room(corner, found, current) * 1e3:.1f} mV", flush=True)
    assert current <= limit
    if current < limit:
        assert room(corner, found, current) == pytest.approx(0.0, abs=STACK_TOLERANCE)
    else:
        assert room(corner, found, limit) >= 0


def made_up_diode(engine, committed, name, label, diode):
    """The boost source at one corner with ms25 replaced, and r ib."""
    _, found = committed
    corner = engine.state[name]
    ib = corner.bias["ib"]
    limit = source_ratio(found) * ib
    current = size.boost_source(corner, dict(found, ms25=diode), ib)
    print(f"test_boost: {name} {label} diode {size.width(diode):g} um / {diode['l']:g} um passes "
          f"{current * 1e9:.3f} nA of r ib {limit * 1e9:.3f} nA", flush=True)
    return current, limit


class Squeezed:
    """A corner whose saturation voltage is made up, to close the room under the boost source."""

    def __init__(self, base, saturation):
        self.corner, self.look, self.bias = base.corner, base.look, base.bias
        self.stage = SimpleNamespace(saturation=saturation)


SQUEEZE = 0.5


def test_a_wide_diode_passes_r_ib(engine, committed):
    current, limit = made_up_diode(engine, committed, "ss_cold", "wide", size.fet("nfet_01v8", 8.0, 100, "boost diode"))
    assert current == limit


def test_a_squeezed_corner_cuts_the_source(engine, committed):
    _, found = committed
    corner = Squeezed(engine.state["ss_cold"], SQUEEZE)
    ib = corner.bias["ib"]
    limit = source_ratio(found) * ib
    current = size.boost_source(corner, found, ib)
    print(f"test_boost: ss_cold with {SQUEEZE} V of saturation passes {current * 1e9:.3f} nA of r ib "
          f"{limit * 1e9:.3f} nA", flush=True)
    assert current < limit / 2


@pytest.mark.parametrize("name, saturation, lesser", [("tt", None, "r ib"), ("ss_cold", SQUEEZE, "room")])
def test_boost_source_takes_the_lesser_in_both_orders(engine, committed, name, saturation, lesser):
    _, found = committed
    corner = Squeezed(engine.state[name], saturation) if saturation else engine.state[name]
    ib = corner.bias["ib"]
    limit = source_ratio(found) * ib

    # Find where the room closes, searching up to 4 r ib, the top of the tables for the committed diode
    top = limit * 4
    if room(corner, found, top) >= 0:
        crossing = math.inf
    else:
        crossing = math.exp(optimize.brentq(lambda value: room(corner, found, math.exp(value)),
                                            math.log(limit * 1e-4), math.log(top), xtol=1e-9))
    current = size.boost_source(corner, found, ib)
    print(f"test_boost: {name} r ib {limit * 1e9:.3f} nA, room closes at {crossing * 1e9:.3f} nA, "
          f"boost source {current * 1e9:.3f} nA", flush=True)
    if lesser == "r ib":
        assert limit < 0.9 * crossing
    else:
        assert crossing < 0.9 * limit
    assert current == pytest.approx(min(limit, crossing), rel=0.02)


# Boost mirror against the rails' room

def test_boost_mirror_is_the_largest_the_rails_hold(engine):
    mirror = engine.mirror
    rooms = {name: size.rail_room(corner, mirror * size.BOOST_SOURCE) for name, corner in engine.state.items()}
    beyond = {name: size.rail_room(corner, (mirror + 1) * size.BOOST_SOURCE) for name, corner in engine.state.items()}
    print(f"test_boost: s = {mirror}; room at s r, in mV: "
          + ", ".join(f"{name} {value * 1e3:.1f}" for name, value in rooms.items())
          + f"; at (s + 1) r the least is {min(beyond.values()) * 1e3:.1f} mV at {min(beyond, key=beyond.get)}", flush=True)
    assert all(value >= 0 for value in rooms.values())
    assert min(beyond.values()) < 0


def test_rail_room_shrinks_as_the_boost_grows(engine):
    corner = engine.state["ss_cold"]
    small, large = size.rail_room(corner, 10), size.rail_room(corner, 100)
    print(f"test_boost: ss_cold rail room {small * 1e3:.1f} mV at 10 ib, {large * 1e3:.1f} mV at 100 ib", flush=True)
    assert large < small


# Decay chain

def test_decay_units_reach_the_decay_time_and_no_fewer_do(engine, committed):
    data, _ = committed
    design, ratios = size.design_of(data)
    engine.ratios = ratios
    chosen = engine.predict(design)["tt"]["boost_decay_us"]
    fewer = engine.predict(replace(design, decay_units=design.decay_units - 1))["tt"]["boost_decay_us"]
    print(f"test_boost: {design.decay_units} decay units give {chosen:.1f} us at tt, one fewer {fewer:.1f} us, "
          f"against {size.DECAY_TIME * 1e6:g} us", flush=True)
    assert chosen >= size.DECAY_TIME * 1e6 > fewer


def test_decay_follows_the_chain_length(engine, committed):
    _, found = committed
    corner = engine.state["tt"]
    ib = corner.bias["ib"]
    short = size.boost_decay(corner, dict(found, ms42=dict(found["ms42"], units=8)), ib)
    long = size.boost_decay(corner, dict(found, ms42=dict(found["ms42"], units=16)), ib)
    print(f"test_boost: decay at tt with 8 units {short * 1e6:.1f} us, with 16 units {long * 1e6:.1f} us", flush=True)
    assert 1.5 < long / short < 3


# Second simulation of the diode

DIODE_DECK = """* boost diode at {name}
.lib {library} {process}
.temp {temp}
ibias 0 vbb {current}
{diode}
.control
op
let node = v(vbb)
echo "vbb = $&node"
.endc
.end
"""


def instance(name, entry, drain, gate, source, body):
    """The first unit of a device as the netlist template writes it."""
    count = entry.get("fingers", 1)
    text = f"x{name}_1 {drain} {gate} {source} {body} sky130_fd_pr__{entry['model']} w={round(entry['w'] * count, 3)} l={entry['l']}"
    return text + (f" nf={count}" if count > 1 else "")


def test_boost_diode_against_ngspice(engine, committed, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    data, found = committed
    devices = data["devices"]
    assert devices["ms25"]["units"] == 1

    # Check the instance against the netlist
    netlisted = (ROOT / "cells" / "buffer.spice").read_text().splitlines()
    assert instance("ms25", devices["ms25"], "d25", "vbb", "vss", "vss") in netlisted

    # Run the diode alone at r ib at ss_cold, as a diode
    corner = engine.state["ss_cold"]
    setting = corner.corner
    current = source_ratio(found) * corner.bias["ib"]
    library = sizes.kit_root("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = DIODE_DECK.format(name=setting.name, library=library, process=setting.process, temp=setting.temp,
                             current=current, diode=instance("ms25", devices["ms25"], "vbb", "vbb", "0", "0"))
    (tmp_path / ".spiceinit").write_text(sweep.SPICEINIT)
    (tmp_path / "deck.sp").write_text(deck)
    print(f"test_boost: ngspice on the diode at {setting.name}, {current * 1e9:.2f} nA", flush=True)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    readings = {}
    for line in done.stdout.splitlines():
        key, _, value = line.partition(" = ")
        if key == "vbb":
            readings[key] = float(value)
    assert done.returncode == 0 and readings, done.stdout + done.stderr

    # Compare the room that the engine leaves with the room ngspice leaves
    engine_room = room(corner, found, current)
    ngspice_room = setting.vdd - corner.stage.saturation - readings["vbb"]
    print(f"test_boost: {setting.name} diode VGS ngspice {readings['vbb']:.4f} V, room ngspice "
          f"{ngspice_room * 1e3:.1f} mV, engine {engine_room * 1e3:.1f} mV", flush=True)
    assert engine_room == pytest.approx(ngspice_room, abs=0.03)
    assert (engine_room >= 0) == (ngspice_room >= 0)
