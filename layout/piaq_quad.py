#!/usr/bin/env python3
# ============================================================================
# layout/piaq_quad.py    Quad layout from the kit's PCells, wired by hand
# ============================================================================
"""usage: piaq_quad.py OUT_GDS"""

import math
import os
import sys
import tempfile
from collections import Counter, defaultdict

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
# Device sizes (um): kind, w, l, units drawn, fingers of each unit
# ----------------------------------------------------------------------------
# Parallel units of one device merge in LVS, so a device split for matching
# keeps its schematic size. An array unit is one schematic device, and the
# shared branch is four of them.
SIZES = {
    "XMI":   ("nmosHV", 10.0, 5.0,  1, 1),
    "XMP":   ("pmosHV", 4.0,  5.0,  1, 1),
    "XMC":   ("nmosHV", 4.0,  1.0,  1, 1),
    "XMC0":  ("nmosHV", 16.0, 1.0,  1, 4),
    "XMQ":   ("pmosHV", 2.0,  1.0,  1, 1),
    "XMQ0":  ("pmosHV", 8.0,  1.0,  1, 2),
    "XMS":   ("pmosHV", 0.6,  1.0,  1, 1),
    "XMK":   ("pmosHV", 0.6,  0.6,  1, 1),
    "XMH":   ("pmosHV", 0.3,  5.0,  1, 1),
    "XMT":   ("nmosHV", 10.0, 2.0,  1, 1),
    "XMTS":  ("nmosHV", 10.0, 0.6,  1, 1),
    "XMBS":  ("nmosHV", 0.4,  2.0,  1, 1),
    "XMBSS": ("nmosHV", 1.0,  0.6,  1, 1),
    "XMBD":  ("pmosHV", 0.3,  5.0,  1, 1),
    "XMBF":  ("pmosHV", 0.3,  5.0,  1, 1),
    "XMBN":  ("nmosHV", 0.3,  10.0, 1, 1),
    "XMINJ": ("nmosHV", 2.0,  10.0, 1, 1),
    "XMCMP": ("nmosHV", 8.0,  8.0,  1, 1),
    "XMRST": ("pmosHV", 1.0,  0.6,  1, 1),
    "XMIN":  ("nmosHV", 0.6,  0.6,  1, 1),
    "XMIP":  ("pmosHV", 0.6,  0.6,  1, 1),
    "XMGN":  ("nmosHV", 0.6,  0.6,  1, 1),
    "XMGP":  ("pmosHV", 0.6,  0.6,  1, 1),
    "XMGR":  ("pmosHV", 0.6,  0.6,  1, 1),
    "XMSEL": ("nmosHV", 4.0,  0.6,  2, 1),
}
CAP_UNIT = 12.86        # one 0.25 pF cmim square; each gain capacitor is three


def unit(name):
    kind, w, l, units, _ = SIZES[name]
    return kind, snap(w / units), l


def fingers(name):
    return SIZES[name][4]


# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
QUAD = 60.0

# Common-centroid arrays of the amplifier, bottom row first. A digit is that
# branch's unit and d a dummy. The shared branch's four units take the
# corners of the inner block, and each pixel's unit faces its point-symmetric
# partner across the centre.
INPUT_ROWS    = ("d0120d", "d0340d")
MIRROR_ROWS   = ("d0120d", "d0340d")
ARRAY_X       = 2.3
ARRAY_PITCH   = 6.2
INPUT_Y       = (12.9, 27.0)
MIRROR_Y      = (38.4, 44.0)
INPUT_HEAD_AT = (0.5, 0.7)              # gate contacts of the two input rows stay 1 um apart

# tracks over each array row from its lower edge, gate tracks between the
# input rows, and the columns over the right dummies that join both rows
INPUT_TRACKS  = ("TAIL", "D0", "D1", "D2", "D3", "D4", "VSS")
MIRROR_TRACKS = ("VDD", "S0", "S3", "S1", "S2", "S4")
MIRROR_PITCH  = 0.5                     # six tracks below the PMOS cascodes' gate bar
GATE_TRACKS   = {"DET3": 23.75, "DET4": 24.35, "VREF": 24.95, "DET2": 25.55, "DET1": 26.15}
JOIN_X        = 34.3
JOIN_PITCH    = 0.62
NG_BAR        = (42.65, 43.75)
NG_Y          = 43.2
VREF_LABEL_X  = 11.0

