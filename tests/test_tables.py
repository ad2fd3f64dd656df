"""Tests of the device tables against fresh ngspice runs"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from hoist import corners, headroom, sweep, tables
from hoist.corners import Corner

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
GRID_TOLERANCE = 0.02
OFF_GRID_CURRENT = 0.10
OFF_GRID_RATIO = 0.05
NOISE_TOLERANCE = 0.05
BOTTOM_TOLERANCE = 0.010

# Bias points: name, device, L, VDS, VSB, VGS (magnitudes; VSB > 0 is reverse)
GRID_POINTS = [
    ("n1", "nfet_01v8", 0.5, 0.6, 0.25, 0.40),
    ("p2", "pfet_01v8", 0.15, 0.1, 0.0, 0.70),
    ("p3", "pfet_01v8", 1.0, 0.6, -0.3, 0.30),
    ("n4", "nfet_01v8", 8.0, 0.01, 0.0, 1.20),
]
OFF_GRID_POINTS = [
    ("p5", "pfet_01v8", 0.7, 0.35, 0.1, 0.405),
    ("n6", "nfet_01v8", 0.7, 0.35, 0.1, 0.405),
]
OFF_GRID_GATE = 0.010

# Listed misses: cases that fail today and stay in, expected to fail until the tables improve
MISSES = {
    "p5": "a deep-subthreshold pfet at L = 0.7 um lies 18% off in current between the 0.5 and 1 um rows",
}
TT_SATURATION = 4 * corners.thermal_voltage(27)
BOTTOM_LENGTH = 0.5

# Chain of narrow units like mb1: units, VSG and the voltage across it
CHAIN_UNITS = 2
CHAIN_GATE = 1.04
CHAIN_ACROSS = 0.072
CHAIN_TOLERANCE = 0.03

# Diode of narrow units like mb2, fed from a current source
DIODE_UNITS = 3
DIODE_CURRENT = 10e-9
DIODE_TOLERANCE = 0.02
DIODE_MISS = ("the triode rows integrated over the whole diode overshoot by some 6%, since across the saturated bottom "
              "unit the integral gives some 20% more than the kit's current")

# Pair and mirror devices of the bias core: the pair as a diode at a current, the mirror at one gate and two drains
PAIR_CURRENT = 10e-9
PAIR_TOLERANCE = 0.002
PAIR_DIFFERENCE = 0.05
MIRROR_GATE = 0.46
MIRROR_DRAINS = (0.46, 0.083)
RATIO_TOLERANCE = 0.005

# Narrow unit of mb1: VSB and VSG (magnitudes), drain at sweep.NARROW_VDS
NARROW_BIAS = (0.0, 1.2)
NARROW_DIFFERENCE = 0.10


def device_lines(name, device, length, vds, vsb, vgs):
    """One device on its own ideal sources, source at ground."""
    sign = 1 if device.startswith("n") else -1
    return [
        f"vg{name} g{name} 0 dc {sign * vgs:g} ac 1",
        f"vd{name} d{name} 0 dc {sign * vds:g}",
        f"vb{name} b{name} 0 dc {-sign * vsb:g}",
        f"x{name} d{name} g{name} 0 b{name} sky130_fd_pr__{device} w=1 l={length:g} ad=0.29 as=0.29 pd=2.58 ps=2.58",
    ]


def fresh_deck():
    """An independent deck: every bias point at once, a bottom-end pair device, a series chain and a gate capacitor."""
    lines = ["* fresh operating points", f'.lib "{LIBRARY}" tt', ".temp 27", ".option gmin=1e-15"]
    for point in GRID_POINTS + OFF_GRID_POINTS:
        lines += device_lines(*point)

    # Bottom end: gate at 50 mV, drain at 4 VT, current forced into the source
    density = headroom.input_density(BOTTOM_LENGTH)
    lines += [
        "vgbot gbot 0 dc 0.05",
        f"vdbot dbot 0 dc {TT_SATURATION:.6f}",
        f"ibot 0 sbot dc {density:g}",
        f"xbot dbot gbot sbot sbot sky130_fd_pr__pfet_01v8 w=1 l={BOTTOM_LENGTH:g} ad=0.29 as=0.29 pd=2.58 ps=2.58",
    ]

    # Series chain of narrow units from vdd, gates CHAIN_GATE below vdd, wells at vdd
    lines += ["vtop top 0 dc 1.2", f"vend c{CHAIN_UNITS} 0 dc {1.2 - CHAIN_ACROSS:g}", "vchain top c0 dc 0",
              f"vchaingate chaingate 0 dc {1.2 - CHAIN_GATE:g}"]
    for unit in range(CHAIN_UNITS):
        lines.append(f"xc{unit} c{unit + 1} chaingate c{unit} top sky130_fd_pr__{sweep.NARROW_DEVICE} w={sweep.NARROW_WIDTH:g} "
                     f"l={sweep.NARROW_LENGTH:g}")

    # Diode of narrow units like mb2 from vdd, fed from a current source, wells at vdd
    lines.append(f"idiode d{DIODE_UNITS} 0 dc {DIODE_CURRENT:g}")
    for unit in range(DIODE_UNITS):
        source = "top" if unit == 0 else f"d{unit}"
        lines.append(f"xd{unit} d{unit + 1} d{DIODE_UNITS} {source} top sky130_fd_pr__{sweep.NARROW_DEVICE} "
                     f"w={sweep.NARROW_WIDTH:g} l={sweep.NARROW_LENGTH:g}")

    # Pair device as a diode from vdd, and one finger of its length at the same current density
    lines += [
        f"ipair pg 0 dc {PAIR_CURRENT:g}",
        f"xpair pg pg top top sky130_fd_pr__{sweep.PAIR_DEVICE} w={sweep.PAIR_WIDTH:g} l={sweep.PAIR_LENGTH:g}",
        f"ipairfinger pf 0 dc {PAIR_CURRENT * sweep.FINGER_WIDTH / sweep.PAIR_WIDTH:g}",
        f"xpairfinger pf pf top top sky130_fd_pr__{sweep.PAIR_DEVICE} w={sweep.FINGER_WIDTH:g} l={sweep.PAIR_LENGTH:g}",
    ]

    # Mirror devices on one gate at two drain voltages
    lines.append(f"vmg mg 0 dc {MIRROR_GATE:g}")
    for index, drain in enumerate(MIRROR_DRAINS):
        lines += [f"vmd{index} md{index} 0 dc {drain:g}",
                  f"xm{index} md{index} mg 0 0 sky130_fd_pr__{sweep.MIRROR_DEVICE} w={sweep.MIRROR_WIDTH:g} "
                  f"l={sweep.MIRROR_LENGTH:g}"]

    # Narrow unit of mb1 in triode, well at the source
    narrow_vsb, narrow_vsg = NARROW_BIAS
    narrow_area = 0.29 * sweep.NARROW_WIDTH
    narrow_perimeter = 2 * (sweep.NARROW_WIDTH + 0.29)
    lines += [
        f"vgnw gnw 0 dc {-narrow_vsg:g}",
        f"vdnw dnw 0 dc {-sweep.NARROW_VDS:g}",
        f"vbnw bnw 0 dc {narrow_vsb:g}",
        f"xnw dnw gnw 0 bnw sky130_fd_pr__{sweep.NARROW_DEVICE} w={sweep.NARROW_WIDTH:g} l={sweep.NARROW_LENGTH:g} "
        f"ad={narrow_area:g} as={narrow_area:g} pd={narrow_perimeter:g} ps={narrow_perimeter:g}",
    ]

    # One finger of the narrow unit's length at the same bias, longer than any row of the tables
    lines += [
        f"vdfw dfw 0 dc {-sweep.NARROW_VDS:g}",
        f"xfw dfw gnw 0 bnw sky130_fd_pr__{sweep.NARROW_DEVICE} w={sweep.FINGER_WIDTH:g} l={sweep.NARROW_LENGTH:g} "
        "ad=0.29 as=0.29 pd=2.58 ps=2.58",
    ]

    # Gate capacitor, gate 0.3 V above the well
    lines += ["vcap cg 0 dc 0.3 ac 1", "xcap 0 cg 0 0 sky130_fd_pr__pfet_01v8 w=5 l=5"]

    # Noise of p2 through a sense source and a unit transresistance
    lines += ["vgnz gnz 0 dc -0.7 ac 1", "vdnz dnz 0 dc -0.1", "vsense dnz dnzi 0", "hnz onz 0 vsense 1",
              "xnz dnzi gnz 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"]

    saves = []
    for name, device, *_ in GRID_POINTS + OFF_GRID_POINTS:
        saves += [f"@m.x{name}.msky130_fd_pr__{device}[{key}]" for key in ("id", "gm", "gds")]
    saves += [f"@m.xnw.msky130_fd_pr__{sweep.NARROW_DEVICE}[id]", f"@m.xfw.msky130_fd_pr__{sweep.NARROW_DEVICE}[id]"]
    saves += [f"@m.xm{index}.msky130_fd_pr__{sweep.MIRROR_DEVICE}[id]" for index in range(len(MIRROR_DRAINS))]
    lines += [".control", "save all " + " ".join(saves), "op"]
    for name, device, *_ in GRID_POINTS + OFF_GRID_POINTS:
        for key in ("id", "gm", "gds"):
            lines.append(f"let {key}_{name} = @m.x{name}.msky130_fd_pr__{device}[{key}]")
            lines.append(f"echo value {key}_{name} = $&{key}_{name}")
        lines += [f"let ib_{name} = i(vb{name})", f"echo value ib_{name} = $&ib_{name}"]
    lines += [
        f"let id_narrow = @m.xnw.msky130_fd_pr__{sweep.NARROW_DEVICE}[id]",
        "echo value id_narrow = $&id_narrow",
        f"let id_finger = @m.xfw.msky130_fd_pr__{sweep.NARROW_DEVICE}[id]",
        "echo value id_finger = $&id_finger",
        "let vsg_bottom = v(sbot)",
        "echo value vsg_bottom = $&vsg_bottom",
        "let ichain = i(vchain)",
        "echo value ichain = $&ichain",
        f"let vsg_diode = 1.2 - v(d{DIODE_UNITS})",
        "echo value vsg_diode = $&vsg_diode",
        f"let diode_source = 1.2 - v(d{DIODE_UNITS - 1})",
        "echo value diode_source = $&diode_source",
        "let vsg_pair = 1.2 - v(pg)",
        "echo value vsg_pair = $&vsg_pair",
        "let vsg_pair_finger = 1.2 - v(pf)",
        "echo value vsg_pair_finger = $&vsg_pair_finger",
        *[line for index in range(len(MIRROR_DRAINS)) for line in (
            f"let id_mirror_{index} = @m.xm{index}.msky130_fd_pr__{sweep.MIRROR_DEVICE}[id]",
            f"echo value id_mirror_{index} = $&id_mirror_{index}")],
        "ac lin 1 1e3 1e3",
        "let cap_n1 = -imag(i(vgn1)) / (2 * pi * 1e3)",
        "let cap_pfet = -imag(i(vcap)) / (2 * pi * 1e3)",
        "echo value cap_n1 = $&cap_n1",
        "echo value cap_pfet = $&cap_pfet",
        "delete all",
        "noise v(onz) vgnz lin 1 1 1",
        "setplot noise1",
        "let noise_p2 = onoise_spectrum * onoise_spectrum",
        "echo value noise_p2 = $&noise_p2",
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


def read_values(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"value (\w+) = (\S+)$", line.strip())
        if match:
            values[match[1]] = float(match[2])
    return values


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The coarse tables at tt and the fresh deck, run side by side."""
    folder = tmp_path_factory.mktemp("tables")
    fresh = folder / "fresh"
    fresh.mkdir()
    (fresh / ".spiceinit").write_text(sweep.SPICEINIT)
    (fresh / "deck.sp").write_text(fresh_deck())
    print("test_tables: starting the coarse tables and the fresh deck", flush=True)
    direct = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=fresh, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    made = subprocess.run([sys.executable, "-m", "hoist", "tables", "--coarse", "--corners", "tt", "--no-mismatch",
                           "--out", str(folder / "coarse")], cwd=ROOT, capture_output=True, text=True, timeout=1800)
    output, _ = direct.communicate(timeout=1800)
    assert made.returncode == 0, made.stdout + made.stderr
    values = read_values(output)
    assert "noise_p2" in values, output[-2000:]
    return folder / "coarse", values


