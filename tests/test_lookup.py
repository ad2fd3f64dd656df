"""Tests of the table lookup on a synthetic device"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hoist import corners, sweep, tables

ROOT = Path(__file__).resolve().parents[1]
LENGTHS = (0.15, 0.6)
DRAINS = (0.1, 0.9)
BODIES = (0.0, 0.4)
SLOPE = 0.0336


def synthetic_current(length, vds, vsb, vgs):
    """An exponential device whose log current is linear in log L, vds, vsb and vgs."""
    return 1e-9 * math.exp((vgs - 0.3 - 0.1 * vsb + 0.05 * vds) / SLOPE) / length


def write_table(path, skip=None, extra=None, columns=sweep.COLUMNS):
    lines = ["# synthetic device table for the lookup tests", ",".join(columns)]
    for length in LENGTHS:
        for vds in DRAINS:
            for vsb in BODIES:
                for vgs in np.round(np.arange(0, 1.27, 0.01), 6):
                    if skip == (length, vds, vsb, vgs):
                        continue
                    values = {name: 0.0 for name in sweep.COLUMNS}
                    values.update(l=length, vds=vds, vsb=vsb, vgs=vgs, id_w=synthetic_current(length, vds, vsb, vgs),
                                  gm_id=30 - 20 * vgs, gds_id=0.1, sth_w=1e-28, sfl_w=1e-24)
                    lines.append(",".join(f"{values[name]:.10g}" for name in columns))
    lines += extra or []
    Path(path).write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def synthetic(tmp_path):
    return tables.Table.read(write_table(tmp_path / "nfet_01v8_tt.csv"), "nfet_01v8", "tt")


def test_off_grid_point_against_hand_calculation(synthetic):
    found = synthetic.lookup("id_w", l=0.3, vds=0.5, vsb=0.2, vgs=0.333)
    assert found == pytest.approx(synthetic_current(0.3, 0.5, 0.2, 0.333), rel=1e-6)


def test_gate_voltage_from_current(synthetic):
    target = synthetic_current(0.3, 0.5, 0.2, 0.4567)
    assert synthetic.lookup("vgs", l=0.3, vds=0.5, vsb=0.2, id_w=target) == pytest.approx(0.4567, abs=1e-6)


def test_column_against_column(synthetic):
    assert synthetic.lookup("vgs", l=0.15, vds=0.1, vsb=0.0, gm_id=25.0) == pytest.approx(0.25, abs=1e-9)
    assert synthetic.lookup("gm_id", l=0.15, vds=0.1, vsb=0.0, vgs=0.25) == pytest.approx(25.0)


@pytest.mark.parametrize("where", [
    {"l": 0.149, "vds": 0.5, "vsb": 0.0},
    {"l": 0.601, "vds": 0.5, "vsb": 0.0},
    {"l": 0.3, "vds": 0.099, "vsb": 0.0},
    {"l": 0.3, "vds": 0.901, "vsb": 0.0},
    {"l": 0.3, "vds": 0.5, "vsb": -0.001},
    {"l": 0.3, "vds": 0.5, "vsb": 0.401},
])
def test_just_outside_the_grid_fails(synthetic, where):
    with pytest.raises(tables.TablesError, match="outside"):
        synthetic.lookup("id_w", vgs=0.3, **where)


def test_gate_voltage_just_past_the_sweep_fails(synthetic):
    with pytest.raises(tables.TablesError, match="outside"):
        synthetic.lookup("id_w", l=0.3, vds=0.5, vsb=0.0, vgs=1.261)
    top = synthetic_current(0.3, 0.5, 0.0, 1.26)
    with pytest.raises(tables.TablesError, match="outside"):
        synthetic.lookup("vgs", l=0.3, vds=0.5, vsb=0.0, id_w=top * 1.01)


def test_lookup_needs_one_given_value(synthetic):
    with pytest.raises(tables.TablesError, match="exactly one"):
        synthetic.lookup("id_w", l=0.3, vds=0.5)
    with pytest.raises(tables.TablesError, match="exactly one"):
        synthetic.lookup("id_w", l=0.3, vds=0.5, vgs=0.3, gm_id=20)


def test_unknown_column_fails(synthetic):
    with pytest.raises(tables.TablesError, match="no column"):
        synthetic.lookup("gain", l=0.3, vds=0.5, vgs=0.3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(tables.TablesError, match="make tables"):
        tables.load("nfet_01v8", "tt", tmp_path)


def test_unknown_device_fails(tmp_path):
    with pytest.raises(tables.TablesError, match="nfet_03v3"):
        tables.load("nfet_03v3", "tt", tmp_path)


def test_garbled_value_fails(tmp_path):
    path = write_table(tmp_path / "t.csv", extra=[",".join(["0.15", "0.1", "0", "abc"] + ["0"] * (len(sweep.COLUMNS) - 4))])
    with pytest.raises(tables.TablesError, match=r"line \d+: can't read 'abc'"):
        tables.Table.read(path)


def test_short_row_fails(tmp_path):
    path = write_table(tmp_path / "t.csv", extra=["0.15,0.1,0"])
    with pytest.raises(tables.TablesError, match=r"expected 19 values, found 3"):
        tables.Table.read(path)


def test_missing_column_fails(tmp_path):
    columns = tuple(name for name in sweep.COLUMNS if name != "gm_id")
    path = write_table(tmp_path / "t.csv", columns=columns)
    with pytest.raises(tables.TablesError, match="lacks column gm_id"):
        tables.Table.read(path)


def test_missing_bias_point_fails(tmp_path):
    path = write_table(tmp_path / "t.csv", skip=(0.15, 0.1, 0.0, 0.5))
    with pytest.raises(tables.TablesError, match="grid"):
        tables.Table.read(path)


def test_repeated_bias_point_fails(tmp_path):
    path = write_table(tmp_path / "t.csv", skip=(0.15, 0.1, 0.0, 0.5))
    text = path.read_text().splitlines()
    text.append(text[-1])
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(tables.TablesError, match="repeats"):
        tables.Table.read(path)


def test_empty_table_fails(tmp_path):
    path = tmp_path / "t.csv"
    path.write_text("# nothing\n" + ",".join(sweep.COLUMNS) + "\n")
    with pytest.raises(tables.TablesError, match="no rows"):
        tables.Table.read(path)


def test_non_monotonic_column_names_itself(tmp_path):
    path = write_table(tmp_path / "t.csv")
    table = tables.Table.read(path)
    table.data["gm_id"][0, 0, 0, :] = np.concatenate([np.linspace(30, 10, 60), np.linspace(10, 20, 20), np.linspace(20, 2, 47)])
    with pytest.raises(tables.TablesError, match="not monotonic"):
        table.lookup("vgs", l=0.15, vds=0.1, vsb=0.0, gm_id=25)


@pytest.mark.parametrize("sense, figures, expected", [
    ("least", {"tt": 1.0, "ss_cold": 2.0}, "tt"),
    ("least", {"tt": 2.0, "ss_cold": 1.0}, "ss_cold"),
    ("greatest", {"tt": 1.0, "ff_hot": 2.0}, "ff_hot"),
    ("greatest", {"tt": 2.0, "ff_hot": 1.0}, "tt"),
])
def test_worst_corner_in_both_orders(sense, figures, expected):
    assert tables.worst(figures, sense) == (expected, figures[expected])


@pytest.mark.parametrize("figures, sense", [
    ({}, "least"),
    ({"tt": float("nan"), "ss_cold": 1.0}, "least"),
    ({"tt": None}, "greatest"),
    ({"tt": 1.0}, "largest"),
])
def test_worst_corner_refuses_bad_input(figures, sense):
    with pytest.raises(tables.TablesError):
        tables.worst(figures, sense)


def test_capacitor_curve(tmp_path):
    path = tmp_path / "c.csv"
    path.write_text("# capacitor\nvgw,cgg_um2\n-1,2e-15\n1,8e-15\n")
    curve = tables.Capacitor.read(path)
    assert curve.at(0.5) == pytest.approx(6.5e-15)
    with pytest.raises(tables.TablesError, match="outside"):
        curve.at(1.01)
    path.write_text("# capacitor\nvgw,cgg_um2\n-1,2e-15\n-1,8e-15\n")
    with pytest.raises(tables.TablesError, match="repeats"):
        tables.Capacitor.read(path)


def test_nokit_fails_before_any_run(tmp_path):
    with pytest.raises(sweep.SweepError, match="nokit"):
        sweep.library("nokit")
    done = subprocess.run([sys.executable, "-m", "hoist", "tables", "--kit", "nokit", "--coarse", "--corners", "tt",
                           "--no-mismatch", "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert "nokit" in done.stderr
    assert not (tmp_path / "run").exists()


def test_unknown_corner_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "hoist", "tables", "--corners", "tt,nocorner", "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert "nocorner" in done.stderr


def test_corner_file_faults(tmp_path):
    with pytest.raises(corners.CornerError, match="no limits file"):
        corners.read(tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]]\nname = 'tt'\nprocess = 'tt'\n")
    with pytest.raises(corners.CornerError, match="lacks or garbles"):
        corners.read(garbled)
    wrong = tmp_path / "wrong.toml"
    wrong.write_text("[[corner]]\nname = 'x'\nprocess = 'xx'\nvdd = 1.2\ntemp = 27\n")
    with pytest.raises(corners.CornerError, match="unknown process"):
        corners.read(wrong)


def test_corners_of_the_specification():
    found = corners.read(ROOT / "signoff" / "buffer.limits.toml")
    assert [corner.name for corner in found] == ["tt", "ss_cold", "ff_hot", "sf", "fs"]
    assert found[1].thermal_voltage == pytest.approx(8.617333e-5 * 233.15, rel=1e-6)


def test_sweep_output_faults(tmp_path):
    with pytest.raises(sweep.SweepError, match="wrote no"):
        sweep.read_columns(tmp_path / "dc_0_0.txt", 3, 2, tmp_path / "ngspice.log")
    short = tmp_path / "short.txt"
    short.write_text("0 1\n0.01 2\n")
    with pytest.raises(sweep.SweepError, match="holds 2 rows of 2 values, expected 3 of 2"):
        sweep.read_columns(short, 3, 2, tmp_path / "ngspice.log")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n0.01 x\n0.02 3\n")
    with pytest.raises(sweep.SweepError, match="garbled"):
        sweep.read_columns(garbled, 3, 2, tmp_path / "ngspice.log")
