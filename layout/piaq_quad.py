#!/usr/bin/env python3
# ============================================================================
# layout/piaq_quad.py    Quad layout from the kit's PCells, wired by hand
# ============================================================================
"""usage: piaq_quad.py OUT_GDS"""

import math
import os
import sys
import tempfile
from collections import defaultdict

import gdstk

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
POLY     = (5, 0)
CONT     = (6, 0)
PSD      = (14, 0)
NWELL    = (31, 0)
TGO      = (44, 0)
METAL    = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT      = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN      = 2
TEXT     = 25
BOUNDARY = (189, 0)

# via cut, and the pad around it on the metal below and above
CUT_SIZE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}
PAD      = {1: 0.30, 2: 0.38, 3: 0.38, 4: 0.38, 5: 0.62, 6: 1.64}
WIRE     = 0.20

# ----------------------------------------------------------------------------
# Device sizes (um): kind, w, l, and the units each is drawn as
# ----------------------------------------------------------------------------
# Parallel units of one device merge in LVS, so a device split for matching
# keeps its schematic size.
SIZES = {
    "XMT":   ("nmosHV", 8.0,  2.0,  2),
    "XMTS":  ("nmosHV", 10.0, 0.6,  2),
    "XMI0":  ("nmosHV", 10.0, 5.0,  2),
    "XMI":   ("nmosHV", 10.0, 5.0,  2),
    "XMC":   ("nmosHV", 4.0,  1.0,  1),
    "XMP0":  ("pmosHV", 4.0,  5.0,  2),
    "XMP":   ("pmosHV", 4.0,  5.0,  2),
    "XMH":   ("pmosHV", 0.3,  5.0,  1),
    "XMQ":   ("pmosHV", 2.0,  1.0,  1),
    "XMS":   ("pmosHV", 0.6,  1.0,  1),
    "XMK":   ("pmosHV", 0.6,  0.6,  1),
    "XMBS":  ("nmosHV", 0.4,  2.0,  1),
    "XMBSS": ("nmosHV", 1.0,  0.6,  1),
    "XMBD":  ("pmosHV", 0.3,  5.0,  1),
    "XMBF":  ("pmosHV", 0.3,  5.0,  1),
    "XMBN":  ("nmosHV", 0.3,  10.0, 1),
    "XMINJ": ("nmosHV", 2.0,  10.0, 1),
    "XMCMP": ("nmosHV", 8.0,  8.0,  1),
    "XMRST": ("pmosHV", 1.0,  0.6,  1),
    "XMIN":  ("nmosHV", 0.6,  0.6,  1),
    "XMIP":  ("pmosHV", 0.6,  0.6,  1),
    "XMGN":  ("nmosHV", 0.6,  0.6,  1),
    "XMGP":  ("pmosHV", 0.6,  0.6,  1),
    "XMGR":  ("pmosHV", 0.6,  0.6,  1),
    "XMSEL": ("nmosHV", 4.0,  0.6,  2),
}
CAP_UNIT = 12.86        # one 0.25 pF cmim square; each gain capacitor is three


def unit(name):
    kind, w, l, units = SIZES[name]
    return kind, snap(w / units), l


def array_unit(device, rows, branch):
    """One unit of a common-centroid branch. Its units must be those that the rows hold."""
    name = device + "0" if branch in "0d" else device
    count = sum(row.count(branch) for row in rows) if branch != "d" else SIZES[name][3]
    if count != SIZES[name][3]:
        raise SystemExit(f"piaq_quad: {device}{branch} has {SIZES[name][3]} units in SIZES and {count} in its rows")
    return unit(name)


# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
QUAD = 60.0

# Common centroid rows of the amplifier, bottom row first. A digit is that
# branch's unit, d a dummy; each branch's two units sit point-symmetric
# about the array centre.
INPUT_ROWS   = ("d12034d", "d43021d")
MIRROR_ROWS  = ("d12034d", "d43021d")
ARRAY_X      = 8.4
ARRAY_PITCH  = 6.2
INPUT_Y      = (12.9, 22.0)
MIRROR_Y     = (40.8, 44.4)

# rows of tracks over and between the input rows
ROW_TRACKS   = ("TAIL", "D0", "D1", "D2", "D3", "D4", "VSS")
GATE_TRACKS  = {"DET3": 18.75, "DET4": 19.35, "VREF": 19.95, "DET2": 20.55, "DET1": 21.15}
DET_X        = 10.35                    # left pixels; the right ones mirror it
GATE_RISER_X = (5.04, 54.96)            # pixel gate lines up to the cascodes, left and right

PTAP_X       = (7.3, 51.6)
VREF_LABEL_X = 4.0
VSS_STRAP_Y  = 20.0                     # amplifier ties to the right edge column

# tail and its switch from TAIL down to VSS, and the cascode bias leg from
# VCP down to VSS, each listed left to right with its gate
TAIL_STACK   = (("XMT", "VBN"), ("XMTS", "PD_N"))
BIAS_STACK   = (("XMBS", "VBN"), ("XMBSS", "PD_N"))
TAIL_X       = 53.0
TAIL_RISER_X = 52.45
BIAS_Y       = 28.6
STACK_GAP    = 0.52

# NMOS cascodes, each drain under its PMOS chain, and the VCN diode
CASCODE_ORDER = "13024"
CASCODE_X     = {"1": 13.06, "3": 18.66, "0": 26.36, "2": 32.46, "4": 38.06}
CASCODE_Y     = 27.6
BIAS_DIODE_X  = 40.2