def table(runs, device):
    return tables.load(device, "tt", runs[0])


def ratio(found, expected):
    return abs(found / expected - 1)


@pytest.mark.parametrize("point", GRID_POINTS, ids=[point[0] for point in GRID_POINTS])
def test_grid_point_matches_fresh_operating_point(runs, point):
    name, device, length, vds, vsb, vgs = point
    values = runs[1]
    current = table(runs, device).lookup("id_w", l=length, vds=vds, vsb=vsb, vgs=vgs)
    gm = table(runs, device).lookup("gm_id", l=length, vds=vds, vsb=vsb, vgs=vgs) * current
    gds = table(runs, device).lookup("gds_id", l=length, vds=vds, vsb=vsb, vgs=vgs) * current
    assert ratio(current, values[f"id_{name}"]) < GRID_TOLERANCE
    assert ratio(gm, values[f"gm_{name}"]) < GRID_TOLERANCE
    assert ratio(gds, values[f"gds_{name}"]) < GRID_TOLERANCE


def listed(points):
    """Parameters with the listed misses marked as expected failures."""
    return [pytest.param(point, id=point[0], marks=pytest.mark.xfail(reason=MISSES[point[0]], strict=True))
            if point[0] in MISSES else pytest.param(point, id=point[0]) for point in points]


