"""Device sweeps in ngspice"""

import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import sizes

DEVICES = ("nfet_01v8", "pfet_01v8")
FINGER_WIDTH = 1.0
CAPACITOR_SIDE = 5.0
CAPACITOR_STOP = 1.26
PROCESS_TIMEOUT = 3600

# Narrow triode rows: one series unit of the bias core's triode resistor mb1 and of its gate diode mb2
NARROW_DEVICE = "pfet_01v8"
NARROW_WIDTH = 0.42
NARROW_LENGTH = 10.0
NARROW_VDS = 0.01

# Step the body by 20 mV from -0.4 V to 1.26 V: the chains read the rows at every channel potential they span, and
# the log blend across the 0.25 V steps of the main grid left the mb1 chain a further 0.3% to 0.6% short
NARROW_VSB = tuple(round(-0.4 + 0.02 * step, 6) for step in range(84))

# Saturated copies of the narrow unit, for the bottom unit of a diode chain
SATURATED_VDS = (0.2, 0.4, 0.6, 0.8, 1.0, 1.26)

# Core rows: the bias core's pair and mirror devices as drawn, since the kit bins its models by width
PAIR_DEVICE = "pfet_01v8"
PAIR_WIDTH = 8.0
PAIR_LENGTH = 4.0
MIRROR_DEVICE = "nfet_01v8"
MIRROR_WIDTH = 4.0
MIRROR_LENGTH = 16.0

# Step the drain by 10 mV up to 0.2 V, where a copy in weak inversion still leaves saturation, and by 50 mV above
CORE_VDS = tuple(round(0.01 * step, 6) for step in range(1, 21)) + tuple(round(0.2 + 0.05 * step, 6) for step in range(1, 22))

# One finger's junctions as a drawn device has them: 0.29 um of diffusion on each side
DIFFUSION = 0.29

OPERATING = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cgso", "cgdo", "capbd", "capbs")
COLUMNS = (
    "l", "vds", "vsb", "vgs", "id_w", "idrain_w", "gm_id", "gds_id", "gmb_id", "vth", "vdsat",
    "cgg_w", "cgs_w", "cgd_w", "cdb_w", "csb_w", "iwell_w", "sth_w", "sfl_w",
)
CAPACITOR_COLUMNS = ("vgw", "cgg_um2")
NARROW_COLUMNS = ("l", "vds", "vsb", "vgs", "id_w")
CORE_COLUMNS = ("l", "vds", "vsb", "vgs", "id_w")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class SweepError(RuntimeError):
    """A sweep that did not run or gave unreadable output."""


@dataclass(frozen=True)
class Grid:
    """Bias points of a table; the corner's supply is added to the drain voltages."""

    lengths: tuple = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0, 8.0)
    vds: tuple = (0.01, 0.05, 0.1, 0.2, 0.4, 0.6, 0.9)
    vsb: tuple = (-0.4, -0.3, -0.2, -0.1, 0.0, 0.25, 0.5, 0.8, 1.26)
    vgs_step: float = 0.01
    vgs_stop: float = 1.26

    def vgs_values(self):
        count = round(self.vgs_stop / self.vgs_step)
        return np.round(np.arange(count + 1) * self.vgs_step, 6)

    def vds_values(self, corner):
        return tuple(sorted(set(self.vds) | {corner.vdd}))


FULL = Grid()
COARSE = Grid(lengths=(0.15, 0.5, 1.0, 8.0), vds=(0.01, 0.1, 0.6), vsb=(-0.3, 0.0, 0.25))


def instance(device, index):
    return f"x{device[0]}{index}"


def operating_vector(device, index, name):
    return f"@m.{instance(device, index)}.msky130_fd_pr__{device}[{name}]"


def noise_vectors(device, index):
    stem = f"onoise.m.{instance(device, index)}.msky130_fd_pr__{device}"
    return [f"{stem}.id", f"{stem}.1overf"]


