"""Input-stage headroom report"""

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import integrate, optimize

from . import corners as corner_file
from . import equations, mismatch, sizes, sweep, tables

RANGE_END = 0.05
TAIL_CURRENT = 50e-9
INPUT_AREA = 11.0
FOLLOWER_CURRENT = 10e-9
SATURATION_VT = 4
SATURATION_CHOICES = (3, 4)
FORWARD_CLAMP = 0.3
BIAS_STEP = 0.01
REFERENCE_DENSITY = 2.5e-9
DENSITIES = (0.1e-9, 0.33e-9, 1e-9, 2.5e-9, 10e-9)
CAPACITOR_VOLTAGES = (0.6, 0.3, 0.15, 0.0, -0.3, -0.6)
ITERATIONS = 60
TOLERANCE = 1e-5
CHAIN_STEP = 0.002
DIODE_TOLERANCE = 1e-6
BIAS_BRACKET = (0.1e-9, 1e-6)
BIAS_TOLERANCE = 1e-6
MARGINS = ("bottom", "gap", "top")
ROWS = {
    "narrow": "narrow triode rows",
    "saturated": "saturated narrow rows",
    "pair": "pair rows",
    "mirror": "mirror rows",
}
OPTIONS = {
    "tied": "Well tied to the source",
    "vdd": "Well at vdd",
    "generator": "Well-bias generator",
}


class BiasError(ValueError):
    """A bias core whose current the tables can't solve."""


@dataclass(frozen=True)
class Value:
    """A voltage or margin; bound is '<' or '>' where the tables only bound it, '?' where not even that."""

    value: float
    bound: str = ""

    def text(self, scale=1000, digits=0, sign=True):
        number = round(self.value * scale, digits)
        shown = f"{number:+.{digits}f}" if sign else f"{number:.{digits}f}"
        if float(shown) == 0:
            shown = f"{0:.{digits}f}"
        return "unknown" if self.bound == "?" else f"{self.bound}{shown}"


def difference(first, second, offset=0.0):
    """first - second + offset, with the bound that follows from the bounds of both."""
    bounds = {first.bound, {"<": ">", ">": "<"}.get(second.bound, second.bound)} - {""}
    bound = bounds.pop() if len(bounds) == 1 else ("?" if bounds else "")
    return Value(first.value - second.value + offset, bound)


def input_density(length, area=INPUT_AREA, current=TAIL_CURRENT / 2):
    """Current per um of one input device whose area is fixed by the offset budget."""
    return current * length / area


def gate_voltage(table, length, vds, vsb, density):
    """VSG (or VGS) at a current density; Value(0, '<') where the device passes more at zero gate drive."""
    if table.curve("id_w", length, vds, vsb)[0] >= density:
        return Value(0.0, "<")
    return Value(table.lookup("vgs", l=length, vds=vds, vsb=vsb, id_w=density))


class Stage:
    """The input stage at one corner: two PMOS pairs, the NMOS followers and a set saturation voltage."""

    def __init__(self, corner, pfet, nfet, saturation_vt=SATURATION_VT, narrow=None, saturated=None, pair=None, mirror=None):
        self.corner = corner
        self.pfet = pfet
        self.nfet = nfet
        self.narrow = narrow
        self.saturated = saturated
        self.pair = pair
        self.mirror = mirror
        self.saturation = saturation_vt * corner.thermal_voltage
        self.vdd = corner.vdd
        self.cache = {}

    def remember(self, key, compute):
        if key not in self.cache:
            self.cache[key] = compute()
        return self.cache[key]

    def diode(self, length, density, device="pfet"):
        """VSG of a diode-connected device with its well tied to its source."""
        table = self.pfet if device == "pfet" else self.nfet
        floor = float(table.axes["vds"][0])
        found = Value(0.5)
        for _ in range(ITERATIONS):
            guess = found
            found = gate_voltage(table, length, max(found.value, floor), 0.0, density)
            if found.bound or abs(found.value - guess.value) < TOLERANCE:
                break
        return found

    def handover(self, length, density, vsb):
        """VSG where the pairs hand over: source one saturation voltage below vdd, drain one above vss."""
        return self.remember(("handover", length, density, vsb),
                             lambda: gate_voltage(self.pfet, length, self.vdd - 2 * self.saturation, vsb, density))

    def bottom(self, length, density, well_above=None):
        """VSG with the input at 50 mV.

        The well sits well_above volts over the source at the handover, or follows the pair's own source where
        well_above is None."""
        def compute():
            floor = float(self.pfet.axes["vds"][0])
            found = Value(0.5)
            for _ in range(ITERATIONS):
                source = RANGE_END + found.value
                vds = source - self.saturation
                if vds < floor:
                    # Report the deep-triode case as a bound: the drain is within 10 mV of the source
                    return Value(floor + self.saturation - RANGE_END, "<")
                if source > self.vdd - self.saturation:
                    # Bound a pair that does not fit under its tail; the gap margin then fails by far
                    return Value(self.vdd - self.saturation - RANGE_END, ">")
                guess = found
                vsb = 0.0 if well_above is None else self.vdd - self.saturation + well_above - source
                found = gate_voltage(self.pfet, length, vds, vsb, density)
                if found.bound or abs(found.value - guess.value) < TOLERANCE:
                    return found
            return Value(found.value, "?")
        return self.remember(("bottom", length, density, well_above), compute)

    def shift(self, length, top, density=None):
        """VGS of an NMOS follower with its body at vss, where the pairs hand over or at the top end."""
        density = FOLLOWER_CURRENT / sweep.FINGER_WIDTH if density is None else density

        def compute():
            if not top:
                return gate_voltage(self.nfet, length, self.vdd - self.saturation, self.saturation, density)
            found = Value(0.6)
            for _ in range(ITERATIONS):
                source = self.vdd - RANGE_END - found.value
                guess = found
                found = gate_voltage(self.nfet, length, self.vdd - source, max(source, 0.0), density)
                if found.bound or abs(found.value - guess.value) < TOLERANCE:
                    return found
            return Value(found.value, "?")
        return self.remember(("shift", length, top, density), compute)

    def well_biases(self, option):
        """Forward bias of the well at the handover point that an option allows; negative is reverse."""
        if option == "tied":
            return [None]
        if option == "vdd":
            return [-self.saturation]
        low = -math.floor(self.saturation / BIAS_STEP + 1e-9) * BIAS_STEP
        count = round((FORWARD_CLAMP - low) / BIAS_STEP)
        return [round(low + index * BIAS_STEP, 6) for index in range(count + 1)]

    def margins(self, design, option):
        """Bottom, gap and top margins at the best well biases of the option, with the biases used.

        The primary well takes the bias with the most margin. The secondary well then takes the least forward bias
        that keeps the top end off the least margin, since forward bias costs well current."""
        primary, secondary, follower, density_of = design
        shift_gap = self.shift(follower, top=False)
        shift_top = self.shift(follower, top=True)
        room = Value(self.vdd - 2 * self.saturation)
        best = None
        for forward in self.well_biases(option):
            if forward is None:
                vsg_gap = self.handover(primary, density_of(primary), 0.0)
                vsg_bottom = self.bottom(primary, density_of(primary))
            else:
                vsg_gap = self.handover(primary, density_of(primary), -forward)
                vsg_bottom = self.bottom(primary, density_of(primary), -forward)
            bottom = Value(vsg_bottom.value + RANGE_END - 2 * self.saturation, vsg_bottom.bound)
            gap = difference(difference(room, vsg_gap), shift_gap)
            least = min(bottom.value, gap.value)
            if best is None or least > best[0] + 1e-12:
                best = (least, bottom, gap, forward)
        _, bottom, gap, forward = best

        for secondary_bias in self.well_biases(option):
            vsb = 0.0 if secondary_bias is None else -secondary_bias
            top = difference(shift_top, self.handover(secondary, density_of(secondary), vsb), RANGE_END - self.saturation)
            if top.value >= min(bottom.value, gap.value):
                break
        result = (bottom, gap, top)
        return min(value.value for value in result), result, forward, secondary_bias