PTAP_LEFT     = (1.2, 0.78)             # x and width beside the input rows
PTAP_INNER    = (39.3, 0.6, 14.1)       # x, width and height beside the lower input row
NTAP_LEFT     = (0.7, 1.0)              # x and width beside the mirror rows
NWELL_MIRROR  = (0.08, 37.78, 40.0, 48.62)

# Right-hand strip. Each branch has a slice with its NMOS cascode at the
# foot and, above the well edge, its park switch, load switch and PMOS
# cascode. The slice's left strip carries the branch output, so one Metal3
# column joins cascode, switches and pixel.
SLICE_X       = {"3": 40.22, "1": 42.35, "0": 44.48, "2": 50.75, "4": 52.88}
CASCODE_Y     = 12.9
DRAIN_Y       = 13.1
DIODE_Y       = 18.2                    # cascode bias diode, over the cascodes
PARK_Y        = 29.5
SWITCH_Y      = 36.0
HOLD_Y        = 36.3                    # hold switch, in the shared slice
LOAD_Y        = 39.7
LOAD0_Y       = 37.7
PARK_LINE     = 30.6
PD_LINE       = 35.7
PD_N_BAR      = (28.9, 29.2)
NWELL_STRIP   = (39.6, 28.5, 59.92, 48.62)
NTAP_RIGHT    = (58.3, 29.2, 1.0, 18.8)

# Tail device and its switch, with the cascode-bias leg below them. The
# leg's gates line up with the tail's and join them on short Metal1.
TAIL_X        = 55.08
TAIL_Y        = 17.5
LEG_Y         = 14.4
LEG_GAP       = 1.8
PTAP_RIGHT    = (55.08, 12.9, 4.48, 0.78)

# columns that leave the right column for the well, and the bias PMOS pair
VCP_X         = 55.23
PD_N_X        = 56.55
PD_N_JOG_Y    = 16.45
VBN_LABEL_Y   = 16.2
VCN_X         = 48.1
VCN_JOG_Y     = 46.35
BIAS_PMOS_X   = 49.7
BIAS_PMOS_Y   = (44.25, 45.7)

# pixel bands: lines on Metal4 at these heights from the quad edge. COL is
# the column amplifier's virtual ground, so it keeps 1.8 um from VRST, and
# VSS runs between them on the right edge column.
PIXEL_LINES  = {"VSS": 0.6, "VDD": 1.2, "VRST": 1.8, "COL": 3.6, "INT": 9.3, "INT_N": 9.9,
                "GN": 10.5, "GN_N": 11.1, "RST_N": 11.7, "SEL": 12.3}
PIXEL_TRUNKS = {"D": 4.2, "X": 4.8, "XG": 5.4, "GATE": 10.5}
SWITCH_V     = 7.4
NWELL_PIXEL  = (19.9, 6.7, 12.15)       # left edge, bottom, top from the quad edge

# Metal3 columns at the quad edges that join the two pixel bands
EDGE_LEFT    = {"VSS": 0.5, "VDD": 1.1, "RST_N": 1.7, "INT": 2.3, "INT_N": 2.9, "GN": 3.5, "GN_N": 4.1}
EDGE_RIGHT   = {"VRST": 59.5, "VSS": 58.9, "COL": 58.3}

# Gate lines of the left pixels rise at the edge and cross to their slices
# on Metal4. Detectors rise to the gate tracks, the right ones through a
# Metal4 jog to a column over the right dummies.
GATE_EDGE_X  = 5.04
GATE_M4_Y    = {"3": 20.0, "1": 34.0}
DET_X        = 10.35
DET_COLUMN_X = 38.2
DET_JOG_Y    = {"4": 12.8, "2": 47.2}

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
    """One MOS unit: PCell origin, flips, fingers, and the nets of the even
    strips, the gate and the odd strips."""

    def __init__(self, kind, w, l, x, y, nets, flip_x=False, flip_y=False, fingers=1):
        self.kind, self.w, self.l, self.fingers = kind, w / fingers, l, fingers
        self.x, self.y, self.sx, self.sy = x, y, -1 if flip_x else 1, -1 if flip_y else 1
        self.nets = nets

    def at(self, u, v):
        return snap(self.x + self.sx * u), snap(self.y + self.sy * v)

    def strip(self, side):
        """Centre x and y span of a source/drain strip: 'a' the first, 'b' the last, or its index."""
        index = {"a": 0, "b": self.fingers}.get(side, side)
        u = 0.15 + index * (self.l + 0.38)
        x, y0 = self.at(u, 0)
        _, y1 = self.at(u, self.w)
        return x, min(y0, y1), max(y0, y1)