# PMOS cascode, load switch and park switch of each pixel branch, and the
# shared branch's cascode, hold switch and the cascode bias
LOAD_Y        = 33.0
LOAD_CHAINS   = {"1": 10.9, "3": 16.5, "2": 30.3, "4": 35.9}
LOAD_OTHERS   = (("XMH", 22.1, ("NG", "PD", "N0")), ("XMQ0", 28.0, ("N0", "VCP", "S0")),
                 ("XMBF", 41.5, ("VCN", "VCP", "VDD")), ("XMBD", 47.45, ("VDD", "VCP", "VCP")))
NTAP_X        = (6.8, 52.0)
LOAD_TRACKS   = {"VCP": 35.9, "PD": 36.5, "PD_N": 37.1, "S0": 37.7, "S1": 38.3, "S2": 38.9,
                 "S3": 39.5, "S4": 40.1}
VCN_BAR       = (31.8, 32.1)
NG_BAR        = (43.05, 44.15)
VPARK_Y       = 31.95
GATE_JOG      = {"1": 30.8, "3": 30.2, "2": 30.8, "4": 30.2}
NWELL_AMP     = (5.9, 32.3, 54.1, 47.85)

# pixel bands: lines on Metal4 at these heights from the quad edge
PIXEL_LINES  = {"VSS": 0.6, "VDD": 1.2, "VRST": 1.8, "COL": 2.4, "INT": 9.3, "INT_N": 9.9,
                "GN": 10.5, "GN_N": 11.1, "RST_N": 11.7, "SEL": 12.3}
PIXEL_TRUNKS = {"D": 4.2, "X": 4.8, "XG": 5.4, "GATE": 10.5}
SWITCH_V     = 7.4
NWELL_PIXEL  = (19.9, 6.7, 12.15)       # left edge, bottom, top from the quad edge

# Metal3 columns at the quad edges that join the two pixel bands
EDGE_LEFT    = {"VSS": 0.5, "VDD": 1.1, "RST_N": 1.7, "INT": 2.3, "INT_N": 2.9, "GN": 3.5, "GN_N": 4.1}
EDGE_RIGHT   = {"VSS": 59.5, "VRST": 58.9, "COL": 58.3}

# capacitors: unit origins, and the island heights where each top plate
# drops through the centre channel (bottom half; the top half mirrors)
CAP_X        = (0.7, 15.0, 32.14, 46.44)
ISLAND_X     = (29.42, 30.58)
ISLANDS      = {"X3": 3.0, "X4": 6.3, "XG3": 16.0, "XG4": 19.3}
XG_RISER_X   = 31.2


# ----------------------------------------------------------------------------
# Kit PCells
# ----------------------------------------------------------------------------
def kit_library():
    """The kit's library prints a warning for each module when psutil is
    missing. The process names it looks for only pick parameter forms, not
    geometry, so its output is dropped while it loads."""
    base = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
    sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api/source/python")]
    import pya
    sys.stdout.flush()
    saved = [os.dup(1), os.dup(2)]
    null = os.open(os.devnull, os.O_WRONLY)
    os.dup2(null, 1)
    os.dup2(null, 2)
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        for fd, copy in zip((1, 2), saved):
            os.dup2(copy, fd)
            os.close(copy)
        os.close(null)
    return pya


class Kit:
    """IHP PCells, made one at a time and read back into gdstk."""

    def __init__(self):
        self.pya = kit_library()
        self.layout = self.pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.made = {}

    def cell(self, name, **params):
        key = (name, *sorted(params.items()))
        if key not in self.made:
            text = {k: f"{v:g}u" if isinstance(v, float) else str(v) for k, v in params.items()}
            made = self.layout.create_cell(name, "SG13_dev", text)
            if made is None or made.bbox().empty():
                raise SystemExit(f"piaq_quad: the kit made no {name} for {text}")
            fixed = self.layout.cell(self.layout.convert_cell_to_static(made.cell_index()))
            fixed.name = f"{name}_{len(self.made)}"
            self.made[key] = fixed.name
        return self.made[key]

    def cells(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "pcells.gds")
            options = self.pya.SaveLayoutOptions()
            options.write_context_info = False
            options.select_all_cells()
            self.layout.write(path, options)
            return {cell.name: cell for cell in gdstk.read_gds(path).cells}


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
def snap(value):
    return round(value / 0.005) * 0.005


class Device:
    """One MOS unit: PCell origin, flips, and nets of left strip, gate, right strip."""

    def __init__(self, kind, w, l, x, y, nets, flip_x=False, flip_y=False):
        self.kind, self.w, self.l = kind, w, l
        self.x, self.y, self.sx, self.sy = x, y, -1 if flip_x else 1, -1 if flip_y else 1
        self.nets = nets

    def at(self, u, v):
        return snap(self.x + self.sx * u), snap(self.y + self.sy * v)

    def strip(self, side):
        """Centre x and y span of the left ('a') or right ('b') source/drain strip."""
        u = 0.15 if side == "a" else self.l + 0.53
        x, y0 = self.at(u, 0)
        _, y1 = self.at(u, self.w)
        return x, min(y0, y1), max(y0, y1)

    def box(self):
        (x0, y0), (x1, y1) = self.at(0, 0), self.at(self.l + 0.68, self.w)
        return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)


