"""Hand calculation of the bias current"""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from . import sizes as sizes_file
from .corners import thermal_voltage
from .sweep import SPICEINIT

TOLERANCE = 0.15
FIGURE = re.compile(r"([A-Za-z_]\w*)=(-?[0-9.]+(?:[eE][-+]?\d+)?)$")


class HandCalcError(RuntimeError):
    """A hand calculation that can't be made."""


def parse_bench_line(text, bench, corner):
    """The figures that 'signoff sim' printed for one bench at one corner."""
    prefix = f"{bench} {corner}:"
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise HandCalcError(f"expected one line starting {prefix!r} from signoff sim, found {len(lines)}")
    figures = {}
    for part in lines[0][len(prefix):].split(","):
        match = FIGURE.fullmatch(part.strip())
        if not match:
            raise HandCalcError(f"can't read {part.strip()!r} in {lines[0]!r}")
        figures[match[1]] = float(match[2])
    return figures


def bench_figures(config, bench, corner, out):
    """Run one bench through signoff sim on the extracted netlist and read its figures."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", out]
    print(f"handcalc: {' '.join(command)}", flush=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=1200)
    except FileNotFoundError:
        raise HandCalcError("the signoff command is not installed") from None
    except subprocess.TimeoutExpired:
        raise HandCalcError("signoff sim did not finish in 20 minutes") from None
    if done.returncode != 0:
        raise HandCalcError(f"signoff sim failed with exit code {done.returncode}: {done.stdout[-400:]}{done.stderr[-400:]}")
    return parse_bench_line(done.stdout, bench, corner)


def kit_deck(kit, corner, celsius, body):
    library = sizes_file.kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    return f"* hand calculation\n.lib {library} {corner}\n.temp {celsius}\n{body}\n.end\n"


def run_ngspice(deck, names):
    """Run a deck in its own folder and read 'name = value' lines."""
    with tempfile.TemporaryDirectory(prefix="handcalc") as folder:
        path = Path(folder, "deck.sp")
        path.write_text(deck)
        Path(folder, ".spiceinit").write_text(SPICEINIT)
        try:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
        except FileNotFoundError:
            raise HandCalcError("ngspice is not installed") from None
        except subprocess.TimeoutExpired:
            raise HandCalcError("ngspice did not finish in 5 minutes") from None
    values = {}
    for line in done.stdout.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1] in names:
            values[match[1]] = float(match[2])
    missing = [name for name in names if name not in values]
    if done.returncode != 0 or missing:
        raise HandCalcError(f"ngspice gave no {', '.join(missing) or 'clean exit'}: {done.stdout[-600:]}")
    return values


def chain_lines(name, device, drain, gate, units):
    """Series units of one device from vdd to drain, all gates on gate and wells at vdd."""
    lines = []
    for unit in range(1, units + 1):
        top = "vdd" if unit == 1 else f"{name}{unit - 1}"
        bottom = drain if unit == units else f"{name}{unit}"
        lines.append(f"x{name}{unit} {bottom} {gate} {top} vdd sky130_fd_pr__{device['model']} w={device['w']} l={device['l']}")
    return lines


def kit_figures(sizes, current, eta=None, vdd=1.2, celsius=27.0, corner="tt"):
    """Eta of the pair device and the current of mb1 with eta*VT*ln(b) across it, in one model load.

    The gate of mb1 sits on the diode mb2, which carries the same current as each branch of the core."""
    devices = sizes["devices"]
    pair = devices["mb3"]
    resistor = devices["mb1"]
    diode = devices["mb2"]
    b = devices["mb4"]["units"] / devices["mb3"]["units"]
    vt = thermal_voltage(celsius)
    eta_line = f"let eta = {eta}" if eta is not None else f"let eta = slope / {vt}"
    body = "\n".join([
        f"vdd vdd 0 {vdd}",
        "* pair device as a diode at a third and at three times the current",
        f"ilow glow 0 {current / 3}",
        f"xlow glow glow vdd vdd sky130_fd_pr__{pair['model']} w={pair['w']} l={pair['l']}",
        f"ihigh ghigh 0 {current * 3}",
        f"xhigh ghigh ghigh vdd vdd sky130_fd_pr__{pair['model']} w={pair['w']} l={pair['l']}",
        "* mb2 as a diode at the current, setting the gate of mb1",
        f"idiode gate 0 {current}",
        *chain_lines("diode", diode, "gate", "gate", diode["units"]),
        "* mb1 alone, gates on the diode",
        f"vdrain drain 0 {vdd}",
        *chain_lines("resistor", resistor, "drain", "gate", resistor["units"]),
        ".control",
        "op",
        "let slope = (v(glow) - v(ghigh)) / ln(9)",
        eta_line,
        f"let delta = eta * {vt} * ln({b})",
        f"let drain = {vdd} - delta",
        "let gate = v(gate)",
        'echo "eta = $&eta"',
        'echo "delta = $&delta"',
        'echo "gate = $&gate"',
        "alter vdrain dc = $&drain",
        "op",
        "let triode = i(vdrain)",
        'echo "triode = $&triode"',
        ".endc",
    ])
    values = run_ngspice(kit_deck(sizes["kit"], corner, celsius, body), ["eta", "delta", "gate", "triode"])
    return {"eta": values["eta"], "b": b, "vt": vt, "delta_v": values["delta"], "vsg_diode": vdd - values["gate"],
            "triode_a": values["triode"]}


def predict(sizes, figures, eta=None, celsius=27.0):
    """Bias current from eta*VT*ln(b) over the triode resistance of mb1 at the gate voltage that mb2 sets."""
    if "iref_na" not in figures:
        raise HandCalcError("the bench printed no iref_na")
    kit = kit_figures(sizes, figures["iref_na"] * 1e-9, eta=eta, celsius=celsius)
    resistance = kit["delta_v"] / kit["triode_a"]
    return {"eta": kit["eta"], "vt_mv": kit["vt"] * 1e3, "b": kit["b"], "delta_v_mv": kit["delta_v"] * 1e3,
            "vsg_diode_mv": kit["vsg_diode"] * 1e3, "r_mohm": resistance / 1e6, "ib_na": kit["delta_v"] / resistance * 1e9}


def judge(predicted, measured, tolerance=TOLERANCE):
    """True where the hand calculation lies within the tolerance of the bench."""
    if not measured > 0:
        raise HandCalcError(f"the bench figure {measured} is not positive")
    return abs(predicted / measured - 1) <= tolerance


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hoist.handcalc", description="Compare the hand calculation of ib with the extracted bench at tt")
    parser.add_argument("--config", default="signoff/buffer.toml")
    parser.add_argument("--sizes", default="cells/bias_core.sizes.json")
    parser.add_argument("--out", default="build/handcalc")
    parser.add_argument("--eta", type=float, help="set eta instead of taking it from the kit")
    arguments = parser.parse_args(argv)

    try:
        sizes = sizes_file.load(arguments.sizes)
        figures = bench_figures(arguments.config, "bias_core_op", "tt", arguments.out)
        result = predict(sizes, figures, eta=arguments.eta)
        if "dv_mv" not in figures:
            raise HandCalcError("the bench printed no dv_mv")
        passed = judge(result["ib_na"], figures["iref_na"]) and judge(result["delta_v_mv"], figures["dv_mv"])
    except (HandCalcError, sizes_file.SizesError) as error:
        print(f"handcalc: FAIL {error}", file=sys.stderr)
        return 1

    # Report the figures
    print(f"handcalc: eta = {result['eta']:.3f}, VT = {result['vt_mv']:.2f} mV, b = {result['b']:g}")
    print(f"handcalc: delta-VGS = {result['delta_v_mv']:.2f} mV against {figures['dv_mv']:.2f} mV on the extracted bench, "
          f"{100 * (result['delta_v_mv'] / figures['dv_mv'] - 1):+.1f}% (limit {100 * TOLERANCE:.0f}%)")
    print(f"handcalc: VSG(mb2) = {result['vsg_diode_mv']:.1f} mV, R(mb1) = {result['r_mohm']:.3f} Mohm")
    print(f"handcalc: ib = {result['ib_na']:.3f} nA against {figures['iref_na']:.3f} nA on the extracted bench, "
          f"{100 * (result['ib_na'] / figures['iref_na'] - 1):+.1f}% (limit {100 * TOLERANCE:.0f}%)")
    print(f"handcalc: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