class Quad:
    def __init__(self):
        self.kit = Kit()
        self.cell = gdstk.Cell("piaq_quad")
        self.devices = {}

    # shapes
    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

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
    def mos(self, name, kind, w, l, x, y, nets, flip_x=False, flip_y=False, head="top", head_at=0.5, fingers=1):
        unit = Device(kind, w, l, x, y, nets, flip_x, flip_y, fingers)
        self.devices[name] = (unit, self.kit.cell(kind, w=w, l=l, ng=fingers))
        if head and fingers > 1:
            self.comb(unit, nets[1], head)
        elif head:
            self.head(unit, nets[1], head, head_at)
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

    def comb(self, unit, net, side):
        """Poly bar across the ends of every finger, a contact on each, and Metal1 over them."""
        v0, v1 = (unit.w + 0.18, unit.w + 0.48) if side == "top" else (-0.48, -0.18)
        pitch = unit.l + 0.38
        end = 0.34 + (unit.fingers - 1) * pitch + unit.l
        self.rect(POLY, *unit.at(0.34, v0), *unit.at(end, v1))
        self.rect(METAL[1], *unit.at(0.34, v0), *unit.at(end, v1), net)
        cy = (v0 + v1) / 2
        for finger in range(unit.fingers):
            self.square(CONT, *unit.at(0.34 + finger * pitch + unit.l / 2, cy), 0.16)
        unit.gate = unit.at((0.34 + end) / 2, cy)

    def tap(self, name, kind, x, y, w, l, net):
        self.devices[name] = (Device(kind, w, l, x, y, (net, net, net)), self.kit.cell(kind, w=w, l=l))

    def cap(self, name, x, y, top_net):
        self.devices[name] = (Device("cmim", CAP_UNIT, CAP_UNIT, x, y, (top_net, None, "VSS")),
                              self.kit.cell("cmim", w=CAP_UNIT, l=CAP_UNIT))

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
        end = y1 - 0.6 if gy > y1 else y0 + 0.6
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
    q.join("GATE" + n, 2, [q.pin("XMCMP" + n, "g"), q.pin("XMINJ" + n, "g")], y=trunk["GATE"],
           reach=[gate_riser(n)])
    for point in joined["COL"]:
        q.stub("COL", point, 4, f.y(PIXEL_LINES["COL"]), True)
    for point in joined["VRST"]:
        q.stub("VRST", point, 4, f.y(PIXEL_LINES["VRST"]), True)


# ----------------------------------------------------------------------------
# Amplifier arrays
# ----------------------------------------------------------------------------
def check_centroid(rows):
    """Four shared units and one for each pixel, both sets centred, and every
    unit point-symmetric to one of the same kind."""
    count = Counter("".join(rows))
    if any(count[branch] != (4 if branch == "0" else 1) for branch in "01234"):
        raise SystemExit(f"piaq_quad: rows {rows} do not hold four shared units and one for each pixel")
    length = len(rows[0])
    for r, pattern in enumerate(rows):
        for j, branch in enumerate(pattern):
            partner = rows[len(rows) - 1 - r][length - 1 - j]
            if (branch in "d0" or partner in "d0") and partner != branch:
                raise SystemExit(f"piaq_quad: rows {rows} are not point-symmetric at row {r}, column {j}")


def array_x(j):
    return snap(ARRAY_X + ARRAY_PITCH * j)


def input_track(r, net):
    return snap(INPUT_Y[r] + 0.4 + 0.6 * INPUT_TRACKS.index(net))


def mirror_track(r, net):
    return snap(MIRROR_Y[r] + 0.4 + MIRROR_PITCH * MIRROR_TRACKS.index(net))


def place(q, name, size, x, y, nets, flip=False, **head):
    """A device by its left edge, turned round when flip is set."""
    kind, w, l = unit(size)
    count = fingers(size)
    width = count * (l + 0.38) + 0.30
    return q.mos(name, kind, w, l, snap(x + width) if flip else x, y, nets, flip_x=flip, fingers=count, **head)


def strip_x(q, name, side):
    return q.devices[name][0].strip(side)[0]