def self_biased_diode(stage, length, density):
    """VSG of a pfet whose gate, drain and well are one node and whose source is at vdd.

    Its own well takes the forward bias VSG, which lowers VSG in turn."""
    found = Value(0.3)
    for _ in range(ITERATIONS):
        vsb = -min(found.value, -float(stage.pfet.axes["vsb"][0]))
        guess = found
        found = gate_voltage(stage.pfet, length, max(found.value, float(stage.pfet.axes["vds"][0])), vsb, density)
        if found.bound:
            return found
        if abs(found.value - guess.value) < TOLERANCE:
            return found
        found = Value(0.5 * (found.value + guess.value))
    return Value(found.value, "?")


def fixed_well_margins(stage, primary, primary_density, secondary, secondary_density, follower, follower_density, forward):
    """Bottom, gap and top margins with the primary well at a given forward bias and the secondary well at vdd."""
    vsg_gap = stage.handover(primary, primary_density, -forward)
    vsg_bottom = stage.bottom(primary, primary_density, -forward)
    bottom = Value(vsg_bottom.value + RANGE_END - 2 * stage.saturation, vsg_bottom.bound)
    room = Value(stage.vdd - 2 * stage.saturation)
    gap = difference(difference(room, vsg_gap), stage.shift(follower, False, follower_density))
    top = difference(stage.shift(follower, True, follower_density),
                     stage.handover(secondary, secondary_density, stage.saturation), RANGE_END - stage.saturation)
    return bottom, gap, top


@dataclass
class Choice:
    primary: float
    secondary: float
    follower: float
    results: dict

    def least(self):
        """Least margin over the corners, as (corner, value, margin name)."""
        figures = {corner: result[0] for corner, result in self.results.items()}
        corner, value = tables.worst(figures, "least")
        values = [margin.value for margin in self.results[corner][1]]
        return corner, value, MARGINS[values.index(min(values))]


def best_design(stages, primary, lengths, option, density_of=input_density):
    """Secondary and follower lengths that leave the most margin for a primary length."""
    best = None
    for secondary in lengths:
        for follower in lengths:
            design = (primary, secondary, follower, density_of)
            results = {name: stage.margins(design, option) for name, stage in stages.items()}
            choice = Choice(primary, secondary, follower, results)
            if best is None or choice.least()[1] > best.least()[1] + 1e-12:
                best = choice
    return best


def well_current(stage, length, density, forward):
    """Current one input device draws from its well at a forward bias, per the tables."""
    width = TAIL_CURRENT / 2 / density
    return width * stage.pfet.lookup("iwell_w", l=length, vds=stage.vdd - 2 * stage.saturation, vsb=-forward, vgs=0.0)


def load_rows(corner, folder=tables.FOLDER):
    """The rows of the bias core's own devices at one corner, as keyword arguments of Stage."""
    found = {"narrow": tables.load_narrow(corner, folder)}
    for kind, path, device, length in (
            ("saturated", sweep.saturated_path(folder, corner), sweep.NARROW_DEVICE, sweep.NARROW_LENGTH),
            ("pair", sweep.pair_path(folder, corner), sweep.PAIR_DEVICE, sweep.PAIR_LENGTH),
            ("mirror", sweep.mirror_path(folder, corner), sweep.MIRROR_DEVICE, sweep.MIRROR_LENGTH)):
        rows = tables.Table.read(path, f"{ROWS[kind]} of {device}", corner, sweep.CORE_COLUMNS)
        lengths = rows.axes["l"]
        if len(lengths) != 1 or not math.isclose(lengths[0], length, rel_tol=tables.EDGE):
            raise tables.TablesError(f"{path} should hold l = {length:g} only, not "
                                     f"{', '.join(f'{value:g}' for value in lengths)}")
        found[kind] = rows
    return found


