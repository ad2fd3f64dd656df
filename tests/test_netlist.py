"""Tests of the sizes checks and the netlist writer"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from hoist import netlist, sizes
from hoist.sizes import SizesError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SIZES = "cells/bias_core.sizes.json"
NETLIST = "cells/bias_core.spice"


@pytest.fixture
def sizes_copy():
    """The committed sizes of the bias core, as plain JSON that a test may change."""
    return json.loads((ROOT / SIZES).read_text())


@pytest.fixture
def write_sizes(tmp_path):
    """Write a sizes object under tmp_path and return its path."""
    def write(content, name="variant.sizes.json"):
        path = tmp_path / name
        path.write_text(json.dumps(content, indent=2))
        return path
    return write


def run_hoist(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "hoist", *arguments],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


# Committed netlist

def test_committed_netlist_is_fresh():
    fresh = netlist.render(sizes.load(ROOT / SIZES), f"hoist netlist {SIZES}")
    assert (ROOT / NETLIST).read_text() == fresh, f"{NETLIST} is stale: run make netlist"


# Unreadable files

def test_missing_file_fails(tmp_path):
    with pytest.raises(SizesError, match="no such sizes file"):
        sizes.load(tmp_path / "absent.sizes.json")


def test_truncated_file_fails():
    with pytest.raises(SizesError, match="not valid JSON"):
        sizes.load(CASES / "truncated.sizes.json")


def test_file_without_devices_fails():
    with pytest.raises(SizesError, match="missing 'devices'"):
        sizes.load(CASES / "no_devices.sizes.json")


# Grid and limits

@pytest.mark.parametrize("key, value", [("w", 0.4213), ("l", 8.0025)])
def test_off_grid_fails(sizes_copy, write_sizes, key, value):
    sizes_copy["devices"]["mb1"][key] = value
    with pytest.raises(SizesError, match=rf"mb1 {key} = {value} um is off the 0.005 um grid"):
        sizes.load(write_sizes(sizes_copy))


@pytest.mark.parametrize("key, value", [("w", 0.425), ("l", 8.005), ("l", 0.15), ("l", 20.0)])
def test_on_grid_passes(sizes_copy, write_sizes, key, value):
    sizes_copy["devices"]["mb1"][key] = value
    loaded = sizes.load(write_sizes(sizes_copy))
    assert loaded["devices"]["mb1"][key] == value


def test_length_below_minimum_fails(sizes_copy, write_sizes):
    sizes_copy["devices"]["mb1"]["l"] = 0.145
    with pytest.raises(SizesError, match="below the 0.15 um minimum"):
        sizes.load(write_sizes(sizes_copy))


def test_length_past_model_limit_fails(sizes_copy, write_sizes):
    sizes_copy["devices"]["mb1"]["l"] = 20.005
    with pytest.raises(SizesError, match="past the 20.0 um that the models cover"):
        sizes.load(write_sizes(sizes_copy))


# Kit and models

def test_unknown_kit_fails():
    with pytest.raises(SizesError, match="kit 'nokit' is not installed"):
        sizes.load(CASES / "nokit.sizes.json")


def test_unknown_model_fails():
    with pytest.raises(SizesError, match="mb5 uses 'nfet_01v8_lvt'"):
        sizes.load(CASES / "unknown_model.sizes.json")


# Command line

def test_cli_refuses_bad_file(tmp_path):
    result = run_hoist("netlist", str(CASES / "truncated.sizes.json"), "-o", str(tmp_path / "bad.spice"))
    assert result.returncode == 1
    assert result.stderr.startswith("hoist: ")
    assert "not valid JSON" in result.stderr
    assert not (tmp_path / "bad.spice").exists()


def test_cli_writes_good_file(tmp_path):
    output = tmp_path / "bias_core.spice"
    result = run_hoist("netlist", SIZES, "-o", str(output))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert output.read_text() == (ROOT / NETLIST).read_text()



# Faults that reach the buffer through the bias core

def test_bias_fault_reaches_the_buffer_only_in_mb1(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for name in ("bias_core.sizes.json", "buffer.sizes.json"):
        (cells / name).write_text((ROOT / "cells" / name).read_text())

    # Plant the fault as signoff does, in a copy
    patch = ROOT / "tests" / "faults" / "bias_width_triple_buffer.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    # Render the buffer from the patched core and compare line by line
    generator = "hoist netlist cells/buffer.sizes.json"
    faulted = netlist.render(sizes.load(cells / "buffer.sizes.json"), generator, folder=cells).splitlines()
    clean = (ROOT / "cells" / "buffer.spice").read_text().splitlines()
    assert len(faulted) == len(clean)
    changed = [(before, after) for before, after in zip(clean, faulted) if before != after]
    print(f"test_netlist: {len(changed)} lines differ: " + "; ".join(after for _, after in changed))
    assert changed
    for before, after in changed:
        assert before.startswith("xmb1_") and after.startswith("xmb1_")
        assert before.replace("w=0.42", "w=1.26") == after