def input_array(q, spans):
    check_centroid(INPUT_ROWS)
    for r, (pattern, y) in enumerate(zip(INPUT_ROWS, INPUT_Y)):
        head = "top" if r == 0 else "bottom"
        for j, branch in enumerate(pattern):
            if branch == "d":
                name = f"XMID{r}{j}"
                place(q, name, "XMI", array_x(j), y, ("VSS", "VSS", "VSS"), head=head, head_at=0.06)
                q.tie(name, "a")
                nets = ("VSS", "VSS")
            else:
                name = f"XMI{branch}{r}{j}"
                gate = "VREF" if branch == "0" else "DET" + branch
                place(q, name, "XMI", array_x(j), y, ("TAIL", gate, "D" + branch), head=head,
                      head_at=INPUT_HEAD_AT[r])
                q.stub(gate, q.pin(name, "g"), 2, GATE_TRACKS[gate], True)
                spans[gate].append(q.pin(name, "g")[0])
                nets = ("TAIL", "D" + branch)
            for side, net in zip("ab", nets):
                x = strip_x(q, name, side)
                q.via(x, input_track(r, net), 1, 2, net)
                spans[r, net].append(x)

    # substrate tie on the left, its VSS to the edge column
    x, width = PTAP_LEFT
    q.tap("PTAPL", "ptap1", x, INPUT_Y[0], width, INPUT_Y[1] + 10.0 - INPUT_Y[0], "VSS")
    for r in range(2):
        y = input_track(r, "VSS")
        q.via(x + width / 2, y, 1, 2, "VSS")
        q.via(EDGE_LEFT["VSS"], y, 2, 3, "VSS")
        spans[r, "VSS"].append(EDGE_LEFT["VSS"])

    # The inner tie keeps the far end of the upper row within latch-up reach
    # and stops short of the strip's well.
    x, width, height = PTAP_INNER
    q.tap("PTAPI", "ptap1", x, INPUT_Y[0], width, height, "VSS")
    q.via(x + width / 2, input_track(0, "VSS"), 1, 2, "VSS")
    spans[0, "VSS"].append(x + width / 2)

    # both rows' tail and drain tracks joined over the right dummies
    for index, net in enumerate(INPUT_TRACKS[:-1]):
        x = snap(JOIN_X + JOIN_PITCH * index)
        for r in range(2):
            q.via(x, input_track(r, net), 2, 3, net)
            spans[r, net].append(x)
        q.vwire(3, x, input_track(0, net), input_track(1, net), net)


def mirror_array(q, spans):
    check_centroid(MIRROR_ROWS)
    heads = []
    for r, (pattern, y) in enumerate(zip(MIRROR_ROWS, MIRROR_Y)):
        head = "top" if r == 0 else "bottom"
        for j, branch in enumerate(pattern):
            # the upper row is turned round, as in a point-symmetric pair
            if branch == "d":
                name = f"XMPD{r}{j}"
                place(q, name, "XMP", array_x(j), y, ("VDD", "VDD", "VDD"), flip=r == 1, head=head, head_at=0.06)
                q.tie(name, "a")
                nets = ("VDD", "VDD")
            else:
                name = f"XMP{branch}{r}{j}"
                place(q, name, "XMP", array_x(j), y, ("VDD", "NG", "S" + branch), flip=r == 1, head=head)
                heads.append(q.pin(name, "g"))
                nets = ("VDD", "S" + branch)
            for side, net in zip("ab", nets):
                x = strip_x(q, name, side)
                q.via(x, mirror_track(r, net), 1, 2, net)
                spans["mirror", r, net].append(x)
        q.rect(PSD, ARRAY_X - 0.18, y - 0.4, array_x(len(pattern) - 1) + unit("XMP")[2] + 0.86, y + unit("XMP")[1] + 0.4)

    # well tie on the left, its VDD to the edge column
    x, width = NTAP_LEFT
    q.tap("NTAPL", "ntap1", x, MIRROR_Y[0], width, MIRROR_Y[1] + unit("XMP")[1] - MIRROR_Y[0], "VDD")
    for r in range(2):
        y = mirror_track(r, "VDD")
        q.via(x + width / 2, y, 1, 2, "VDD")
        q.via(EDGE_LEFT["VDD"], y, 2, 3, "VDD")
        spans["mirror", r, "VDD"].append(EDGE_LEFT["VDD"])

    for index, net in enumerate(MIRROR_TRACKS[1:]):
        x = snap(JOIN_X + JOIN_PITCH * index)
        for r in range(2):
            q.via(x, mirror_track(r, net), 2, 3, net)
            spans["mirror", r, net].append(x)
        q.vwire(3, x, mirror_track(0, net), mirror_track(1, net), net)

    # mirror gate bar between the rows, and its line to the hold switch
    x0, x1 = min(p[0] for p in heads), max(p[0] for p in heads)
    q.rect(METAL[1], x0 - 0.15, NG_BAR[0], x1 + 0.15, NG_BAR[1], "NG")
    q.via(x1, NG_Y, 1, 2, "NG")
    spans["NG"].append(x1)
    q.rect(NWELL, *NWELL_MIRROR)


