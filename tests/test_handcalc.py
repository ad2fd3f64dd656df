"""Hand calculation of the bias current"""

import json
from pathlib import Path

import pytest

from hoist import handcalc, sizes

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "cells" / "bias_core.sizes.json"
FIXTURE = ROOT / "tests" / "fixtures" / "bias_core_op_tt.txt"


def fixture_figures():
    return handcalc.parse_bench_line(FIXTURE.read_text(), "bias_core_op", "tt")


# Tolerance edges
@pytest.mark.parametrize("ratio, inside", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_judge_just_inside_and_past_each_edge(ratio, inside):
    print(f"ratio {ratio}")
    assert handcalc.judge(ratio * 8.0, 8.0) is inside


def test_judge_refuses_a_dead_bench():
    with pytest.raises(handcalc.HandCalcError, match="not positive"):
        handcalc.judge(8.0, 0.0)


# Bench output
def test_parse_reads_every_figure():
    text = "bias_core_op tt: ipd_na=0.0104, iref_na=11.993, iq_na=23.48, dv_mv=72.397\nrow bias_reference, met\n"
    figures = handcalc.parse_bench_line(text, "bias_core_op", "tt")
    assert figures == {"ipd_na": 0.0104, "iref_na": 11.993, "iq_na": 23.48, "dv_mv": 72.397}


@pytest.mark.parametrize("text", [
    "",
    "bias_core_op ss_cold: iref_na=4.4\n",
    "bias_core_op tt: iref_na=8.5\nbias_core_op tt: iref_na=8.6\n",
    "bias_core_op tt: iref_na=8.5, iq_na=twenty\n",
    "bias_core_op tt: iref_na 8.5\n",
])
def test_parse_refuses_missing_doubled_or_garbled_output(text):
    with pytest.raises(handcalc.HandCalcError):
        handcalc.parse_bench_line(text, "bias_core_op", "tt")


def test_predict_needs_the_reference_current():
    with pytest.raises(handcalc.HandCalcError, match="iref_na"):
        handcalc.predict(sizes.load(SIZES), {"dv_mv": 72.0})


def test_wrong_kit_fails(tmp_path):
    data = json.loads(SIZES.read_text())
    data["kit"] = "nokit"
    path = tmp_path / "bias_core.sizes.json"
    path.write_text(json.dumps(data))
    with pytest.raises(sizes.SizesError, match="nokit"):
        sizes.load(path)


def test_missing_ngspice_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(handcalc.HandCalcError, match="ngspice"):
        handcalc.run_ngspice("* empty\n.end\n", ["slope"])


# Hand calculation against the extracted bench
def test_clean_calculation_lands_within_tolerance():
    figures = fixture_figures()
    result = handcalc.predict(sizes.load(SIZES), figures)
    print(f"eta {result['eta']:.3f}, ib {result['ib_na']:.3f} nA against {figures['iref_na']} nA")
    assert handcalc.judge(result["ib_na"], figures["iref_na"])
    assert handcalc.judge(result["delta_v_mv"], figures["dv_mv"])


def test_eta_of_one_lands_outside():
    figures = fixture_figures()
    result = handcalc.predict(sizes.load(SIZES), figures, eta=1.0)
    print(f"ib with eta = 1: {result['ib_na']:.3f} nA against {figures['iref_na']} nA")
    assert not handcalc.judge(result["ib_na"], figures["iref_na"])
    assert not handcalc.judge(result["delta_v_mv"], figures["dv_mv"])


def test_thermal_voltage_at_room_temperature():
    assert handcalc.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-3)