class Quad:
    def __init__(self):
        self.kit = Kit()
        self.cell = gdstk.Cell("piaq_quad")
        self.devices = {}
        self.shapes = []        # (net, layer, x0, y0, x1, y1)

    # shapes
    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        self.shapes.append((net, layer, x0, y0, x1, y1))

    def square(self, layer, x, y, size, net=None):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def hwire(self, level, y, x0, x1, net, width=WIRE):
        x0, x1 = sorted((x0, x1))
        self.rect(METAL[level], x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2, net)

    def vwire(self, level, x, y0, y1, net, width=WIRE):
        y0, y1 = sorted((y0, y1))
        self.rect(METAL[level], x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2, net)

    def via(self, x, y, low, high, net):
        for level in range(low, high + 1):
            self.square(METAL[level], x, y, PAD[level], net)
        for level in range(low, high):
            self.square(CUT[level], x, y, CUT_SIZE[level], net)

    def label(self, level, x, y, net):
        self.square((METAL[level][0], PIN), x, y, 0.2, net)
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=METAL[level][0], texttype=TEXT))

    # devices
    def mos(self, name, kind, w, l, x, y, nets, flip_x=False, flip_y=False, head="top", head_at=0.5):
        unit = Device(kind, w, l, x, y, nets, flip_x, flip_y)
        pcell = self.kit.cell(kind, w=w, l=l, ng=1)
        self.devices[name] = (unit, pcell)
        left, gate, right = nets
        for side, net in (("a", left), ("b", right)):
            sx, sy0, sy1 = unit.strip(side)
            self.shapes.append((net, METAL[1], sx - 0.08, sy0, sx + 0.08, sy1))
        if head:
            self.head(unit, gate, head, head_at)
        return unit

    def head(self, unit, net, side, at):
        """Poly extension and contact that bring a gate out on Metal1."""
        top = side == "top"
        v0, v1 = (unit.w, unit.w + 0.45) if top else (-0.45, 0)
        xc = 0.34 + at * unit.l
        span = max(0.3, min(unit.l, 0.6)) / 2
        self.rect(POLY, *unit.at(max(0.34, xc - span), v0), *unit.at(min(0.34 + unit.l, xc + span), v1))
        cy = unit.w + 0.30 if top else -0.30
        self.square(CONT, *unit.at(xc, cy), 0.16)
        self.square(METAL[1], *unit.at(xc, cy), 0.30, net)
        unit.gate = unit.at(xc, cy)

    def tap(self, name, kind, x, y, w, l, net):
        pcell = self.kit.cell(kind, w=w, l=l)
        self.devices[name] = (Device(kind, w, l, x, y, (net, net, net)), pcell)
        inset = 0.14
        self.shapes.append((net, METAL[1], x + inset, y + inset, x + w - inset, y + l - inset))

    def cap(self, name, x, y, top_net):
        pcell = self.kit.cell("cmim", w=CAP_UNIT, l=CAP_UNIT)
        self.devices[name] = (Device("cmim", CAP_UNIT, CAP_UNIT, x, y, (top_net, None, "VSS")), pcell)
        self.shapes.append((top_net, METAL[6], x + 0.13, y + 0.13, x + CAP_UNIT - 0.13, y + CAP_UNIT - 0.13))

    def place_cells(self):
        made = self.kit.cells()
        for name, (unit, pcell) in self.devices.items():
            flip_x, flip_y = unit.sx < 0, unit.sy < 0
            rotation = math.pi if flip_x else 0
            self.cell.add(gdstk.Reference(made[pcell], (unit.x, unit.y), rotation=rotation, x_reflection=flip_x != flip_y))
        return [cell for cell in made.values()]

    # connections
    def pin(self, name, side, y=None):
        """A device terminal on Metal1: (x, y, level). y picks the point on a strip."""
        unit = self.devices[name][0]
        if side == "g":
            return (*unit.gate, 1)
        x, y0, y1 = unit.strip(side)
        return x, snap((y0 + y1) / 2 if y is None else y), 1

    def stub(self, net, point, level, target, horizontal):
        """From a pin up to a trunk: Metal3 up and down to a horizontal trunk,
        Metal2 across to a vertical one."""
        x, y, low = point
        if horizontal:
            if abs(y - target) < 1e-6:
                self.via(x, y, low, level, net)
                return
            self.via(x, y, low, 3, net)
            self.vwire(3, x, y, target, net, PAD[3] if abs(y - target) < 0.8 else WIRE)
            if level == 2 and low < 2 and abs(y - target) < 0.8:
                self.vwire(2, x, y, target, net, PAD[2])
            self.via(x, target, min(3, level), max(3, level), net)
        else:
            if abs(x - target) < 1e-6:
                self.via(x, y, low, level, net)
                return
            self.via(x, y, low, 2, net)
            self.hwire(2, y, x, target, net)
            self.via(target, y, 2, level, net)

    def join(self, net, level, points, y=None, x=None, reach=()):
        """A trunk at y (horizontal) or x (vertical) on level, and a stub from each point."""
        horizontal = y is not None
        target = y if horizontal else x
        along = [p[0] if horizontal else p[1] for p in points] + list(reach)
        if horizontal:
            self.hwire(level, y, min(along), max(along), net)
        else:
            self.vwire(level, x, min(along), max(along), net)
        for point in points:
            self.stub(net, point, level, target, horizontal)

    def bar(self, net, a, b, width=PAD[1]):
        """Metal1 between two pins at the same height or the same x."""
        (x0, y0, _), (x1, y1, _) = a, b
        if abs(y0 - y1) < 1e-6:
            self.hwire(1, y0, x0, x1, net, width)
        else:
            self.vwire(1, x0, y0, y1, net, width)

    def foot(self, name, side, y):
        """A strip carried on Metal1 past the end of its device to y."""
        unit = self.devices[name][0]
        net = unit.nets[0] if side == "a" else unit.nets[2]
        x, y0, y1 = unit.strip(side)
        self.rect(METAL[1], x - 0.08, min(y, y0 + 0.1), x + 0.08, max(y, y1 - 0.1), net)
        return x, snap(y), 1

    def tie(self, name, side):
        """A dummy's gate to one of its own strips on Metal1."""
        unit = self.devices[name][0]
        x, y0, y1 = unit.strip(side)
        gx, gy = unit.gate
        end = y1 - 0.1 if gy > y1 else y0 + 0.1
        self.rect(METAL[1], x - 0.1, min(end, gy - 0.1), x + 0.1, max(end, gy + 0.1), unit.nets[0])
        self.rect(METAL[1], min(x, gx) - 0.1, gy - 0.1, max(x, gx) + 0.1, gy + 0.1, unit.nets[0])


