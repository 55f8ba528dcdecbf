"""Sizing inputs, limits files and sweep files, read for every sizing module."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from hawkwake.sizing import sweep
from hawkwake.sizing.design import Part

KINDS = ("mos", "res", "cap", "leak", "gate")


class SizingError(RuntimeError):
    pass


def read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"no {what} at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None


def read_sweeps(folder):
    folder = Path(folder)
    return {kind: sweep.read_csv(folder / f"{kind}.csv", kind) for kind in KINDS}


def read_part(table, name):
    """One entry of design.devices as a Part."""
    entry = table.get(name)
    if entry is None:
        raise SizingError(f"design.devices has no {name}")
    unknown = set(entry) - {"role", "w", "l", "segments", "fingers"}
    if unknown:
        raise SizingError(f"design.devices.{name}: unknown keys {', '.join(sorted(unknown))}")
    try:
        return Part(entry["role"], float(entry["w"]), float(entry["l"]),
                    int(entry.get("segments", 1)), int(entry.get("fingers", 1)))
    except KeyError as error:
        raise SizingError(f"design.devices.{name} has no {error}") from None


# limits file

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str
    cap: str


def corners(limits):
    found = []
    for entry in limits.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["temp"]),
                                float(entry["vdd"]), entry.get("res", "typ"), entry.get("cap", "typ")))
        except KeyError as error:
            raise SizingError(f"a corner of the limits file has no {error}") from None
    if not any(corner.name == "tt" for corner in found):
        raise SizingError("the limits file has no tt corner")
    return found


def spec_limit(limits, name, bound="max"):
    for row in limits.get("spec", []):
        if row.get("name") == name and bound in row:
            return float(row[bound])
    raise SizingError(f"the limits file has no {bound} for the {name} row")


# pickers

def worst(values):
    """The entry with the largest value: (key, value)."""
    if not values:
        raise SizingError("nothing to pick a worst from")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def least(values):
    if not values:
        raise SizingError("nothing to pick a least from")
    key = min(values, key=lambda name: values[name])
    return key, values[key]