def rows_of(stage, kind):
    found = getattr(stage, kind)
    if found is None:
        raise BiasError(f"the stage at {stage.corner.name} holds no {ROWS[kind]}")
    return found


def narrow_rows(stage):
    return rows_of(stage, "narrow")


def row_density(stage, kind, **point):
    """id_w of one kind of core rows at arrays of some of their axes; every other axis must hold one value.

    The rows are blended on a log scale in every axis given, so that this gives what a lookup in them gives."""
    rows = rows_of(stage, kind)

    def logarithm():
        density = rows.data["id_w"]
        if np.any(density <= 0):
            raise BiasError(f"{rows.describe()} holds a current at or below zero, which a log scale can't blend")
        return np.log(density)
    logs = stage.remember(("logarithm", kind), logarithm)

    # Bracket each given axis
    brackets = []
    for name in tables.AXES:
        axis = rows.axes[name]
        if name not in point:
            if len(axis) != 1:
                raise BiasError(f"{rows.describe()} holds {len(axis)} values of {name}, so a point must give it")
            brackets.append(((0, 1.0),))
            continue
        values = np.asarray(point[name], float)
        if np.any(values < axis[0] - tables.EDGE) or np.any(values > axis[-1] + tables.EDGE):
            raise tables.TablesError(f"{name} from {values.min():g} to {values.max():g} is outside {rows.describe()} "
                                     f"({axis[0]:g} to {axis[-1]:g})")
        upper = np.clip(np.searchsorted(axis, values), 1, len(axis) - 1)
        weight = np.clip((values - axis[upper - 1]) / (axis[upper] - axis[upper - 1]), 0.0, 1.0)
        brackets.append(((upper - 1, 1 - weight), (upper, weight)))

    # Blend the corners of the cell
    blended = 0.0
    for corner in itertools.product(*brackets):
        blended = blended + math.prod(weight for _, weight in corner) * logs[tuple(index for index, _ in corner)]
    return np.exp(blended)


def triode_density(stage, vgs, vsb):
    """id_w of the narrow unit at arrays of gate drive and body bias, from its triode rows."""
    return row_density(stage, "narrow", vsb=vsb, vgs=vgs)


def chain_profile(stage, vsg, potential, units):
    """Current of series pfet units of the narrow size from vdd, in triode, gates vsg below vdd and wells at vdd, with
    the bottom of the chain at each of an increasing array of potentials below vdd, the first of them 0.

    Where the channel sits v below vdd, a unit has gate drive vsg - v and body bias v, and its conductance is its
    triode current over the rows' drain voltage. The chain carries the integral of that conductance from 0 to the
    voltage across it, shared by its units. The rows hold the mean conductance over their 10 mV step, so each is read
    at the middle of that step, half a step nearer vdd than the unit's source."""
    read = potential - sweep.NARROW_VDS / 2

    # Hold the gate drive within the rows, which a read half a step above vdd passes at ff_hot
    drive = np.minimum(vsg - read, narrow_rows(stage).axes["vgs"][-1])
    swept = integrate.cumulative_trapezoid(triode_density(stage, drive, read), potential, initial=0.0)

    # Scale the integral to a current, which the chain equation makes proportional to it
    return swept * equations.CHAIN_CURRENT(S_id=1.0, W=sweep.NARROW_WIDTH, V_DS0=sweep.NARROW_VDS, N=units)


def chain_current(stage, vsg, across, units):
    """Current of the chain of chain_profile with a voltage across it."""
    if across <= 0:
        return 0.0
    potential = np.linspace(0.0, across, max(2, math.ceil(across / CHAIN_STEP) + 1))
    return float(chain_profile(stage, vsg, potential, units)[-1])


def diode_chain(stage, vsg, units):
    """Current of series narrow units from vdd with every gate on the bottom drain, vsg below vdd, and how far the
    source of the bottom unit sits below vdd.

    The units above the bottom one are in triode and carry the chain current. The bottom unit is saturated, with its
    own gate drive across it, and takes its current from the saturated rows. The integral of the triode rows does
    not hold across a saturated unit: at tt the bottom unit of mb2 carries 10.3 nA in ngspice, and the integral over
    its channel gives 12.5 nA."""
    lowest = float(rows_of(stage, "saturated").axes["vds"][0])
    if vsg < lowest:
        raise BiasError(f"a diode at VSG = {vsg * 1000:.0f} mV lies below the saturated rows, which start at "
                        f"{lowest * 1000:.0f} mV")

    # Place the bottom unit's source on a fixed grid, so that the grid does not move with vsg
    potential = np.arange(0.0, vsg - lowest + CHAIN_STEP / 2, CHAIN_STEP)
    potential = potential[potential <= vsg - lowest]
    drive = vsg - potential
    bottom = row_density(stage, "saturated", vds=drive, vsb=potential, vgs=drive) * sweep.NARROW_WIDTH
    if units == 1 or len(potential) == 1:
        return float(bottom[0]), 0.0
    upper = chain_profile(stage, vsg, potential, units - 1)

    # Find where the units above pass what the bottom unit passes, between two grid points
    excess = upper - bottom
    above = np.flatnonzero(excess >= 0)
    if len(above) == 0:
        raise BiasError(f"the upper units of a diode at VSG = {vsg * 1000:.0f} mV pass less than its bottom unit "
                        f"with {lowest * 1000:.0f} mV across it")
    index = above[0]
    share = -excess[index - 1] / (excess[index] - excess[index - 1])
    source = potential[index - 1] + share * (potential[index] - potential[index - 1])
    current = math.exp((1 - share) * math.log(bottom[index - 1]) + share * math.log(bottom[index]))
    return current, source


