"""Tests of the sizing engine and its specification"""

import copy
import importlib.util
import json
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from hoist import check, handcalc, netlist, size, sizes, spec, sweep, tables
from hoist.size import SizingError
from hoist.sizes import SizesError
from hoist.spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TABLES = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "buffer.limits.toml"
BOOST_ON = 0.3
BOOST_OFF = 0.01


@pytest.fixture(scope="module")
def specification():
    return spec.read(ROOT / "spec" / "buffer.toml")


@pytest.fixture(scope="module")
def engine(specification):
    if not (TABLES / ".done").is_file():
        pytest.fail("the device tables are missing: make test builds them first")
    print("test_size: loading the tables of every corner", flush=True)
    return size.Engine(specification, TABLES, LIMITS, ROOT / "cells" / "bias_core.sizes.json")


@pytest.fixture(scope="module")
def committed():
    data = sizes.load(ROOT / "cells" / "buffer.sizes.json")
    return data, *size.design_of(data)


def engine_with(engine, specification):
    """The same tables judged against another specification."""
    other = copy.copy(engine)
    other.specification = specification
    return other


# Specification

def test_targets_repeat_the_locked_rows(specification):
    assert spec.differences(specification, LIMITS) == []


def test_a_changed_target_is_found(specification):
    changed = copy.deepcopy(specification)
    changed["targets"]["open_loop_gain_db"] = 69
    assert any("open_loop_gain" in line for line in spec.differences(changed, LIMITS))


def test_missing_specification_fails(tmp_path):
    with pytest.raises(SpecError, match="no specification"):
        spec.read(tmp_path / "absent.toml")


def test_garbled_specification_fails():
    with pytest.raises(SpecError, match="not valid TOML"):
        spec.read(CASES / "garbled_spec.toml")


def test_specification_without_a_section_fails(tmp_path):
    path = tmp_path / "short.toml"
    path.write_text((ROOT / "spec" / "buffer.toml").read_text().replace("[margins]", "[margin]"))
    with pytest.raises(SpecError, match=r"no \[margins\]"):
        spec.read(path)


def test_non_positive_target_fails(tmp_path):
    path = tmp_path / "negative.toml"
    path.write_text((ROOT / "spec" / "buffer.toml").read_text().replace("settling_us = 40", "settling_us = -40"))
    with pytest.raises(SpecError, match="settling_us"):
        spec.read(path)


# Bias current

@pytest.fixture(scope="module")
def hand(engine):
    """The kit's figures at the engine's ib at tt: eta of the pair device and the current of mb1 on the diode mb2."""
    core = sizes.load(ROOT / "cells" / "bias_core.sizes.json")
    predicted = engine.state["tt"].bias
    print(f"test_size: engine ib {predicted['ib'] * 1e9:.3f} nA, eta {predicted['eta']:.3f}", flush=True)
    found = handcalc.kit_figures(core, predicted["ib"], celsius=27.0)
    print(f"test_size: hand ib {found['triode_a'] * 1e9:.3f} nA, eta {found['eta']:.3f}", flush=True)
    return found


def test_bias_current_against_the_hand_calculation(engine, hand):
    assert engine.state["tt"].bias["ib"] == pytest.approx(hand["triode_a"], rel=0.10)


# Listed miss: the hand eta is read at a higher density than the pair's
HAND_ETA_MISS = ("The hand calculation takes eta from the pair device as a diode at ib/3 and 3 ib, a window centred on "
                 "mb3's density, four times that of mb4. At 10.4 nA the pair is in moderate inversion, where eta rises "
                 "with density, so the hand eta lies 5% above the engine's, which reads it between the densities of mb4 "
                 "and mb3. The hand delta-VGS also takes the full ratio b = 4, where mb3 carries 0.988 of ib, and lies "
                 "6% above the engine's. The core in ngspice gives delta-VGS = 72.4 mV at tt, against 72.2 mV from the "
                 "engine and 76.4 mV from the hand calculation.")


@pytest.mark.xfail(reason=HAND_ETA_MISS, strict=True)
def test_slope_factor_against_the_hand_calculation(engine, hand):
    predicted = engine.state["tt"].bias
    assert predicted["eta"] == pytest.approx(hand["eta"], rel=0.05)
    assert predicted["delta"] == pytest.approx(hand["delta_v"], rel=0.05)