# ----------------------------------------------------------------------------
# Amplifier strip
# ----------------------------------------------------------------------------
def cascodes(q, spans):
    """NMOS cascodes under the first input row's drain tracks, turned round
    so that each output is the slice's left strip."""
    for k in "3124":
        name = "XMC" + k
        place(q, name, "XMC", SLICE_X[k], CASCODE_Y, ("D" + k, "VCN", "GATE" + k), flip=True)
        source = strip_x(q, name, "a")
        q.via(source, input_track(0, "D" + k), 1, 2, "D" + k)
        spans[0, "D" + k].append(source)
        q.via(strip_x(q, name, "b"), DRAIN_Y, 1, 3, "GATE" + k)

    place(q, "XMC0", "XMC0", SLICE_X["0"], CASCODE_Y, ("D0", "VCN", "N0"))
    for index in range(0, 5, 2):
        source = strip_x(q, "XMC0", index)
        q.via(source, input_track(0, "D0"), 1, 2, "D0")
        spans[0, "D0"].append(source)
    drains = [strip_x(q, "XMC0", index) for index in (1, 3)]
    for x in drains:
        q.via(x, DRAIN_Y, 1, 2, "N0")
    q.hwire(2, DRAIN_Y, *drains, "N0")
    q.via(drains[0], DRAIN_Y, 2, 3, "N0")

    # gate bar, with the bias diode above it
    top = CASCODE_Y + unit("XMC")[1]
    diode = place(q, "XMBN", "XMBN", SLICE_X["3"], DIODE_Y, ("VCN", "VCN", "TAIL"), head="bottom")
    heads = [q.pin("XMC" + k, "g")[0] for k in "3124"] + [strip_x(q, "XMBN", "a")]
    q.rect(METAL[1], min(heads) - 0.15, top + 0.18, max(heads) + 0.15, top + 0.48, "VCN")
    gx, gy = diode.gate
    q.rect(METAL[1], gx - 0.15, top + 0.3, gx + 0.15, gy, "VCN")
    x = strip_x(q, "XMBN", "a")
    q.rect(METAL[1], x - 0.08, top + 0.3, x + 0.08, DIODE_Y + 0.1, "VCN")
    q.via(VCN_X, top + 0.33, 1, 3, "VCN")
    x = strip_x(q, "XMBN", "b")
    q.via(x, DIODE_Y + 0.15, 1, 2, "TAIL")
    q.vwire(2, x, DIODE_Y + 0.15, input_track(1, "TAIL"), "TAIL")
    spans[1, "TAIL"].append(x)


def tail(q, spans):
    """Switch over the tail device from TAIL down to VSS, and the cascode-bias
    leg below them, each listed left to right."""
    place(q, "XMTS", "XMTS", TAIL_X, TAIL_Y, ("TAIL", "PD_N", "FOOT"), head="bottom")
    place(q, "XMT", "XMT", TAIL_X + LEG_GAP, TAIL_Y, ("FOOT", "VBN", "VSS"), head="bottom", head_at=0.2)
    q.bar("FOOT", q.pin("XMTS", "b"), q.pin("XMT", "a"))
    x = strip_x(q, "XMTS", "a")
    q.via(x, input_track(1, "TAIL"), 1, 2, "TAIL")
    spans[1, "TAIL"].append(x)

    place(q, "XMBSS", "XMBSS", TAIL_X, LEG_Y, ("VCP", "PD_N", "BFOOT"))
    place(q, "XMBS", "XMBS", TAIL_X + LEG_GAP, LEG_Y, ("BFOOT", "VBN", "VSS"), head_at=0.2)
    q.bar("BFOOT", q.pin("XMBSS", "b", LEG_Y + 0.2), q.pin("XMBS", "a", LEG_Y + 0.2))
    for upper, lower in (("XMTS", "XMBSS"), ("XMT", "XMBS")):
        (x, y0), (_, y1) = q.devices[lower][0].gate, q.devices[upper][0].gate
        q.rect(METAL[1], x - 0.1, y0, x + 0.1, y1, q.devices[upper][0].nets[1])

    # substrate tie under the leg, VSS strips down to it and out to the edge
    x, y, width, height = PTAP_RIGHT
    q.tap("PTAPR", "ptap1", x, y, width, height, "VSS")
    vss = strip_x(q, "XMT", "b")
    q.rect(METAL[1], vss - 0.08, y + 0.3, vss + 0.08, TAIL_Y + 0.1, "VSS")
    q.rect(METAL[1], vss - 0.08, LEG_Y + 1.1, EDGE_RIGHT["VSS"], LEG_Y + 1.4, "VSS")
    q.via(EDGE_RIGHT["VSS"], LEG_Y + 1.25, 1, 3, "VSS")

    # VBN label, PD_N and VCP out of the column
    gate = q.devices["XMT"][0].gate[0]
    q.via(gate, VBN_LABEL_Y, 1, 2, "VBN")
    gate = q.devices["XMTS"][0].gate[0]
    q.via(gate, PD_N_JOG_Y, 1, 2, "PD_N")
    q.hwire(2, PD_N_JOG_Y, gate, PD_N_X, "PD_N")
    q.via(PD_N_X, PD_N_JOG_Y, 2, 3, "PD_N")
    q.via(VCP_X, LEG_Y + 0.5, 1, 3, "VCP")


