"""Tests of the xschem benches of the buffer against stub buffers"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
XSCHEM = ROOT / "xschem"
LINE = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$", re.MULTILINE)

# ngspice ends with status 0 after an error in .control, so its messages are read as the failure.
ERROR = re.compile(r"^(?:Error|Warning from checkvalid).*$", re.MULTILINE)

VDD = 1.2
LIMIT_UA = 1.5
GUARD = 1000
FOLLOW_MV = 10
MOVE_MV = 100


class BenchError(Exception):
    pass


def make_benches(folder):
    """Run make benches in folder, a copy of the Makefile and the xschem folder."""
    return subprocess.run(["make", "--no-print-directory", "benches"], cwd=folder, capture_output=True, text=True,
                          timeout=300)


def copy_project(folder):
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    shutil.copytree(XSCHEM, folder / "xschem", ignore=shutil.ignore_patterns("__pycache__"))



def run_bench(decks, tmp_path, bench, stub, names, edit=None):
    """Run a netlisted bench against a stub buffer and return its figures, which must include names.

    edit, where given, changes the deck's text before the run.
    """
    title, rest = (decks / f"{bench}.spice").read_text().split("\n", 1)
    body = rest.rstrip().removesuffix(".end").rstrip()
    text = "\n".join([title, stub, body, f".param vdd={VDD}", ".end", ""])
    deck = tmp_path / f"{bench}.spice"
    deck.write_text(edit(text) if edit else text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr

    # Check exit and errors
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {bench}:\n{log}")
    if errors := ERROR.findall(log):
        raise BenchError(f"ngspice reported errors on {bench}: " + "; ".join(errors))

    # Read each wanted figure, printed once as a finite number
    figures = {}
    for name, value in LINE.findall(result.stdout):
        if name not in names:
            continue
        if name in figures:
            raise BenchError(f"{bench} printed {name} more than once")
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"{bench} printed {name} as {value!r}") from None
        if not math.isfinite(figures[name]):
            raise BenchError(f"{bench} printed {name} as {value!r}")
    if missing := [name for name in names if name not in figures]:
        raise BenchError(f"{bench} printed no {', '.join(missing)}:\n{log}")
    return figures


def stub(supply_ua=0.6, offset_mv=0.0, follow=1.0, live=True):
    """A buffer drawing supply_ua from vdd at 1.2 V through a resistor.

    A live stub drives out in a loop of gain 1e6 through inn, to vdd/2 + offset_mv plus follow times the input's
    distance from vdd/2. A dead one leaves out to the load.
    """
    lines = [".subckt buffer vdd vss inp inn out pd en boost_inh", f"rsupply vdd vss {VDD / (supply_ua * 1e-6):.6g}"]
    if live:
        target = f"v(vdd)/2 + {follow:g}*(v(inp) - v(vdd)/2) + {offset_mv:g}m"
        lines.append(f"bout out vss v = 1e6*({target} - v(inn))")
    return "\n".join(lines + [".ends"])


# Edits of a deck's figures
GARBLES = [("a word", "garbled"), ("nan", "nan"), ("two numbers", "1 2")]


def dropped(name):
    """An edit that removes the echo of name."""
    def drop(text):
        assert f"echo {name} = $&{name}" in text
        return "\n".join(line for line in text.splitlines() if not line.startswith(f"echo {name} = "))
    return drop


def garbled(name, value):
    """An edit that echoes value in place of name's figure."""
    def garble(text):
        assert f"echo {name} = $&{name}" in text
        return text.replace(f"echo {name} = $&{name}", f"echo {name} = {value}")
    return garble


# Netlists
def test_netlists_name_their_schematics(decks):
    for deck in sorted(decks.glob("*.spice")):
        lines = deck.read_text().splitlines()
        print(f"{deck.name}: {lines[0]}")
        assert lines[0].startswith("** sch_path: ") and lines[0].endswith(f"/xschem/{deck.stem}.sch")
        assert lines[-1] == ".end"
        assert any(line.startswith("x") and line.split()[-1] == "buffer" for line in lines)
        assert ".param cload=100p" in lines


