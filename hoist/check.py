"""Predictions held against ngspice"""

import argparse
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import corners as corner_file
from . import sizes as sizes_file
from .sweep import SPICEINIT

PREDICTIONS = Path("build/buffer/predictions.json")
NETLIST = Path("cells/buffer.spice")
MISSES = Path("spec/prediction_misses.toml")
OUT = Path("build/buffer/check")
TIMEOUT = 1800
RAMP_US = 10
START_US = 2000
STEP = (0.2, 1.0)
BAND_MV = 8
LOADS = (100e-12, 10e-12)

# Give the steps three times the predicted unboosted step time, so that a miss is measured rather than cut off
WINDOW_FACTOR = 3
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")

# Tolerances, each tight enough to catch a factor of 2 and eta set to 1
RELATIVE = {"ib_na": 0.3, "iq_ua": 0.3, "ugf_khz": 0.3, "slew_v_per_us": 0.35, "settle_noboost_us": 0.35,
            "settle_boost_us": 0.35, "boost_release_mv": 0.35, "iboost_peak_ua": 0.35, "boost_decay_us": 0.35,
            "boost_decay_op_us": 0.35, "noise_1k_uv": 0.4}

# A measured figure held against a second calculation from the same run, within the tolerance of the figure
SECOND = {"boost_decay_op_us": "boost_decay_us"}
ABSOLUTE = {"gain_db": 4.0, "pm_deg_10p": 10.0, "pm_deg_100p": 10.0, "psrr_db": 5.0}


class CheckError(RuntimeError):
    """A comparison that can't be made."""


@dataclass(frozen=True)
class Result:
    figure: str
    corner: str
    predicted: float
    measured: float
    within: bool
    listed: str = ""

    def line(self):
        band = f"within {RELATIVE[self.figure] * 100:.0f}%" if self.figure in RELATIVE else f"within {ABSOLUTE[self.figure]:g}"
        error = (self.measured / self.predicted - 1) * 100 if self.figure in RELATIVE else self.measured - self.predicted
        unit = "%" if self.figure in RELATIVE else ""
        verdict = "pass" if self.within else ("listed miss" if self.listed else "FAIL")
        against = "timed" if self.figure in SECOND else "predicted"
        return (f"{self.corner:8s} {self.figure:18s} {against} {self.predicted:10.4g} measured {self.measured:10.4g} "
                f"error {error:+7.1f}{unit} ({band}) {verdict}")


def within(figure, predicted, measured):
    """True where a measured figure lies within the written tolerance of its prediction."""
    if figure in RELATIVE:
        if not predicted > 0:
            raise CheckError(f"{figure} predicted as {predicted}, which no relative tolerance can judge")
        return abs(measured / predicted - 1) <= RELATIVE[figure]
    if figure in ABSOLUTE:
        return abs(measured - predicted) <= ABSOLUTE[figure]
    raise CheckError(f"no tolerance is written for {figure}")


def read_misses(path=MISSES):
    """Listed misses as (figure, corner) -> reason."""
    path = Path(path)
    data = corner_file.read_toml(path, CheckError, "no list of misses")
    found = {}
    for entry in data.get("miss", []):
        try:
            found[(entry["figure"], entry["corner"])] = str(entry["reason"])
        except KeyError as error:
            raise CheckError(f"{path}: a [[miss]] lacks {error}") from None
    return found


def header(corner, netlist, kit, title):
    """Models, the buffer and its pins, shared by every deck.

    The decks keep ngspice's default gmin. The kick node sk of the bias core has no DC path but a copy of the
    reference, and at a gmin of 1e-15 the operating point fails and falls back to a state with the start-up
    injector on, more than ten times the bias current."""
    library = sizes_file.kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    return f"""* {title} at {corner.name}
.lib {library} {corner.process}
.include {Path(netlist).resolve()}
.temp {corner.temp}
vmid mid 0 {corner.vdd / 2}
vpd pd 0 0
"""