def slices(q, spans):
    """Park switch, load switch and PMOS cascode of each pixel branch over
    its cascode, and the shared branch's hold switch and cascode."""
    outputs = {}
    for k in "3124":
        x = SLICE_X[k]
        place(q, "XMK" + k, "XMK", x, PARK_Y, ("GATE" + k, "PD_N", "VPARK"), head="bottom")
        place(q, "XMS" + k, "XMS", x, SWITCH_Y, ("R" + k, "PD", "GATE" + k), flip=True, head="bottom")
        place(q, "XMQ" + k, "XMQ", x, LOAD_Y, ("S" + k, "VCP", "R" + k))

        column = strip_x(q, "XMK" + k, "a")
        q.via(column, PARK_Y + 0.3, 1, 3, "GATE" + k)
        q.foot("XMS" + k, "b", SWITCH_Y - 0.9)
        q.via(column, SWITCH_Y - 0.9, 1, 3, "GATE" + k)
        outputs[k] = [column, DRAIN_Y, SWITCH_Y - 0.9]

        r = strip_x(q, "XMQ" + k, "b")
        q.rect(METAL[1], r - 0.08, SWITCH_Y + 0.5, r + 0.08, LOAD_Y + 0.1, "R" + k)
        source = strip_x(q, "XMQ" + k, "a")
        q.via(source, mirror_track(0, "S" + k), 1, 2, "S" + k)
        spans["mirror", 0, "S" + k].append(source)
        park = q.foot("XMK" + k, "b", PARK_LINE)
        q.via(*park[:2], 1, 2, "VPARK")
        spans["VPARK"].append(park[0])
        gate = q.pin("XMS" + k, "g")
        q.via(gate[0], PD_LINE, 1, 2, "PD")
        spans["PD"].append(gate[0])
        spans["PD_N"].append(q.pin("XMK" + k, "g")[0])
        spans["VCP"].append(q.pin("XMQ" + k, "g")[0])

    # shared slice: hold switch from N0 to the mirror gate, then its cascode
    x = SLICE_X["0"]
    drain = strip_x(q, "XMC0", 1)
    place(q, "XMH", "XMH", x, HOLD_Y, ("N0", "PD", "NG"), head="bottom", head_at=0.8)
    q.rect(METAL[1], strip_x(q, "XMH", "a") - 0.08, HOLD_Y + 0.05, drain + 0.1, HOLD_Y + 0.25, "N0")
    q.via(drain, HOLD_Y + 0.15, 1, 3, "N0")
    gx, gy = q.devices["XMH"][0].gate
    q.rect(METAL[1], gx - 0.15, PD_LINE, gx + 0.15, gy, "PD")
    q.via(gx, PD_LINE, 1, 2, "PD")
    spans["PD"].append(gx)
    ng = strip_x(q, "XMH", "b")
    q.via(ng, HOLD_Y + 0.15, 1, 3, "NG")
    q.vwire(3, ng, HOLD_Y + 0.15, NG_Y, "NG")
    q.via(ng, NG_Y, 2, 3, "NG")
    spans["NG"].append(ng)

    place(q, "XMQ0", "XMQ0", x, LOAD0_Y, ("S0", "VCP", "N0"))
    for index in (0, 2):
        source = strip_x(q, "XMQ0", index)
        q.via(source, mirror_track(0, "S0"), 1, 2, "S0")
        spans["mirror", 0, "S0"].append(source)
    q.via(drain, LOAD0_Y + 0.65, 1, 3, "N0")
    q.vwire(3, drain, DRAIN_Y, LOAD0_Y + 0.65, "N0")
    spans["VCP"].append(q.pin("XMQ0", "g")[0])

    # gate bars and lines across the slices
    q.rect(METAL[1], min(spans["PD_N"]) - 0.15, PD_N_BAR[0], PD_N_X + 0.15, PD_N_BAR[1], "PD_N")
    q.via(PD_N_X, sum(PD_N_BAR) / 2, 1, 3, "PD_N")
    q.vwire(3, PD_N_X, PD_N_JOG_Y, sum(PD_N_BAR) / 2, "PD_N")
    load_top = LOAD_Y + unit("XMQ")[1]
    q.rect(METAL[1], min(spans["VCP"]) - 0.15, load_top + 0.18, VCP_X + 0.15, load_top + 0.48, "VCP")
    q.via(VCP_X, load_top + 0.33, 1, 3, "VCP")
    q.hwire(2, PD_LINE, min(spans["PD"]), max(spans["PD"]), "PD")
    q.hwire(2, PARK_LINE, min(spans["VPARK"]), max(spans["VPARK"]), "VPARK")
    q.hwire(2, NG_Y, min(spans["NG"]), max(spans["NG"]), "NG")

    # implant over each PMOS row, and the well with its tie on the right
    left, right = SLICE_X["3"] - 0.18, SLICE_X["4"] + 1.68 + 0.18
    for bottom, top in ((PARK_Y, PARK_Y + 0.6), (SWITCH_Y, load_top)):
        q.rect(PSD, left, bottom - 0.4, right, top + 0.4)
    x, y, width, height = NTAP_RIGHT
    q.tap("NTAPR", "ntap1", x, y, width, height, "VDD")
    q.via(x + width / 2, mirror_track(1, "VDD"), 1, 2, "VDD")
    spans["mirror", 1, "VDD"].append(x + width / 2)
    q.rect(NWELL, *NWELL_STRIP)
    return outputs