@pytest.mark.parametrize("point", listed(OFF_GRID_POINTS))
def test_off_grid_point_matches_fresh_operating_point(runs, point):
    name, device, length, vds, vsb, vgs = point
    values = runs[1]
    found = table(runs, device)
    current = found.lookup("id_w", l=length, vds=vds, vsb=vsb, vgs=vgs)
    gm_id = found.lookup("gm_id", l=length, vds=vds, vsb=vsb, vgs=vgs)
    print(f"{name}: id {current:.4g} against {values[f'id_{name}']:.4g}, gm/ID {gm_id:.4g} against {values[f'gm_{name}'] / values[f'id_{name}']:.4g}")
    assert ratio(current, values[f"id_{name}"]) < OFF_GRID_CURRENT
    assert ratio(gm_id, values[f"gm_{name}"] / values[f"id_{name}"]) < OFF_GRID_RATIO


@pytest.mark.parametrize("point", OFF_GRID_POINTS, ids=[point[0] for point in OFF_GRID_POINTS])
def test_off_grid_gate_voltage_matches_fresh_operating_point(runs, point):
    name, device, length, vds, vsb, vgs = point
    found = table(runs, device).lookup("vgs", l=length, vds=vds, vsb=vsb, id_w=runs[1][f"id_{name}"])
    print(f"{name}: vgs {found:.4f} V at the simulated current, {vgs:.4f} V applied")
    assert abs(found - vgs) < OFF_GRID_GATE