def middle(a, b):
    return snap((a[0] + b[0]) / 2), snap((a[1] + b[1]) / 2), 1


class Frame:
    """Local coordinates of one pixel, mirrored into its corner of the quad."""

    def __init__(self, quad, x, y, flip_x, flip_y, number):
        self.q, self.x0, self.y0 = quad, x, y
        self.sx, self.sy = -1 if flip_x else 1, -1 if flip_y else 1
        self.number = number

    def x(self, u):
        return snap(self.x0 + self.sx * u)

    def y(self, v):
        return snap(self.y0 + self.sy * v)

    def net(self, name):
        return name + self.number if name in ("D", "X", "XG", "GATE", "DET", "SEL") else name

    def mos(self, name, size, u, v, nets, head="top", head_at=0.5):
        kind, w, l = unit(size)
        return self.q.mos(name + self.number, kind, w, l, self.x(u), self.y(v), tuple(map(self.net, nets)),
                          flip_x=self.sx < 0, flip_y=self.sy < 0, head=head, head_at=head_at)

    def rect(self, layer, u0, v0, u1, v1, net):
        self.q.rect(layer, self.x(u0), self.y(v0), self.x(u1), self.y(v1), self.net(net))


# ----------------------------------------------------------------------------
# Pixel
# ----------------------------------------------------------------------------
def pixel(q, f, riser_u):
    n = f.number
    f.mos("XMCMP", "XMCMP", 0.7, 1.6, ("VSS", "GATE", "VSS"))
    f.mos("XMINJ", "XMINJ", 10.2, 1.6, ("DET", "GATE", "D"), head_at=0.2)
    for u in (0.85, 9.23):
        f.rect(METAL[1], u - 0.1, 0.6, u + 0.1, 1.9, "VSS")

    # switches, gates up to their lines and strips down to the trunks
    switches = (("XMIN",   "XMIN",  13.2, ("D", "INT", "X")),
                ("XMSELA", "XMSEL", 14.8, ("X", "SEL", "COL")),
                ("XMSELB", "XMSEL", 16.4, ("COL", "SEL", "X")),
                ("XMGN",   "XMGN",  18.0, ("X", "GN_N", "XG")),
                ("XMRST",  "XMRST", 21.4, ("VRST", "RST_N", "D")),
                ("XMIP",   "XMIP",  23.0, ("D", "INT_N", "X")),
                ("XMGP",   "XMGP",  24.6, ("X", "GN", "XG")),
                ("XMGR",   "XMGR",  26.2, ("XG", "GN_N", "VRST")))
    f.rect(PSD, 21.22, SWITCH_V - 0.4, 27.66, SWITCH_V + 1.4, None)
    feet = defaultdict(list)
    for name, size, u, nets in switches:
        f.mos(name, size, u, SWITCH_V, nets)
        for side in "ab":
            point = q.foot(name + n, side, f.y(SWITCH_V - 0.45))
            feet[q.devices[name + n][0].nets[0 if side == "a" else 2]].append(point)
        gate = q.pin(name + n, "g")
        q.stub(f.net(nets[1]), gate, 4, f.y(PIXEL_LINES[nets[1]]), True)

    # neighbouring strips of one net share a bar
    joined = defaultdict(list)
    for net, points in feet.items():
        points.sort()
        single = list(points)
        for a, b in zip(points, points[1:]):
            if abs(abs(a[0] - b[0]) - 0.62) < 0.01:
                q.bar(net, a, b)
                joined[net].append(middle(a, b))
                single = [p for p in single if p not in (a, b)]
        joined[net] += single

    trunk = {name: f.y(v) for name, v in PIXEL_TRUNKS.items()}
    q.join("D" + n, 2, joined["D" + n] + [q.pin("XMINJ" + n, "b", f.y(2.6))], y=trunk["D"])
    q.join("X" + n, 2, joined["X" + n], y=trunk["X"], reach=[f.x(ISLAND_X[0])])
    q.join("XG" + n, 2, joined["XG" + n], y=trunk["XG"], reach=[f.x(riser_u)])
    riser = GATE_RISER_X[f.sx < 0]
    q.join("GATE" + n, 2, [q.pin("XMCMP" + n, "g"), q.pin("XMINJ" + n, "g")], y=trunk["GATE"], reach=[riser])
    for point in joined["COL"]:
        q.stub("COL", point, 4, f.y(PIXEL_LINES["COL"]), True)
    for point in joined["VRST"]:
        q.stub("VRST", point, 4, f.y(PIXEL_LINES["VRST"]), True)


# ----------------------------------------------------------------------------
# Amplifier
# ----------------------------------------------------------------------------
def array_x(j):
    return snap(ARRAY_X + ARRAY_PITCH * j)