def bias_pmos(q, spans):
    """The VCP diode with the follower that feeds the VCN diode above it, gates joined on Metal1."""
    x = BIAS_PMOS_X
    place(q, "XMBD", "XMBD", x, BIAS_PMOS_Y[0], ("VDD", "VCP", "VCP"))
    place(q, "XMBF", "XMBF", x, BIAS_PMOS_Y[1], ("VDD", "VCP", "VCN"), head="bottom")
    (gx, low), (_, high) = q.devices["XMBD"][0].gate, q.devices["XMBF"][0].gate
    q.rect(METAL[1], gx - 0.15, low, gx + 0.15, high, "VCP")
    vcp = strip_x(q, "XMBD", "b")
    q.rect(METAL[1], gx, low - 0.15, vcp + 0.08, low + 0.15, "VCP")
    q.rect(METAL[1], vcp - 0.08, BIAS_PMOS_Y[0] + 0.2, vcp + 0.08, low + 0.3, "VCP")
    q.via(VCP_X, low + 0.25, 1, 3, "VCP")
    q.vwire(3, VCP_X, LEG_Y + 0.5, low + 0.25, "VCP")

    vdd = strip_x(q, "XMBD", "a")
    q.via(vdd, mirror_track(1, "VDD"), 1, 2, "VDD")
    q.rect(METAL[1], vdd - 0.08, BIAS_PMOS_Y[0] + 0.2, vdd + 0.08, BIAS_PMOS_Y[1] + 0.1, "VDD")
    spans["mirror", 1, "VDD"].append(vdd)

    vcn = strip_x(q, "XMBF", "b")
    q.rect(METAL[1], vcn - 0.08, BIAS_PMOS_Y[1] + 0.2, vcn + 0.08, VCN_JOG_Y + 0.1, "VCN")
    q.hwire(1, VCN_JOG_Y, VCN_X, vcn, "VCN")
    q.via(VCN_X, VCN_JOG_Y, 1, 3, "VCN")
    q.vwire(3, VCN_X, CASCODE_Y + unit("XMC")[1] + 0.33, VCN_JOG_Y, "VCN")
    q.rect(PSD, x - 0.18, BIAS_PMOS_Y[0] - 0.4, x + unit("XMBD")[2] + 0.86, BIAS_PMOS_Y[1] + 0.7)


def amplifier(q):
    spans = defaultdict(list)
    input_array(q, spans)
    mirror_array(q, spans)
    cascodes(q, spans)
    tail(q, spans)
    outputs = slices(q, spans)
    bias_pmos(q, spans)

    for r in range(2):
        for net in INPUT_TRACKS:
            if spans[r, net]:
                q.hwire(2, input_track(r, net), min(spans[r, net]), max(spans[r, net]), net)
        for net in MIRROR_TRACKS:
            xs = spans["mirror", r, net]
            if xs:
                q.hwire(2, mirror_track(r, net), min(xs), max(xs), net)
    return spans, outputs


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