def test_bias_equation_by_hand():
    # 1.836 x 25.85 mV x ln 4 across 6.18 Mohm
    assert size.equations.BIAS_CURRENT(eta=1.836, V_T=0.02585, b=4, R_mb1=6.18e6) == pytest.approx(10.65e-9, rel=1e-3)
    assert size.equations.DELTA_VGS(eta=1.0, V_T=0.02585, b=4) == pytest.approx(35.84e-3, rel=1e-3)


# Rows past what the committed sizes can meet

@pytest.mark.parametrize("section, key, value, row", [
    ("targets", "quiescent_current_ua", 0.2, "quiescent_current"),
    ("targets", "open_loop_gain_db", 140, "open_loop_gain"),
    ("targets", "phase_margin_deg", 95, "phase_margin"),
    ("targets", "settling_us", 1, "settling_rise"),
    ("margins", "offset_sigma_mv", 0.1, "offset_sigma"),
    ("targets", "offset_shift_mv", 0.001, "offset_shift"),
    ("margins", "headroom_mv", 2000, "headroom"),
])
def test_a_row_past_reach_names_row_and_corner(engine, specification, committed, section, key, value, row):
    changed = copy.deepcopy(specification)
    changed[section][key] = value
    _, design, ratios = committed
    other = engine_with(engine, changed)
    other.ratios = ratios
    with pytest.raises(SizingError, match=rf"{row}[^;]* at (tt|ss_cold|ff_hot|sf|fs) misses"):
        size.verify(other, design)


def test_committed_sizes_meet_every_row(engine, specification, committed):
    _, design, ratios = committed
    other = engine_with(engine, specification)
    other.ratios = ratios
    size.verify(other, design)


def test_a_spec_that_cannot_close_the_gap_stops_sizing(tmp_path):
    # Ask 250 mV of headroom, more than any input stage of the grid leaves between its pairs at ss_cold
    changed = tmp_path / "buffer.toml"
    changed.write_text((ROOT / "spec" / "buffer.toml").read_text().replace("headroom_mv = 10", "headroom_mv = 250"))
    print("test_size: sizing with 250 mV of headroom asked", flush=True)
    with pytest.raises(SizingError, match=r"headroom gap at ss_cold misses"):
        size.size(changed, tmp_path / "out.sizes.json", tmp_path / "predictions.json", TABLES, LIMITS)
    assert not (tmp_path / "out.sizes.json").exists()


# Worst corner

@pytest.mark.parametrize("rows, expected", [
    ([("open_loop_gain", "tt", 9.0), ("open_loop_gain", "ss_cold", 3.0)], "ss_cold"),
    ([("open_loop_gain", "tt", 3.0), ("open_loop_gain", "ss_cold", 9.0)], "tt"),
    ([("quiescent_current", "ff_hot", 0.01), ("headroom gap", "ss_cold", 2.0)], "ff_hot"),
    ([("headroom gap", "ss_cold", 2.0), ("quiescent_current", "ff_hot", 0.01)], "ff_hot"),
])
def test_worst_corner_in_both_orders(rows, expected):
    assert size.worst_corner(rows) == expected


def test_worst_corner_of_nothing_fails():
    with pytest.raises(SizingError):
        size.worst_corner([])


# Sizes file and kit

def test_sizes_without_design_record_fail(committed):
    data = copy.deepcopy(committed[0])
    del data["design"]
    with pytest.raises(SizingError, match="design record"):
        size.design_of(data)


def test_garbled_design_record_fails(committed):
    data = copy.deepcopy(committed[0])
    data["design"]["primary_fingers"] = "many"
    data["design"]["unknown"] = 1
    with pytest.raises(SizingError, match="design record"):
        size.design_of(data)


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(SizesError, match="no such sizes file"):
        size.predict(tmp_path / "absent.sizes.json", ROOT / "spec" / "buffer.toml", tmp_path / "p.json", TABLES, LIMITS)


def test_unknown_kit_fails(tmp_path, specification):
    core = json.loads((ROOT / "cells" / "bias_core.sizes.json").read_text())
    core["kit"] = "nokit"
    path = tmp_path / "bias_core.sizes.json"
    path.write_text(json.dumps(core))
    with pytest.raises(SizesError, match="nokit"):
        size.Engine(specification, TABLES, LIMITS, path)


def test_missing_tables_fail(tmp_path, specification):
    with pytest.raises(tables.TablesError, match="run make tables"):
        size.Engine(specification, tmp_path, LIMITS, ROOT / "cells" / "bias_core.sizes.json")


# Committed views

def test_committed_sizes_equal_the_devices_of_their_design(committed):
    data, design, ratios = committed
    assert data["devices"] == size.devices(design, ratios)


