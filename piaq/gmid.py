# ============================================================================
# piaq/gmid.py    Lookup in the gm/ID tables
# ============================================================================

import csv
import math
from pathlib import Path

from piaq.corners import ROOT

TABLES = ROOT / "build" / "gmid"
COLUMNS = ["l_um", "vsb", "vgs", "id_per_w", "gm_id", "gm_gds", "gmb_gm", "vth", "cgg_per_w", "vdsat"]

# below this density the model's leakage floor distorts gm/ID
MIN_DENSITY = 1e-12

_cache = {}


def load(kind, corner, folder=TABLES):
    key = (kind, corner, str(folder))
    if key in _cache:
        return _cache[key]
    path = Path(folder) / f"{kind}_{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path}: no gm/ID table, run 'make tables'")
    rows = []
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != COLUMNS:
        raise ValueError(f"{path}: unexpected header {header}")
    for number, fields in enumerate(reader, start=3):
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: expected {len(COLUMNS)} fields")
        rows.append(dict(zip(COLUMNS, (float(value) for value in fields))))
    if not rows:
        raise ValueError(f"{path}: empty table")
    _cache[key] = rows
    return rows


def _curve(rows, length, vsb):
    curve = [row for row in rows if row["l_um"] == length and row["vsb"] == vsb
             and row["id_per_w"] > MIN_DENSITY]
    curve.sort(key=lambda row: row["vgs"])

    # keep the part where gm/ID falls as the device turns on harder
    peak = max(range(len(curve)), key=lambda index: curve[index]["gm_id"])
    return curve[peak:]


def _interpolate(curve, key, target):
    """Row of the curve where column key equals target, linear between points."""
    values = [row[key] for row in curve]
    increasing = values[-1] > values[0]
    for low, high in zip(curve, curve[1:]):
        a, b = low[key], high[key]
        if min(a, b) <= target <= max(a, b) and a != b:
            fraction = (target - a) / (b - a)
            return {name: low[name] + fraction * (high[name] - low[name]) for name in COLUMNS}
    span = f"{min(values):.4g} to {max(values):.4g}"
    direction = "rising" if increasing else "falling"
    raise ValueError(f"{key} = {target} is outside the table ({span}, {direction})")


def lookup(kind, corner, l_um, vsb=0.0, gm_id=None, id_per_w=None, folder=TABLES):
    """Operating point at a given gm/ID or current density.

    L and VSB must be grid values of the table, or L is interpolated in log L
    between its two neighbours.
    """
    if (gm_id is None) == (id_per_w is None):
        raise ValueError("give exactly one of gm_id and id_per_w")
    rows = load(kind, corner, folder)
    lengths = sorted({row["l_um"] for row in rows})
    biases = sorted({row["vsb"] for row in rows})
    if vsb not in biases:
        raise ValueError(f"vsb {vsb} is not in the table's grid {biases}")
    key, target = ("gm_id", gm_id) if gm_id is not None else ("id_per_w", id_per_w)

    def at(length):
        return _interpolate(_curve(rows, length, vsb), key, target)

    if l_um in lengths:
        return at(l_um)
    below = [length for length in lengths if length < l_um]
    above = [length for length in lengths if length > l_um]
    if not below or not above:
        raise ValueError(f"L {l_um} um is outside the table's grid {lengths}")
    short, long = below[-1], above[0]
    fraction = (math.log(l_um) - math.log(short)) / (math.log(long) - math.log(short))
    first, second = at(short), at(long)
    point = {name: first[name] + fraction * (second[name] - first[name]) for name in COLUMNS}
    point["l_um"] = l_um
    return point