def gate_riser(number):
    """Where a pixel's gate trunk meets its Metal3 riser: the quad edge for
    the left pixels, the slice's column for the right ones."""
    return GATE_EDGE_X if number in "13" else snap(SLICE_X[number] + 0.15)


def drops(q, frames, spans, outputs):
    """Pixel trunks up to the capacitor islands, the gate lines to their
    slices, and the detector risers to the gate tracks."""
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

        # gate line: the left pixels cross to their slice on Metal4
        column, *heights = outputs[number]
        trunk = f.y(PIXEL_TRUNKS["GATE"])
        if left:
            y = GATE_M4_Y[number]
            q.vwire(3, GATE_EDGE_X, trunk, y, "GATE" + number)
            q.via(GATE_EDGE_X, y, 3, 4, "GATE" + number)
            q.hwire(4, y, GATE_EDGE_X, column, "GATE" + number)
            q.via(column, y, 3, 4, "GATE" + number)
            heights.append(y)
        else:
            q.via(column, trunk, 2, 3, "GATE" + number)
            heights.append(trunk)
        q.vwire(3, column, min(heights), max(heights), "GATE" + number)

        # detector to its gate track, the right ones through a Metal4 jog
        x, y, _ = q.pin("XMINJ" + number, "a", f.y(2.6))
        q.via(x, y, 1, 3, "DET" + number)
        track = GATE_TRACKS["DET" + number]
        if not left:
            jog = DET_JOG_Y[number]
            q.vwire(3, x, y, jog, "DET" + number)
            q.via(x, jog, 3, 4, "DET" + number)
            q.hwire(4, jog, x, DET_COLUMN_X, "DET" + number)
            q.via(DET_COLUMN_X, jog, 3, 4, "DET" + number)
            x, y = DET_COLUMN_X, jog
        q.vwire(3, x, y, track, "DET" + number)
        spans["DET" + number].append(x)
        q.via(x, track, 2, 3, "DET" + number)

    spans["VREF"].append(VREF_LABEL_X)
    for net, y in GATE_TRACKS.items():
        q.hwire(2, y, min(spans[net]), max(spans[net]), net)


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

    q.rect(TGO, 0, 0, QUAD, QUAD)
    q.rect(BOUNDARY, 0, 0, QUAD, QUAD)


def ports(q, frames):
    """One label for each port of the quad's subcircuit, on its own metal."""
    for net in ("VSS", "VDD", "VRST", "COL", "INT", "INT_N", "GN", "GN_N", "RST_N"):
        q.label(4, 45.0, PIXEL_LINES[net], net)
    for number, f in frames.items():
        q.label(4, f.x(15.0), f.y(PIXEL_LINES["SEL"]), "SEL" + number)
        q.label(3, f.x(DET_X), f.y(8.0), "DET" + number)
    q.label(2, VREF_LABEL_X, GATE_TRACKS["VREF"], "VREF")
    q.label(2, q.devices["XMT"][0].gate[0], VBN_LABEL_Y, "VBN")
    q.label(2, PD_N_X, PD_N_JOG_Y, "PD_N")
    q.label(2, strip_x(q, "XMK3", "b"), PARK_LINE, "VPARK")
    q.label(2, q.pin("XMS3", "g")[0], PD_LINE, "PD")


# ----------------------------------------------------------------------------
# Quad
# ----------------------------------------------------------------------------
def build():
    q = Quad()
    frames = {"1": Frame(q, 0, QUAD, False, True, "1"), "2": Frame(q, QUAD, QUAD, True, True, "2"),
              "3": Frame(q, 0, 0, False, False, "3"), "4": Frame(q, QUAD, 0, True, False, "4")}
    spans, outputs = amplifier(q)
    for number, f in frames.items():
        pixel(q, f, ISLAND_X[0] if number in "13" else QUAD - XG_RISER_X)
    drops(q, frames, spans, outputs)
    capacitors(q)
    bands(q, frames)
    ports(q, frames)
    return q


def write_gds(top, pcells, target):
    library = gdstk.Library(top.name, unit=1e-6, precision=1e-9)
    for cell in pcells + [top]:
        library.add(cell)
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    library.write_gds(target)


def main(target):
    q = build()
    write_gds(q.cell, q.place_cells(), target)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
