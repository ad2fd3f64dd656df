"""Tests of the open-loop and loop-gain benches of the buffer"""

import cmath
import math
from dataclasses import dataclass
from pathlib import Path

import pytest
from scipy.optimize import brentq

from hoist import sizes as sizes_file
from hoist.check import nodesets
from test_xschem_benches import GARBLES, BenchError, dropped, garbled, run_bench, stub

ROOT = Path(__file__).resolve().parent.parent
KIT = "sky130A"

RLOAD = 1e6
LOADS = {"10p": 10e-12, "100p": 100e-12}
MEASURE_HZ = 1e-3
GAIN_LIMIT_DB = 70
PM_LIMIT_DEG = 55

# Tolerances against the closed forms, set by the sweep's 50 points a decade
GAIN_DB = 0.005
UGF_REL = 1e-3
PM_DEG = 0.05

# The probe against the open loop on the buffer
PM_AGREE_DEG = 3
UGF_AGREE_REL = 0.03



@dataclass(frozen=True)
class Amplifier:
    """A stub buffer: a gain stage, two poles, an output resistance, and an optional input resistance to vss."""
    gain: float
    pole1_hz: float = 1.0
    pole2_hz: float = 30e3
    rout: float = 10e3
    rin: float = math.inf

    def subckt(self):
        lines = [
            ".subckt buffer vdd vss inp inn out pd en boost_inh",
            "rsupply vdd vss 2meg",
            f"bgain first vss v = {self.gain:.12g}*(v(inp) - v(inn))",
            "rfirst first firstpole 1",
            f"cfirst firstpole vss {1 / (2 * math.pi * self.pole1_hz):.12g}",
            "esecond second vss firstpole vss 1",
            "rsecond second secondpole 1",
            f"csecond secondpole vss {1 / (2 * math.pi * self.pole2_hz):.12g}",
            "eout drive vss secondpole vss 1",
            f"rout drive out {self.rout:.12g}",
        ]
        if math.isfinite(self.rin):
            lines.append(f"rin inn vss {self.rin:.12g}")
        return "\n".join(lines + [".ends"])

    def load(self, frequency, cload):
        """The fraction of the stage's output that reaches out and inn, through rout."""
        s = 2j * math.pi * frequency
        z = 1 / (1 / RLOAD + s * cload + 1 / self.rin)
        return z / (self.rout + z)

    def loop(self, frequency, cload):
        """The loop gain in unity gain, the return ratio of the gain stage."""
        s = 2j * math.pi * frequency
        return (self.gain / ((1 + s / (2 * math.pi * self.pole1_hz)) * (1 + s / (2 * math.pi * self.pole2_hz)))
                * self.load(frequency, cload))

    def gain_db(self, cload):
        return 20 * math.log10(abs(self.loop(MEASURE_HZ, cload)))

    def ugf_hz(self, cload):
        return 10 ** brentq(lambda decade: abs(self.loop(10 ** decade, cload)) - 1, -3, 7, xtol=1e-12)

    def pm_deg(self, cload):
        """180 degrees less the lag of each pole and of the load at the crossing, each lag below 90 degrees."""
        frequency = self.ugf_hz(cload)
        lag = (math.atan(frequency / self.pole1_hz) + math.atan(frequency / self.pole2_hz)
               - cmath.phase(self.load(frequency, cload)))
        return 180 - math.degrees(lag)


def with_gain_db(gain_db, **shape):
    """An amplifier whose gain at MEASURE_HZ into the 100 pF load is gain_db."""
    unit = Amplifier(1.0, **shape)
    return Amplifier(10 ** (gain_db / 20) / abs(unit.loop(MEASURE_HZ, LOADS["100p"])), **shape)


def with_pm_deg(pm_deg, load, gain=1e4):
    """An amplifier whose phase margin at load is pm_deg, set by its second pole."""
    def miss(decade):
        return Amplifier(gain, pole2_hz=10 ** decade).pm_deg(LOADS[load]) - pm_deg
    return Amplifier(gain, pole2_hz=10 ** brentq(miss, 2, 7, xtol=1e-12))


