"""Corners of the specification"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/buffer.limits.toml")
PROCESSES = {"tt", "ss", "ff", "sf", "fs"}
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


class CornerError(ValueError):
    """A corner list that can't be used."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def thermal_voltage(self):
        return thermal_voltage(self.temp)


def read_toml(path, error, missing):
    """A TOML file as a dict, or the given error naming a missing or garbled file."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{missing} at {path}") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path} is not valid TOML: {problem}") from None


def read(path=LIMITS):
    """The [[corner]] tables of a limits file, in their written order."""
    path = Path(path)
    data = read_toml(path, CornerError, "no limits file")
    entries = data.get("corner")
    if not entries:
        raise CornerError(f"{path} names no [[corner]]")
    corners = []
    for entry in entries:
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: a [[corner]] lacks or garbles {error}") from None
        if corner.process not in PROCESSES:
            raise CornerError(f"{path}: corner {corner.name} names unknown process {corner.process!r}")
        corners.append(corner)
    return corners


def pick(corners, names):
    """The corners of the given names, in the order given."""
    known = {corner.name: corner for corner in corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CornerError(f"no corner named {', '.join(unknown)}; the limits name {', '.join(known)}")
    return [known[name] for name in names]
