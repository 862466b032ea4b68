# ==============================================================================
# limits.py   corners of the locked specification table
# ==============================================================================

import tomllib
from dataclasses import dataclass

NEEDED = ("name", "process", "vdd", "temp")


class LimitsError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def kelvin(self):
        return self.temp + 273.15


@dataclass(frozen=True)
class Limits:
    path: str
    kit: str
    corners: tuple
    rows: dict = None

    def row(self, name):
        """The bounds of a row of the table, as (least, greatest) with None for an open side."""
        if not self.rows or name not in self.rows:
            raise LimitsError(f"{self.path}: no row named {name!r}")
        return self.rows[name]

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise LimitsError(f"{self.path}: no corner named {name!r} "
                          f"(it has {', '.join(corner.name for corner in self.corners)})")


def _number(where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LimitsError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def load(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise LimitsError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise LimitsError(f"{path}: not TOML ({error})") from None

    kit = data.get("kit")
    if not isinstance(kit, str) or not kit:
        raise LimitsError(f"{path}: no kit is named")
    entries = data.get("corner")
    if not entries:
        raise LimitsError(f"{path}: no [[corner]] is given")
    if not isinstance(entries, list):
        raise LimitsError(f"{path}: corner must be an array of tables ([[corner]])")

    corners = []
    for index, entry in enumerate(entries):
        where = f"{path}: corner {index + 1}"
        if not isinstance(entry, dict):
            raise LimitsError(f"{where} is not a table")
        missing = [key for key in NEEDED if key not in entry]
        if missing:
            raise LimitsError(f"{where} lacks {', '.join(missing)}")
        name, process = entry["name"], entry["process"]
        if not isinstance(name, str) or not isinstance(process, str):
            raise LimitsError(f"{where}: name and process must be strings")
        corners.append(Corner(name, process, _number(where, "vdd", entry["vdd"]),
                              _number(where, "temp", entry["temp"]),
                              entry.get("res", "typ"), entry.get("cap", "typ")))
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise LimitsError(f"{path}: a corner is named twice")

    rows = {}
    for entry in data.get("spec", []):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise LimitsError(f"{path}: a [[spec]] row has no name")
        where = f"{path}: row {entry['name']}"
        least = _number(where, "min", entry["min"]) if "min" in entry else None
        greatest = _number(where, "max", entry["max"]) if "max" in entry else None
        rows[entry["name"]] = (least, greatest)
    return Limits(str(path), kit, tuple(corners), rows)