def diode_vsg(stage, current, units, feed=None):
    """VSG of series narrow units from vdd with every gate on the bottom drain, carrying current.

    feed, where given, is the share of the current that the device feeding the diode passes at its drain voltage,
    vdd - VSG above vss. Without it, a diode that carries less than the current with vdd across it returns vdd:
    whatever feeds it then holds its gate at vss."""
    def excess(vsg):
        delivered = current if feed is None else current * feed(stage.vdd - vsg)
        return diode_chain(stage, vsg, units)[0] - delivered

    # Bisect rather than interpolate: near the low end the bottom unit would have less across it than the rows hold
    low, high = float(rows_of(stage, "saturated").axes["vds"][0]), stage.vdd
    if excess(low) > 0:
        raise BiasError(f"a diode of {units} narrow units carries more than {current * 1e9:.3g} nA at "
                        f"VSG = {low * 1000:.0f} mV, the least that the saturated rows hold")
    if excess(high) <= 0:
        return high
    while high - low > DIODE_TOLERANCE:
        middle = 0.5 * (low + high)
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def device_diode(stage, kind, density, feed=None):
    """Gate voltage of a diode-connected pair or mirror device at a current density, its drain on its gate.

    feed, where given, is the share of the density that the device feeding the diode passes at its drain voltage,
    vdd less the gate voltage above vss."""
    rows = rows_of(stage, kind)

    def excess(gate):
        delivered = density if feed is None else density * feed(stage.vdd - gate)
        return float(row_density(stage, kind, vds=gate, vgs=gate)) - delivered

    low, high = float(rows.axes["vds"][0]), stage.vdd
    if excess(low) >= 0 or excess(high) <= 0:
        raise BiasError(f"{rows.describe()} holds no diode at {density * 1e9:.3g} nA/um between "
                        f"{low * 1000:.0f} mV and {high * 1000:.0f} mV")
    return optimize.brentq(excess, low, high, xtol=DIODE_TOLERANCE)


def copy_ratio(stage, vgs, drain, reference):
    """Current of a mirror device with its drain at drain over that of one at reference, both gates at vgs.

    Below the mirror rows' lowest drain voltage the current falls linearly to nothing at 0 V."""
    lowest = float(rows_of(stage, "mirror").axes["vds"][0])

    def density(vds):
        share = min(max(vds, 0.0) / lowest, 1.0)
        return float(row_density(stage, "mirror", vds=max(vds, lowest), vgs=vgs)) * share

    return density(drain) / density(reference)


def slope_factor(pfet, thermal, length, density, vds, ratio):
    """Eta of a pfet from the tables: the VSG that a density ratio moves, over VT ln(ratio)."""
    strong = pfet.lookup("vgs", l=length, vds=vds, vsb=0.0, id_w=density * ratio)
    weak = pfet.lookup("vgs", l=length, vds=vds, vsb=0.0, id_w=density)
    return (strong - weak) / (thermal * math.log(ratio))


def check_devices(core):
    """Refuse a core whose devices the core rows do not describe."""
    described = {
        "mb1": (sweep.NARROW_WIDTH, sweep.NARROW_LENGTH, "narrow triode rows"),
        "mb2": (sweep.NARROW_WIDTH, sweep.NARROW_LENGTH, "narrow triode rows"),
        "mb3": (sweep.PAIR_WIDTH, sweep.PAIR_LENGTH, "pair rows"),
        "mb4": (sweep.PAIR_WIDTH, sweep.PAIR_LENGTH, "pair rows"),
        "mb5": (sweep.MIRROR_WIDTH, sweep.MIRROR_LENGTH, "mirror rows"),
        "mb6": (sweep.MIRROR_WIDTH, sweep.MIRROR_LENGTH, "mirror rows"),
        "mb7": (sweep.MIRROR_WIDTH, sweep.MIRROR_LENGTH, "mirror rows"),
    }
    for name, (width, length, rows) in described.items():
        device = core["devices"][name]
        if not (math.isclose(device["w"], width) and math.isclose(device["l"], length)):
            raise BiasError(f"{name} has {device['w']:g} x {device['l']:g} um units, but the {rows} describe "
                            f"{width:g} x {length:g} um")