def input_array(q):
    spans = defaultdict(list)
    for r, (pattern, y) in enumerate(zip(INPUT_ROWS, INPUT_Y)):
        for j, branch in enumerate(pattern):
            x = array_x(j)
            kind, w, l = array_unit("XMI", INPUT_ROWS, branch)
            if branch == "d":
                name = f"XMID{r}{j}"
                q.mos(name, kind, w, l, x, y, ("VSS", "VSS", "VSS"), head="top" if r == 0 else "bottom",
                      head_at=0.06)
                q.tie(name, "a")
                nets = ("VSS", "VSS")
            else:
                name = f"XMI{branch}{'AB'[r]}{j}"
                gate = "VREF" if branch == "0" else "DET" + branch
                q.mos(name, kind, w, l, x, y, ("TAIL", gate, "D" + branch),
                      head="top" if r == 0 else "bottom", head_at=0.3 if r == 0 else 0.5)
                q.stub(gate, q.pin(name, "g"), 2, GATE_TRACKS[gate], True)
                spans[gate].append(q.pin(name, "g")[0])
                nets = ("TAIL", "D" + branch)
            for side, net in zip("ab", nets):
                sx, _, _ = q.devices[name][0].strip(side)
                q.via(sx, track(r, net), 1, 2, net)
                spans[r, net].append(sx)
    return spans


def track(r, net):
    return snap(INPUT_Y[r] + 0.4 + 0.6 * ROW_TRACKS.index(net))


def stack(q, prefix, devices, x, y, ends, head):
    """Devices in series left to right, from ends[0] to ends[1], joined by Metal1 bars."""
    nets = [ends[0]] + [f"{devices[0][0]}_{n}" for n in range(1, len(devices))] + [ends[1]]
    names, bars = [], []
    for n, (device, gate) in enumerate(devices):
        kind, w, l = unit(device)
        name = f"{device}{prefix}"
        q.mos(name, kind, w, l, x, y, (nets[n], gate, nets[n + 1]), head=head)
        if n:
            left = q.pin(names[-1], "b", y + min(w, unit(devices[n - 1][0])[1]) / 2)
            right = q.pin(name, "a", left[1])
            q.bar(nets[n], left, right)
            bars.append(middle(left, right))
        names.append(name)
        x = snap(x + l + 0.68 + STACK_GAP)
    return names, bars


def amplifier(q):
    spans = input_array(q)

    # substrate ties beside the input rows
    for x in PTAP_X:
        q.tap(f"PTAP{x:g}", "ptap1", x, INPUT_Y[0], 0.78, INPUT_Y[1] + 5.0 - INPUT_Y[0], "VSS")
        for r in range(2):
            q.via(x + 0.39, track(r, "VSS"), 1, 2, "VSS")
            spans[r, "VSS"].append(x + 0.39)

    # tail and its switch, one stack beside each input row
    made = [stack(q, "AB"[r], TAIL_STACK, TAIL_X, y, ("TAIL", "VSS"), "top" if r == 0 else "bottom")
            for r, y in enumerate(INPUT_Y)]
    rows = [names for names, _ in made]
    tail = [q.pin(row[0], "a", track(r, "TAIL")) for r, row in enumerate(rows)]
    for r, point in enumerate(tail):
        q.via(*point, 2, "TAIL")
        spans[r, "TAIL"].append(point[0])
    q.join("TAIL", 3, [(TAIL_RISER_X, y, 2) for _, y, _ in tail], x=TAIL_RISER_X)
    for n in range(len(TAIL_STACK) - 1):
        points = [bars[n] for _, bars in made]
        q.join(q.devices[rows[0][n]][0].nets[2], 3, points, x=points[0][0])
    for r, row in enumerate(rows):
        q.stub("VSS", q.pin(row[-1], "b", track(r, "TAIL") + 2.1), 3, EDGE_RIGHT["VSS"], False)

    # cascodes over the input rows, the bias diode beside them
    kind, w, l = unit("XMC")
    for k in CASCODE_ORDER:
        name = f"XMC{k}"
        drain = "N0" if k == "0" else "GATE" + k
        q.mos(name, kind, w, l, CASCODE_X[k], CASCODE_Y, ("D" + k, "VCN", drain))
        source = q.pin(name, "a", CASCODE_Y + 0.6)
        q.via(*source, 3, "D" + k)
        q.vwire(3, source[0], track(0, "D" + k), source[1], "D" + k)
        for r in range(2):
            q.via(source[0], track(r, "D" + k), 2, 3, "D" + k)
            spans[r, "D" + k].append(source[0])
    diode = q.mos("XMBN", *unit("XMBN"), BIAS_DIODE_X, CASCODE_Y + w - 0.3, ("VCN", "VCN", "TAIL"))
    x, _, top = diode.strip("a")
    q.rect(METAL[1], x - 0.08, top - 0.1, x + 0.08, VCN_BAR[0] + 0.1, "VCN")
    source = q.pin("XMBN", "b")
    q.join("TAIL", 3, [source, (source[0], track(1, "TAIL"), 2)], x=source[0])
    heads = [q.pin(f"XMC{k}", "g") for k in CASCODE_ORDER] + [q.pin("XMBN", "g")]
    q.rect(METAL[1], min(p[0] for p in heads) - 0.15, VCN_BAR[0], max(p[0] for p in heads) + 0.15, VCN_BAR[1], "VCN")

    # row tracks
    for r in range(2):
        for net in ROW_TRACKS:
            if spans[r, net]:
                q.hwire(2, track(r, net), min(spans[r, net]), max(spans[r, net]), net)

    # gate tracks, with the detector inputs from the pixels
    for net, y in GATE_TRACKS.items():
        xs = spans[net] + ([VREF_LABEL_X] if net == "VREF" else [])
        if net.startswith("DET"):
            xs.append(DET_X if net in ("DET1", "DET3") else QUAD - DET_X)
        q.hwire(2, y, min(xs), max(xs), net)


