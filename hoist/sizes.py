"""Sizes files"""

import json
import os
from pathlib import Path

GRID_UM = 0.005
MODELS = {"nfet_01v8", "pfet_01v8"}
MIN_W_UM = 0.42
MIN_L_UM = 0.15
MAX_L_UM = 20.0
FIELDS = {"model", "w", "l", "units", "fingers", "role"}


class SizesError(ValueError):
    """A sizes file that can't be used."""


def on_grid(value):
    steps = value / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def kit_root(kit):
    """The folder of a process kit under $PDK_ROOT, which must exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizesError("PDK_ROOT is not set, so the kit can't be found")
    folder = Path(root, kit)
    if not (folder / "libs.tech").is_dir():
        raise SizesError(f"kit {kit!r} is not installed under {root}")
    return folder


def load(path):
    """Read and check a sizes file, returning its contents."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizesError(f"{path}: no such sizes file") from None
    try:
        sizes = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizesError(f"{path}: not valid JSON ({error})") from None
    check(sizes, path)
    return sizes


def check(sizes, where="sizes"):
    if not isinstance(sizes, dict):
        raise SizesError(f"{where}: expected an object at the top")
    for key in ("cell", "kit", "ports", "devices"):
        if key not in sizes:
            raise SizesError(f"{where}: missing {key!r}")
    kit_root(sizes["kit"])
    devices = sizes["devices"]
    if not isinstance(devices, dict) or not devices:
        raise SizesError(f"{where}: 'devices' must name at least one device")
    for name, device in devices.items():
        check_device(name, device, where)


def check_device(name, device, where):
    if not isinstance(device, dict):
        raise SizesError(f"{where}: device {name} is not an object")
    unknown = set(device) - FIELDS
    if unknown:
        raise SizesError(f"{where}: device {name} has unknown keys {sorted(unknown)}")
    for key in ("model", "w", "l", "units"):
        if key not in device:
            raise SizesError(f"{where}: device {name} has no {key!r}")
    if device["model"] not in MODELS:
        raise SizesError(f"{where}: device {name} uses {device['model']!r}, not one of {sorted(MODELS)}")
    for key, least in (("w", MIN_W_UM), ("l", MIN_L_UM)):
        value = device[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizesError(f"{where}: device {name} {key} = {value!r} is not a number")
        if value < least - 1e-9:
            raise SizesError(f"{where}: device {name} {key} = {value} um is below the {least} um minimum")
        if not on_grid(value):
            raise SizesError(f"{where}: device {name} {key} = {value} um is off the {GRID_UM} um grid")
    if device["l"] > MAX_L_UM + 1e-9:
        raise SizesError(f"{where}: device {name} l = {device['l']} um is past the {MAX_L_UM} um that the models cover")
    for key in ("units", "fingers"):
        count = device.get(key, 1)
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise SizesError(f"{where}: device {name} {key} = {count!r} must be a whole number of at least 1")