def test_well_current_under_forward_bias(runs):
    values = runs[1]
    well = table(runs, "pfet_01v8").lookup("iwell_w", l=1.0, vds=0.6, vsb=-0.3, vgs=0.3)
    assert well > 0
    assert ratio(well, abs(values["ib_p3"])) < GRID_TOLERANCE


def test_gate_capacitance_against_ac_current(runs):
    values = runs[1]
    capacitance = table(runs, "nfet_01v8").lookup("cgg_w", l=0.5, vds=0.6, vsb=0.25, vgs=0.40)
    assert ratio(capacitance, values["cap_n1"]) < GRID_TOLERANCE
    curve = tables.load_capacitor("tt", runs[0])
    assert ratio(curve.at(0.3) * 25, values["cap_pfet"]) < GRID_TOLERANCE


def test_noise_against_a_single_device(runs):
    values = runs[1]
    found = table(runs, "pfet_01v8")
    density = found.lookup("sth_w", l=0.15, vds=0.1, vsb=0.0, vgs=0.7) + found.lookup("sfl_w", l=0.15, vds=0.1, vsb=0.0, vgs=0.7)
    assert ratio(density, values["noise_p2"]) < NOISE_TOLERANCE


def test_bottom_end_against_a_forced_source(runs):
    values = runs[1]
    limits = corners.read(ROOT / "signoff" / "buffer.limits.toml")
    typical = corners.pick(limits, ["tt"])[0]
    stage = headroom.Stage(typical, table(runs, "pfet_01v8"), table(runs, "nfet_01v8"))
    found = stage.bottom(BOTTOM_LENGTH, headroom.input_density(BOTTOM_LENGTH))
    direct = values["vsg_bottom"] - 0.05
    print(f"bottom-end VSG {found.value:.4f} V from the tables, {direct:.4f} V simulated")
    assert not found.bound
    assert abs(found.value - direct) < BOTTOM_TOLERANCE


def core_stage(runs):
    """The stage at tt with the coarse tables and the rows of the bias core's own devices."""
    limits = corners.read(ROOT / "signoff" / "buffer.limits.toml")
    typical = corners.pick(limits, ["tt"])[0]
    return headroom.Stage(typical, table(runs, "pfet_01v8"), table(runs, "nfet_01v8"), **headroom.load_rows("tt", runs[0]))