def loads(q):
    """PMOS cascodes, load switches, park switches and the cascode bias, then the mirror rows."""
    y = LOAD_Y
    foot = y - 0.45
    for k, x in LOAD_CHAINS.items():
        q.mos(f"XMQ{k}", *unit("XMQ"), x, y, (f"S{k}", "VCP", f"R{k}"))
        q.mos(f"XMS{k}", *unit("XMS"), x + 1.9, y, (f"R{k}", "PD", f"GATE{k}"))
        q.mos(f"XMK{k}", *unit("XMK"), x + 3.8, y, (f"GATE{k}", "PD_N", "VPARK"))
    for name, x, nets in LOAD_OTHERS:
        q.mos(name, *unit(name.rstrip("0123456789")), x, y, nets)

    # strips that meet below the row
    def pair(net, left, right):
        a, b = q.foot(left, "b", foot), q.foot(right, "a", foot)
        q.bar(net, a, b)
        return middle(a, b)

    gates = defaultdict(list)
    parks = []
    for k in LOAD_CHAINS:
        pair(f"R{k}", f"XMQ{k}", f"XMS{k}")
        out = pair(f"GATE{k}", f"XMS{k}", f"XMK{k}")
        q.join(f"GATE{k}", 3, [out, (out[0], GATE_JOG[k], 1)], x=out[0])
        park = q.foot(f"XMK{k}", "b", foot)
        q.stub("VPARK", park, 2, VPARK_Y, True)
        parks.append(park[0])
        gates["VCP"].append(q.pin(f"XMQ{k}", "g"))
        gates["PD"].append(q.pin(f"XMS{k}", "g"))
        gates["PD_N"].append(q.pin(f"XMK{k}", "g"))
        q.stub(f"S{k}", q.pin(f"XMQ{k}", "a", y + 1.0), 2, LOAD_TRACKS[f"S{k}"], True)
    n0 = pair("N0", "XMH", "XMQ0")
    q.join("N0", 3, [n0, (n0[0], GATE_JOG["1"], 1)], x=n0[0])
    q.stub("S0", q.pin("XMQ0", "b", y + 1.0), 2, LOAD_TRACKS["S0"], True)
    vdd = pair("VDD", "XMBF", "XMBD")
    q.stub("VCN", q.foot("XMBF", "a", foot), 1, snap(sum(VCN_BAR) / 2), True)
    gates["VCP"] += [q.pin("XMQ0", "g"), q.pin("XMBF", "g"), q.pin("XMBD", "g")]
    gates["PD"].append(q.pin("XMH", "g"))
    q.hwire(2, VPARK_Y, min(parks), max(parks), "VPARK")
    q.rect(PSD, LOAD_CHAINS["1"] - 0.18, y - 0.4, q.devices["XMBD"][0].box()[2] + 0.18, y + 2.4)

    # cascode bias leg under the diode's drain, so one riser carries VCP
    riser = q.pin("XMBD", "b", y + 0.15)
    legs = stack(q, "C", BIAS_STACK, snap(riser[0] - 0.15), BIAS_Y, ("VCP", "VSS"), "bottom")[0]
    q.join("VCP", 3, [q.pin(legs[0], "a"), riser], x=riser[0], reach=[LOAD_TRACKS["VCP"]])
    q.via(riser[0], LOAD_TRACKS["VCP"], 2, 3, "VCP")
    q.stub("VSS", q.pin(legs[-1], "b", BIAS_Y + 0.5), 3, EDGE_RIGHT["VSS"], False)

    # tail and leg gates on risers beside the stacks
    for device, gate in TAIL_STACK:
        heads = [q.pin(f"{device}{r}", "g") for r in "AB"]
        leg = [name for name in legs if q.devices[name][0].nets[1] == gate]
        x = heads[0][0]
        reach = [LOAD_TRACKS[gate]] if gate in LOAD_TRACKS else []
        for name in leg:
            point = q.pin(name, "g")
            if abs(point[0] - x) > 1e-6:
                q.via(*point, 2, gate)
                q.hwire(2, point[1], point[0], x, gate)
                point = (x, point[1], 2)
            heads.append(point)
        q.join(gate, 3, heads, x=x, reach=reach)
        if gate == "VBN":
            q.label(3, x, snap((heads[0][1] + heads[1][1]) / 2), gate)
        if reach:
            q.via(x, reach[0], 2, 3, gate)
            gates[gate].append((x, reach[0], 2))
    for net, points in gates.items():
        q.join(net, 2, [p for p in points if p[2] == 1], y=LOAD_TRACKS[net], reach=[p[0] for p in points] + [riser[0]] * (net == "VCP"))

    # mirror rows, the upper one turned round so its drains fall between
    kind, w, l = unit("XMP0")
    drains = defaultdict(list)
    heads = []
    for r, (pattern, row_y) in enumerate(zip(MIRROR_ROWS, MIRROR_Y)):
        flip = r == 1
        rail = snap(row_y + 0.5)
        for j, branch in enumerate(pattern):
            kind, w, l = array_unit("XMP", MIRROR_ROWS, branch)
            x = array_x(j) + (l + 0.68 if flip else 0)
            head = "top" if r == 0 else "bottom"
            if branch == "d":
                name = f"XMPD{r}{j}"
                q.mos(name, kind, w, l, x, row_y, ("VDD", "VDD", "VDD"), flip_x=flip, head=head, head_at=0.06)
                q.tie(name, "a")
                sides = ("a", "b")
            else:
                name = f"XMP{branch}{'AB'[r]}{j}"
                q.mos(name, kind, w, l, x, row_y, ("VDD", "NG", f"S{branch}"), flip_x=flip, head=head)
                heads.append(q.pin(name, "g"))
                point = q.pin(name, "b", row_y + 1.5)
                q.stub(f"S{branch}", point, 2, LOAD_TRACKS[f"S{branch}"], True)
                drains[f"S{branch}"].append(point[0])
                sides = ("a",)
            for side in sides:
                q.via(q.devices[name][0].strip(side)[0], rail, 1, 2, "VDD")
        q.rect(PSD, ARRAY_X - 0.18, row_y - 0.4, array_x(len(pattern) - 1) + l + 0.86, row_y + w + 0.4)
        for x in NTAP_X:
            q.via(x + 0.5, rail, 1, 2, "VDD")
        q.hwire(2, rail, EDGE_LEFT["VDD"], NTAP_X[1] + 0.5, "VDD")
        q.via(EDGE_LEFT["VDD"], rail, 2, 3, "VDD")
    for x in NTAP_X:
        q.tap(f"NTAP{x:g}", "ntap1", x, MIRROR_Y[0], 1.0, MIRROR_Y[1] + w - MIRROR_Y[0], "VDD")
    q.join("VDD", 3, [vdd, (vdd[0], snap(MIRROR_Y[0] + 0.5), 2)], x=vdd[0])
    q.rect(METAL[1], min(p[0] for p in heads) - 0.15, NG_BAR[0], max(p[0] for p in heads) + 0.15, NG_BAR[1], "NG")
    ng = q.pin("XMH", "a", y + 0.15)
    q.join("NG", 3, [ng, (ng[0], snap(sum(NG_BAR) / 2), 1)], x=ng[0])

    for k in "01234":
        xs = drains[f"S{k}"] + [q.pin(f"XMQ{k}", "b" if k == "0" else "a")[0]]
        q.hwire(2, LOAD_TRACKS[f"S{k}"], min(xs), max(xs), f"S{k}")


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# Each quadrant holds one pixel's four units: the integration unit beside the
# centre channel and three gain units bridged on TopMetal1. Every top plate
# drops through a TopVia1 island in that channel.
def capacitors(q):
    plate = (0.13, CAP_UNIT - 0.13)
    units = {"1": ((1, 3), [(0, 3), (0, 2), (1, 2)]), "2": ((2, 3), [(3, 3), (3, 2), (2, 2)]),
             "3": ((1, 0), [(0, 0), (0, 1), (1, 1)]), "4": ((2, 0), [(3, 0), (3, 1), (2, 1)])}
    for number, (integration, gain) in units.items():
        q.cap(f"XCINT{number}", CAP_X[integration[0]], CAP_X[integration[1]], "X" + number)
        for index, (c, r) in enumerate(gain):
            q.cap(f"XCGN{number}{index}", CAP_X[c], CAP_X[r], "XG" + number)
        for (c0, r0), (c1, r1) in zip(gain, gain[1:]):
            x0, y0, x1, y1 = CAP_X[c0], CAP_X[r0], CAP_X[c1], CAP_X[r1]
            if c0 == c1:
                q.rect(METAL[6], x0 + 2, min(y0, y1) + plate[1] - 0.5, x0 + CAP_UNIT - 2, max(y0, y1) + 0.5, "XG" + number)
            else:
                q.rect(METAL[6], min(x0, x1) + plate[1] - 0.5, y0 + 2, max(x0, x1) + 0.5, y0 + CAP_UNIT - 2, "XG" + number)

        # tabs from the plates beside the channel to the islands
        left = number in "13"
        island_x = ISLAND_X[0] if left else ISLAND_X[1]
        for net, (c, r) in (("X" + number, integration), ("XG" + number, gain[-1])):
            y = island_y(net)
            edge = CAP_X[c] + (plate[1] - 0.2 if left else plate[0] + 0.2)
            q.rect(METAL[6], edge, y - PAD[6] / 2, island_x, y + PAD[6] / 2, net)

    # bottom plates: one VSS sheet, clear of the islands
    for x0, x1 in ((0.1, 28.46), (31.54, 59.9)):
        for y0, y1 in ((0.1, 28.46), (31.54, 59.9)):
            q.rect(METAL[5], x0, y0, x1, y1, "VSS")
    q.rect(METAL[5], 0.1, 28.46, 59.9, 31.54, "VSS")