def start_deck(corner, netlist, kit):
    """Power-up in unity gain with the input at mid-supply, ending with the node voltages written out."""
    ramp = f"pwl(0 0 {RAMP_US}u {corner.vdd})"
    return header(corner, netlist, kit, "power-up for the operating point") + f"""vdd vdd 0 {ramp}
ven en 0 {ramp}
vinh boost_inh 0 {ramp}
vinp inp 0 {corner.vdd / 2}
xdut vdd 0 inp out out pd en boost_inh buffer
rl out mid 1e6
cl out mid 100p
.control
tran 1u {START_US}u 0 2u uic
wrnodev settled.ic
let settled_out = v(out)[length(v(out)) - 1]
echo "settled_out = $&settled_out"
.endc
.end
"""


def nodesets(folder):
    """Node voltages of the power-up run in folder as .nodeset lines."""
    path = Path(folder) / "settled.ic"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise CheckError(f"the power-up run wrote no {path}") from None
    found = [line.replace(".ic ", ".nodeset ", 1) for line in lines if line.startswith(".ic ")]
    if not found:
        raise CheckError(f"{path} holds no node voltages")
    return "\n".join(found) + "\n"


def open_deck(corner, netlist, kit, load, settled, out):
    """Open-loop gain and phase at one load, closed at DC through a large inductor."""
    label = f"{load * 1e12:g}p"
    return header(corner, netlist, kit, f"open loop at {label}") + settled + f""".nodeset v(inn)={out}
vdd vdd 0 {corner.vdd}
ven en 0 {corner.vdd}
vinh boost_inh 0 {corner.vdd}
vinp inp 0 dc {corner.vdd / 2} ac 1
xdut vdd 0 inp inn out pd en boost_inh buffer
lfb out inn 1e12
cfb inn mid 1e3
rl out mid 1e6
cl out mid {load}
.control
op
let iq_ua = -i(vdd) * 1e6
let ib_na = @m.xdut.xmb10_1.msky130_fd_pr__pfet_01v8[id] * 1e9
echo "iq_ua = $&iq_ua"
echo "ib_na = $&ib_na"
ac dec 20 1m 10meg
let gain = db(v(out))
let phase = 180 * cph(v(out)) / pi
meas ac gain_low find gain at=1m
meas ac crossing when gain=0
meas ac phase_crossing find phase when gain=0
let gain_db = gain_low
let ugf_khz = crossing / 1000
let pm = 180 + phase_crossing
echo "gain_db = $&gain_db"
echo "ugf_khz_{label} = $&ugf_khz"
echo "pm_deg_{label} = $&pm"
.endc
.end
"""


def closed_deck(corner, netlist, kit, settled):
    """Unity gain at mid-supply: output noise, then supply rejection."""
    return header(corner, netlist, kit, "unity gain") + settled + f"""vdd vdd 0 {corner.vdd} ac 1
ven en 0 {corner.vdd}
vinh boost_inh 0 {corner.vdd}
vinp inp 0 dc {corner.vdd / 2} ac 0
xdut vdd 0 inp out out pd en boost_inh buffer
rl out mid 1e6
cl out mid 100p
.control
op
noise v(out) vinp lin 1 1k 1k
setplot noise1
let noise_1k_uv = onoise_spectrum * 1e6
echo "noise_1k_uv = $&noise_1k_uv"
ac dec 10 0.1 10
let rejection = -db(v(out))
meas ac psrr_db find rejection at=1
echo "psrr_db = $&psrr_db"
.endc
.end
"""


def decay_units(netlist):
    """Units of the decay chain ms42 in a buffer netlist."""
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise CheckError(f"no netlist at {netlist}") from None
    units = len(re.findall(r"^xms42_\d+ ", text, flags=re.MULTILINE))
    if units == 0:
        raise CheckError(f"{netlist} holds no decay chain ms42")
    return units