def bias_prediction(stage, core):
    """ib of the bias core, the current of mb4 and mb6: the root of ib = delta-VGS / R(mb1).

    mb5 and mb7 copy the current of the diode mb6 at their own drain voltages, vdd - VSG(mb3) and vdd - VSG(mb2),
    so that mb3 carries r5 ib and the diode mb2 r7 ib. Delta-VGS is VSG(mb3) less VSG(mb4) at those currents, eta
    VT ln(b r5) with eta read between their densities at the drain voltage of mb3, plus the shift of VSG(mb4) to its
    own drain voltage. R(mb1) is delta-VGS over the current of the mb1 chain with its gates VSG(mb2) below vdd. In
    weak inversion the conductance of mb1 grows almost in proportion to ib, so an error of 1% in any of these moves
    ib by 2% to 6%. The root is therefore bracketed and bisected on a log scale of ib, and a bracket without one
    fails."""
    check_devices(core)
    mb1, mb2, mb3, mb4, mb5, mb6, mb7 = (core["devices"][name] for name in ("mb1", "mb2", "mb3", "mb4", "mb5", "mb6", "mb7"))
    pair = rows_of(stage, "pair")
    thermal = stage.corner.thermal_voltage
    b = (mb4["w"] * mb4["units"]) / (mb3["w"] * mb3["units"])

    # Follow the loop once around from a trial ib
    def around(current):
        gate = device_diode(stage, "mirror", current / (mb6["w"] * mb6["units"]))

        def copy(drain):
            return copy_ratio(stage, gate, drain, gate)

        vsg_diode = diode_vsg(stage, current * mb7["units"] / mb6["units"], mb2["units"], feed=copy)
        vsg_pair = device_diode(stage, "pair", current * mb5["units"] / (mb6["units"] * mb3["w"] * mb3["units"]), feed=copy)
        copy_pair = copy(stage.vdd - vsg_pair) * mb5["units"] / mb6["units"]
        copy_diode = copy(stage.vdd - vsg_diode) * mb7["units"] / mb6["units"]

        # Read eta between the densities of mb4 and mb3 at the drain voltage of mb3
        density = current / (mb4["w"] * mb4["units"])
        eta = slope_factor(pair, thermal, mb4["l"], density, vsg_pair, b * copy_pair)
        same_drain = equations.DELTA_VGS(eta=eta, V_T=thermal, b=b * copy_pair)

        # Shift VSG(mb4) from the drain voltage of mb3 to its own, ns - ng
        drain = stage.vdd - same_drain - gate
        shift = (pair.lookup("vgs", l=mb4["l"], vds=vsg_pair, vsb=0.0, id_w=density)
                 - pair.lookup("vgs", l=mb4["l"], vds=drain, vsb=0.0, id_w=density))
        delta = equations.PAIR_DELTA_VGS(eta=eta, V_T=thermal, b=b, r_5=copy_pair, V_shift=shift)

        # Count mb1 as open once mb3 runs at no more than the density of mb4, as it does where mb5 leaves saturation
        carried = chain_current(stage, vsg_diode, delta, mb1["units"])
        resistance = delta / carried if carried > 0 else math.inf
        residual = equations.BIAS_RESIDUAL(eta=eta, V_T=thermal, b=b, r_5=copy_pair, V_shift=shift, R_mb1=resistance,
                                           I=current)
        return residual, {"ib": current, "eta": eta, "delta": delta, "resistance": resistance, "b": b,
                          "vsg_diode": vsg_diode, "vsg_pair": vsg_pair, "vgs_mirror": gate, "copy_pair": copy_pair,
                          "copy_diode": copy_diode, "shift": shift}

    # Bracket the root
    low, high = (math.log(bound) for bound in BIAS_BRACKET)
    low_residual, _ = around(BIAS_BRACKET[0])
    high_residual, _ = around(BIAS_BRACKET[1])
    if low_residual * high_residual > 0:
        raise BiasError(f"the bias core has no current between {BIAS_BRACKET[0] * 1e9:g} nA and {BIAS_BRACKET[1] * 1e9:g} nA "
                        f"at {stage.corner.name}: ib_found / ib - 1 is {low_residual:+.3g} at one end and "
                        f"{high_residual:+.3g} at the other")

    # Bisect on a log scale of ib
    while high - low > BIAS_TOLERANCE:
        middle = 0.5 * (low + high)
        residual, _ = around(math.exp(middle))
        if (residual > 0) == (low_residual > 0):
            low, low_residual = middle, residual
        else:
            high = middle
    _, found = around(math.exp(0.5 * (low + high)))

    # Read the body factor of mb4 at the root
    density = found["ib"] / (mb4["w"] * mb4["units"])
    gm_id = stage.pfet.lookup("gm_id", l=mb4["l"], vds=stage.vdd / 2, vsb=0.0, id_w=density)
    gmb_id = stage.pfet.lookup("gmb_id", l=mb4["l"], vds=stage.vdd / 2, vsb=0.0, id_w=density)
    return {**found, "body": 1 + gmb_id / gm_id}


def finding(title, choice):
    """One line of the findings: whether the best design meets all three margins at every corner."""
    corner, least, which = choice.least()
    design = f"primary L = {choice.primary:g} um, secondary L = {choice.secondary:g} um and a {choice.follower:g} um follower"
    bound = choice.results[corner][1][MARGINS.index(which)].bound
    if least >= 0 and bound in ("", ">"):
        return (f"- {title}. With {design}, all three margins hold at every corner. The least is "
                f"{least * 1000:+.0f} mV, the {which} margin at {corner}.")
    return (f"- {title}. No length meets all three margins at every corner. The best, {design}, leaves "
            f"{'less than ' if bound == '<' else ''}{least * 1000:+.0f} mV, the {which} margin at {corner}.")


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def least_text(choice):
    corner, value, which = choice.least()
    bound = choice.results[corner][1][MARGINS.index(which)].bound
    return f"{Value(value, bound).text()} ({which}, {corner})"


def introduction():
    return [
        "<!-- generated by make headroom (python3 -m hoist headroom) from the device tables; edit hoist/headroom.py, not this file -->",
        "# Input-stage headroom from the device tables\n",
        "This report asks whether a primary PMOS input pair and a second PMOS pair, whose gates NMOS source followers "
        "shift down, can together cover inputs from 50 mV to vdd - 50 mV at every corner of the specification, and with "
        "which well bias, current density and length. It also gives the off-state leakage, the bias core as the core "
        "rows predict it, the gate capacitance of a pfet_01v8 used as a capacitor, and the pair mismatch coefficient "
        "that the offset sizing uses.\n",
        "The figures come from the run of `make tables headroom` at the commit that holds this file. `make tables` runs "
        "one ngspice process per corner on the PDK's combined model library, the one that the sign-off benches load, with one finger of "
        f"{sweep.FINGER_WIDTH:g} um, and one process at tt with the mismatch models. CI makes the report again and fails "
        "when it differs from this file.\n",
    ]