def island_y(net):
    number = net[-1]
    height = ISLANDS[net[:-1] + {"1": "3", "2": "4"}.get(number, number)]
    return height if number in "34" else snap(QUAD - height)


def drops(q, frames):
    """Pixel trunks up to the capacitor islands, and the gate and detector risers."""
    for number, f in frames.items():
        left = number in "13"
        island_x = ISLAND_X[0] if left else ISLAND_X[1]
        for net, riser in (("X", island_x), ("XG", island_x if left else XG_RISER_X)):
            trunk, top = f.y(PIXEL_TRUNKS[net]), island_y(net + number)
            q.via(riser, trunk, 2, 3, net + number)
            q.vwire(3, riser, trunk, top, net + number)
            if riser != island_x:
                q.via(riser, top, 3, 4, net + number)
                q.hwire(4, top, riser, island_x, net + number)
                q.via(island_x, top, 4, 6, net + number)
            else:
                q.via(island_x, top, 3, 6, net + number)

        # gate line to its cascode drain
        riser, jog = GATE_RISER_X[f.sx < 0], GATE_JOG[number]
        out = q.pin(f"XMC{number}", "b")[0]
        if abs(riser - q.pin("XMCMP" + number, "g")[0]) > 1e-6:
            q.via(riser, f.y(PIXEL_TRUNKS["GATE"]), 2, 3, "GATE" + number)
        q.vwire(3, riser, f.y(PIXEL_TRUNKS["GATE"]), jog, "GATE" + number)
        q.via(riser, jog, 2, 3, "GATE" + number)
        q.hwire(2, jog, riser, out, "GATE" + number)

        # detector to its input track
        x, y, _ = q.pin("XMINJ" + number, "a", f.y(2.6))
        track = GATE_TRACKS["DET" + number]
        q.via(x, y, 1, 3, "DET" + number)
        q.vwire(3, x, y, track, "DET" + number)
        q.via(x, track, 2, 3, "DET" + number)


