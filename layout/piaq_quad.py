#!/usr/bin/env python3
# ============================================================================
# layout/piaq_quad.py    Quad layout from the kit's PCells, wired by hand
# ============================================================================
"""usage: piaq_quad.py OUT_GDS"""

import os
import sys
import tempfile
from collections import defaultdict

import gdstk

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
ACTIV    = (1, 0)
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
TRACK    = 0.60

# ----------------------------------------------------------------------------
# Device sizes (um): kind, w, l, and the units each is drawn as
# ----------------------------------------------------------------------------
# Parallel units of one device merge in LVS, so a device split for matching
# keeps its schematic size.
SIZES = {
    "XMT":   ("nmosHV", 8.0,  2.0,  2),
    "XMTS":  ("nmosHV", 10.0, 0.6,  2),
    "XMI":   ("nmosHV", 10.0, 5.0,  2),
    "XMC":   ("nmosHV", 4.0,  1.0,  1),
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
CAP_UNIT   = 12.86      # one 0.25 pF cmim square; the gain capacitor is three
GAIN_UNITS = 3


def unit(name):
    kind, w, l, units = SIZES[name]
    return kind, snap(w / units), l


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

# cascodes, left to right, with their source and drain strips
CASCODE_ORDER = "13024"
CASCODE_Y     = 27.6
LOAD_Y        = 33.0                    # PMOS cascodes, switches and bias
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
        self.shapes = []        # (net, layer, x0, y0, x1, y1), for checks
        self.labels = []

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
        self.labels.append((net, level, x, y))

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
            rotation = 3.141592653589793 if flip_x else 0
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
    q.join("GATE" + n, 2, [q.pin("XMCMP" + n, "g"), q.pin("XMINJ" + n, "g")], y=trunk["GATE"])
    for point in joined["COL"]:
        q.stub("COL", point, 4, f.y(PIXEL_LINES["COL"]), True)
    for point in joined["VRST"]:
        q.stub("VRST", point, 4, f.y(PIXEL_LINES["VRST"]), True)
    return q.pin("XMINJ" + n, "a", f.y(2.6))


# ----------------------------------------------------------------------------
# Amplifier
# ----------------------------------------------------------------------------
def array_x(j):
    return snap(ARRAY_X + ARRAY_PITCH * j)


def input_array(q):
    kind, w, l = unit("XMI")
    spans = defaultdict(list)
    for r, (pattern, y) in enumerate(zip(INPUT_ROWS, INPUT_Y)):
        tracks = {net: snap(y + 0.4 + 0.6 * i) for i, net in enumerate(ROW_TRACKS)}
        for j, branch in enumerate(pattern):
            x = array_x(j)
            if branch == "d":
                name = f"XMID{r}{j}"
                q.mos(name, kind, w, l, x, y, ("VSS", "VSS", "VSS"), head="top" if r == 0 else "bottom",
                      head_at=0.06)
                q.tie(name, "a")
                nets = ("VSS", "VSS")
            else:
                name = f"XMI{branch}{'AB'[r]}"
                gate = "VREF" if branch == "0" else "DET" + branch
                q.mos(name, kind, w, l, x, y, ("TAIL", gate, "D" + branch),
                      head="top" if r == 0 else "bottom", head_at=0.3 if r == 0 else 0.5)
                q.stub(gate, q.pin(name, "g"), 2, GATE_TRACKS[gate], True)
                spans[gate].append(q.pin(name, "g")[0])
                nets = ("TAIL", "D" + branch)
            for side, net in zip("ab", nets):
                sx, _, _ = q.devices[name][0].strip(side)
                q.via(sx, tracks[net], 1, 2, net)
                spans[r, net].append(sx)
    return spans


def amplifier(q):
    spans = input_array(q)

    # substrate ties beside the input rows
    for x in (7.3, 51.6):
        q.tap(f"PTAP{x:g}", "ptap1", x, INPUT_Y[0], 0.78, 14.1, "VSS")
        for r, y in enumerate(INPUT_Y):
            track = snap(y + 0.4 + 0.6 * ROW_TRACKS.index("VSS"))
            q.via(x + 0.39, track, 1, 2, "VSS")
            spans[r, "VSS"].append(x + 0.39)

    # tail, its switch and the cascode bias leg
    kind, w, l = unit("XMT")
    q.mos("XMTB", kind, w, l, 53.0, INPUT_Y[0], ("TAIL", "VBN", "FOOT"))
    q.mos("XMTA", kind, w, l, 53.0, INPUT_Y[1], ("TAIL", "VBN", "FOOT"), head="bottom")
    kind, w, l = unit("XMTS")
    q.mos("XMTSB", kind, w, l, 56.2, INPUT_Y[0], ("FOOT", "PD_N", "VSS"))
    q.mos("XMTSA", kind, w, l, 56.2, INPUT_Y[1], ("FOOT", "PD_N", "VSS"), head="bottom")
    q.mos("XMBS", *unit("XMBS"), 52.83, 28.6, ("VCP", "VBN", "BFOOT"), head="bottom", head_at=0.585)
    q.mos("XMBSS", *unit("XMBSS"), 56.2, 28.6, ("BFOOT", "PD_N", "VSS"), head="bottom")
    for r, y in enumerate(INPUT_Y):
        spans[r, "TAIL"].append(53.15)
        q.via(53.15, snap(y + 0.4), 1, 2, "TAIL")
        q.bar("FOOT", (55.53, y + 2.0, 1), (56.35, y + 2.0, 1))
    q.via(53.15, 13.3, 2, 3, "TAIL")
    q.via(53.15, 22.4, 2, 3, "TAIL")
    q.vwire(3, 53.15, 13.3, 22.4, "TAIL")
    q.join("FOOT", 3, [(55.94, 14.9, 1), (55.94, 24.0, 1)], x=55.94)
    q.join("VBN", 3, [q.pin("XMTB", "g"), q.pin("XMTA", "g"), q.pin("XMBS", "g")], x=54.34)
    q.bar("BFOOT", (55.36, 28.8, 1), (56.35, 28.8, 1))
    for name, y in (("XMTSB", 15.4), ("XMTSA", 24.5), ("XMBSS", 29.1)):
        q.stub("VSS", q.pin(name, "b", y), 3, EDGE_RIGHT["VSS"], False)

    # cascodes over the input rows
    kind, w, l = unit("XMC")
    cascode_x = {"1": 13.06, "3": 18.66, "0": 26.36, "2": 32.46, "4": 38.06}
    for k in CASCODE_ORDER:
        name = f"XMC{k}"
        drain = "N0" if k == "0" else "GATE" + k
        q.mos(name, kind, w, l, cascode_x[k], CASCODE_Y, ("D" + k, "VCN", drain))
        source = q.pin(name, "a", 28.2)
        rows = [(source[0], snap(y + 0.4 + 0.6 * ROW_TRACKS.index("D" + k)), 2) for y in INPUT_Y]
        q.via(*source, 3, "D" + k)
        q.vwire(3, source[0], rows[0][1], source[1], "D" + k)
        for r, point in enumerate(rows):
            q.via(point[0], point[1], 2, 3, "D" + k)
            spans[r, "D" + k].append(point[0])
    q.mos("XMBN", *unit("XMBN"), 40.2, 31.3, ("VCN", "VCN", "TAIL"))
    q.rect(METAL[1], 40.27, 31.5, 40.43, 31.9, "VCN")
    q.join("TAIL", 3, [q.pin("XMBN", "b")], x=50.73, reach=[22.4])
    q.via(50.73, 22.4, 2, 3, "TAIL")
    heads = [q.pin(f"XMC{k}", "g") for k in CASCODE_ORDER] + [q.pin("XMBN", "g")]
    q.rect(METAL[1], min(p[0] for p in heads) - 0.15, VCN_BAR[0], max(p[0] for p in heads) + 0.15, VCN_BAR[1], "VCN")

    # row tracks
    for r, y in enumerate(INPUT_Y):
        for i, net in enumerate(ROW_TRACKS):
            if spans[r, net]:
                q.hwire(2, snap(y + 0.4 + 0.6 * i), min(spans[r, net]), max(spans[r, net]), net)

    # gate tracks, with the detector inputs from the pixels
    for net, y in GATE_TRACKS.items():
        xs = spans[net] + ([4.0] if net == "VREF" else [])
        if net.startswith("DET"):
            xs.append(DET_X if net in ("DET1", "DET3") else QUAD - DET_X)
        q.hwire(2, y, min(xs), max(xs), net)
    return spans


def loads(q):
    """PMOS cascodes, load switches, park switches and cascode bias, then the mirror rows."""
    chains = {"1": 10.9, "3": 16.5, "2": 30.3, "4": 35.9}
    y = LOAD_Y
    foot = y - 0.45
    for k, x in chains.items():
        q.mos(f"XMQ{k}", *unit("XMQ"), x, y, (f"S{k}", "VCP", f"R{k}"))
        q.mos(f"XMS{k}", *unit("XMS"), x + 1.9, y, (f"R{k}", "PD", f"GATE{k}"))
        q.mos(f"XMK{k}", *unit("XMK"), x + 3.8, y, (f"GATE{k}", "PD_N", "VPARK"))
    q.mos("XMH", *unit("XMH"), 22.1, y, ("NG", "PD", "N0"))
    q.mos("XMQ0", *unit("XMQ"), 28.0, y, ("N0", "VCP", "S0"))
    q.mos("XMBF", *unit("XMBF"), 41.5, y, ("VCN", "VCP", "VDD"))
    q.mos("XMBD", *unit("XMBD"), 47.45, y, ("VDD", "VCP", "VCP"))

    # strips that meet below the row
    def pair(net, left, right):
        a, b = q.foot(left, "b", foot), q.foot(right, "a", foot)
        q.bar(net, a, b)
        return middle(a, b)

    gates = defaultdict(list)
    for k in chains:
        pair(f"R{k}", f"XMQ{k}", f"XMS{k}")
        out = pair(f"GATE{k}", f"XMS{k}", f"XMK{k}")
        q.join(f"GATE{k}", 3, [out, (out[0], GATE_JOG[k], 1)], x=out[0])
        q.stub("VPARK", q.foot(f"XMK{k}", "b", foot), 2, VPARK_Y, True)
        gates["VCP"].append(q.pin(f"XMQ{k}", "g"))
        gates["PD"].append(q.pin(f"XMS{k}", "g"))
        gates["PD_N"].append(q.pin(f"XMK{k}", "g"))
        q.stub(f"S{k}", q.pin(f"XMQ{k}", "a", y + 1.0), 2, LOAD_TRACKS[f"S{k}"], True)
    n0 = pair("N0", "XMH", "XMQ0")
    q.join("N0", 3, [n0, (n0[0], 30.8, 1)], x=n0[0])
    q.stub("S0", q.pin("XMQ0", "b", y + 1.0), 2, LOAD_TRACKS["S0"], True)
    vdd = pair("VDD", "XMBF", "XMBD")
    q.stub("VCN", q.foot("XMBF", "a", foot), 1, snap(sum(VCN_BAR) / 2), True)
    gates["VCP"] += [q.pin("XMQ0", "g"), q.pin("XMBF", "g"), q.pin("XMBD", "g")]
    gates["PD"].append(q.pin("XMH", "g"))
    q.join("VCP", 3, [q.pin("XMBS", "a", 28.8), q.pin("XMBD", "b", y + 0.15)], x=52.98,
           reach=[LOAD_TRACKS["VCP"]])
    q.via(52.98, LOAD_TRACKS["VCP"], 2, 3, "VCP")
    q.join("PD_N", 3, [q.pin("XMTSB", "g"), q.pin("XMTSA", "g"), q.pin("XMBSS", "g")], x=56.84,
           reach=[LOAD_TRACKS["PD_N"]])
    q.via(56.84, LOAD_TRACKS["PD_N"], 2, 3, "PD_N")
    for net, points in gates.items():
        extra = {"VCP": [52.98], "PD_N": [56.84], "PD": []}[net]
        q.join(net, 2, points, y=LOAD_TRACKS[net], reach=extra)
    q.hwire(2, VPARK_Y, 15.83, 40.83, "VPARK")
    q.rect(PSD, 10.72, y - 0.4, 53.31, y + 2.4)

    # mirror rows, the upper one turned round so its drains fall between
    kind, w, l = unit("XMP")
    drains = defaultdict(list)
    heads = []
    for r, (pattern, row_y) in enumerate(zip(MIRROR_ROWS, MIRROR_Y)):
        flip = r == 1
        rail = snap(row_y + (0.5 if r == 0 else 0.5))
        tap_y = snap(row_y + (1.5 if r == 0 else 1.5))
        xs = []
        for j, branch in enumerate(pattern):
            x = array_x(j) + (l + 0.68 if flip else 0)
            if branch == "d":
                name = f"XMPD{r}{j}"
                q.mos(name, kind, w, l, x, row_y, ("VDD", "VDD", "VDD"), flip_x=flip,
                      head="top" if r == 0 else "bottom", head_at=0.06)
                q.tie(name, "a")
                sides = ("a", "b")
            else:
                name = f"XMP{branch}{'AB'[r]}"
                q.mos(name, kind, w, l, x, row_y, ("VDD", "NG", f"S{branch}"), flip_x=flip,
                      head="top" if r == 0 else "bottom")
                heads.append(q.pin(name, "g"))
                point = q.pin(name, "b", tap_y)
                q.stub(f"S{branch}", point, 2, LOAD_TRACKS[f"S{branch}"], True)
                drains[f"S{branch}"].append(point[0])
                sides = ("a",)
            for side in sides:
                sx = q.devices[name][0].strip(side)[0]
                q.via(sx, rail, 1, 2, "VDD")
                xs.append(sx)
        q.rect(PSD, ARRAY_X - 0.18, row_y - 0.4, array_x(len(pattern) - 1) + l + 0.86, row_y + w + 0.4)
        q.via(7.3, rail, 1, 2, "VDD")
        q.via(52.5, rail, 1, 2, "VDD")
        q.hwire(2, rail, EDGE_LEFT["VDD"], 52.5, "VDD")
        q.via(EDGE_LEFT["VDD"], rail, 2, 3, "VDD")
    for x in (6.8, 52.0):
        q.tap(f"NTAP{x:g}", "ntap1", x, MIRROR_Y[0], 1.0, MIRROR_Y[1] + 2.0 - MIRROR_Y[0], "VDD")
    q.join("VDD", 3, [vdd], x=vdd[0], reach=[MIRROR_Y[0] + 0.5])
    q.via(vdd[0], MIRROR_Y[0] + 0.5, 2, 3, "VDD")
    q.rect(METAL[1], min(p[0] for p in heads) - 0.15, NG_BAR[0], max(p[0] for p in heads) + 0.15, NG_BAR[1], "NG")
    q.join("NG", 3, [q.pin("XMH", "a", y + 0.15), (22.25, snap(sum(NG_BAR) / 2), 1)], x=22.25)

    for net in ("S0", "S1", "S2", "S3", "S4"):
        xs = drains[net] + [q.pin(f"XMQ{net[1]}", "b" if net == "S0" else "a")[0]]
        q.hwire(2, LOAD_TRACKS[net], min(xs), max(xs), net)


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
        riser, jog = f.x(5.04), GATE_JOG[number]
        out = q.pin(f"XMC{number}", "b")[0]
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
    vss = snap(INPUT_Y[0] + 0.4 + 0.6 * ROW_TRACKS.index("VSS"))
    q.hwire(2, vss, EDGE_LEFT["VSS"], 7.69, "VSS")
    q.via(EDGE_LEFT["VSS"], vss, 2, 3, "VSS")
    q.via(51.99, 20.0, 1, 2, "VSS")
    q.via(EDGE_RIGHT["VSS"], 20.0, 2, 3, "VSS")
    q.hwire(2, 20.0, 51.99, EDGE_RIGHT["VSS"], "VSS")

    q.rect(NWELL, *NWELL_AMP)
    q.rect(TGO, 0, 0, QUAD, QUAD)
    q.rect(BOUNDARY, 0, 0, QUAD, QUAD)


PORTS = {"VSS": (4, 45.0, 0.6), "VDD": (4, 45.0, 1.2), "VRST": (4, 45.0, 1.8), "COL": (4, 45.0, 2.4),
         "INT": (4, 45.0, 9.3), "INT_N": (4, 45.0, 9.9), "GN": (4, 45.0, 10.5), "GN_N": (4, 45.0, 11.1),
         "RST_N": (4, 45.0, 11.7), "SEL3": (4, 15.0, 12.3), "SEL4": (4, 45.0, 12.3),
         "SEL1": (4, 15.0, 47.7), "SEL2": (4, 45.0, 47.7), "VREF": (2, 4.2, 19.95),
         "DET3": (3, 10.35, 8.0), "DET4": (3, 49.65, 8.0), "DET1": (3, 10.35, 52.0), "DET2": (3, 49.65, 52.0),
         "VBN": (3, 54.34, 25.0), "VPARK": (2, 16.2, VPARK_Y), "PD": (2, 20.0, 36.5), "PD_N": (2, 20.0, 37.1)}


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
    for net, (level, x, y) in PORTS.items():
        q.label(level, x, y, net)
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