def test_committed_buffer_netlist_is_fresh():
    fresh = netlist.render(sizes.load(ROOT / "cells" / "buffer.sizes.json"), "hoist netlist cells/buffer.sizes.json", ROOT / "cells")
    assert (ROOT / "cells" / "buffer.spice").read_text() == fresh, "cells/buffer.spice is stale: run make netlist"


def test_buffer_netlist_takes_the_core_from_its_own_sizes(tmp_path):
    shutil.copy(ROOT / "cells" / "buffer.sizes.json", tmp_path)
    core = json.loads((ROOT / "cells" / "bias_core.sizes.json").read_text())
    core["devices"]["mb1"]["w"] = 1.26
    (tmp_path / "bias_core.sizes.json").write_text(json.dumps(core))
    text = netlist.render(sizes.load(tmp_path / "buffer.sizes.json"), "test", tmp_path)
    clean = (ROOT / "cells" / "buffer.spice").read_text()
    changed = [line for line in text.splitlines()[1:] if line not in clean.splitlines()]
    assert changed and all(line.startswith("xmb1_") for line in changed)


BOOST_DECK = """* boost inhibit, {label}
.lib {library} tt
.include {netlist}
.option gmin=1e-15
vdd vdd 0 pwl(0 0 10u 1.2)
ven en 0 {en}
vpd pd 0 {pd}
vinh boost_inh 0 {inhibit}
vinp inp 0 0.2
vinn inn 0 1.0
xdut vdd 0 inp inn out pd en boost_inh buffer
rl out 0 1e6
.control
tran 1u 500u 0 2u uic
let last = length(v(xdut.vbb)) - 1
let vbb = v(xdut.vbb)[last]
echo "vbb = $&vbb"
.endc
.end
"""


@pytest.mark.parametrize("label, en, pd, inhibit, boosted", [
    ("enabled", 1.2, 0, 0, True),
    ("en low", 0, 0, 0, False),
    ("pd high", 1.2, 1.2, 0, False),
    ("boost_inh high", 1.2, 0, 1.2, False),
])
def test_boost_runs_only_when_enabled(tmp_path, label, en, pd, inhibit, boosted):
    # Hold the inputs 0.8 V apart in open loop, which turns the boost on unless it is inhibited
    library = sizes.kit_root("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = BOOST_DECK.format(label=label, library=library, netlist=ROOT / "cells" / "buffer.spice", en=en, pd=pd, inhibit=inhibit)
    (tmp_path / ".spiceinit").write_text(sweep.SPICEINIT)
    (tmp_path / "deck.sp").write_text(deck)
    print(f"test_size: boost with {label}", flush=True)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    found = [line.split("=")[1] for line in done.stdout.splitlines() if line.startswith("vbb =")]
    assert done.returncode == 0 and len(found) == 1, done.stdout + done.stderr
    vbb = float(found[0])
    print(f"test_size: vbb = {vbb:.4g} V", flush=True)
    assert (vbb > BOOST_ON) if boosted else (abs(vbb) < BOOST_OFF)


# Loop crossing

def test_crossing_of_a_single_pole():
    frequency, margin = size.crossing(1e4, 1e4, 1e12, 1e12, 1e12)
    assert frequency == pytest.approx(1e4, rel=1e-4)
    assert margin == pytest.approx(90.0, abs=0.01)


def test_crossing_with_the_second_pole_at_the_gain_bandwidth():
    # |H| = fu / (f sqrt(1 + (f / fu)^2)) = 1 gives f = fu sqrt((sqrt(5) - 1) / 2)
    frequency, margin = size.crossing(1e4, 1e4, 1e4, 1e12, 1e12)
    expected = 1e4 * math.sqrt((math.sqrt(5) - 1) / 2)
    assert frequency == pytest.approx(expected, rel=1e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(expected / 1e4)), abs=0.05)


# Step bench window
def test_step_window_covers_the_slowest_unboosted_step(engine, committed):
    _, design, ratios = committed
    judged = copy.copy(engine)
    judged.ratios = ratios
    predictions = judged.predict(design)
    slowest = max(predictions, key=lambda corner: predictions[corner]["settle_noboost_us"])
    loader = importlib.util.spec_from_file_location("draw", ROOT / "xschem" / "draw.py")
    draw = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(draw)
    window_us = 1000 * draw.STEP_WINDOW
    needed_us = check.WINDOW_FACTOR * predictions[slowest]["settle_noboost_us"]
    print(f"step window {window_us:g} us, {check.WINDOW_FACTOR} times {slowest} gives {needed_us:.0f} us")
    assert window_us >= needed_us