# ----------------------------------------------------------------------------
# Pixel bands, wells, ties and ports
# ----------------------------------------------------------------------------
def bands(q, frames):
    for bottom in (True, False):
        f = frames["3" if bottom else "1"]
        for net, v in PIXEL_LINES.items():
            y = f.y(v)
            if net == "SEL":
                for number, (x0, x1) in ((("3", "1")[not bottom], (0.2, 29.6)), (("4", "2")[not bottom], (30.4, 59.8))):
                    q.hwire(4, y, x0, x1, "SEL" + number)
                continue
            q.hwire(4, y, 0.2, 59.8, net)
            for edge in (EDGE_LEFT, EDGE_RIGHT):
                if net in edge:
                    q.via(edge[net], y, 3, 4, net)

        # substrate tie along the quad edge, and the well tie in the centre
        y = f.y(0.3) if bottom else f.y(1.08)
        q.tap("PTAPB" if bottom else "PTAPT", "ptap1", 0.4, y, 59.2, 0.78, "VSS")
        for x in (6.0, 15.0, 24.0, 36.0, 45.0, 54.0):
            q.via(x, f.y(PIXEL_LINES["VSS"]), 1, 4, "VSS")
        for x in (2.0, 8.0, 14.0, 20.0, 26.0, 34.0, 40.0, 46.0, 52.0, 58.0):
            q.via(x, f.y(PIXEL_LINES["VSS"]), 4, 5, "VSS")
        y = f.y(10.3) if bottom else f.y(11.3)
        q.tap("NTAPB" if bottom else "NTAPT", "ntap1", 27.6, y, 4.8, 1.0, "VDD")
        for x in (28.0, 32.0):
            q.stub("VDD", (x, f.y(10.8), 1), 4, f.y(PIXEL_LINES["VDD"]), True)
        x0, v0, v1 = NWELL_PIXEL
        q.rect(NWELL, x0, f.y(v0), QUAD - x0, f.y(v1))

    for edge in (EDGE_LEFT, EDGE_RIGHT):
        for net, x in edge.items():
            q.vwire(3, x, PIXEL_LINES[net], QUAD - PIXEL_LINES[net], net)

    # amplifier VSS and VDD to the edge columns
    left, right = (x + 0.39 for x in PTAP_X)
    q.hwire(2, track(0, "VSS"), EDGE_LEFT["VSS"], left, "VSS")
    q.via(EDGE_LEFT["VSS"], track(0, "VSS"), 2, 3, "VSS")
    q.via(right, VSS_STRAP_Y, 1, 2, "VSS")
    q.via(EDGE_RIGHT["VSS"], VSS_STRAP_Y, 2, 3, "VSS")
    q.hwire(2, VSS_STRAP_Y, right, EDGE_RIGHT["VSS"], "VSS")

    q.rect(NWELL, *NWELL_AMP)
    q.rect(TGO, 0, 0, QUAD, QUAD)
    q.rect(BOUNDARY, 0, 0, QUAD, QUAD)


def ports(q, frames):
    """One label for each port of the quad's subcircuit, on its own metal."""
    for net in ("VSS", "VDD", "VRST", "COL", "INT", "INT_N", "GN", "GN_N", "RST_N"):
        q.label(4, 45.0, PIXEL_LINES[net], net)
    for number, f in frames.items():
        q.label(4, f.x(15.0), f.y(PIXEL_LINES["SEL"]), "SEL" + number)
        q.label(3, f.x(DET_X), f.y(8.0), "DET" + number)
    q.label(2, VREF_LABEL_X + 0.2, GATE_TRACKS["VREF"], "VREF")
    q.label(2, LOAD_CHAINS["1"] + 5.5, VPARK_Y, "VPARK")
    for net in ("PD", "PD_N"):
        q.label(2, 20.0, LOAD_TRACKS[net], net)


# ----------------------------------------------------------------------------
# Quad
# ----------------------------------------------------------------------------
def build():
    q = Quad()
    frames = {"1": Frame(q, 0, QUAD, False, True, "1"), "2": Frame(q, QUAD, QUAD, True, True, "2"),
              "3": Frame(q, 0, 0, False, False, "3"), "4": Frame(q, QUAD, 0, True, False, "4")}
    amplifier(q)
    loads(q)
    for number, f in frames.items():
        pixel(q, f, ISLAND_X[0] if number in "13" else QUAD - XG_RISER_X)
    drops(q, frames)
    capacitors(q)
    bands(q, frames)
    ports(q, frames)
    return q


def main(target):
    q = build()
    library = gdstk.Library("piaq_quad", unit=1e-6, precision=1e-9)
    for cell in q.place_cells():
        library.add(cell)
    library.add(q.cell)
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    library.write_gds(target)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