def dc_vectors(grid):
    vectors = []
    for device in DEVICES:
        for index in range(len(grid.lengths)):
            vectors += [operating_vector(device, index, name) for name in OPERATING]
            vectors += [f"i(vd{device[0]}{index})", f"i(vb{device[0]}{index})"]
    return vectors


def all_noise_vectors(grid):
    return [vector for device in DEVICES for index in range(len(grid.lengths)) for vector in noise_vectors(device, index)]


def capacitor_vectors():
    return [f"@m.xcap.msky130_fd_pr__pfet_01v8[{name}]" for name in ("cgg", "cgso", "cgdo")]


def narrow_vectors():
    return [f"@m.xnarrow.msky130_fd_pr__{NARROW_DEVICE}[id]"]


def saturated_vectors():
    return [f"@m.xsaturated{index}.msky130_fd_pr__{NARROW_DEVICE}[id]" for index in range(len(SATURATED_VDS))]


def core_vectors():
    return [f"@m.xpair.msky130_fd_pr__{PAIR_DEVICE}[id]", f"@m.xmirror.msky130_fd_pr__{MIRROR_DEVICE}[id]"]


def core_vds(corner):
    """Drain voltages of the core rows, the corner's supply among them."""
    return tuple(sorted(set(CORE_VDS) | {corner.vdd}))


def library(kit):
    try:
        root = sizes.kit_root(kit)
    except sizes.SizesError as error:
        raise SweepError(str(error)) from None
    path = root / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SweepError(f"kit {kit!r} has no ngspice library at {path}")
    return path