def run_at(decks, tmp_path, bench, cells, names, load="100p", edit=None):
    """Run a bench on cells, a stub or the kit's lines, at one load and after edit where given."""
    def prepare(text):
        assert ".param cload=100p" in text
        text = text.replace(".param cload=100p", f".param cload={load}")
        return edit(text) if edit else text
    return run_bench(decks, tmp_path, bench, cells, names, edit=prepare)


# Open-loop gain
GAINS = [
    ("typical", with_gain_db(80)),
    ("just inside the limit", with_gain_db(70.1)),
    ("just past the limit", with_gain_db(69.9)),
]


@pytest.mark.parametrize("case, amplifier", GAINS, ids=[case[0] for case in GAINS])
def test_open_loop_gain(decks, tmp_path, case, amplifier):
    figures = run_at(decks, tmp_path, "openloop", amplifier.subckt(), ["gain_db", "ugf_khz"])
    cload = LOADS["100p"]
    print(f"{case}: gain_db = {figures['gain_db']:.5g}, expected {amplifier.gain_db(cload):.5g}; "
          f"ugf_khz = {figures['ugf_khz']:.5g}, expected {amplifier.ugf_hz(cload) / 1000:.5g}")
    assert figures["gain_db"] == pytest.approx(amplifier.gain_db(cload), abs=GAIN_DB)
    assert figures["ugf_khz"] == pytest.approx(amplifier.ugf_hz(cload) / 1000, rel=UGF_REL)
    assert (figures["gain_db"] >= GAIN_LIMIT_DB) == (amplifier.gain_db(cload) >= GAIN_LIMIT_DB)


# Phase margin and crossing
# The input resistance makes the loop bilateral, so that only the sum of both injections reads it right.
LOOPS = [
    ("typical", Amplifier(1e4)),
    ("input resistance", Amplifier(1e4, rin=100e3)),
    ("low output resistance", Amplifier(3e4, pole2_hz=20e3, rout=100)),
]


@pytest.mark.parametrize("load", LOADS)
@pytest.mark.parametrize("case, amplifier", LOOPS, ids=[case[0] for case in LOOPS])
def test_loop_gain(decks, tmp_path, case, amplifier, load):
    figures = run_at(decks, tmp_path, "loopgain", amplifier.subckt(), ["pm_deg", "ugf_khz"], load)
    cload = LOADS[load]
    print(f"{case} at {load}: pm_deg = {figures['pm_deg']:.5g}, expected {amplifier.pm_deg(cload):.5g}; "
          f"ugf_khz = {figures['ugf_khz']:.5g}, expected {amplifier.ugf_hz(cload) / 1000:.5g}")
    assert figures["pm_deg"] == pytest.approx(amplifier.pm_deg(cload), abs=PM_DEG)
    assert figures["ugf_khz"] == pytest.approx(amplifier.ugf_hz(cload) / 1000, rel=UGF_REL)


MARGINS = [
    ("just inside the limit at 100p", "100p", 55.2),
    ("just past the limit at 100p", "100p", 54.8),
    ("just inside the limit at 10p", "10p", 55.2),
    ("just past the limit at 10p", "10p", 54.8),
]


@pytest.mark.parametrize("case, load, pm_deg", MARGINS, ids=[case[0] for case in MARGINS])
def test_phase_margin_limit(decks, tmp_path, case, load, pm_deg):
    amplifier = with_pm_deg(pm_deg, load)
    figures = run_at(decks, tmp_path, "loopgain", amplifier.subckt(), ["pm_deg"], load)
    print(f"{case}: second pole at {amplifier.pole2_hz:.6g} Hz, pm_deg = {figures['pm_deg']:.5g}, expected {pm_deg}")
    assert figures["pm_deg"] == pytest.approx(pm_deg, abs=PM_DEG)
    assert (figures["pm_deg"] >= PM_LIMIT_DEG) == (pm_deg >= PM_LIMIT_DEG)


# Buffers with no loop to measure
# The load holds a dead output at vdd/2, so its operating point is that of a live buffer.
def test_dead_buffer_fails_the_gain(decks, tmp_path):
    figures = run_at(decks, tmp_path, "openloop", stub(live=False), ["gain_db", "ugf_khz"])
    print(f"dead buffer: gain_db = {figures['gain_db']:g}, ugf_khz = {figures['ugf_khz']:g}")
    assert figures["gain_db"] < GAIN_LIMIT_DB
    assert figures["ugf_khz"] == 0


