"""Sizing specification"""

from pathlib import Path

from . import corners as corner_file

SPEC = Path("spec/buffer.toml")
SECTIONS = {
    "supply": ("nominal", "low", "high"),
    "load": ("resistance", "capacitances"),
    "budget": ("bias_core", "input_tail", "followers", "folded_cascode", "class_ab_control", "output_idle",
               "boost_idle", "total"),
    "targets": ("quiescent_current_ua", "open_loop_gain_db", "phase_margin_deg", "offset_sigma_mv", "offset_shift_mv",
                "settling_us", "startup_us", "step_low", "step_high", "settle_band_mv"),
    "margins": ("offset_sigma_mv", "headroom_mv", "gain_db", "phase_margin_deg", "quiescent_fraction",
                "quiescent_after_step_fraction", "settling_fraction"),
}

# Each target and the locked row that it repeats
ROWS = {
    "quiescent_current_ua": [("quiescent_current", "max")],
    "open_loop_gain_db": [("open_loop_gain", "min")],
    "phase_margin_deg": [("phase_margin", "min")],
    "offset_sigma_mv": [("offset_sigma", "max")],
    "offset_shift_mv": [("offset_shift", "max")],
    "settling_us": [("settling_rise", "max"), ("settling_fall", "max")],
    "startup_us": [("startup", "max")],
}


class SpecError(ValueError):
    """A specification that can't be used."""


def read(path=SPEC):
    """Read and check a sizing specification."""
    path = Path(path)
    data = corner_file.read_toml(path, SpecError, "no specification")
    for section, keys in SECTIONS.items():
        if section not in data:
            raise SpecError(f"{path} has no [{section}]")
        for key in keys:
            if key not in data[section]:
                raise SpecError(f"{path}: [{section}] lacks {key}")
            value = data[section][key]
            values = value if isinstance(value, list) else [value]
            if not values or any(isinstance(item, bool) or not isinstance(item, (int, float)) or not item > 0 for item in values):
                raise SpecError(f"{path}: [{section}] {key} = {value!r} must be a positive number")
    return data


def differences(spec, limits_path):
    """Targets that do not repeat their locked row, as readable lines."""
    limits = corner_file.read_toml(limits_path, SpecError, "no limits file")
    rows = {row["name"]: row for row in limits.get("spec", [])}
    found = []
    for target, pairs in ROWS.items():
        for row, bound in pairs:
            if row not in rows or bound not in rows[row]:
                found.append(f"row {row} has no {bound} in {limits_path}")
            elif rows[row][bound] != spec["targets"][target]:
                found.append(f"{target} = {spec['targets'][target]} but row {row} has {bound} = {rows[row][bound]}")
    supplies = sorted(corner["vdd"] for corner in limits.get("corner", []))
    written = sorted({spec["supply"]["low"], spec["supply"]["nominal"], spec["supply"]["high"]})
    if sorted(set(supplies)) != written:
        found.append(f"supplies {written} differ from the corners' {sorted(set(supplies))}")
    return found
