"""Deliberate test bugs against the clean netlist"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def faulted_netlist(tmp_path, patch_name, cell="bias_core"):
    """Apply one fault patch to a copy of the sources and render the netlist of cell there."""
    for folder in ("cells", "hoist"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    with open(FAULTS / patch_name) as patch:
        applied = subprocess.run(["patch", "-p1", "-s"], cwd=tmp_path, stdin=patch, capture_output=True, text=True)
    assert applied.returncode == 0, f"{patch_name} does not apply: {applied.stdout}{applied.stderr}"
    written = subprocess.run([sys.executable, "-m", "hoist", "netlist", f"cells/{cell}.sizes.json", "-o", f"cells/{cell}.spice"],
                             cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert written.returncode == 0, written.stderr
    print(f"{patch_name}: rendered the faulted netlist of {cell}")
    return (tmp_path / "cells" / f"{cell}.spice").read_text().splitlines()


def clean_netlist(cell="bias_core"):
    return (ROOT / "cells" / f"{cell}.spice").read_text().splitlines()


@pytest.mark.parametrize("patch_name", sorted(path.name for path in FAULTS.glob("*.patch")))
def test_patch_says_it_is_a_deliberate_test_bug(patch_name):
    first = (FAULTS / patch_name).read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug:"), first


def test_bias_width_triple_changes_only_mb1(tmp_path):
    clean, faulted = clean_netlist(), faulted_netlist(tmp_path, "bias_width_triple.patch")
    assert len(clean) == len(faulted)
    changed = [(before, after) for before, after in zip(clean, faulted) if before != after]
    assert changed
    for before, after in changed:
        assert before.startswith("xmb1_") and after.startswith("xmb1_"), f"{before!r} became {after!r}"
        assert "w=0.42 " in before and "w=1.26 " in after


def test_startup_branch_removed_drops_only_the_start_up(tmp_path):
    clean, faulted = clean_netlist(), faulted_netlist(tmp_path, "startup_branch_removed.patch")
    removed = [line for line in clean if line not in faulted]
    assert [line for line in faulted if line not in clean] == []
    devices = sorted(line.split()[0] for line in removed if line.startswith("x"))
    print("startup_branch_removed removed: " + " ".join(devices))
    assert devices == sorted([f"xms{index}_1" for index in range(1, 10)] + ["xms3_2", "xmp7_1"])
    assert [line for line in removed if not line.startswith("x")] == [
        "* start-up", "* re-arm of st on a supply rise, released once the loop conducts"]


def test_boost_ratio_zero_drops_only_the_boost_mirror(tmp_path):
    clean, faulted = clean_netlist("buffer"), faulted_netlist(tmp_path, "boost_ratio_zero.patch", "buffer")
    removed = [line for line in clean if line not in faulted]
    print("boost_ratio_zero removed: " + "; ".join(removed))
    assert [line for line in faulted if line not in clean] == []
    assert sorted(line.split()[0] for line in removed) == ["xms26_1", "xms26p_1"]