@pytest.mark.parametrize("load", LOADS)
def test_dead_buffer_fails_the_margin(decks, tmp_path, load):
    figures = run_at(decks, tmp_path, "loopgain", stub(live=False), ["pm_deg", "ugf_khz"], load)
    print(f"dead buffer at {load}: pm_deg = {figures['pm_deg']:g}, ugf_khz = {figures['ugf_khz']:g}")
    assert figures["pm_deg"] == 0
    assert figures["ugf_khz"] == 0


# A gain of a half never reaches 0 dB, and one of 1e4 with poles at 10 kHz and 1 GHz ends the sweep above it
NO_CROSSING = [("below 0 dB", Amplifier(0.5)), ("above 0 dB at 10 MHz", Amplifier(1e4, 10e3, 1e9, rout=1))]


@pytest.mark.parametrize("case, amplifier", NO_CROSSING, ids=[case[0] for case in NO_CROSSING])
def test_loop_without_crossing_fails(decks, tmp_path, case, amplifier):
    figures = run_at(decks, tmp_path, "loopgain", amplifier.subckt(), ["pm_deg", "ugf_khz"], "10p")
    print(f"{case}: pm_deg = {figures['pm_deg']:g}, ugf_khz = {figures['ugf_khz']:g}")
    assert figures["pm_deg"] == 0
    assert figures["ugf_khz"] == 0


# Probes and injections out of place
# Each edit misplaces the probe or an injection, and the bilateral stub then misses its loop by more than the
# comparison on the buffer allows.
def current_into_inn(text):
    assert "iprobe GND out " in text
    return text.replace("iprobe GND out ", "iprobe GND inn ")


def probe_in_the_load(text):
    """Close the loop at the cell and put the probe between out and the load."""
    for old, new in [(" inp inn out ", " inp out out "), ("rload out mid", "rload inn mid"),
                     ("cload out mid", "cload inn mid")]:
        assert old in text
        text = text.replace(old, new)
    return text


def sweeps_swapped(text):
    """Inject the current in the first sweep and the voltage in the second."""
    for old, new in [("vprobe inn out dc 0 ac 1", "vprobe inn out dc 0 ac 0"),
                     ("iprobe GND out dc 0 ac 0", "iprobe GND out dc 0 ac 1"),
                     ("alter vprobe acmag=0\nalter iprobe acmag=1", "alter vprobe acmag=1\nalter iprobe acmag=0")]:
        assert old in text
        text = text.replace(old, new)
    return text


def voltage_alone(text):
    """Inject the voltage in both sweeps."""
    old = "alter vprobe acmag=0\nalter iprobe acmag=1"
    assert old in text
    return text.replace(old, "alter vprobe acmag=1\nalter iprobe acmag=0")


MISPLACED = [("current into inn", current_into_inn), ("probe in the load", probe_in_the_load),
             ("sweeps swapped", sweeps_swapped), ("voltage alone", voltage_alone)]


@pytest.mark.parametrize("case, edit", MISPLACED, ids=[case[0] for case in MISPLACED])
def test_misplaced_probe_misses(decks, tmp_path, case, edit):
    amplifier = Amplifier(1e4, rin=100e3)
    cload = LOADS["100p"]
    figures = run_at(decks, tmp_path, "loopgain", amplifier.subckt(), ["pm_deg", "ugf_khz"], edit=edit)
    print(f"{case}: pm_deg = {figures['pm_deg']:.5g}, ugf_khz = {figures['ugf_khz']:.5g}; "
          f"the loop has {amplifier.pm_deg(cload):.5g} and {amplifier.ugf_hz(cload) / 1000:.5g}")
    missed_pm = abs(figures["pm_deg"] - amplifier.pm_deg(cload)) > PM_AGREE_DEG
    missed_ugf = abs(figures["ugf_khz"] / (amplifier.ugf_hz(cload) / 1000) - 1) > UGF_AGREE_REL
    assert missed_pm or missed_ugf