def design_point(names, stages):
    return [
        "## Design point\n",
        "Every current source (the pair's tail, the folding sinks and the follower sinks) and the pair itself are given "
        f"{SATURATION_VT} VT to stay saturated. Each input device carries half the tail current, and its area is fixed by "
        "the offset budget, so its current density falls with its length.\n",
        markdown_table(["Quantity", "Value"], [
            ["Input range", f"{RANGE_END * 1000:g} mV to vdd - {RANGE_END * 1000:g} mV"],
            ["Tail current, one pair", f"{TAIL_CURRENT * 1e9:g} nA"],
            ["Area of one input device", f"{INPUT_AREA:g} um2"],
            ["Density of an input device", f"{TAIL_CURRENT / 2 * 1e9:g} nA x L / {INPUT_AREA:g} um2"],
            ["Follower", f"nfet_01v8, one {sweep.FINGER_WIDTH:g} um finger at {FOLLOWER_CURRENT * 1e9:g} nA, body at vss"],
            ["Saturation voltage", f"{SATURATION_VT} VT, " + ", ".join(f"{stages[name].saturation * 1000:.0f} mV at {name}" for name in names)],
            ["Forward well bias", f"at most {FORWARD_CLAMP * 1000:g} mV"],
        ]) + "\n",
        "The three margins are those of the Headroom section of the architecture, in mV. A design needs all three at or "
        "above zero at every corner.\n",
        markdown_table(["Margin", "Definition"], [
            ["Bottom end", "VSG + 50 mV - VDS(folding sink) - VDS(pair), with the input at 50 mV"],
            ["No gap", "vdd - VDS(tail) - VSG(primary) - shift - VDS(follower sink), where the primary pair hands over"],
            ["Top end", "shift - VSG(secondary) - VDS(tail) + 50 mV, with the input at vdd - 50 mV"],
        ]) + "\n",
        "Each VSG is taken at the device's real source-drain voltage, never from a diode connection. Where the pairs hand "
        "over and at the top end the source sits one saturation voltage below vdd and the drain one above vss. At the "
        "bottom end the source sits VSG above the 50 mV input. The shift is the follower's VGS with its body effect at "
        "the same point. A value written with < or > is a bound. It appears where a device passes more than its "
        "current at zero gate drive, so that its VSG is below 0 V, where the pair's drain comes within 10 mV of its "
        "source at the bottom end, or where the pair does not fit under its tail. The least margins and the findings "
        "rank a bound at its written value.\n",
    ]


