"""Tests of the sizing engine and its specification"""

import copy
import json
import math
import shutil
from pathlib import Path

import pytest

from hoist import handcalc, netlist, size, sizes, spec, tables
from hoist.size import SizingError
from hoist.sizes import SizesError
from hoist.spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TABLES = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "buffer.limits.toml"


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

def test_bias_current_against_the_hand_calculation(engine):
    core = sizes.load(ROOT / "cells" / "bias_core.sizes.json")
    predicted = engine.state["tt"].bias
    print(f"test_size: engine ib {predicted['ib'] * 1e9:.3f} nA, eta {predicted['eta']:.3f}", flush=True)
    hand = handcalc.kit_figures(core, predicted["ib"], celsius=27.0)
    hand_ib = hand["triode_a"]
    print(f"test_size: hand ib {hand_ib * 1e9:.3f} nA, eta {hand['eta']:.3f}", flush=True)
    assert predicted["eta"] == pytest.approx(hand["eta"], rel=0.05)
    assert predicted["delta"] == pytest.approx(hand["delta_v"], rel=0.05)
    assert predicted["ib"] == pytest.approx(hand_ib, rel=0.10)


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
    with pytest.raises(SizingError, match=rf"{row}\S* (at \S+ )?at (tt|ss_cold|ff_hot|sf|fs) misses"):
        size.verify(other, design)


def test_committed_sizes_meet_every_row(engine, specification, committed):
    _, design, ratios = committed
    other = engine_with(engine, specification)
    other.ratios = ratios
    size.verify(other, design)


def test_a_spec_that_cannot_close_the_gap_stops_sizing(tmp_path, specification):
    # Lower the cold supply so that no input stage closes the gap between its pairs
    limits = tmp_path / "low.limits.toml"
    limits.write_text(LIMITS.read_text().replace("vdd = 1.14", "vdd = 0.95"))
    changed = tmp_path / "buffer.toml"
    changed.write_text((ROOT / "spec" / "buffer.toml").read_text().replace("low = 1.14", "low = 0.95"))
    print("test_size: sizing against a 0.95 V cold supply", flush=True)
    with pytest.raises(SizingError, match=r"headroom gap at ss_cold misses"):
        size.size(changed, tmp_path / "out.sizes.json", tmp_path / "predictions.json", TABLES, limits)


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


def test_boost_is_inhibited_unless_enabled():
    # Read the inhibit chain from the committed netlist: bst needs en high, pd low and boost_inh low
    text = (ROOT / "cells" / "buffer.spice").read_text()
    assert "xms33_1 ms33 bstb ms23 vdd sky130_fd_pr__pfet_01v8" in text
    assert "xms34_1 vbb bstb vss vss" in text and "xms35_1 vb bstb vss vss" in text
    assert "xml6n_1 bstb ena ml6 vss" in text and "xml7n_1 ml6 inhb vss vss" in text
    assert "xml2n_1 dis en ml2 vss" in text and "xml3n_1 ml2 pdb vss vss" in text


# Determinism

def test_the_same_tables_give_the_same_sizes_twice(tmp_path):
    print("test_size: sizing twice from the same tables", flush=True)
    first = size.size(ROOT / "spec" / "buffer.toml", tmp_path / "first.json", tmp_path / "first.predictions.json", TABLES, LIMITS)
    second = size.size(ROOT / "spec" / "buffer.toml", tmp_path / "second.json", tmp_path / "second.predictions.json", TABLES, LIMITS)
    assert first == second
    assert (tmp_path / "first.json").read_text() == (tmp_path / "second.json").read_text()
    assert json.loads((ROOT / "cells" / "buffer.sizes.json").read_text()) == first
