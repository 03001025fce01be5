# ============================================================================
# piaq/corners.py    Corners read from the locked limits file
# ============================================================================

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "piaq.limits.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vctrl: float


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for entry in table.get("corner", []):
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                      float(entry["temp"]), float(entry["params"]["vctrl"]))
    if not found:
        raise ValueError(f"{path}: no [[corner]] entries")
    return found


def corner(name, path=LIMITS):
    table = corners(path)
    if name not in table:
        raise ValueError(f"unknown corner {name!r}, expected one of {sorted(table)}")
    return table[name]