def decay_probes(corner, units, start):
    """Control lines that time the boost's decay and recompute it from the operating point at that instant.

    The decay time constant is the boost current over its rate of fall at the instant ms26 has fallen to ib, the
    current of the unboosted rail diode mb19. The second figure is the gate capacitance on vbb over the
    conductance of the discharge path there, the current entering the chain's top unit times gm/ID of ms26."""
    def vector(device, model, quantity):
        return f"@m.xdut.x{device}.msky130_fd_pr__{model}_01v8[{quantity}]"

    on_vbb = [("ms25_1", "nfet"), ("ms26_1", "nfet"), ("ms26p_1", "nfet")] + [(f"ms42_{unit}", "nfet") for unit in range(1, units + 1)]
    saved = [vector("ms26_1", "nfet", "id"), vector("ms26_1", "nfet", "gm"), vector("mb19_1", "pfet", "id"),
             vector(f"ms42_{units}", "nfet", "id")] + [vector(device, model, "cgg") for device, model in on_vbb]
    lines = [f"let decay_unboosted = abs({vector('mb19_1', 'pfet', 'id')})",
             f"meas tran decay_ib find decay_unboosted at={start}u",
             f"let decay_boost = abs({vector('ms26_1', 'nfet', 'id')})",
             f"meas tran decay_at when decay_boost=$&decay_ib fall=1 from={start}u",
             "let decay_rate = deriv(decay_boost)",
             "meas tran decay_slope find decay_rate at=$&decay_at",
             "let boost_decay_us = -1e6 * decay_ib / decay_slope",
             'echo "boost_decay_us = $&boost_decay_us"',
             f"let decay_gm_vector = {vector('ms26_1', 'nfet', 'gm')}",
             "meas tran decay_gm find decay_gm_vector at=$&decay_at",
             f"let decay_chain_vector = abs({vector(f'ms42_{units}', 'nfet', 'id')})",
             "meas tran decay_chain find decay_chain_vector at=$&decay_at",
             "let decay_capacitance = 0"]
    for index, (device, model) in enumerate(on_vbb):
        lines += [f"let decay_cgg{index} = {vector(device, model, 'cgg')}",
                  f"meas tran decay_c{index} find decay_cgg{index} at=$&decay_at",
                  f"let decay_capacitance = decay_capacitance + decay_c{index}"]
    lines += ["let boost_decay_op_us = 1e6 * decay_capacitance / (decay_chain * decay_gm / decay_ib)",
              'echo "boost_decay_op_us = $&boost_decay_op_us"']
    return "save all " + " ".join(saved), "\n".join(lines) + "\n"


def step_deck(corner, netlist, kit, window_us, boost, decay=False):
    """Power-up at the low step level, then the rising step in unity gain with or without boost, and with decay
    the timing of the boost's decay."""
    ramp = f"pwl(0 0 {RAMP_US}u {corner.vdd})"
    low, high = STEP
    band = BAND_MV / 1000
    start = START_US
    name = "settle_boost_us" if boost else "settle_noboost_us"
    inhibit = "0" if boost else ramp

    # Time the boost's decay when asked
    save, probes = decay_probes(corner, decay_units(netlist), start) if boost and decay else ("", "")

    # Read the input difference where the detector lets go, as the output closes on the input
    release = "" if not boost else f"""meas tran released when v(xdut.vb)={corner.vdd / 2} fall=1 td={start}u
meas tran out_at_release find v(out) at=released
let boost_release_mv = ({high} - out_at_release) * 1000
echo "boost_release_mv = $&boost_release_mv"
let supply = -i(vdd)
meas tran supply_peak max supply from={start}u to={start + window_us}u
let iboost_peak_ua = supply_peak * 1e6
echo "iboost_peak_ua = $&iboost_peak_ua"
"""
    return header(corner, netlist, kit, f"step {'with' if boost else 'without'} boost") + f"""vdd vdd 0 {ramp}
ven en 0 {ramp}
vinh boost_inh 0 {inhibit}
vinp inp 0 pwl(0 {low} {start}u {low} {start + 0.01}u {high})
xdut vdd 0 inp out out pd en boost_inh buffer
rl out mid 1e6
cl out mid 100p
.control
{save}
tran 0.1u {start + window_us}u 0 0.5u uic
let settled = abs(v(out) - {high})
meas tran t10 when v(out)={low + 0.1 * (high - low)} rise=1 from={start}u
meas tran t90 when v(out)={low + 0.9 * (high - low)} rise=1 from={start}u
meas tran last_out when settled={band} fall=last
let slew = {0.8 * (high - low)} / (t90 - t10) / 1e6
let settle = (last_out - {start}u) * 1e6
echo "slew_v_per_us{'_boost' if boost else ''} = $&slew"
echo "{name} = $&settle"
{release}{probes}.endc
.end
"""