def finger_junctions(width):
    """Junctions of a one-finger device, with a finger's diffusion on each side."""
    area = DIFFUSION * width
    perimeter = 2 * (width + DIFFUSION)
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def corner_deck(corner, grid, kit):
    """One deck that loads the models once and sweeps both devices at every bias."""
    lines = [
        f"* hoist device tables at {corner.name}",
        f'.lib "{library(kit)}" {corner.process}',
        f".temp {corner.temp}",
        "",
        "* Lower the junction conductance floor: the default of 1e-12 S passes 1 pA per um at vdd",
        "* and hides the off-state current of a cold device.",
        ".option gmin=1e-15",
        "",
        "* Bias sources; the pfet side mirrors them below ground",
        "vgate gate 0 dc 0 ac 1",
        "vdrain drain 0 dc 0",
        "vbody body 0 dc 0",
        "egatep gatep 0 gate 0 -1",
        "edrainp drainp 0 drain 0 -1",
        "ebodyp bodyp 0 body 0 -1",
    ]

    # Chain every drain current into one noise output through unit transresistances
    previous = "0"
    junctions = finger_junctions(FINGER_WIDTH)
    for device in DEVICES:
        suffix = "" if device.startswith("n") else "p"
        lines += ["", f"* {device} at each length"]
        for index, length in enumerate(grid.lengths):
            tag = f"{device[0]}{index}"
            lines += [
                f"{instance(device, index)} d{tag} gate{suffix} 0 b{tag} sky130_fd_pr__{device} w={FINGER_WIDTH:g} l={length:g} {junctions}",
                f"vd{tag} drain{suffix} d{tag} 0",
                f"vb{tag} body{suffix} b{tag} 0",
                f"h{tag} o{tag} {previous} vd{tag} 1",
            ]
            previous = f"o{tag}"

    lines += [
        "",
        "* pfet gate capacitor, source, drain and well at ground",
        "vcap capgate 0 dc 0",
        f"xcap 0 capgate 0 0 sky130_fd_pr__pfet_01v8 w={CAPACITOR_SIDE:g} l={CAPACITOR_SIDE:g}",
        "",
        f"* Narrow {NARROW_DEVICE} unit in triode on its own sources, mirrored below ground",
        "vnarrowgate narrowgate 0 dc 0",
        f"vnarrowdrain narrowdrain 0 dc {NARROW_VDS:g}",
        "vnarrowbody narrowbody 0 dc 0",
        "enarrowgate narrowgatep 0 narrowgate 0 -1",
        "enarrowdrain narrowdrainp 0 narrowdrain 0 -1",
        "enarrowbody narrowbodyp 0 narrowbody 0 -1",
        f"xnarrow narrowdrainp narrowgatep 0 narrowbodyp sky130_fd_pr__{NARROW_DEVICE} w={NARROW_WIDTH:g} l={NARROW_LENGTH:g} "
        + finger_junctions(NARROW_WIDTH),
    ]

    # Copies of the narrow unit on the same gate and body, each at a drain voltage that saturates it
    for index, vds in enumerate(SATURATED_VDS):
        lines += [
            f"vsaturated{index} saturated{index} 0 dc {-vds:g}",
            f"xsaturated{index} saturated{index} narrowgatep 0 narrowbodyp sky130_fd_pr__{NARROW_DEVICE} w={NARROW_WIDTH:g} "
            f"l={NARROW_LENGTH:g} " + finger_junctions(NARROW_WIDTH),
        ]

    lines += [
        "",
        "* Pair and mirror devices of the bias core on shared sources, the pfet mirrored below ground",
        "vcoregate coregate 0 dc 0",
        "vcoredrain coredrain 0 dc 0",
        "ecoregate coregatep 0 coregate 0 -1",
        "ecoredrain coredrainp 0 coredrain 0 -1",
        f"xpair coredrainp coregatep 0 0 sky130_fd_pr__{PAIR_DEVICE} w={PAIR_WIDTH:g} l={PAIR_LENGTH:g} {finger_junctions(PAIR_WIDTH)}",
        f"xmirror coredrain coregate 0 0 sky130_fd_pr__{MIRROR_DEVICE} w={MIRROR_WIDTH:g} l={MIRROR_LENGTH:g} "
        + finger_junctions(MIRROR_WIDTH),
        "",
        ".control",
        "set wr_singlescale",
        "set appendwrite",
        "save " + " ".join(capacitor_vectors()),
        f"dc vcap {-CAPACITOR_STOP} {CAPACITOR_STOP} {grid.vgs_step}",
        "wrdata capacitor.txt " + " ".join(capacitor_vectors()),
        "destroy all",
        "delete all",
    ]

    # Sweep the narrow unit's gate at each body bias
    for body_index, vsb in enumerate(NARROW_VSB):
        lines += [
            f"alter vnarrowbody dc = {-vsb:g}",
            "save " + " ".join(narrow_vectors() + saturated_vectors()),
            f"dc vnarrowgate 0 {grid.vgs_stop:g} {grid.vgs_step:g}",
            f"wrdata narrow_{body_index}.txt " + " ".join(narrow_vectors()),
            f"wrdata saturated_{body_index}.txt " + " ".join(saturated_vectors()),
            "destroy all",
            "delete all",
        ]

    # Sweep the gates of the core devices at each drain voltage
    for drain_index, vds in enumerate(core_vds(corner)):
        lines += [
            f"alter vcoredrain dc = {vds:g}",
            "save " + " ".join(core_vectors()),
            f"dc vcoregate 0 {grid.vgs_stop:g} {grid.vgs_step:g}",
            f"wrdata core_{drain_index}.txt " + " ".join(core_vectors()),
            "destroy all",
            "delete all",
        ]

    # Sweep the gate at each drain and body bias, then take the noise point by point
    # Clear the save list before each noise loop: it would hide the noise vectors.
    count = len(grid.vgs_values())
    for body_index, vsb in enumerate(grid.vsb):
        for drain_index, vds in enumerate(grid.vds_values(corner)):
            tag = f"{body_index}_{drain_index}"
            lines += [
                f"alter vbody dc = {-vsb:g}",
                f"alter vdrain dc = {vds:g}",
                "save " + " ".join(dc_vectors(grid)),
                f"dc vgate 0 {grid.vgs_stop:g} {grid.vgs_step:g}",
                f"wrdata dc_{tag}.txt " + " ".join(dc_vectors(grid)),
                "destroy all",
                "delete all",
                "let point = 0",
                f"dowhile point lt {count}",
                f"let gate_voltage = point * {grid.vgs_step:g}",
                "alter vgate dc = gate_voltage",
                f"noise v({previous}) vgate lin 1 1 1 1",
                f"wrdata noise_{tag}.txt " + " ".join(all_noise_vectors(grid)),
                "let point = point + 1",
                "destroy all",
                "end",
                "alter vgate dc = 0",
            ]
    lines += ["echo hoist sweep done", ".endc", ".end", ""]
    return "\n".join(lines)


