"""Sizing engine of the buffer"""

import json
import math
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from . import corners as corner_file
from . import equations, headroom, mismatch, sizes, spec as spec_file, tables

SIZES = Path("cells/buffer.sizes.json")
CORE_SIZES = Path("cells/bias_core.sizes.json")
PREDICTIONS = Path("build/buffer/predictions.json")
PORTS = ["vdd", "vss", "inp", "inn", "out", "pd", "en", "boost_inh"]
FINGER = 1.0

# Unit devices of every mirror
SOURCE_UNIT = {"model": "pfet_01v8", "w": FINGER, "l": 2.0, "fingers": 8}
SINK_UNIT = {"model": "nfet_01v8", "w": FINGER, "l": 8.0, "fingers": 2}
CASCODE_N = {"model": "nfet_01v8", "w": FINGER, "l": 4.0, "fingers": 4}
CASCODE_P = {"model": "pfet_01v8", "w": FINGER, "l": 4.0, "fingers": 32}
OUTPUT_LENGTH = 0.5
CAPACITOR_SIDE = 5.0

# Search space
PRIMARY_LENGTHS = (0.25, 0.35)
SECONDARY_LENGTHS = (0.15,)
FOLLOWER_LENGTHS = (0.5, 1.0)
GENERATOR_LENGTH = 0.15
SATURATION_VT = 3
BOOST_SOURCE = 20
BOOST_LENGTH = 8.0
THRESHOLD_FINGERS = 4

# Units of the decay diode on vbb, each a minimum-width device of the boost length, chained in series
DECAY_UNIT = {"model": "nfet_01v8", "w": 0.42, "l": BOOST_LENGTH}
DECAY_UNITS = range(2, 41)

# Wait of row quiescent_after_step after the edge, and the decay time constant at ib that the chain is sized for.
# A faster decay lets the output gates lag the falling step at ff_hot, a slower one leaves the boost too high at the
# wait in the worst mismatch samples; doc/buffer.md gives the step study that sets it.
QUIESCENT_WAIT = 100e-6
DECAY_TIME = 60e-6

# Branches in units of ib that no boost reaches: the core's own three and the unboosted rail
STEADY_BRANCHES = 4

# Small, short devices where a node must follow a fast step: the class-AB sense chain and the boost detector
FAST_NMOS = {"w": 0.5, "l": 2.0}
SENSE_PMOS_LENGTH = 0.5
RELEASE_SIGMAS = 4
NOISE_FREQUENCY = 1e3
CUSHION = 0.02

# Switches and logic use long channels so that they do not leak at ff_hot
SWITCH_LENGTH = 2.0
LOGIC_LENGTH = 1.0
MINIMUM_WIDTH = 0.42


class SizingError(RuntimeError):
    """A specification that the engine cannot meet, or inputs it cannot use."""


@dataclass(frozen=True)
class Design:
    """The free choices of the search."""

    primary_length: float
    secondary_length: float
    follower_length: float
    primary_fingers: int
    secondary_fingers: int
    follower_fingers: int
    generator_fingers: int
    compensation_fingers: int
    output_ratio: int
    boost_mirror: int
    decay_units: int = 1


@dataclass(frozen=True)
class Ratios:
    """Branch currents in units of ib, set from the budget."""

    tail: int
    follower: int
    branch: int
    output_sense: int
    replica: int = 1


def ratios_from_budget(budget, ib_na):
    """Whole multiples of ib that keep each branch within the budget at tt, one ib at least."""
    def whole(current):
        return max(1, math.floor(current / ib_na + 1e-9))
    return Ratios(tail=whole(budget["input_tail"]), follower=whole(budget["followers"] / 2),
                  branch=whole(budget["folded_cascode"] / 2), output_sense=1, replica=whole(budget["boost_idle"]))


# Device list

def device(base, fingers=None, role="", **changes):
    entry = {"model": base["model"], "w": base["w"], "l": base["l"], "units": 1,
             "fingers": base.get("fingers", 1) if fingers is None else int(fingers), "role": role}
    entry.update(changes)
    if entry["fingers"] == 1:
        del entry["fingers"]
    return entry


def fet(model, length, fingers=1, role=""):
    return device({"model": model, "w": FINGER, "l": length}, fingers, role)


def switch(model, length=SWITCH_LENGTH, role="switch"):
    return {"model": model, "w": MINIMUM_WIDTH, "l": length, "units": 1, "role": role}


def fast(model, role):
    return {"model": model, "w": FAST_NMOS["w"], "l": FAST_NMOS["l"], "units": 1, "role": role}


def source(units, role):
    return device(SOURCE_UNIT, SOURCE_UNIT["fingers"] * units, role)


def sink(units, role):
    return device(SINK_UNIT, SINK_UNIT["fingers"] * units, role)