def test_series_units_against_a_chain(runs):
    current = headroom.chain_current(core_stage(runs), CHAIN_GATE, CHAIN_ACROSS, CHAIN_UNITS)
    direct = runs[1]["ichain"]
    print(f"chain {current * 1e9:.3f} nA from the tables, {direct * 1e9:.3f} nA simulated")
    assert ratio(current, direct) < CHAIN_TOLERANCE


def test_diode_of_series_units_against_a_current_source(runs):
    values = runs[1]
    stage = core_stage(runs)
    current, source = headroom.diode_chain(stage, values["vsg_diode"], DIODE_UNITS)
    vsg = headroom.diode_vsg(stage, DIODE_CURRENT, DIODE_UNITS)
    print(f"diode at {values['vsg_diode'] * 1000:.1f} mV: {current * 1e9:.3f} nA from the tables, bottom source "
          f"{source * 1000:.1f} mV against {values['diode_source'] * 1000:.1f} mV; VSG {vsg * 1000:.1f} mV at "
          f"{DIODE_CURRENT * 1e9:g} nA")
    assert ratio(current, DIODE_CURRENT) < DIODE_TOLERANCE


@pytest.mark.xfail(reason=DIODE_MISS, strict=True)
def test_diode_as_one_triode_chain_against_a_current_source(runs):
    vsg = runs[1]["vsg_diode"]
    current = headroom.chain_current(core_stage(runs), vsg, vsg, DIODE_UNITS)
    print(f"diode at {vsg * 1000:.1f} mV as one triode chain: {current * 1e9:.3f} nA from the tables")
    assert ratio(current, DIODE_CURRENT) < DIODE_TOLERANCE


def test_pair_diode_against_a_current_source(runs):
    values = runs[1]
    found = headroom.device_diode(core_stage(runs), "pair", PAIR_CURRENT / sweep.PAIR_WIDTH)
    print(f"pair diode: VSG {found * 1000:.1f} mV from the pair rows, {values['vsg_pair'] * 1000:.1f} mV simulated")
    assert abs(found - values["vsg_pair"]) < PAIR_TOLERANCE


def test_pair_device_differs_from_a_finger(runs):
    values = runs[1]
    print(f"pair diode: VSG {values['vsg_pair'] * 1000:.1f} mV, {values['vsg_pair_finger'] * 1000:.1f} mV for one "
          f"{sweep.FINGER_WIDTH:g} um finger at the same density")
    assert abs(values["vsg_pair"] - values["vsg_pair_finger"]) > PAIR_DIFFERENCE


def test_mirror_copy_against_two_devices(runs):
    values = runs[1]
    stage = core_stage(runs)
    reference, drain = MIRROR_DRAINS
    found = headroom.copy_ratio(stage, MIRROR_GATE, drain, reference)
    direct = values["id_mirror_1"] / values["id_mirror_0"]
    current = headroom.row_density(stage, "mirror", vds=reference, vgs=MIRROR_GATE) * sweep.MIRROR_WIDTH
    print(f"mirror copy at {drain * 1000:g} mV of {reference * 1000:g} mV: {found:.4f} from the rows, {direct:.4f} "
          f"simulated; {current * 1e9:.3f} nA against {values['id_mirror_0'] * 1e9:.3f} nA")
    assert abs(found - direct) < RATIO_TOLERANCE
    assert ratio(current, values["id_mirror_0"]) < GRID_TOLERANCE


def test_coarse_table_has_the_corner_supply_as_a_drain_voltage(runs):
    found = table(runs, "nfet_01v8")
    assert 1.2 in [round(value, 6) for value in found.axes["vds"]]
    assert math.isclose(found.axes["vgs"][-1], 1.26)


def test_narrow_triode_current_matches_fresh_operating_point(runs):
    vsb, vsg = NARROW_BIAS
    narrow = tables.load_narrow("tt", runs[0])
    current = narrow.lookup("id_w", vsb=vsb, vgs=vsg) * sweep.NARROW_WIDTH
    direct = runs[1]["id_narrow"]
    print(f"narrow unit: id {current:.4g} A from the tables, {direct:.4g} A simulated")
    assert ratio(current, direct) < GRID_TOLERANCE


def test_narrow_rows_differ_from_scaled_fingers(runs):
    vsb, vsg = NARROW_BIAS
    narrow = tables.load_narrow("tt", runs[0]).lookup("id_w", vsb=vsb, vgs=vsg)
    scaled = runs[1]["id_finger"] / sweep.FINGER_WIDTH
    print(f"narrow unit: {narrow:.4g} A/um against {scaled:.4g} A/um from a {sweep.FINGER_WIDTH:g} um finger")
    assert ratio(scaled, narrow) > NARROW_DIFFERENCE


