#!/usr/bin/env python3
# ============================================================================
# layout/piaq_refcap.py    Reset-level decoupling from the kit's cmim PCell
# ============================================================================
"""usage: piaq_refcap.py OUT_GDS"""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from piaq_quad import BOUNDARY, METAL, PIN, TEXT, Kit, snap, write_gds  # noqa: E402

UNIT  = 57.7            # one 5 pF cmim square
PITCH = 60.0            # one column wide, four units stacked
UNITS = 4


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def label(cell, level, x, y, net):
    rect(cell, (METAL[level][0], PIN), x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=METAL[level][0], texttype=TEXT))


def build():
    kit = Kit()
    name = kit.cell("cmim", w=UNIT, l=UNIT)
    made = kit.cells()
    cell = gdstk.Cell("piaq_refcap")
    origin = (PITCH - UNIT) / 2

    # units, bottom plates on one Metal5 sheet (VSS), top plates joined on TopMetal1 (VRST)
    for index in range(UNITS):
        cell.add(gdstk.Reference(made[name], (origin, origin + index * PITCH)))
    rect(cell, METAL[5], origin - 0.6, origin - 0.6, origin + UNIT + 0.6, origin + (UNITS - 1) * PITCH + UNIT + 0.6)
    middle = origin + UNIT / 2
    rect(cell, METAL[6], middle - 5.0, origin + 0.5, middle + 5.0, origin + (UNITS - 1) * PITCH + UNIT - 0.5)

    label(cell, 6, middle, origin + UNIT / 2, "VRST")
    label(cell, 5, middle + 10.0, origin + UNIT / 2, "VSS")
    rect(cell, BOUNDARY, 0, 0, PITCH, UNITS * PITCH)
    return cell, list(made.values())


def main(target):
    write_gds(*build(), target)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