def read_columns(path, rows, columns, log):
    """A wrdata file of a known shape, or a clear error."""
    if not path.is_file():
        raise SweepError(f"ngspice wrote no {path.name}; see {log}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SweepError(f"{path} is garbled: {error}") from None
    if data.shape != (rows, columns):
        raise SweepError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} values, expected {rows} of {columns}; see {log}")
    return data


def start(folder, deck):
    """Start ngspice on a deck in a fresh folder of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        if old.is_file():
            old.unlink()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    log = open(folder / "ngspice.log", "w")
    try:
        return subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise SweepError("ngspice is not installed") from None
    finally:
        log.close()


def wait(runs):
    """Wait for every run, reporting each as it ends; any failure fails all."""
    begun = time.monotonic()
    failed = []
    for name, (process, folder) in runs.items():
        try:
            status = process.wait(timeout=max(1.0, PROCESS_TIMEOUT - (time.monotonic() - begun)))
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            failed.append(f"{name} did not end within {PROCESS_TIMEOUT} s")
            continue
        log = (folder / "ngspice.log").read_text(errors="replace")
        if status != 0 or "hoist sweep done" not in log:
            failed.append(f"{name} failed (exit {status}); see {folder / 'ngspice.log'}")
        print(f"tables: {name} ended after {time.monotonic() - begun:.0f} s", flush=True)
    if failed:
        raise SweepError("; ".join(failed))


def collect(corner, grid, folder):
    """Turn one corner's wrdata files into a table per device and the capacitor curve."""
    log = folder / "ngspice.log"
    vgs = grid.vgs_values()
    count = len(vgs)
    lengths = grid.lengths
    per_device = len(OPERATING) + 2
    dc_width = 1 + len(DEVICES) * len(lengths) * per_device
    noise_width = 1 + len(DEVICES) * len(lengths) * 2
    rows = {device: [] for device in DEVICES}
    for body_index, vsb in enumerate(grid.vsb):
        for drain_index, vds in enumerate(grid.vds_values(corner)):
            tag = f"{body_index}_{drain_index}"
            dc = read_columns(folder / f"dc_{tag}.txt", count, dc_width, log)
            noise = read_columns(folder / f"noise_{tag}.txt", count, noise_width, log)
            if not np.allclose(dc[:, 0], vgs, atol=1e-9):
                raise SweepError(f"{folder / f'dc_{tag}.txt'} does not sweep the gate over the grid")
            for device_index, device in enumerate(DEVICES):
                sign = 1.0 if device.startswith("n") else -1.0
                for length_index, length in enumerate(lengths):
                    position = device_index * len(lengths) + length_index
                    base = 1 + position * per_device
                    values = dict(zip(OPERATING, dc[:, base:base + len(OPERATING)].T))
                    drain_current = sign * dc[:, base + len(OPERATING)]
                    well_current = sign * dc[:, base + len(OPERATING) + 1]
                    thermal = noise[:, 1 + 2 * position] ** 2
                    flicker = noise[:, 2 + 2 * position] ** 2
                    current = values["id"]
                    with np.errstate(divide="ignore", invalid="ignore"):
                        table = np.column_stack([
                            np.full(count, length), np.full(count, vds), np.full(count, vsb), vgs,
                            current / FINGER_WIDTH, drain_current / FINGER_WIDTH,
                            values["gm"] / current, values["gds"] / current, values["gmbs"] / current,
                            values["vth"], values["vdsat"],
                            (values["cgg"] + values["cgso"] + values["cgdo"]) / FINGER_WIDTH,
                            (values["cgso"] - values["cgs"]) / FINGER_WIDTH,
                            (values["cgdo"] - values["cgd"]) / FINGER_WIDTH,
                            values["capbd"] / FINGER_WIDTH, values["capbs"] / FINGER_WIDTH,
                            well_current / FINGER_WIDTH, thermal / FINGER_WIDTH, flicker / FINGER_WIDTH,
                        ])
                    rows[device].append(table)
    capacitor = read_columns(folder / "capacitor.txt", 2 * round(CAPACITOR_STOP / grid.vgs_step) + 1, 4, log)
    area = CAPACITOR_SIDE * CAPACITOR_SIDE
    curve = np.column_stack([capacitor[:, 0], capacitor[:, 1:4].sum(axis=1) / area])
    return {device: np.vstack(parts) for device, parts in rows.items()}, curve


