"""Device tables and their lookup"""

import math
from pathlib import Path

import numpy as np

from . import sweep

AXES = ("l", "vds", "vsb", "vgs")
LOG_COLUMNS = {"id_w", "sth_w", "sfl_w"}
EDGE = 1e-9
CACHE_SIZE = 100000
FOLDER = Path("build/tables")


class TablesError(ValueError):
    """A table that can't be read, or a lookup outside it."""


def _number(text, column, where):
    try:
        return float(text)
    except ValueError:
        raise TablesError(f"{where}: can't read {text!r} in column {column}") from None


def _read_rows(path, required):
    """Header and rows of a CSV table with '#' comment lines."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise TablesError(f"no device table at {path}; run make tables") from None
    lines = [(number, line) for number, line in enumerate(lines, 1) if line.strip() and not line.startswith("#")]
    if not lines:
        raise TablesError(f"{path} holds no header and no rows")
    header = [name.strip() for name in lines[0][1].split(",")]
    missing = [name for name in required if name not in header]
    if missing:
        raise TablesError(f"{path} lacks column {', '.join(missing)}")
    rows = []
    for number, line in lines[1:]:
        fields = line.split(",")
        where = f"{path} line {number}"
        if len(fields) != len(header):
            raise TablesError(f"{where}: expected {len(header)} values, found {len(fields)}")
        rows.append([_number(text, column, where) for text, column in zip(fields, header)])
    if not rows:
        raise TablesError(f"{path} holds a header but no rows")
    return header, np.array(rows)


def _bracket(values, x, name, owner, logarithmic=False):
    """Indices and weight of x between two grid values, on a log scale if asked."""
    low, high = values[0], values[-1]
    if not math.isfinite(x) or x < low * (1 - EDGE) - EDGE or x > high * (1 + EDGE) + EDGE:
        raise TablesError(f"{name} = {x:g} is outside {owner} ({low:g} to {high:g})")
    if logarithmic:
        values, x = np.log(values), math.log(min(max(x, low), high))
    if len(values) == 1:
        return 0, 0, 0.0
    upper = int(np.clip(np.searchsorted(values, x), 1, len(values) - 1))
    lower = upper - 1
    weight = (x - values[lower]) / (values[upper] - values[lower])
    return lower, upper, float(np.clip(weight, 0.0, 1.0))


def _blend(samples, weights, logarithmic):
    if logarithmic and np.all(samples > 0):
        return np.exp(np.tensordot(weights, np.log(samples), axes=1))
    return np.tensordot(weights, samples, axes=1)


def _branch(curve):
    """Start of the strictly monotonic stretch that ends at the top of the gate sweep."""
    steps = np.diff(curve)
    if len(steps) == 0 or steps[-1] == 0 or not np.isfinite(steps[-1]):
        return len(curve) - 1
    sense = np.sign(steps[-1])
    start = len(steps) - 1
    while start > 0 and np.sign(steps[start - 1]) == sense and np.isfinite(steps[start - 1]):
        start -= 1
    return start


class Table:
    """The table of one device at one corner, on a full grid of length, vds, vsb and vgs."""

    def __init__(self, device, corner, axes, data, source):
        self.device = device
        self.corner = corner
        self.axes = axes
        self.data = data
        self.source = source
        self.curves = {}
        self.branches = {}

    @classmethod
    def read(cls, path, device="", corner="", names=sweep.COLUMNS):
        path = Path(path)
        header, rows = _read_rows(path, names)
        columns = {name: rows[:, header.index(name)] for name in names}
        axes = {name: np.unique(columns[name]) for name in AXES}
        shape = tuple(len(axes[name]) for name in AXES)
        if len(rows) != math.prod(shape):
            raise TablesError(f"{path} holds {len(rows)} rows, but its grid of {' x '.join(map(str, shape))} needs {math.prod(shape)}")
        keys = np.lexsort(tuple(columns[name] for name in reversed(AXES)))
        points = np.column_stack([columns[name][keys] for name in AXES])
        expected = np.stack(np.meshgrid(*(axes[name] for name in AXES), indexing="ij"), axis=-1).reshape(-1, len(AXES))
        if not np.array_equal(points, expected):
            raise TablesError(f"{path} repeats a bias point and lacks another")
        data = {name: columns[name][keys].reshape(shape) for name in names if name not in AXES}
        return cls(device or path.stem, corner, axes, data, path)

    def describe(self):
        return f"the table of {self.device} at {self.corner}" if self.corner else f"the table {self.source}"

    def curve(self, column, l, vds, vsb=0.0):
        """A column against the gate sweep, interpolated in length, vds and vsb."""
        if column == "vgs":
            return self.axes["vgs"].copy()
        if column not in self.data:
            raise TablesError(f"{self.describe()} has no column {column!r}")
        key = (column, float(l), float(vds), float(vsb))
        if key not in self.curves:
            if len(self.curves) > CACHE_SIZE:
                self.curves.clear()
            self.curves[key] = self._interpolate(column, l, vds, vsb)
            self.curves[key].setflags(write=False)
        return self.curves[key]

    def _interpolate(self, column, l, vds, vsb):
        owner = self.describe()
        length = _bracket(self.axes["l"], l, "l", owner, logarithmic=True)
        drain = _bracket(self.axes["vds"], vds, "vds", owner)
        body = _bracket(self.axes["vsb"], vsb, "vsb", owner)
        samples, weights = [], []
        for i, wi in ((length[0], 1 - length[2]), (length[1], length[2])):
            for j, wj in ((drain[0], 1 - drain[2]), (drain[1], drain[2])):
                for k, wk in ((body[0], 1 - body[2]), (body[1], body[2])):
                    samples.append(self.data[column][i, j, k])
                    weights.append(wi * wj * wk)
        return _blend(np.array(samples), np.array(weights), column in LOG_COLUMNS)

    def lookup(self, out, l, vds, vsb=0.0, **given):
        """One column at a point given by vgs or by any other column, in the manner of the gm/ID method."""
        if len(given) != 1:
            raise TablesError(f"give exactly one of vgs or a column to look up {out!r} against, not {sorted(given) or 'none'}")
        name, value = next(iter(given.items()))
        value = float(value)
        result = self.curve(out, l, vds, vsb)
        source = self.curve(name, l, vds, vsb)
        where = f"{self.describe()} at l={l:g}, vds={vds:g}, vsb={vsb:g}"
        whole = (float(np.nanmin(source)), float(np.nanmax(source)))
        key = (name, float(l), float(vds), float(vsb))
        if key not in self.branches:
            if len(self.branches) > CACHE_SIZE:
                self.branches.clear()
            self.branches[key] = _branch(source)
        start = self.branches[key]
        source, result = source[start:], result[start:]
        if len(source) < 2:
            raise TablesError(f"{name} is not monotonic in vgs anywhere in {where}")
        if name in LOG_COLUMNS:
            if value <= 0 or np.any(source <= 0):
                raise TablesError(f"{name} = {value:g} can't be looked up on a log scale in {where}")
            source, value = np.log(source), math.log(value)
        if source[0] > source[-1]:
            source, result = source[::-1], result[::-1]
        low, high = source[0], source[-1]
        if not math.isfinite(value) or value < low - EDGE or value > high + EDGE:
            shown = (math.exp(value), math.exp(low), math.exp(high)) if name in LOG_COLUMNS else (value, low, high)
            if start > 0 and whole[0] <= shown[0] <= whole[1]:
                raise TablesError(f"{name} is not monotonic in vgs in {where}: {name} = {shown[0]:g} lies outside "
                                  f"the stretch from {shown[1]:g} to {shown[2]:g} that reaches the top of the sweep")
            raise TablesError(f"{name} = {shown[0]:g} is outside the range {shown[1]:g} to {shown[2]:g} that {where} reaches")
        if out in LOG_COLUMNS and np.all(result > 0):
            return float(math.exp(np.interp(value, source, np.log(result))))
        return float(np.interp(value, source, result))


class NarrowTable(Table):
    """Triode rows of one narrow unit at its single length and drain voltage, looked up at vsb and vgs."""

    def lookup(self, out, vsb=0.0, l=None, vds=None, **given):
        l = self.axes["l"][0] if l is None else l
        vds = self.axes["vds"][0] if vds is None else vds
        return super().lookup(out, l, vds, vsb, **given)


class Capacitor:
    """The gate capacitance per area of a pfet_01v8 against its gate-to-well voltage."""

    def __init__(self, corner, voltage, capacitance, source):
        self.corner = corner
        self.voltage = voltage
        self.capacitance = capacitance
        self.source = source

    @classmethod
    def read(cls, path, corner=""):
        header, rows = _read_rows(path, sweep.CAPACITOR_COLUMNS)
        order = np.argsort(rows[:, header.index("vgw")])
        voltage = rows[order, header.index("vgw")]
        if len(np.unique(voltage)) != len(voltage):
            raise TablesError(f"{path} repeats a gate-to-well voltage")
        return cls(corner, voltage, rows[order, header.index("cgg_um2")], Path(path))

    def at(self, vgw):
        if vgw < self.voltage[0] - EDGE or vgw > self.voltage[-1] + EDGE:
            raise TablesError(f"vgw = {vgw:g} is outside {self.source} ({self.voltage[0]:g} to {self.voltage[-1]:g})")
        return float(np.interp(vgw, self.voltage, self.capacitance))


def load(device, corner, folder=FOLDER):
    if device not in sweep.DEVICES:
        raise TablesError(f"no tables are made for device {device!r}; the tables hold {', '.join(sweep.DEVICES)}")
    return Table.read(sweep.table_path(folder, device, corner), device, corner)


def load_capacitor(corner, folder=FOLDER):
    return Capacitor.read(sweep.capacitor_path(folder, corner), corner)


def load_narrow(corner, folder=FOLDER):
    """The narrow triode rows of one corner, refused unless they hold the sweep's one length and drain voltage."""
    path = sweep.narrow_path(folder, corner)
    found = NarrowTable.read(path, f"narrow {sweep.NARROW_DEVICE}", corner, sweep.NARROW_COLUMNS)
    for axis, expected in (("l", sweep.NARROW_LENGTH), ("vds", sweep.NARROW_VDS)):
        values = found.axes[axis]
        if len(values) != 1 or not math.isclose(values[0], expected, rel_tol=EDGE):
            raise TablesError(f"{path} should hold {axis} = {expected:g} only, not {', '.join(f'{value:g}' for value in values)}")
    return found


def worst(figures, sense):
    """The corner of the least or the greatest figure, as (corner, value); the first wins a tie."""
    if sense not in ("least", "greatest"):
        raise TablesError(f"sense must be 'least' or 'greatest', not {sense!r}")
    if not figures:
        raise TablesError("no figures to pick the worst corner from")
    missing = [corner for corner, value in figures.items() if value is None or not math.isfinite(value)]
    if missing:
        raise TablesError(f"no finite figure at {', '.join(missing)}")
    pick = min if sense == "least" else max
    corner = pick(figures, key=figures.get)
    return corner, figures[corner]