def report(folder=tables.FOLDER, limits=corner_file.LIMITS, core_sizes="cells/bias_core.sizes.json"):
    """The whole report as markdown text."""
    corners = corner_file.read(limits)
    stages, loaded = {}, {}
    for corner in corners:
        loaded[corner.name] = (tables.load("pfet_01v8", corner.name, folder), tables.load("nfet_01v8", corner.name, folder))
        stages[corner.name] = Stage(corner, *loaded[corner.name], **load_rows(corner.name, folder))
        print(f"headroom: loaded the tables of {corner.name}", flush=True)
    names = [corner.name for corner in corners]
    lengths = [float(value) for value in stages[names[0]].pfet.axes["l"]]
    out = introduction()
    findings_at = len(out)
    out += design_point(names, stages)

    # Reference reading
    out.append("## VSG at the plan's reference density\n")
    out.append(f"VSG of one pfet_01v8 finger at {REFERENCE_DENSITY * 1e9:g} nA/um, diode-connected, well tied to the source, "
               "in V, for comparison with the first table in the Headroom section of the architecture.\n")
    rows = [[f"{length:g}"] + [stages[name].diode(length, REFERENCE_DENSITY).text(1, 3, sign=False) for name in names] for length in lengths]
    out.append(markdown_table(["L (um)"] + names, rows) + "\n")

    # VSG at the design density
    out.append("## VSG of the input device at its design density\n")
    out.append("VSG in V where the primary pair hands over to the secondary, well tied to the source.\n")
    rows = []
    for length in lengths:
        density = input_density(length)
        rows.append([f"{length:g}", f"{density * 1e9:.3g}"] + [stages[name].handover(length, density, 0.0).text(1, 3, sign=False) for name in names])
    out.append(markdown_table(["L (um)", "nA/um"] + names, rows) + "\n")

    # Margins under each well option
    out.append("## Margins\n")
    out.append("Each cell gives the bottom, gap and top margins in mV. The row gives the length of the primary pair. The "
               "secondary pair and the follower take the lengths that leave the most margin over all corners, since only "
               "the primary pair must meet the bottom end.\n")
    best = {}
    for option, title in OPTIONS.items():
        print(f"headroom: margins with the {option} option", flush=True)
        out.append(f"### {title}\n")
        out.append({
            "tied": "Each pair has its own n-well tied to its common source, so VSB = 0 everywhere.\n",
            "vdd": "The n-wells sit at vdd. The pair sees one saturation voltage of reverse bias where it hands over, and far more at the bottom end.\n",
            "generator": "A generator holds each well at a fixed voltage. At each corner the primary well takes the bias that "
                         "leaves the most margin, from the reverse bias of a well at vdd to "
                         f"{FORWARD_CLAMP * 1000:g} mV forward where the pairs hand over. The secondary well takes the "
                         "least forward bias that keeps the top end off the least margin. This is the best that any well-bias generator can do, so a "
                         "negative margin here rules the topology out.\n",
        }[option])
        rows, choices = [], []
        for length in lengths:
            choice = best_design(stages, length, lengths, option)
            choices.append(choice)
            cells = [f"{length:g}", f"{choice.secondary:g}", f"{choice.follower:g}"]
            cells += [" / ".join(value.text() for value in choice.results[name][1]) for name in names]
            rows.append(cells + [least_text(choice)])
        out.append(markdown_table(["L (um)", "Secondary L", "Follower L"] + names + ["Least"], rows) + "\n")
        best[option] = max(choices, key=lambda choice: choice.least()[1])

    # Well current of the generator option
    choice = best["generator"]
    out.append("### Well bias and well current of the generator\n")
    out.append(f"For the best design of the generator option (primary L = {choice.primary:g} um, secondary "
               f"L = {choice.secondary:g} um, follower L = {choice.follower:g} um), the forward bias of each well at the "
               "point where the pairs hand over (negative is reverse), and the current that one input device draws "
               "from its well there.\n")
    rows = []
    for name in names:
        _, _, forward, secondary = choice.results[name]
        primary_current = well_current(stages[name], choice.primary, input_density(choice.primary), forward)
        secondary_current = well_current(stages[name], choice.secondary, input_density(choice.secondary), secondary)
        rows.append([name, f"{forward * 1000:+.0f}", f"{primary_current * 1e9:.3g}", f"{secondary * 1000:+.0f}", f"{secondary_current * 1e9:.3g}"])
    out.append(markdown_table(["Corner", "Primary bias (mV)", "Primary well (nA)", "Secondary bias (mV)", "Secondary well (nA)"], rows) + "\n")
    out.append(f"The well current per um of width at L = {choice.primary:g} um, in pA/um, at the forward biases a generator "
               "may choose.\n")
    biases = [round(BIAS_STEP * step, 6) for step in range(10, round(FORWARD_CLAMP / BIAS_STEP) + 1, 10)]
    rows = []
    for name in names:
        stage = stages[name]
        rows.append([name] + [f"{stage.pfet.lookup('iwell_w', l=choice.primary, vds=stage.vdd - 2 * stage.saturation, vsb=-bias, vgs=0.0) * 1e12:.3g}"
                              for bias in biases])
    out.append(markdown_table(["Corner"] + [f"{bias * 1000:g} mV" for bias in biases], rows) + "\n")

    # Density scan
    out.append("## Density\n")
    out.append("The least margin over all corners in mV, with the well-bias generator, where both pairs run at a fixed "
               "current density instead of a fixed area.\n")
    rows = []
    for length in lengths:
        cells = [f"{length:g}"]
        for density in DENSITIES:
            cells.append(least_text(best_design(stages, length, lengths, "generator", lambda _, density=density: density)))
        rows.append(cells)
    out.append(markdown_table(["L (um)"] + [f"{density * 1e9:g} nA/um" for density in DENSITIES], rows) + "\n")

    # Saturation voltage
    out.append("## Saturation voltage\n")
    out.append("The least margin over all corners of the best design under each well option, in mV, when every current "
               "source and the pair are given 3 VT or 4 VT.\n")
    rows = []
    for option, title in OPTIONS.items():
        cells = [title]
        for count in SATURATION_CHOICES:
            trial = stages if count == SATURATION_VT else {
                name: Stage(stages[name].corner, *loaded[name], saturation_vt=count) for name in names}
            cells.append(max((best_design(trial, length, lengths, option) for length in lengths), key=lambda c: c.least()[1]))
        rows.append([cells[0]] + [f"{least_text(c)} at L = {c.primary:g} um" for c in cells[1:]])
    out.append(markdown_table(["Well", *(f"{count} VT" for count in SATURATION_CHOICES)], rows) + "\n")

    # Findings
    findings = ["## Findings\n"] + [finding(title, best[option]) for option, title in OPTIONS.items()]
    out.insert(findings_at, "\n".join(findings) + "\n")

    out += leakage(names, stages, lengths)
    out += bias_core(names, stages, core_sizes)
    out += capacitor(names, folder)
    out += pair_mismatch(folder)
    return "\n".join(out)


def leakage(names, stages, lengths):
    out = ["## Off-state leakage\n",
           "Drain current per um of width with the gate at the source and vdd across the device, well tied to the source, "
           "in pA/um.\n"]
    rows = []
    for device in sweep.DEVICES:
        for length in lengths:
            cells = [device, f"{length:g}"]
            for name in names:
                table = stages[name].nfet if device.startswith("n") else stages[name].pfet
                cells.append(f"{table.lookup('idrain_w', l=length, vds=stages[name].vdd, vsb=0.0, vgs=0.0) * 1e12:.3g}")
            rows.append(cells)
    out.append(markdown_table(["Device", "L (um)"] + names, rows) + "\n")
    for device in sweep.DEVICES:
        figures = {}
        for name in names:
            table = stages[name].nfet if device.startswith("n") else stages[name].pfet
            figures[name] = table.lookup("idrain_w", l=lengths[0], vds=stages[name].vdd, vsb=0.0, vgs=0.0)
        corner, value = tables.worst(figures, "greatest")
        out.append(f"The greatest leakage of a minimum-length {device} is {value * 1e9:.3g} nA/um, at {corner}.\n")
    return out