def test_narrow_lookup_outside_the_grid_fails(runs):
    narrow = tables.load_narrow("tt", runs[0])
    with pytest.raises(tables.TablesError, match="vsb = 2 is outside"):
        narrow.lookup("id_w", vsb=2.0, vgs=1.2)
    with pytest.raises(tables.TablesError, match="l = 1 is outside"):
        narrow.lookup("id_w", l=1.0, vsb=0.0, vgs=1.2)


def test_missing_narrow_table_says_make_tables(tmp_path):
    with pytest.raises(tables.TablesError, match="run make tables"):
        tables.load_narrow("tt", tmp_path)


def test_garbled_narrow_table_fails(runs, tmp_path):
    lines = sweep.narrow_path(runs[0], "tt").read_text().splitlines()
    lines[5] = lines[5].rsplit(",", 1)[0] + ",abc"
    sweep.narrow_path(tmp_path, "tt").write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TablesError, match="can't read 'abc' in column id_w"):
        tables.load_narrow("tt", tmp_path)


def test_narrow_table_of_a_finger_is_refused(runs, tmp_path):
    text = sweep.narrow_path(runs[0], "tt").read_text().replace(f"\n{sweep.NARROW_LENGTH:g},", "\n1,")
    sweep.narrow_path(tmp_path, "tt").write_text(text)
    with pytest.raises(tables.TablesError, match=f"should hold l = {sweep.NARROW_LENGTH:g} only"):
        tables.load_narrow("tt", tmp_path)


def test_missing_narrow_sweep_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="wrote no narrow_0.txt"):
        sweep.collect_narrow(sweep.COARSE, tmp_path)


def test_garbled_narrow_sweep_fails(runs, tmp_path):
    run = runs[0] / "run" / "tt"
    for index in range(len(sweep.NARROW_VSB)):
        text = (run / f"narrow_{index}.txt").read_text()
        (tmp_path / f"narrow_{index}.txt").write_text(text.replace("e-", "x-", 1) if index == 1 else text)
    with pytest.raises(sweep.SweepError, match="narrow_1.txt is garbled"):
        sweep.collect_narrow(sweep.COARSE, tmp_path)


def test_missing_core_rows_say_make_tables(runs, tmp_path):
    for name in ("narrow", "saturated", "pair"):
        path = getattr(sweep, f"{name}_path")
        (path(tmp_path, "tt")).write_text(path(runs[0], "tt").read_text())
    with pytest.raises(tables.TablesError, match="run make tables"):
        headroom.load_rows("tt", tmp_path)


def test_mirror_rows_of_another_length_are_refused(runs, tmp_path):
    for name in ("narrow", "saturated", "pair"):
        path = getattr(sweep, f"{name}_path")
        (path(tmp_path, "tt")).write_text(path(runs[0], "tt").read_text())
    text = sweep.mirror_path(runs[0], "tt").read_text().replace(f"\n{sweep.MIRROR_LENGTH:g},", "\n8,")
    sweep.mirror_path(tmp_path, "tt").write_text(text)
    with pytest.raises(tables.TablesError, match=f"should hold l = {sweep.MIRROR_LENGTH:g} only"):
        headroom.load_rows("tt", tmp_path)


def test_missing_core_sweeps_fail(tmp_path):
    typical = Corner("tt", "tt", 1.2, 27)
    with pytest.raises(sweep.SweepError, match="wrote no saturated_0.txt"):
        sweep.collect_saturated(sweep.COARSE, tmp_path)
    with pytest.raises(sweep.SweepError, match="wrote no core_0.txt"):
        sweep.collect_core(typical, sweep.COARSE, tmp_path)


def test_garbled_core_sweep_fails(runs, tmp_path):
    typical = Corner("tt", "tt", 1.2, 27)
    run = runs[0] / "run" / "tt"
    for index in range(len(sweep.core_vds(typical))):
        text = (run / f"core_{index}.txt").read_text()
        (tmp_path / f"core_{index}.txt").write_text(text.replace("e-", "x-", 1) if index == 2 else text)
    with pytest.raises(sweep.SweepError, match="core_2.txt is garbled"):
        sweep.collect_core(typical, sweep.COARSE, tmp_path)