def collect_unit(grid, folder, prefix, drains):
    """Turn one corner's sweeps of the narrow unit into rows per um of its width, a block for each drain voltage."""
    log = folder / "ngspice.log"
    vgs = grid.vgs_values()
    count = len(vgs)
    parts = []
    for body_index, vsb in enumerate(NARROW_VSB):
        path = folder / f"{prefix}_{body_index}.txt"
        data = read_columns(path, count, 1 + len(drains), log)
        if not np.allclose(data[:, 0], vgs, atol=1e-9):
            raise SweepError(f"{path} does not sweep the gate over the grid")
        for index, vds in enumerate(drains):
            parts.append(np.column_stack([np.full(count, NARROW_LENGTH), np.full(count, vds), np.full(count, vsb), vgs,
                                          data[:, 1 + index] / NARROW_WIDTH]))
    return np.vstack(parts)


def collect_narrow(grid, folder):
    """Triode rows of the narrow unit."""
    return collect_unit(grid, folder, "narrow", (NARROW_VDS,))


def collect_saturated(grid, folder):
    """Saturated rows of the narrow unit."""
    return collect_unit(grid, folder, "saturated", SATURATED_VDS)


def collect_core(corner, grid, folder):
    """Turn one corner's core sweeps into rows per um of width of the pair device and of the mirror device."""
    log = folder / "ngspice.log"
    vgs = grid.vgs_values()
    count = len(vgs)
    pair, mirror = [], []
    for drain_index, vds in enumerate(core_vds(corner)):
        path = folder / f"core_{drain_index}.txt"
        data = read_columns(path, count, 1 + len(core_vectors()), log)
        if not np.allclose(data[:, 0], vgs, atol=1e-9):
            raise SweepError(f"{path} does not sweep the gate over the grid")
        pair.append(np.column_stack([np.full(count, PAIR_LENGTH), np.full(count, vds), np.zeros(count), vgs,
                                     data[:, 1] / PAIR_WIDTH]))
        mirror.append(np.column_stack([np.full(count, MIRROR_LENGTH), np.full(count, vds), np.zeros(count), vgs,
                                       data[:, 2] / MIRROR_WIDTH]))
    return np.vstack(pair), np.vstack(mirror)


def order(table):
    """Sort rows by length, drain voltage, body voltage and gate voltage."""
    keys = np.lexsort((table[:, 3], table[:, 2], table[:, 1], table[:, 0]))
    return table[keys]


def write_csv(path, header, columns, table):
    with open(path, "w") as out:
        out.write(f"# {header}\n")
        out.write(",".join(columns) + "\n")
        for row in table:
            out.write(",".join(f"{value:.6g}" for value in row) + "\n")


def table_path(folder, device, corner_name):
    return Path(folder) / f"{device}_{corner_name}.csv"


def capacitor_path(folder, corner_name):
    return Path(folder) / f"pfet_capacitor_{corner_name}.csv"