def bias_core(names, stages, core_sizes):
    core = sizes.load(core_sizes)
    resistor, diode = core["devices"]["mb1"], core["devices"]["mb2"]
    out = ["## Bias core from the core rows\n",
           "The bias core's delta-VGS (mb3 against mb4) sits across the series units of mb1, whose gates sit on the diode "
           "mb2. Here ib, the current of mb4 and of the mirror diode mb6, is solved from the rows that the tables hold of "
           "the core's own devices, since the kit bins its models by width and the 1 um rows miss the threshold of each.\n",
           f"The mirror rows sweep one {sweep.MIRROR_WIDTH:g} x {sweep.MIRROR_LENGTH:g} um {sweep.MIRROR_DEVICE}, the device "
           "of mb5, mb6 and mb7, over its gate and drain voltages. mb5 and mb7 copy mb6 at their own drain voltages, "
           "vdd - VSG(mb3) and vdd - VSG(mb2), so that mb3 carries r5 ib and mb2 r7 ib. The pair rows sweep one "
           f"{sweep.PAIR_WIDTH:g} x {sweep.PAIR_LENGTH:g} um {sweep.PAIR_DEVICE}, the device of mb3 and mb4. Delta-VGS is "
           "VSG(mb3) less VSG(mb4) at the currents they carry, eta VT ln(b r5) with eta read between their densities at "
           "the drain voltage of mb3, plus the shift of VSG(mb4) to its own drain voltage. The body factor comes from "
           "gmb/ID and gm/ID of mb4 in the 1 um rows.\n",
           f"The {resistor['units']} units of mb1 and the upper {diode['units'] - 1} of mb2 take the narrow triode rows, a "
           f"sweep of one {sweep.NARROW_WIDTH:g} x {sweep.NARROW_LENGTH:g} um pfet_01v8 with {sweep.NARROW_VDS * 1000:g} mV "
           "across it. Where the channel of a chain sits v below vdd, a unit has gate drive VSG - v and body bias v, and "
           "the chain carries the integral of its conductance over v, read at the middle of the rows' step and shared by "
           "its units. The bottom unit of mb2 is saturated, and takes its current from the saturated rows of the same unit "
           "instead, since the integral overshoots the kit's current across a saturated channel.\n",
           "R(mb1) is delta-VGS over the current of mb1 with its gates VSG(mb2) below vdd. ib is the root of delta-VGS "
           "over R(mb1), the equation that the sizing engine uses. The conductance of mb1 grows almost in proportion to "
           "ib, so an error of 1% in delta-VGS, in either chain or in either copy moves ib by 2% to 6%.\n"]
    predictions = {name: bias_prediction(stages[name], core) for name in names}
    reference = predictions[names[0]]["ib"]
    rows = []
    for name in names:
        value = predictions[name]
        rows.append([name, f"{value['copy_pair']:.3f}", f"{value['copy_diode']:.3f}", f"{value['delta'] * 1000:.1f}",
                     f"{value['eta']:.3f}", f"{value['body']:.3f}", f"{value['vsg_diode'] * 1000:.0f}",
                     f"{value['resistance'] / 1e6:.2f}", f"{value['ib'] * 1e9:.2f}", f"{value['ib'] / reference:.2f}"])
    out.append(markdown_table(["Corner", "r5", "r7", "delta-VGS (mV)", "eta", "Body factor", "VSG(mb2) (mV)",
                               "R(mb1) (Mohm)", "ib (nA)", f"ib / ib({names[0]})"], rows) + "\n")
    figures = {name: value["ib"] for name, value in predictions.items()}
    low, high = tables.worst(figures, "least"), tables.worst(figures, "greatest")
    out.append(f"The tables put ib between {low[1] / reference:.2f} times its {names[0]} value ({low[0]}) and "
               f"{high[1] / reference:.2f} times ({high[0]}).\n")
    return out


def capacitor(names, folder):
    out = ["## pfet_01v8 gate capacitor\n",
           f"Gate capacitance per area of a {sweep.CAPACITOR_SIDE:g} x {sweep.CAPACITOR_SIDE:g} um pfet_01v8 with source, "
           "drain and well tied, against the voltage of the gate above the well, in fF/um2.\n"]
    rows = []
    for name in names:
        curve = tables.load_capacitor(name, folder)
        rows.append([name] + [f"{curve.at(voltage) * 1e15:.2f}" for voltage in CAPACITOR_VOLTAGES])
    out.append(markdown_table(["Corner"] + [f"{voltage:+g} V" for voltage in CAPACITOR_VOLTAGES], rows) + "\n")
    return out


def pair_mismatch(folder):
    groups = mismatch.read(Path(folder) / "mismatch.csv")
    out = ["## Pair mismatch\n",
           f"Each size is {mismatch.SAMPLES} pairs of diode-connected devices in one run of the kit's tt mismatch models, "
           f"seed {mismatch.SEED}, so each device draws its own sample. The current density is "
           + " and ".join(f"{mismatch.DENSITY[device] * 1e9:g} nA/um for {device}" for device in sweep.DEVICES)
           + ". The pair coefficient A gives the offset sigma as A / sqrt(W L). It is fitted over three lengths with "
           f"{mismatch.FIT_FINGERS} fingers, and checked against a size left out of the fit.\n"]
    rows = []
    for device in sweep.DEVICES:
        result = mismatch.fit(groups, device)
        fitted = ", ".join(f"{sigma * 1000:.2f} at {fingers * sweep.FINGER_WIDTH:g}/{length:g}" for fingers, length, sigma, _ in result.points)
        fingers, length, measured, _ = result.check
        rows.append([device, f"{result.coefficient * 1000:.2f}", fitted, f"{fingers * sweep.FINGER_WIDTH:g}/{length:g}",
                     f"{result.predicted * 1000:.2f}", f"{measured * 1000:.2f}", f"{result.predicted / measured:.2f}"])
    out.append(markdown_table(["Device", "A (mV um)", "Sigma at the fit sizes (mV at W/L)", "Check size", "Predicted (mV)", "Measured (mV)", "Ratio"], rows) + "\n")
    out.append(f"With {mismatch.SAMPLES} samples a sigma carries a standard error of about 11%.\n")
    return out


def write(path, folder=tables.FOLDER):
    text = report(folder)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    print(f"headroom: wrote {path}", flush=True)