def run(text, folder):
    """Run a deck in its own folder and read 'name = value' lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise CheckError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice did not finish within {TIMEOUT} s in {folder}") from None
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise CheckError(f"ngspice printed {match[1]} as {match[2]!r} in {folder}") from None
    if done.returncode != 0:
        raise CheckError(f"ngspice failed in {folder}; see {folder / 'ngspice.log'}")
    return figures


def compare(predicted, measured, corner, misses):
    """Every figure that has a tolerance, judged at one corner: the second calculations of SECOND against their
    measured figure, the rest against the engine's predictions."""
    results = []
    for figure, reference in SECOND.items():
        for name in (figure, reference):
            if name not in measured:
                raise CheckError(f"ngspice printed no {name} at {corner}")
        ok = within(figure, measured[reference], measured[figure])
        results.append(Result(figure, corner, measured[reference], measured[figure], ok, "" if ok else misses.get((figure, corner), "")))
    for figure in sorted({*RELATIVE, *ABSOLUTE} - set(SECOND)):
        if figure not in predicted:
            raise CheckError(f"the predictions at {corner} hold no {figure}")
        if figure not in measured:
            raise CheckError(f"ngspice printed no {figure} at {corner}")
        ok = within(figure, predicted[figure], measured[figure])
        results.append(Result(figure, corner, predicted[figure], measured[figure], ok, "" if ok else misses.get((figure, corner), "")))
    return results


def measure(corner, netlist, kit, window_us, folder):
    """Every measured figure at one corner."""
    folder = Path(folder)
    start = run(start_deck(corner, netlist, kit), folder / "start")
    if "settled_out" not in start:
        raise CheckError(f"the power-up run at {corner.name} printed no output voltage")
    settled = nodesets(folder / "start")
    measured = {}
    for load in LOADS:
        found = run(open_deck(corner, netlist, kit, load, settled, start["settled_out"]), folder / f"open_{load * 1e12:g}p")
        measured.update(found)
    if "ugf_khz_100p" in measured:
        measured["ugf_khz"] = measured["ugf_khz_100p"]
    measured.update(run(closed_deck(corner, netlist, kit, settled), folder / "closed"))
    measured.update(run(step_deck(corner, netlist, kit, window_us, boost=False), folder / "step"))
    measured.update(run(step_deck(corner, netlist, kit, window_us, boost=True, decay=True), folder / "boost"))
    return measured


def check(predictions=PREDICTIONS, netlist=NETLIST, misses_path=MISSES, out=OUT, limits=corner_file.LIMITS, kit="sky130A"):
    """Compare at tt and at the engine's worst corner."""
    try:
        record = json.loads(Path(predictions).read_text())
    except FileNotFoundError:
        raise CheckError(f"no predictions at {predictions}; run make size or hoist predict") from None
    except json.JSONDecodeError as error:
        raise CheckError(f"{predictions} is not valid JSON: {error}") from None
    misses = read_misses(misses_path)
    every = {corner.name: corner for corner in corner_file.read(limits)}
    try:
        names = ["tt"] + [name for name in [record["worst_corner"]] if name != "tt"]
        window = math.ceil(WINDOW_FACTOR * record["corners"][record["slowest_noboost_corner"]]["settle_noboost_us"])
    except KeyError as error:
        raise CheckError(f"{predictions} lacks {error}") from None
    results = []
    for name in names:
        if name not in every or name not in record["corners"]:
            raise CheckError(f"corner {name} is not in both the limits and the predictions")
        print(f"check-predictions: running {name}, step window {window} us", flush=True)
        measured = measure(every[name], netlist, kit, window, Path(out) / name)
        results += compare(record["corners"][name], measured, name, misses)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hoist.check", description="Hold the sizing engine's predictions against ngspice")
    parser.add_argument("--predictions", default=str(PREDICTIONS))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--misses", default=str(MISSES))
    parser.add_argument("--out", default=str(OUT))
    arguments = parser.parse_args(argv)
    try:
        results = check(arguments.predictions, arguments.netlist, arguments.misses, arguments.out)
    except (CheckError, corner_file.CornerError, sizes_file.SizesError) as error:
        print(f"check-predictions: FAIL {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"check-predictions: {result.line()}")
        if result.listed:
            print(f"check-predictions:   listed: {result.listed}")
    failed = [result for result in results if not result.within and not result.listed]
    print(f"check-predictions: {'FAIL' if failed else 'PASS'} ({len(results)} figures, "
          f"{sum(1 for result in results if result.listed)} listed misses, {len(failed)} unlisted)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