# Figures the benches must print
FIGURES = [("openloop", "gain_db"), ("openloop", "ugf_khz"), ("loopgain", "pm_deg"), ("loopgain", "ugf_khz")]


@pytest.mark.parametrize("bench, name", FIGURES)
def test_missing_figure_raises(decks, tmp_path, bench, name):
    print(f"{bench} without its echo of {name}")
    with pytest.raises(BenchError, match=rf"printed no {name}\b"):
        run_at(decks, tmp_path, bench, Amplifier(1e4).subckt(), [name], edit=dropped(name))


@pytest.mark.parametrize("bench, name", FIGURES)
@pytest.mark.parametrize("case, value", GARBLES, ids=[case[0] for case in GARBLES])
def test_garbled_figure_raises(decks, tmp_path, bench, name, case, value):
    print(f"{bench} printing {name} = {value}")
    with pytest.raises(BenchError, match=rf"printed {name} as"):
        run_at(decks, tmp_path, bench, Amplifier(1e4).subckt(), [name], edit=garbled(name, value))


# The buffer at tt and 100 pF, by the probe and by the open loop
# The open loop is the bench's frame closed at DC through 1e12 H and returned to vdd/2 through 1e3 F, as in
# check.py's open_deck, with the probe bench's operating point as nodesets.
OPEN_LOOP = """* open loop through a DC-only feedback path
xdut vdd 0 inp inn out pd en boost_inh buffer
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpd pd 0 0
vinh boost_inh 0 0
vinp inp 0 dc {vdd/2} ac 1
vmid mid 0 {vdd/2}
rload out mid 1meg
cload out mid 100p
lfb out inn 1e12
cfb inn mid 1e3
.options method=gear
.control
set num_threads=1
op
ac dec 50 1m 10meg
let gain = db(v(out))
let phase = 180 * cph(v(out)) / pi
meas ac gain_db find gain at=1m
meas ac ugf_hz when gain=0 fall=last
meas ac phase_deg find phase when gain=0 fall=last
let ugf_khz = ugf_hz / 1000
let pm_deg = 180 + phase_deg
echo ugf_khz = $&ugf_khz
echo pm_deg = $&pm_deg
.endc
.end
"""


def kit_lines(corner):
    """The models and the buffer, loaded as check.py's header loads them."""
    library = sizes_file.kit_root(KIT) / "libs.tech" / "combined" / "sky130.lib.spice"
    return f".lib {library} {corner}\n.include {ROOT / 'cells' / 'buffer.spice'}"


def write_operating_point(text):
    """Solve and write the operating point before the first sweep."""
    assert "\nac dec" in text
    return text.replace("\nac dec", "\nop\nwrnodev settled.ic\nac dec", 1)


def test_probe_agrees_with_the_open_loop(decks, tmp_path):
    print("loopgain on the buffer at tt, 100p")
    probe = run_at(decks, tmp_path, "loopgain", kit_lines("tt"), ["pm_deg", "ugf_khz"], edit=write_operating_point)
    print(f"probe: pm_deg = {probe['pm_deg']:.4g}, ugf_khz = {probe['ugf_khz']:.4g}")

    # Run the open loop from the probe's operating point
    reference = tmp_path / "reference"
    reference.mkdir()
    (reference / "open_loop.spice").write_text(OPEN_LOOP)
    header = kit_lines("tt") + "\n" + nodesets(tmp_path)
    print("open loop on the buffer at tt, 100p")
    open_loop = run_bench(reference, tmp_path, "open_loop", header, ["gain_db", "pm_deg", "ugf_khz"])
    print(f"open loop: gain_db = {open_loop['gain_db']:.4g}, pm_deg = {open_loop['pm_deg']:.4g}, "
          f"ugf_khz = {open_loop['ugf_khz']:.4g}")

    assert probe["pm_deg"] > PM_LIMIT_DEG
    assert probe["pm_deg"] == pytest.approx(open_loop["pm_deg"], abs=PM_AGREE_DEG)
    assert probe["ugf_khz"] == pytest.approx(open_loop["ugf_khz"], rel=UGF_AGREE_REL)