# Nodes of each element letter used in the benches; x takes every token up to the cell's name
NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2}


def terminals(deck):
    """Net -> count of element terminals on it, outside the .control script."""
    counts = {}
    inside = False

    # Join each continuation line to the line it continues
    text = re.sub(r"\n\+", " ", deck.read_text())
    for line in text.splitlines():
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] in (".control", ".endc"):
            inside = words[0] == ".control"
            continue
        if inside or words[0].startswith("."):
            continue
        letter = words[0][0]
        if letter == "x":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
        elif letter in NODES:
            nodes = words[1:1 + NODES[letter]]
        else:
            raise AssertionError(f"{deck.name}: no node count for element {words[0]}")
        for node in nodes:
            counts[node] = counts.get(node, 0) + 1
    return counts


def test_every_net_meets_two_terminals(decks):
    for deck in sorted(decks.glob("*.spice")):
        counts = terminals(deck)
        print(f"{deck.name}: " + ", ".join(f"{net} {count}" for net, count in sorted(counts.items())))
        assert not [net for net, count in counts.items() if count < 2], f"{deck.name} has a net with one terminal"


def test_schematics_are_those_draw_writes(tmp_path):
    print(f"draw.py into {tmp_path}")
    result = subprocess.run([sys.executable, str(XSCHEM / "draw.py"), "--out", str(tmp_path)], capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    drawn = sorted(path.name for path in tmp_path.glob("*.sch"))
    assert drawn == sorted(path.name for path in XSCHEM.glob("*.sch"))
    for name in drawn:
        assert (tmp_path / name).read_text() == (XSCHEM / name).read_text(), f"{name} differs from draw.py's"


# Quiescent current
SUPPLIES = [
    ("typical", 0.56),
    ("just inside the limit", 1.49),
    ("just past the limit", 1.51),
]


@pytest.mark.parametrize("case, supply_ua", SUPPLIES, ids=[case[0] for case in SUPPLIES])
def test_quiescent_current(decks, tmp_path, case, supply_ua):
    figures = run_bench(decks, tmp_path, "quiescent", stub(supply_ua, offset_mv=2), ["iq_ua", "follow_miss_mv"])
    print(f"{case}: iq_ua = {figures['iq_ua']:g}, expected {supply_ua}")
    assert figures["iq_ua"] == pytest.approx(supply_ua, rel=1e-3)
    assert (figures["iq_ua"] <= LIMIT_UA) == (supply_ua <= LIMIT_UA)


# Offset
OFFSETS = [0.0, 2.5, -3.0, 8.0]


@pytest.mark.parametrize("offset_mv", OFFSETS)
def test_offset(decks, tmp_path, offset_mv):
    figures = run_bench(decks, tmp_path, "offset", stub(offset_mv=offset_mv), ["vos_mv"])
    print(f"offset {offset_mv} mV: vos_mv = {figures['vos_mv']:g}")
    assert figures["vos_mv"] == pytest.approx(offset_mv, abs=0.01)


# Dead-sample guard
# The load holds a dead output at vdd/2, which is the input, so only the input's move tells it from a live one.
BENCHES = [("quiescent", "iq_ua"), ("offset", "vos_mv")]


@pytest.mark.parametrize("bench, name", BENCHES)
def test_dead_buffer_prints_the_guard(decks, tmp_path, bench, name):
    figures = run_bench(decks, tmp_path, bench, stub(supply_ua=0.3, live=False), [name, "follow_miss_mv"])
    print(f"dead {bench}: {name} = {figures[name]:g}, follow_miss_mv = {figures['follow_miss_mv']:g}")
    assert figures["follow_miss_mv"] == pytest.approx(MOVE_MV, abs=0.1)
    assert figures[name] == GUARD


# A stub that follows 0.91 of the move misses it by 9 mV, one that follows 0.89 by 11 mV
FOLLOWS = [
    ("follows within the band", 0.91, False),
    ("follows just past the band", 0.89, True),
    ("follows half", 0.5, True),
]


@pytest.mark.parametrize("bench, name", BENCHES)
@pytest.mark.parametrize("case, follow, guarded", FOLLOWS, ids=[case[0] for case in FOLLOWS])
def test_partial_follow(decks, tmp_path, bench, name, case, follow, guarded):
    figures = run_bench(decks, tmp_path, bench, stub(supply_ua=0.6, offset_mv=1, follow=follow),
                        [name, "follow_miss_mv"])
    expected_miss = (1 - follow) * MOVE_MV
    assert guarded == (expected_miss > FOLLOW_MV)
    print(f"{bench}, {case}: {name} = {figures[name]:g}, follow_miss_mv = {figures['follow_miss_mv']:g}, "
          f"expected miss {expected_miss:g}")
    assert figures["follow_miss_mv"] == pytest.approx(expected_miss, abs=0.05)
    if guarded:
        assert figures[name] == GUARD
    else:
        assert figures[name] == pytest.approx(0.6 if name == "iq_ua" else 1, rel=1e-3)


# Helper failures
@pytest.mark.parametrize("bench, name", BENCHES)
def test_missing_figure_raises(decks, tmp_path, bench, name):
    print(f"{bench} without its echo of {name}")
    with pytest.raises(BenchError, match=rf"printed no {name}\b"):
        run_bench(decks, tmp_path, bench, stub(), [name], edit=dropped(name))


@pytest.mark.parametrize("bench, name", BENCHES)
@pytest.mark.parametrize("case, value", GARBLES, ids=[case[0] for case in GARBLES])
def test_garbled_figure_raises(decks, tmp_path, bench, name, case, value):
    print(f"{bench} printing {name} = {value}")
    with pytest.raises(BenchError, match=rf"printed {name} as"):
        run_bench(decks, tmp_path, bench, stub(), [name], edit=garbled(name, value))


# Netlisting failures
BROKEN = [
    ("unreadable", "this is not a schematic\n{ no closing brace\n"),
    ("empty", ""),
    ("missing symbol", "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                       "C {no_such_cell.sym} 0 0 0 0 {name=x1}\n"),
]


# Move the label of vmid's top pin 10 units off the pin end
def label_off_its_pin():
    text = (XSCHEM / "quiescent.sch").read_text()
    label = re.search(r"^C \{lab_pin\.sym\} 0 270 0 0 \{name=\w+ sig_type=std_logic lab=mid\}$", text, re.MULTILINE)
    assert label, "quiescent.sch has no label of mid on vmid's top pin"
    return text.replace(label[0], label[0].replace(" 0 270 ", " 0 260 ", 1))


BROKEN.append(("label off its pin", label_off_its_pin()))


@pytest.mark.parametrize("case, text", BROKEN, ids=[case[0] for case in BROKEN])
def test_broken_schematic_fails_make(tmp_path, case, text):
    copy_project(tmp_path)
    (tmp_path / "xschem" / "broken.sch").write_text(text)
    result = make_benches(tmp_path)
    print(f"{case} schematic: make exited with {result.returncode}\n{result.stderr}")
    assert result.returncode != 0
    assert "FAIL xschem/broken.sch" in result.stderr
    assert not (tmp_path / "build" / "benches" / "broken.spice").exists()


def test_missing_xschem_fails_make(tmp_path):
    copy_project(tmp_path)
    path = os.pathsep.join(folder for folder in os.environ["PATH"].split(os.pathsep)
                           if not (Path(folder) / "xschem").exists())
    print(f"make benches with PATH={path}")
    result = subprocess.run(["make", "benches"], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                            env={**os.environ, "PATH": path})
    print(result.stderr)
    assert result.returncode != 0
    assert "xschem is not installed" in result.stderr