def devices(design, ratios):
    """Every device of the buffer from the design choices."""
    found = {}
    p, n = "pfet_01v8", "nfet_01v8"

    # Control logic
    for name in ("ml1p", "ml2p", "ml3p", "ml4p", "ml5p", "ml6p", "ml7p"):
        found[name] = switch(p, LOGIC_LENGTH, "logic")
    for name in ("ml1n", "ml2n", "ml3n", "ml4n", "ml5n", "ml6n", "ml7n"):
        found[name] = switch(n, LOGIC_LENGTH, "logic")

    # Bias rails and cascode gates
    found["mb10"] = source(1, "pmos rail diode, fed by the core's sink")
    found["mb11"] = sink(1, "nmos rail diode, fed by the core's source")
    found["mb13"] = source(1, "boost diode of the nmos rail")
    found["mb14"] = source(1, "boost into the nmos rail")
    found["mb19"] = source(1, "unboosted pmos rail diode, fed by the core's second sink")
    found["mb15"] = sink(1, "current of the pmos cascode gate")
    found["mb16"] = fet(p, 8.0, 1, "pmos cascode gate diode")
    found["mb17"] = source(1, "current of the nmos cascode gate")
    found["mb18"] = dict(fet(n, 8.0, 1, "nmos cascode gate diode, units in series"), units=4)
    for name in ("mb21", "mb22", "mb23", "mb26"):
        found[name] = switch(p, role="power-down clamp")
    for name in ("mb24", "mb25"):
        found[name] = switch(n, role="power-down clamp")

    # Input stage
    found["mi19"] = source(ratios.tail, "primary tail")
    found["mi2"] = fet(p, design.primary_length, design.primary_fingers, "primary pair, inp")
    found["mi3"] = fet(p, design.primary_length, design.primary_fingers, "primary pair, inn")
    found["mw1"] = fet(p, GENERATOR_LENGTH, design.generator_fingers, "well-bias generator, self-biased diode")
    found["mw2"] = sink(1, "well-bias generator current")
    found["mw3"] = switch(p, role="power-down clamp")
    found["mrs1"] = fet(p, 1.0, 1, "steering gate diode")
    found["mrs2"] = sink(1, "steering gate current")
    found["mrs3"] = switch(p, role="power-down clamp")
    found["mb20"] = fet(p, 1.0, 40, "tail steering")
    found["mi20"] = sink(ratios.tail, "steered tail diode")
    found["mi21"] = sink(ratios.tail, "steered tail mirror")
    found["mi22"] = source(ratios.tail, "secondary tail diode")
    found["mi23"] = source(ratios.tail, "secondary tail")
    found["mi24"] = switch(p, role="power-down clamp")
    found["mi4"] = fet(n, design.follower_length, design.follower_fingers, "level-shift follower, inp")
    found["mi6"] = fet(n, design.follower_length, design.follower_fingers, "level-shift follower, inn")
    found["mi5"] = sink(ratios.follower, "follower sink")
    found["mi7"] = sink(ratios.follower, "follower sink")
    found["mi8"] = fet(p, design.secondary_length, design.secondary_fingers, "secondary pair, inp")
    found["mi9"] = fet(p, design.secondary_length, design.secondary_fingers, "secondary pair, inn")

    # Folded cascode
    folding = ratios.tail // 2 + ratios.branch
    found["mf1"] = sink(folding, "folding sink")
    found["mf2"] = sink(folding, "folding sink")
    found["mc1"] = device(CASCODE_N, role="nmos cascode")
    found["mc2"] = device(CASCODE_N, role="nmos cascode")
    found["mf3"] = source(ratios.branch, "mirror diode side")
    found["mf4"] = source(ratios.branch, "mirror output")
    found["mc3"] = device(CASCODE_P, role="pmos cascode")
    found["mc4"] = device(CASCODE_P, role="pmos cascode")
    capacitor = {"model": p, "w": CAPACITOR_SIDE, "l": CAPACITOR_SIDE, "units": 1,
                 "fingers": design.compensation_fingers, "role": "compensation capacitor"}
    for name in ("mcc1", "mcc2", "mcc3", "mcc4"):
        found[name] = dict(capacitor)

    # Output stage and class-AB loop
    sense = ratios.output_sense
    found["mo1"] = fet(p, OUTPUT_LENGTH, design.output_ratio * sense, "output source")
    found["mo2"] = fet(n, OUTPUT_LENGTH, design.output_ratio * sense, "output sink")
    found["mo5"] = fet(p, OUTPUT_LENGTH, sense, "sense of mo1")
    found["mo6"] = fet(n, OUTPUT_LENGTH, sense, "sense of mo2")
    found["mo7"] = fast(n, "selector diode of mo1")
    found["mo8"] = fet(p, SENSE_PMOS_LENGTH, 2, "diode of mo2's sense")
    found["mo9"] = fet(p, SENSE_PMOS_LENGTH, 2, "mirror of mo2's sense")
    found["mo10"] = fast(n, "selector diode of mo2")
    found["mo11"] = fast(n, "minimum-current selector")
    found["mo12"] = fast(n, "minimum-current selector")
    found["mo13"] = source(1, "selector reference")
    found["mo14"] = sink(1, "selector error diode")
    found["mo15"] = sink(2 * ratios.branch, "feedback into vo1")
    found["mo21"] = device(CASCODE_N, role="cascode of mo15")
    found["mo16"] = sink(2, "feedback mirror")
    found["mo17"] = source(1, "feedback diode")
    found["mo18"] = source(ratios.branch, "feedback into vo2")
    found["mo22"] = device(CASCODE_P, role="cascode of mo18")
    found["mo3"] = switch(p, role="output off while disabled")
    found["mo4"] = switch(n, role="output off while disabled")
    found["mo19"] = switch(p, role="output off while disabled")
    found["mo20"] = switch(n, role="output off while disabled")

    # Boost replica and detector
    half = max(1, ratios.tail // 2)
    found["ms19"] = source(ratios.replica, "replica tail, on the unboosted rail")
    replica = max(1, design.primary_fingers * half // ratios.tail)
    found["ms2"] = fet(p, design.primary_length, replica, "replica pair, inp")
    found["ms3"] = fet(p, design.primary_length, replica, "replica pair, inn")
    found["ms29"] = fet(p, 1.0, 20, "replica steering")
    found["ms28"] = sink(half, "replica steered diode")
    found["ms27"] = sink(half, "replica steered mirror")
    found["ms30"] = source(half, "replica secondary tail diode")
    found["ms20"] = source(half, "replica secondary tail")
    found["ms36"] = switch(p, role="power-down clamp")
    secondary = max(1, design.secondary_fingers * half // ratios.tail)
    found["ms8"] = fet(p, design.secondary_length, secondary, "replica secondary pair, inp")
    found["ms9"] = fet(p, design.secondary_length, secondary, "replica secondary pair, inn")
    found["ms10"] = fast(n, "replica load")
    found["ms13"] = fast(n, "replica load")
    found["ms16"] = fast(n, "secondary replica load")
    found["ms17"] = fast(n, "secondary replica load")
    found["ms12"] = fast(n, "boost minimum-current selector")
    found["ms21"] = fast(n, "boost minimum-current selector, secondary replica")
    found["ms15"] = fast(n, "boost minimum-current selector")
    found["ms22"] = fast(n, "boost minimum-current selector, secondary replica")
    found["ms18"] = device(SOURCE_UNIT, THRESHOLD_FINGERS, "boost threshold")
    found["ms31"] = switch(p, LOGIC_LENGTH, "hysteresis inverter")
    found["ms32"] = switch(n, LOGIC_LENGTH, "hysteresis inverter")
    found["ms11"] = fet(p, 8.0, 1, "hysteresis current")
    found["ms14"] = switch(p, LOGIC_LENGTH, "hysteresis switch")
    found["ms23"] = source(BOOST_SOURCE, "boost source, r")
    found["ms33"] = fet(p, 0.5, 2, "boost inhibit")
    found["ms24"] = fet(p, 1.0, 2, "boost switch")
    found["ms25"] = fet(n, BOOST_LENGTH, 1, "boost diode")
    found["ms40"] = switch(p, LOGIC_LENGTH, "hold switch of the boost diode")
    found["ms42"] = dict(DECAY_UNIT, units=design.decay_units, role="decay diode, units in series")
    found["ms34"] = switch(n, role="boost inhibit clamp")
    found["ms35"] = switch(n, role="boost inhibit clamp")
    found["ms26"] = fet(n, BOOST_LENGTH, design.boost_mirror, "boost mirror into the pmos rail, s")
    found["ms26p"] = fet(n, BOOST_LENGTH, design.boost_mirror, "boost mirror into the nmos rail, s")
    return found


def fingers(entry):
    return entry.get("fingers", 1) * entry["units"]


def width(entry):
    return entry["w"] * fingers(entry)


def gate_area(entry):
    return width(entry) * entry["l"]


# Predictions at one corner

class Corner:
    """Tables, bias and headroom helpers of one corner."""

    def __init__(self, corner, folder, core):
        pfet = tables.load("pfet_01v8", corner.name, folder)
        nfet = tables.load("nfet_01v8", corner.name, folder)
        self.corner = corner
        self.stage = headroom.Stage(corner, pfet, nfet, saturation_vt=SATURATION_VT, **headroom.load_rows(corner.name, folder))
        self.capacitor = tables.load_capacitor(corner.name, folder)
        self.bias = headroom.bias_prediction(self.stage, core)
        self.vt = corner.thermal_voltage

    def floor(self, device, length, vds, vsb=0.0):
        """Current density at zero gate drive, the weak-inversion end of the tables."""
        table = self.stage.pfet if device == "pfet_01v8" else self.stage.nfet
        return float(table.curve("id_w", length, vds, vsb)[0])

    def look(self, device, out, length, vds, current_density, vsb=0.0):
        """A column at a current density; below the current at zero gate drive the weak-inversion end stands in."""
        table = self.stage.pfet if device == "pfet_01v8" else self.stage.nfet
        floor = self.floor(device, length, vds, vsb)
        return table.lookup(out, l=length, vds=vds, vsb=vsb, id_w=max(current_density, floor * 1.001))


def generator_forward(corner, design, ib):
    """Forward bias of the input wells from the self-biased generator diode."""
    stage = corner.stage
    density = ib / (design.generator_fingers * FINGER)
    vsg = headroom.self_biased_diode(stage, GENERATOR_LENGTH, density)
    return max(vsg.value, 0.0) - stage.saturation


def tail_split(corner, design, ratios, ib, vin):
    """Tail current of the primary and secondary pairs with both inputs at vin.

    The steering device mb20 takes what the primary pair does not, once the pairs' common source rises
    above its gate, so the common source is solved for the tail's current."""
    stage = corner.stage
    vdd, sat = stage.vdd, stage.saturation
    tail = ratios.tail * ib
    well = vdd - max(headroom.self_biased_diode(stage, GENERATOR_LENGTH, ib / (design.generator_fingers * FINGER)).value, 0.0)
    gate = vdd - stage.diode(1.0, ib / FINGER).value
    steering = devices(design, ratios)["mb20"]
    table = stage.pfet
    gates = table.axes["vgs"]
    vds_range = (float(table.axes["vds"][0]), float(table.axes["vds"][-1]))
    vsb_range = (float(table.axes["vsb"][0]), float(table.axes["vsb"][-1]))

    def log_current(length, width_um, vds, vsb):
        found = table.curve("id_w", length, min(max(vds, vds_range[0]), vds_range[1]), min(max(vsb, vsb_range[0]), vsb_range[1]))
        return np.log(np.maximum(found * width_um, 1e-30))

    # Bisect on the common source with the curves of the last estimate, three times over
    source = 0.5 * (vin + vdd)
    for _ in range(3):
        pair = log_current(design.primary_length, 2 * design.primary_fingers * FINGER, source - 2 * sat, well - source)
        steer = log_current(steering["l"], width(steering), source - sat, vdd - source)

        def currents(node):
            return (math.exp(np.interp(node - vin, gates, pair)), math.exp(np.interp(node - gate, gates, steer)))

        low, high = vin, vdd
        for _ in range(50):
            middle = 0.5 * (low + high)
            if sum(currents(middle)) > tail:
                high = middle
            else:
                low = middle
        source = 0.5 * (low + high)
    primary, steered = currents(source)
    share = primary / (primary + steered)
    return tail * share, tail * (1 - share)


def crossing(gain, ugf, pole2, pole3, zero):
    """Unity-gain frequency and phase margin of the loop gain, solved rather than taken from gm/Cc."""
    values = {"A_0": gain, "f_u": ugf, "p_2": pole2, "p_3": pole3, "z": zero}

    def excess(log_frequency):
        return math.log(equations.LOOP_MAGNITUDE(f=10 ** log_frequency, **values))

    found = 10 ** optimize.brentq(excess, math.log10(ugf) - 3, math.log10(ugf) + 2, xtol=1e-6)
    return found, 180 + equations.LOOP_PHASE(f=found, **values)


def margins(corner, design, ratios, ib):
    """Bottom, gap and top margins of the input stage in V."""
    stage = corner.stage
    tail = ratios.tail * ib
    primary_density = tail / 2 / (design.primary_fingers * FINGER)
    secondary_density = tail / 2 / (design.secondary_fingers * FINGER)
    follower_density = ratios.follower * ib / (design.follower_fingers * FINGER)
    forward = generator_forward(corner, design, ib)
    return headroom.fixed_well_margins(stage, design.primary_length, primary_density, design.secondary_length,
                                       secondary_density, design.follower_length, follower_density, forward)


def cascode_sources(corner, found, ib, branch, gain_node):
    """Drain voltages of the folding sinks and of the mirror sources, from the cascode gate diodes.

    The four series units of mb18 act as one unit a quarter as wide, and mb16 is a single diode."""
    chain = found["mb18"]
    vcn = corner.look("nfet_01v8", "vgs", chain["l"], corner.corner.vdd / 4, chain["units"] * ib / (chain["w"] * chain.get("fingers", 1)))
    vsg_cp = corner.look("pfet_01v8", "vgs", found["mb16"]["l"], corner.corner.vdd / 4, ib / width(found["mb16"]))
    low = high = 3 * corner.vt
    for _ in range(20):
        low = vcn - corner.look("nfet_01v8", "vgs", found["mc2"]["l"], max(gain_node - low, 0.05), branch / width(found["mc2"]), vsb=max(low, 0.0))
        high = vsg_cp - corner.look("pfet_01v8", "vgs", found["mc4"]["l"], max(gain_node - high, 0.05), branch / width(found["mc4"]), vsb=max(high, 0.0))
    return max(low, float(corner.stage.nfet.axes["vds"][0])), max(high, float(corner.stage.pfet.axes["vds"][0]))


def boost_release(corner, found, ib, coefficients):
    """Input difference at which the boost detector lets go, and the replica's offset sigma, in V.

    The series selector ms12 and ms15 passes about I_l I_r / (I_l + I_r) in weak inversion, and the boost stays
    on while that is below the threshold current of ms18 plus the hysteresis current of ms11."""
    vt, vdd = corner.vt, corner.corner.vdd
    unit = found["mb10"]
    rail = corner.look("pfet_01v8", "vgs", unit["l"], vdd / 2, ib / width(unit))
    table = corner.stage.pfet

    def source_current(entry):
        return width(entry) * table.lookup("id_w", l=entry["l"], vds=vdd / 2, vsb=0.0, vgs=rail)

    replica_tail = source_current(found["ms19"])
    release = source_current(found["ms18"]) + source_current(found["ms11"])
    product = release / replica_tail
    if product >= 0.25:
        return 0.0, math.inf
    share = (1 - math.sqrt(1 - 4 * product)) / 2
    pair = found["ms2"]
    density = replica_tail / 2 / width(pair)

    # Take the input difference from the tables as the VSG between the two sides' currents
    threshold = (corner.look("pfet_01v8", "vgs", pair["l"], vdd - 6 * vt, replica_tail * (1 - share) / width(pair))
                 - corner.look("pfet_01v8", "vgs", pair["l"], vdd - 6 * vt, replica_tail * share / width(pair)))

    # Sum the replica pair and its diode loads, the loads referred by their gm ratio
    load = found["ms10"]
    gm_pair = replica_tail / 2 * corner.look("pfet_01v8", "gm_id", pair["l"], vdd - 6 * vt, density)
    gm_load = replica_tail / 2 * corner.look("nfet_01v8", "gm_id", load["l"], vdd / 4, replica_tail / 2 / width(load))
    sigma = math.hypot(equations.PAIR_OFFSET(A_pair=coefficients["pfet_01v8"], WL=gate_area(pair), gm_ratio=1.0),
                       equations.PAIR_OFFSET(A_pair=coefficients["nfet_01v8"], WL=gate_area(load), gm_ratio=gm_load / gm_pair))
    return threshold, sigma


def boost_source(corner, found, ib):
    """Current of the boost source once the detector is on, in A.

    ms23 copies r ib from the unboosted rail and reaches the diode ms25 through the PMOS switches ms33 and ms24,
    whose gates sit at vss while the boost is on. The source keeps r ib while the diode's VGS leaves ms23 its
    saturation voltage below vdd, and is cut to the current at which it does otherwise."""
    vdd = corner.corner.vdd
    diode = found["ms25"]
    cap = width(found["ms23"]) / width(found["mb19"]) * ib

    def room(current):
        return vdd - corner.stage.saturation - corner.look("nfet_01v8", "vgs", diode["l"], vdd / 2, current / width(diode))

    if room(cap) >= 0:
        return cap

    # Bisect on a log scale between a leakage level and r ib
    low, high = math.log(cap * 1e-6), math.log(cap)
    for _ in range(60):
        middle = 0.5 * (low + high)
        if room(math.exp(middle)) < 0:
            high = middle
        else:
            low = middle
    return math.exp(low)


def rail_room(corner, boost):
    """Room left under a rail diode that carries (1 + boost) ib, above the saturation of the boost mirror, in V."""
    vdd, ib = corner.corner.vdd, corner.bias["ib"]
    unit = SOURCE_UNIT
    vsg = corner.look("pfet_01v8", "vgs", unit["l"], vdd / 2, (1 + boost) * ib / (unit["w"] * unit["fingers"]))
    return vdd - vsg - corner.stage.saturation


def boost_mirror(corners):
    """The largest boost mirror s whose boost s r ib leaves every rail diode room for ms26 at every corner."""
    mirror = 0
    while all(rail_room(corner, (mirror + 1) * BOOST_SOURCE) >= 0 for corner in corners):
        mirror += 1
        if mirror > 1000:
            raise SizingError("the rails hold any boost, so the tables look wrong")
    if mirror == 0:
        raise SizingError(f"no rail holds a boost of r = {BOOST_SOURCE} ib at every corner")
    return mirror


def vbb_capacitance(corner, found, vbb):
    """Capacitance that vbb charges and discharges through, with vbb at the given voltage, in F.

    The gates of the chain ms42 face its own inner nodes, which sit near vss. As vbb moves, the current through
    that capacitance returns through the chain itself, so of each chain unit only the capacitance to the bulk
    loads vbb. In boosted steps at tt, ss_cold and ff_hot the current entering the chain from vbb was twice the
    current leaving it."""
    vdd = corner.corner.vdd
    table = corner.stage.nfet
    total = 0.0
    for name in ("ms25", "ms26", "ms26p", "ms42"):
        entry = found[name]
        density = table.lookup("id_w", l=entry["l"], vds=vdd / 2, vsb=0.0, vgs=vbb)
        capacitance = corner.look("nfet_01v8", "cgg_w", entry["l"], vdd / 2, density)
        if name == "ms42":
            capacitance -= (corner.look("nfet_01v8", "cgs_w", entry["l"], vdd / 2, density)
                            + corner.look("nfet_01v8", "cgd_w", entry["l"], vdd / 2, density))
        total += width(entry) * capacitance
    return total


def boost_decay(corner, found, ib):
    """Time constant of the boost's decay at the instant ms26 has fallen to ib, in s.

    Once the detector lets go, ms24 and ms40 leave vbb to the diode chain ms42 alone, so vbb falls as a diode
    discharges a capacitor and the boost current falls roughly as 1/t. At any instant the time constant is the
    capacitance on vbb over the chain's conductance, and at the instant ms26 carries ib it equals the time since
    the decay began."""
    vdd = corner.corner.vdd
    mirror, chain = found["ms26"], found["ms42"]
    vbb = corner.look("nfet_01v8", "vgs", mirror["l"], vdd / 2, ib / width(mirror))

    # Take the chain as one device as long as its units together, which holds in weak inversion
    density = corner.stage.nfet.lookup("id_w", l=chain["l"], vds=vdd / 2, vsb=0.0, vgs=vbb) / chain["units"]
    conductance = chain["w"] * density * corner.look("nfet_01v8", "gm_id", chain["l"], vdd / 2, density * chain["units"])
    return vbb_capacitance(corner, found, vbb) / conductance


def boost_peak(quiescent, ib, switched, mirror, tail, load, cc_swing):
    """Peak supply current of the boosted rising step, in A.

    While the detector holds, ms26 sinks s times the switched source current from vbp and ms26p as much from vbq,
    so every branch on the two rails carries 1 + s switched / ib times its idle current. The core and the unboosted
    rail keep theirs, the vbq diode and its copy mb14 carry the boost alone, ms23 carries the switched current, and
    the output charges the load at the boosted slew rate."""
    boost = mirror * switched
    factor = 1 + boost / ib
    steady = STEADY_BRANCHES * ib
    slew = equations.SLEW(I=tail * factor, C_c=cc_swing)
    return steady + switched + 2 * boost + factor * (quiescent - steady) + load * slew


def predict_corner(corner, design, ratios, specification, coefficients):
    """Every predicted figure at one corner."""
    vt, vdd = corner.vt, corner.corner.vdd
    ib = corner.bias["ib"]
    eta = corner.bias["eta"]
    sat = SATURATION_VT * vt

    # Branch currents
    tail = ratios.tail * ib
    pair = tail / 2
    branch = ratios.branch * ib
    sense = ratios.output_sense * ib
    idle = design.output_ratio * sense
    boost_idle = (ratios.replica + THRESHOLD_FINGERS / SOURCE_UNIT["fingers"]) * ib
    unboosted_rail = ib
    quiescent = ib * (4 + 4 + 2 * ratios.follower + 1) + tail + 3 * branch + idle + 5 * sense + boost_idle + unboosted_rail

    # Transconductances from gm/ID at mid-supply, the secondary pair's through its follower, eta for the weak-inversion check
    primary_width = design.primary_fingers * FINGER
    secondary_width = design.secondary_fingers * FINGER
    primary, secondary = tail_split(corner, design, ratios, ib, vdd / 2)
    gm_primary = primary / 2 * corner.look("pfet_01v8", "gm_id", design.primary_length, vdd - 2 * sat, primary / 2 / primary_width)
    gm_secondary = secondary / 2 * corner.look("pfet_01v8", "gm_id", design.secondary_length, vdd - 2 * sat,
                                               secondary / 2 / secondary_width)
    follower_density = ratios.follower * ib / (design.follower_fingers * FINGER)
    follower_source = vdd / 2 - corner.look("nfet_01v8", "vgs", design.follower_length, vdd / 2, follower_density, vsb=vdd / 4)
    gm_id_follower = corner.look("nfet_01v8", "gm_id", design.follower_length, vdd - follower_source, follower_density,
                                 vsb=max(follower_source, 0.0))
    gmb_id_follower = corner.look("nfet_01v8", "gmb_id", design.follower_length, vdd - follower_source, follower_density,
                                  vsb=max(follower_source, 0.0))
    follower_sink = sink(ratios.follower, "")
    gds_id_sink = corner.look("nfet_01v8", "gds_id", follower_sink["l"], max(follower_source, 0.01),
                              ratios.follower * ib / width(follower_sink))
    follower_gain = gm_id_follower / (gm_id_follower + gmb_id_follower + gds_id_sink)
    gm1 = gm_primary + follower_gain * gm_secondary
    gm1_weak = equations.GM(I=pair, eta=eta, V_T=vt)
    output_width = design.output_ratio * ratios.output_sense * FINGER
    gm_o1 = idle * corner.look("pfet_01v8", "gm_id", OUTPUT_LENGTH, vdd / 2, idle / output_width)
    gm_o2 = idle * corner.look("nfet_01v8", "gm_id", OUTPUT_LENGTH, vdd / 2, idle / output_width)
    gds_out = idle * (corner.look("pfet_01v8", "gds_id", OUTPUT_LENGTH, vdd / 2, idle / output_width)
                      + corner.look("nfet_01v8", "gds_id", OUTPUT_LENGTH, vdd / 2, idle / output_width))

    # Gain-node resistances from gds/ID of each device at its bias
    def ro(entry, current, vds):
        return 1 / (current * corner.look(entry["model"], "gds_id", entry["l"], vds, current / width(entry)))

    def gm(entry, current, vds):
        return current * corner.look(entry["model"], "gm_id", entry["l"], vds, current / width(entry))

    found = devices(design, ratios)
    cascode_vds = vdd / 2 - 2 * sat
    sink_current = pair + branch

    # Place the folding nodes under the cascode gates; gds/ID of an 8 um sink is steep near saturation
    low_node, high_node = cascode_sources(corner, found, ib, branch, vdd / 2 - 2 * sat)
    r_sink = 1 / (1 / ro(found["mf2"], sink_current, low_node) + 1 / ro(found["mi2"], pair, vdd - 2 * sat))
    r_n = ro(found["mc2"], branch, cascode_vds) * gm(found["mc2"], branch, cascode_vds) * r_sink
    r_n22 = ro(found["mo22"], branch, cascode_vds) * gm(found["mo22"], branch, cascode_vds) * ro(found["mo18"], branch, high_node)
    r_vo2 = 1 / (1 / r_n + 1 / r_n22)
    r_p = ro(found["mc4"], branch, cascode_vds) * gm(found["mc4"], branch, cascode_vds) * ro(found["mf4"], branch, high_node)
    r_p21 = ro(found["mo21"], branch, cascode_vds) * gm(found["mo21"], branch, cascode_vds) * ro(found["mo15"], branch, low_node)
    r_vo1 = 1 / (1 / r_p + 1 / r_p21)
    gm_out = gm_o1 + gm_o2
    rout1 = (gm_o1 * r_vo1 + gm_o2 * r_vo2) / gm_out
    gain = equations.GAIN(g_m1=gm1, R_out1=rout1, g_mout=gm_out, g_dsout=gds_out, R_L=specification["load"]["resistance"])

    # Compensation, poles and margin
    area = CAPACITOR_SIDE * CAPACITOR_SIDE * design.compensation_fingers
    vo2 = corner.look("nfet_01v8", "vgs", OUTPUT_LENGTH, vdd / 2, idle / output_width)
    vo1 = vdd - corner.look("pfet_01v8", "vgs", OUTPUT_LENGTH, vdd / 2, idle / output_width)
    def miller_capacitance(node, level):
        return corner.capacitor.at(level - node) + corner.capacitor.at(node - level)

    cc = (miller_capacitance(vo2, vdd / 2) + miller_capacitance(vo1, vdd / 2)) * area
    ugf = equations.UGF(g_m1=gm1, C_c=cc)
    cascode_gm = gm(found["mc2"], branch, cascode_vds)
    node_capacitance = primary_width * (corner.look("pfet_01v8", "cdb_w", design.primary_length, vdd - 2 * sat, pair / primary_width)
                                        + corner.look("pfet_01v8", "cgd_w", design.primary_length, vdd - 2 * sat, pair / primary_width))
    pole3 = cascode_gm / (2 * math.pi * node_capacitance)
    gate_node = output_width * corner.look("pfet_01v8", "cgg_w", OUTPUT_LENGTH, vdd / 2, idle / output_width) \
        + width(found["mc4"]) * corner.look("pfet_01v8", "cgd_w", found["mc4"]["l"], cascode_vds, branch / width(found["mc4"]))
    figures = {"ib_na": ib * 1e9, "eta": eta, "follower_gain": follower_gain, "follower_source_v": follower_source, "iq_ua": quiescent * 1e6, "idle_na": idle * 1e9,
               "primary_share": primary / tail, "gm1_us": gm1 * 1e6, "gm1_weak_us": gm1_weak * 1e6,
               "gain_db": 20 * math.log10(gain), "cc_pf": cc * 1e12, "ugf_miller_khz": ugf / 1e3}
    zero = equations.MILLER_ZERO(g_mout=gm_out, C_c=cc)
    for load in specification["load"]["capacitances"]:
        label = f"{load * 1e12:g}p"
        pole2 = equations.OUTPUT_POLE(g_mout=gm_out, C_L=load, C_c=cc, C_1=gate_node)
        frequency, margin = crossing(gain, ugf, pole2, pole3, zero)
        figures[f"ugf_khz_{label}"] = frequency / 1e3
        figures[f"pm_deg_{label}"] = margin
    largest = max(specification["load"]["capacitances"])
    figures["ugf_khz"] = figures[f"ugf_khz_{largest * 1e12:g}p"]
    ugf = figures["ugf_khz"] * 1e3

    # Slew and settling without boost, and the boost figures
    targets = specification["targets"]
    step = targets["step_high"] - targets["step_low"]
    band = targets["settle_band_mv"] / 1000

    # Average each MOS capacitor over the middle 80% of the step, since it swings with out
    swing = np.linspace(targets["step_low"] + 0.1 * step, targets["step_high"] - 0.1 * step, 17)
    to_vo2 = float(np.mean([miller_capacitance(vo2, level) for level in swing]))
    to_vo1 = float(np.mean([miller_capacitance(vo1, level) for level in swing]))

    # Slew with half the tail into each gain node, so the larger capacitor sets the pace
    cc_swing = 2 * max(to_vo2, to_vo1) * area
    figures["cc_swing_pf"] = cc_swing * 1e12
    slew = equations.SLEW(I=tail, C_c=cc_swing)
    figures["slew_v_per_us"] = slew / 1e6
    figures["settle_noboost_us"] = equations.SETTLING(Delta_V=step, v_band=band, SR=slew, f=ugf) * 1e6
    boost = design.boost_mirror * BOOST_SOURCE
    figures["boost_ratio"] = boost
    decay = boost_decay(corner, found, ib)
    figures["boost_decay_us"] = decay * 1e6

    # Charge the mirror gate up to the diode's VGS before the boost flows, while the output slews unboosted
    diode = found["ms25"]
    boost_current = BOOST_SOURCE * ib
    diode_vgs = corner.look("nfet_01v8", "vgs", BOOST_LENGTH, vdd / 2, boost_current / width(diode))
    start = vbb_capacitance(corner, found, diode_vgs) * diode_vgs / boost_current
    figures["boost_start_us"] = start * 1e6

    # Slew boosted down to the release threshold, then settle linearly while the boost decays
    threshold, replica_sigma = boost_release(corner, found, ib, coefficients)
    figures["boost_release_mv"] = threshold * 1e3
    figures["replica_sigma_mv"] = replica_sigma * 1e3
    threshold = max(threshold, 2 * band)
    boosted_slew = equations.SLEW(I=tail * (1 + boost), C_c=cc_swing)
    unboosted_tau = 1 / (2 * math.pi * ugf)
    linear = unboosted_tau * math.log(threshold / band)
    helped = 1 + boost * min(1.0, decay / linear)
    remaining = max(step - threshold - slew * start, 0.0)
    settle = start + remaining / boosted_slew + linear / helped
    figures["settle_boost_us"] = settle * 1e6

    # Peak of the rising step from the cap s r ib and the branch ratios
    switched = boost_source(corner, found, ib)
    figures["boost_cap_ua"] = design.boost_mirror * BOOST_SOURCE * ib * 1e6
    figures["boost_source_na"] = switched * 1e9
    figures["iboost_peak_ua"] = boost_peak(quiescent, ib, switched, design.boost_mirror, tail, largest, cc_swing) * 1e6

    # Read the decaying boost at the wait of row quiescent_after_step, as 1/t from the release
    left = decay / max(QUIESCENT_WAIT - settle, 1e-6)
    steady = STEADY_BRANCHES * ib
    figures["iq_after_step_ua"] = (steady + 2 * left * ib + (1 + left) * (quiescent - steady)) * 1e6

    # Offset of the matched pairs referred to the input
    terms = [
        ("pair", found["mi2"], "pfet_01v8", 1.0),
        ("sinks", found["mf1"], "nfet_01v8", gm(found["mf1"], sink_current, sat) / gm1),
        ("mirror", found["mf3"], "pfet_01v8", gm(found["mf3"], branch, 2 * sat) / gm1),
        ("feedback", found["mo15"], "nfet_01v8", gm(found["mo15"], branch, sat) / gm1),
        ("feedback source", found["mo18"], "pfet_01v8", gm(found["mo18"], branch, sat) / gm1),
    ]
    variance = 0.0
    for label, entry, model, ratio in terms:
        offset = equations.PAIR_OFFSET(A_pair=coefficients[model], WL=gate_area(entry), gm_ratio=ratio)
        figures[f"offset_{label.replace(' ', '_')}_mv"] = offset * 1e3
        variance += offset ** 2
    figures["offset_sigma_mv"] = math.sqrt(variance) * 1e3
    figures["offset_shift_mv"] = (vdd - 2 * 0.05) / gain * 1e3

    # Noise, supply rejection and area
    def current_noise(entry, current, vds):
        # Scale a device below the table's weak-inversion end down with its current, as shot noise goes
        density = current / width(entry)
        floor = corner.floor(entry["model"], entry["l"], vds)
        thermal = corner.look(entry["model"], "sth_w", entry["l"], vds, density)
        flicker = corner.look(entry["model"], "sfl_w", entry["l"], vds, density) / NOISE_FREQUENCY
        return (thermal + flicker) * width(entry) * min(1.0, density / floor)

    # Refer the drain noise of each side's pair, sink, mirror and feedback device to the input
    noise_sources = [(found["mi2"], primary / 2, vdd - 2 * sat), (found["mi8"], secondary / 2, vdd - 2 * sat),
                     (found["mf1"], sink_current, sat), (found["mf3"], branch, 2 * sat),
                     (found["mo15"], branch, sat), (found["mo18"], branch, sat)]
    drain_noise = 2 * sum(current_noise(entry, current, vds) for entry, current, vds in noise_sources if current > 0)
    figures["noise_1k_uv"] = math.sqrt(drain_noise) / gm1 * 1e6
    figures["psrr_db"] = 20 * math.log10(gain) - 20 * math.log10(max(1.0, gds_out * specification["load"]["resistance"]))
    figures["area_um2"] = sum(gate_area(entry) for entry in found.values())

    # Headroom
    bottom, gap, top = margins(corner, design, ratios, ib)
    figures["margin_bottom_mv"] = bottom.value * 1e3
    figures["margin_gap_mv"] = gap.value * 1e3
    figures["margin_top_mv"] = top.value * 1e3
    figures["well_forward_mv"] = generator_forward(corner, design, ib) * 1e3
    return figures


# Constraints

def constraints(figures, specification):
    """Each row's margin at one corner, as (row, value) with value >= 0 when met."""
    targets, extra = specification["targets"], specification["margins"]
    rows = [
        ("quiescent_current", targets["quiescent_current_ua"] * extra["quiescent_fraction"] - figures["iq_ua"]),
        ("open_loop_gain", figures["gain_db"] - targets["open_loop_gain_db"] - extra["gain_db"]),
        ("settling_rise", targets["settling_us"] * extra["settling_fraction"] - figures["settle_boost_us"]),
        ("headroom bottom", figures["margin_bottom_mv"] - extra["headroom_mv"]),
        ("headroom gap", figures["margin_gap_mv"] - extra["headroom_mv"]),
        ("headroom top", figures["margin_top_mv"] - extra["headroom_mv"]),
        ("offset_sigma", extra["offset_sigma_mv"] - figures["offset_sigma_mv"]),
        ("offset_shift", targets["offset_shift_mv"] - figures["offset_shift_mv"]),
        ("boost release", figures["boost_release_mv"] - RELEASE_SIGMAS * figures["replica_sigma_mv"]),
    ]
    for key, value in figures.items():
        if key.startswith("pm_deg_"):
            rows.append((f"phase_margin at {key[len('pm_deg_'):]}", value - targets["phase_margin_deg"] - extra["phase_margin_deg"]))
    return rows


def decay_rows(figures, specification):
    """Margins of the boost's decay at one corner, which the decay units set after the search."""
    targets, extra = specification["targets"], specification["margins"]
    return [("quiescent_after_step",
             targets["quiescent_current_ua"] * extra["quiescent_after_step_fraction"] - figures["iq_after_step_ua"])]


def scale(row):
    """Normalising scale of a row's margin for the search."""
    return {"quiescent_current": 0.1, "open_loop_gain": 3.0, "settling_rise": 5.0, "offset_sigma": 0.5,
            "offset_shift": 1.0}.get(row, 10.0)


# Search

class Engine:
    def __init__(self, specification, folder=tables.FOLDER, limits=corner_file.LIMITS, core_path=CORE_SIZES):
        self.specification = specification
        self.corners = corner_file.read(limits)
        if not any(corner.name == "tt" for corner in self.corners):
            raise SizingError(f"{limits} names no tt corner, which the budget is written for")
        self.core = sizes.load(core_path)
        self.state = {}
        for corner in self.corners:
            self.state[corner.name] = Corner(corner, folder, self.core)
            print(f"size: {corner.name} ib = {self.state[corner.name].bias['ib'] * 1e9:.2f} nA", flush=True)
        groups = mismatch.read(Path(folder) / "mismatch.csv")
        self.coefficients = {model: mismatch.fit(groups, model).coefficient for model in ("nfet_01v8", "pfet_01v8")}
        self.ratios = ratios_from_budget(specification["budget"], self.state["tt"].bias["ib"] * 1e9)
        self.mirror = boost_mirror(self.state.values())
        print(f"size: boost mirror s = {self.mirror}, the largest that the rails hold at every corner", flush=True)

    def predict(self, design):
        return {name: predict_corner(state, design, self.ratios, self.specification, self.coefficients)
                for name, state in self.state.items()}

    def rows(self, predictions):
        """Every row at every corner, as (row, corner, value)."""
        found = []
        for corner, figures in predictions.items():
            found += [(row, corner, value) for row, value in constraints(figures, self.specification)]
        return found

    def decay_rows(self, predictions):
        """The decay's rows at every corner, as (row, corner, value)."""
        found = []
        for corner, figures in predictions.items():
            found += [(row, corner, value) for row, value in decay_rows(figures, self.specification)]
        return found

    def headroom_rows(self, design):
        """The three headroom margins at every corner, as (row, corner, value in mV past the engine's margin)."""
        need = self.specification["margins"]["headroom_mv"]
        found = []
        for name, state in self.state.items():
            values = margins(state, design, self.ratios, state.bias["ib"])
            found += [(f"headroom {label}", name, value.value * 1e3 - need)
                      for label, value in zip(("bottom", "gap", "top"), values)]
        return found

    def least(self, design):
        try:
            rows = self.rows(self.predict(design))
        except tables.TablesError:
            return -1e3
        return min(value / scale(row) for row, _, value in rows)

    def cost(self, design):
        predictions = self.predict(design)
        return predictions["tt"]["iq_ua"] + predictions["tt"]["area_um2"] / 20000


def snap(values, lengths, mirror):
    """A design from the search's values. The search keeps the longest decay chain, whose slow decay the settling
    prediction does not tell apart from the chain that choose_decay settles on afterwards."""
    primary, secondary, follower = lengths
    counts = [max(1, int(round(value))) for value in values[:5]]
    return Design(primary, secondary, follower, *counts, output_ratio=max(2, int(round(values[5]))),
                  boost_mirror=mirror, decay_units=DECAY_UNITS[-1])


START = np.array([800.0, 300.0, 50.0, 400.0, 30.0, 30.0])
LOWER = np.array([50.0, 20.0, 4.0, 20.0, 4.0, 8.0])
UPPER = np.array([4000.0, 2000.0, 400.0, 2000.0, 200.0, 60.0])


def grid():
    return [(p, s, f) for p in PRIMARY_LENGTHS for s in SECONDARY_LENGTHS for f in FOLLOWER_LENGTHS]


def bounds():
    found = [{"type": "ineq", "fun": (lambda x, i=i: x[i] - math.log(LOWER[i]))} for i in range(len(START))]
    return found + [{"type": "ineq", "fun": (lambda x, i=i: math.log(UPPER[i]) - x[i])} for i in range(len(START))]


def check_headroom(engine):
    """Stop before the search when no input stage of the grid opens every headroom margin at every corner."""
    best = None
    for lengths in grid():
        def least(x):
            return min(value for _, _, value in engine.headroom_rows(snap(np.exp(x), lengths, engine.mirror)))

        raised = optimize.minimize(lambda x: -least(x), np.log(START), method="COBYLA", constraints=bounds(),
                                   options={"maxiter": 80, "rhobeg": 0.5, "tol": 1e-3})
        design = snap(np.exp(raised.x), lengths, engine.mirror)
        rows = engine.headroom_rows(design)
        value = min(value for _, _, value in rows)
        if best is None or value > best[0]:
            best = (value, rows)
    if best[0] < 0:
        missed = sorted((item for item in best[1] if item[2] < 0), key=lambda item: item[2])
        raise SizingError("no size meets the specification: " + "; ".join(describe(*item) for item in missed))
    print(f"size: headroom opens with {best[0]:.1f} mV to spare at the least corner", flush=True)


def search(engine):
    """Lengths from the grid, counts by constrained minimisation, deterministic for the same tables."""
    check_headroom(engine)
    best = None
    for lengths in grid():
        def to_design(x):
            return snap(np.exp(x), lengths, engine.mirror)

        def worst(x):
            return engine.least(to_design(x))

        start = np.log(START)
        limits = bounds()

        # Raise the least margin first, then trade area and current against it, keeping a cushion for the snap to whole fingers
        raised = optimize.minimize(lambda x: -worst(x), start, method="COBYLA", constraints=limits,
                                   options={"maxiter": 120, "rhobeg": 0.5, "tol": 1e-3})
        design = to_design(raised.x)
        least = engine.least(design)
        if least >= 0:
            trimmed = optimize.minimize(lambda x: engine.cost(to_design(x)), raised.x, method="COBYLA",
                                        constraints=limits + [{"type": "ineq", "fun": lambda x: worst(x) - CUSHION}],
                                        options={"maxiter": 120, "rhobeg": 0.2, "tol": 1e-3})
            candidate = to_design(trimmed.x)
            if engine.least(candidate) >= 0:
                design, least = candidate, engine.least(candidate)
        print(f"size: lengths {lengths}: least margin {least:+.3f}", flush=True)
        key = (least >= 0, -engine.cost(design) if least >= 0 else least)
        if best is None or key > best[0]:
            best = (key, design)
    return best[1]


def choose_decay(engine, design):
    """The fewest decay units whose decay time constant at tt reaches DECAY_TIME."""
    for units in DECAY_UNITS:
        candidate = replace(design, decay_units=units)
        if engine.predict(candidate)["tt"]["boost_decay_us"] >= DECAY_TIME * 1e6:
            print(f"size: {units} decay units", flush=True)
            return candidate
    raise SizingError(f"{DECAY_UNITS.stop - 1} decay units decay faster than {DECAY_TIME * 1e6:g} us at tt")


def worst_corner(rows):
    """The corner with the least scaled margin over every row."""
    least = {}
    for row, corner, value in rows:
        least[corner] = min(least.get(corner, math.inf), value / scale(row))
    if not least:
        raise SizingError("no rows to pick a worst corner from")
    return tables.worst(least, "least")[0]


def verify(engine, design):
    """Stop with every row and corner that a design misses."""
    predictions = engine.predict(design)
    found = [(row, corner, value) for row, corner, value in engine.rows(predictions) + engine.decay_rows(predictions)
             if value < 0]
    if found:
        raise SizingError("no size meets the specification: " + "; ".join(describe(*item) for item in found))


def describe(row, corner, value):
    return f"{row} at {corner} misses by {abs(value):.3g}"


def sizes_object(engine, design):
    return {
        "cell": "buffer",
        "kit": engine.core["kit"],
        "ports": PORTS,
        "subcells": ["bias_core"],
        "design": asdict(design),
        "ratios": asdict(engine.ratios),
        "devices": devices(design, engine.ratios),
    }


def design_of(sizes_data):
    """The design choices recorded in a sizes file."""
    try:
        return Design(**sizes_data["design"]), Ratios(**sizes_data["ratios"])
    except (KeyError, TypeError) as error:
        raise SizingError(f"the sizes file lacks or garbles its design record: {error}") from None


def write_predictions(engine, design, path=PREDICTIONS):
    predictions = engine.predict(design)
    worst = {}
    for row, corner, value in engine.rows(predictions):
        if row not in worst or value < worst[row][1]:
            worst[row] = (corner, value)
    record = {"corners": predictions, "worst": {row: corner for row, (corner, _) in worst.items()},
              "worst_corner": worst_corner(engine.rows(predictions)),
              "slowest_noboost_corner": max(predictions, key=lambda name: predictions[name]["settle_noboost_us"])}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    return record


def size(spec_path=spec_file.SPEC, out=SIZES, predictions=PREDICTIONS, folder=tables.FOLDER, limits=corner_file.LIMITS):
    """Size the buffer; stop with the row and corner that no size meets."""
    specification = spec_file.read(spec_path)
    engine = Engine(specification, folder, limits)
    design = choose_decay(engine, search(engine))
    verify(engine, design)
    data = sizes_object(engine, design)
    sizes.check(data, "the sized buffer")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps(data, indent=1) + "\n")
    write_predictions(engine, design, predictions)
    print(f"size: wrote {out} and {predictions}", flush=True)
    return data


def predict(sizes_path=SIZES, spec_path=spec_file.SPEC, out=PREDICTIONS, folder=tables.FOLDER, limits=corner_file.LIMITS):
    """Predictions for a committed sizes file, without a new search."""
    specification = spec_file.read(spec_path)
    data = sizes.load(sizes_path)
    design, ratios = design_of(data)
    engine = Engine(specification, folder, limits)
    engine.ratios = ratios
    return write_predictions(engine, design, out)