def narrow_path(folder, corner_name):
    return Path(folder) / f"{NARROW_DEVICE}_narrow_{corner_name}.csv"


def saturated_path(folder, corner_name):
    return Path(folder) / f"{NARROW_DEVICE}_saturated_{corner_name}.csv"


def pair_path(folder, corner_name):
    return Path(folder) / f"{PAIR_DEVICE}_pair_{corner_name}.csv"


def mirror_path(folder, corner_name):
    return Path(folder) / f"{MIRROR_DEVICE}_mirror_{corner_name}.csv"


def generate(corners, out="build/tables", grid=FULL, kit="sky130A", extra=None):
    """Run one ngspice process per corner in parallel and write the CSV tables.

    extra maps a name to (deck, collector) for further runs that share the wait."""
    out = Path(out)
    decks = {corner.name: corner_deck(corner, grid, kit) for corner in corners}
    runs = {}
    for name, deck in decks.items():
        runs[name] = (start(out / "run" / name, deck), out / "run" / name)
        print(f"tables: started {name} in {out / 'run' / name}", flush=True)
    for name, (deck, _) in (extra or {}).items():
        runs[name] = (start(out / "run" / name, deck), out / "run" / name)
        print(f"tables: started {name} in {out / 'run' / name}", flush=True)
    wait(runs)

    for corner in corners:
        tables, curve = collect(corner, grid, out / "run" / corner.name)
        for device, table in tables.items():
            header = (f"generated by hoist tables: sky130_fd_pr__{device} at {corner.name} ({corner.process}, {corner.temp:g} C, "
                      f"vdd {corner.vdd:g} V), one finger of {FINGER_WIDTH:g} um; vsb > 0 is reverse bias")
            write_csv(table_path(out, device, corner.name), header, COLUMNS, order(table))
        header = (f"generated by hoist tables: sky130_fd_pr__pfet_01v8 gate capacitor {CAPACITOR_SIDE:g} x {CAPACITOR_SIDE:g} um "
                  f"at {corner.name}, source, drain and well together")
        write_csv(capacitor_path(out, corner.name), header, CAPACITOR_COLUMNS, curve)
        header = (f"generated by hoist tables: sky130_fd_pr__{NARROW_DEVICE} unit of {NARROW_WIDTH:g} x {NARROW_LENGTH:g} um "
                  f"at {corner.name} ({corner.process}, {corner.temp:g} C), drain {NARROW_VDS * 1000:g} mV from the source, "
                  "id_w per um of width; vsb > 0 is reverse bias")
        write_csv(narrow_path(out, corner.name), header, NARROW_COLUMNS, order(collect_narrow(grid, out / "run" / corner.name)))
        header = (f"generated by hoist tables: sky130_fd_pr__{NARROW_DEVICE} unit of {NARROW_WIDTH:g} x {NARROW_LENGTH:g} um "
                  f"at {corner.name} ({corner.process}, {corner.temp:g} C), drain at voltages that saturate it, "
                  "id_w per um of width; vsb > 0 is reverse bias")
        write_csv(saturated_path(out, corner.name), header, CORE_COLUMNS, order(collect_saturated(grid, out / "run" / corner.name)))
        pair, mirror = collect_core(corner, grid, out / "run" / corner.name)
        for path, device, width, length, rows in ((pair_path(out, corner.name), PAIR_DEVICE, PAIR_WIDTH, PAIR_LENGTH, pair),
                                                  (mirror_path(out, corner.name), MIRROR_DEVICE, MIRROR_WIDTH, MIRROR_LENGTH, mirror)):
            header = (f"generated by hoist tables: sky130_fd_pr__{device} of {width:g} x {length:g} um in one finger at "
                      f"{corner.name} ({corner.process}, {corner.temp:g} C), source and body together, id_w per um of width")
            write_csv(path, header, CORE_COLUMNS, order(rows))
        print(f"tables: wrote {corner.name} tables to {out}", flush=True)
    for name, (_, collector) in (extra or {}).items():
        collector(out / "run" / name, out)
    return out

