# ============================================================================
# piaq/model_bench.py    Model against the transistor chain at one corner
# ============================================================================
"""usage: python3 -m piaq.model_bench

Runs the model's block simulations at the corner that signoff sets, through
$SIGNOFF_HEADER and the cells in $SIGNOFF_NETLIST, in $SIGNOFF_DIR: the
capacitor units, the quad's operating point and small-signal terms, the
pixel nodes' capacitances, a dark pixel, the injection noise, the column's
charge transfer and the buffer's DC transfer. piaq.model turns them into the
integrated output at 100 nA in high gain, and the transistor chain (quad,
column, buffer, bias tree and array loads, driven as the lin bench drives
them) gives the same figure. Prints err_pct and the model's terms as
'name = value', writes the parameters to model.json, and exits non-zero when
a run fails or a figure is missing.
"""

import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from piaq import model, waveform
from piaq.measure import edges, sample_reads, value_at
from piaq.netlist import logical_lines
from piaq.waveform import MeasurementError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "benches" / "model"

LEVELS          = (2.7, 2.4, 2.1, 1.8, 1.5)
RESET_LEVEL     = 2.7
COLUMN_LEVEL    = 1.6
REFERENCE_LEVEL = 1.2
LIT_CURRENT     = 100e-9
LOW_GAIN_LIT    = 400e-9
HELD_LIMIT      = 5e-3
TEST_FREQUENCY  = 1e5

# Terminal order of the kit's devices
MOS_TERMINALS = ("d", "g", "s", "b")
KIT_MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
KIT_CAP = "cap_cmim"

# Ports of the quad as the model's quad decks wire them
QUAD_PORTS = ("vdd vss vref vrst det1 det2 det3 det4 col rst_n int int_n "
              "sel1 sel2 sel3 sel4 gn gn_n vbn vpark pd pd_n").split()


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                     r"interrupted due to error|timestep too small|singular matrix|"
                     r"no such vector|unable to open|could not find include file",
                     re.IGNORECASE)


def check_log(text, source):
    """Refuse a log that carries an ngspice error."""
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if failures:
        raise MeasurementError(f"{source}: ngspice reports: {'; '.join(failures[:3])}")


def read_figures(text, names, source="log"):
    """Values of the lines 'name = number' for the names asked for, in order.

    A named line whose value is not a finite number fails.
    """
    wanted = {name.lower(): name for name in names}
    found = {name: [] for name in names}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = wanted[match.group(1).lower()]
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{source}:{number}: {name} = {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{source}:{number}: {name} = {match.group(2)!r} is not finite")
        found[name].append(value)
    return found


def single(found, name, source="log"):
    values = found.get(name, [])
    if len(values) != 1:
        raise MeasurementError(f"{source}: {name} printed {len(values)} times, expected once")
    return values[0]


def repeated(found, name, count, source="log"):
    values = found.get(name, [])
    if len(values) != count:
        raise MeasurementError(f"{source}: {name} printed {len(values)} times, expected {count}")
    return values


def read_columns(path, scale):
    """A wrdata file written with wr_singlescale and wr_vecnames whose first
    column is `scale`, such as frequency."""
    columns = waveform.read_columns(path, scale)
    if len(columns[scale]) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    return columns


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Element:
    path: str       # flattened instance name, such as xquad.x60
    model: str      # kit model, or "c" for a plain capacitor
    nodes: tuple    # flattened node names
    params: str     # parameters as written, or the capacitor's value


def read_subcircuits(text, source="netlist"):
    """{name: (ports, logical lines)} of every .subckt in the text."""
    found, current = {}, None
    for number, line in logical_lines(text, source):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f"{source}:{number}: .subckt inside {current}")
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(f"{source}:{number}: .ends with no .subckt")
            current = None
        elif current is not None:
            found[current][1].append((number, line))
    if current is not None:
        raise MeasurementError(f"{source}: .subckt {current} has no .ends")
    return found


def flatten(subcircuits, name, prefix, mapping, source="netlist"):
    """Kit devices and plain capacitors under one subcircuit, with flattened
    names as ngspice writes them."""
    if name not in subcircuits:
        raise MeasurementError(f"{source}: no .subckt {name}")
    ports, lines = subcircuits[name]

    def resolve(node):
        node = node.lower()
        if node in ("0", "gnd"):
            return "0"
        return mapping.get(node, prefix + node)

    found = []
    for number, line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise MeasurementError(f"{source}:{number}: cannot read {line!r}")
            found.append(Element(prefix + words[0].lower(), "c", (resolve(words[1]), resolve(words[2])),
                                 words[3]))
        elif kind == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise MeasurementError(f"{source}:{number}: instance with no subcircuit: {line!r}")
            child = nodes[-1].lower()
            params = " ".join(word for word in words[1:] if "=" in word)
            path = prefix + words[0].lower()
            if child in KIT_MOS + (KIT_CAP,):
                expected = 4 if child in KIT_MOS else 2
                if len(nodes) - 1 != expected:
                    raise MeasurementError(f"{source}:{number}: {child} takes {expected} nodes")
                found.append(Element(path, child, tuple(resolve(node) for node in nodes[:-1]), params))
            else:
                if child not in subcircuits:
                    raise MeasurementError(f"{source}:{number}: unknown subcircuit {child}")
                child_ports = subcircuits[child][0]
                if len(child_ports) != len(nodes) - 1:
                    raise MeasurementError(f"{source}:{number}: {child} has {len(child_ports)} ports, "
                                           f"given {len(nodes) - 1}")
                inner = {port: resolve(node) for port, node in zip(child_ports, nodes[:-1])}
                found += flatten(subcircuits, child, path + ".", inner, source)
    return found


def quad_elements(text, instance="xquad"):
    subcircuits = read_subcircuits(text)
    if "piaq_quad" not in subcircuits:
        raise MeasurementError("no .subckt piaq_quad in the netlist")
    ports = subcircuits["piaq_quad"][0]
    if len(ports) != len(QUAD_PORTS):
        raise MeasurementError(f"piaq_quad has {len(ports)} ports, expected {len(QUAD_PORTS)}")
    return flatten(subcircuits, "piaq_quad", instance + ".", dict(zip(ports, QUAD_PORTS)))


@dataclass(frozen=True)
class PixelNodes:
    gate: str       # gate line of pixel 1
    drain: str      # injection drain
    node: str       # integration node
    gain: str       # gain capacitor node
    device: str     # injection device as ngspice names it for @-queries


def mos_terminals(element):
    return dict(zip(MOS_TERMINALS, element.nodes))


def find_pixel(elements, gate="xquad.gate1", detector="det1"):
    """Nodes of pixel 1 from the quad's devices: the injection device has its
    gate on the gate line and a channel end on the detector, the integrate
    switches join its drain to the integration node, and the gain switches
    join that node to the gain capacitor."""
    mos = [element for element in elements if element.model in KIT_MOS]

    def joined(controls, node):
        others = set()
        for element in mos:
            terminals = mos_terminals(element)
            if terminals["g"] in controls and node in (terminals["d"], terminals["s"]):
                others.add(terminals["s"] if terminals["d"] == node else terminals["d"])
        return others

    injection = [element for element in mos if element.model.endswith("nmos")
                 and mos_terminals(element)["g"] == gate
                 and detector in (mos_terminals(element)["d"], mos_terminals(element)["s"])]
    if len(injection) != 1:
        raise MeasurementError(f"{len(injection)} injection devices from {gate} to {detector}, expected one")
    terminals = mos_terminals(injection[0])
    drain = terminals["s"] if terminals["d"] == detector else terminals["d"]
    nodes = joined({"int", "int_n"}, drain)
    if len(nodes) != 1:
        raise MeasurementError(f"integrate switches join {drain} to {sorted(nodes) or 'nothing'}, expected one node")
    node = nodes.pop()
    gains = joined({"gn", "gn_n"}, node)
    if len(gains) != 1:
        raise MeasurementError(f"gain switches join {node} to {sorted(gains) or 'nothing'}, expected one node")
    return PixelNodes(gate=gate, drain=drain, node=node, gain=gains.pop(),
                      device=f"n.{injection[0].path}.n{injection[0].model}")


def feedback_unit(text):
    """Size of the column amplifier's high-gain feedback capacitor, from IN to OUT."""
    subcircuits = read_subcircuits(text)
    elements = flatten(subcircuits, "piaq_csa", "", {})
    units = [element for element in elements if element.model == KIT_CAP
             and set(element.nodes) == {"in", "out"}]
    if not units:
        raise MeasurementError("no cap_cmim from IN to OUT in piaq_csa")
    return units[0].params


def cap_size(params):
    sizes = dict(word.lower().split("=", 1) for word in params.split() if "=" in word)
    if "w" not in sizes or "l" not in sizes:
        raise MeasurementError(f"cap_cmim without w and l: {params!r}")
    return sizes["w"], sizes["l"]


# ----------------------------------------------------------------------------
# Pixel-node capacitance fixture
# ----------------------------------------------------------------------------
# Copies of every device and capacitor on the integration node, drain and
# gain node, with their other terminals on sources at the state's levels.

def fixture_levels(state, gain, bias, gate_level):
    high, low = "{vctrl}", "0"
    integrating = state == "integrate"
    return {
        "vdd": "{vdd}", "vss": "0", "0": "0", "vrst": str(RESET_LEVEL), "col": str(COLUMN_LEVEL),
        "vref": str(REFERENCE_LEVEL), "det1": repr(REFERENCE_LEVEL + bias), "gate": repr(gate_level),
        "rst_n": high if integrating else low, "int": high if integrating else low,
        "int_n": low if integrating else high, "sel1": low,
        "gn": high if gain else low, "gn_n": low if gain else high,
    }


def fixture_copy(elements, pixels, state, gain, bias, gate_level, copy):
    """Lines of one copy, for pixel 1 of the four in uniform light.

    While integrating, the other pixels' nodes and drains fall with pixel 1's,
    so they share its driven source. In hold the other pixels' drains return
    to VRST with pixel 1's drain, and their nodes stay where they are.
    """
    nodes, others = pixels[0], pixels[1:]
    integrating = state == "integrate"
    driven = {nodes.node: f"{copy}_x", nodes.drain: f"{copy}_x" if integrating else f"{copy}_d",
              nodes.gain: f"{copy}_g" if gain else f"{copy}_x"}
    for other in others:
        driven[other.node] = f"{copy}_x" if integrating else "0"
        driven[other.drain] = f"{copy}_x" if integrating else f"{copy}_d"
        driven[other.gain] = f"{copy}_g" if gain else (f"{copy}_x" if integrating else "0")
    own = {nodes.node, nodes.drain, nodes.gain}
    levels = fixture_levels(state, gain, bias, gate_level)
    roles = {nodes.gate: "gate"}
    used, lines = set(), []
    for number, element in enumerate(elements):
        if not set(element.nodes) & own:
            continue
        mapped = []
        for node in element.nodes:
            if node in driven:
                mapped.append(driven[node])
                continue
            role = roles.get(node, node)
            if role in levels and levels[role] != "0":
                mapped.append(f"{copy}_{role}")
                used.add(role)
            elif role in levels or element.model == "c":
                mapped.append("0")
            else:
                raise MeasurementError(f"{element.path} reaches {node}, whose level the fixture does not know")
        if element.model == "c":
            lines.append(f"C{copy}_{number} {' '.join(mapped)} {element.params}")
        else:
            lines.append(f"X{copy}_{number} {' '.join(mapped)} {element.model} {element.params}")
    lines += [f"V{copy}_{role} {copy}_{role} 0 {levels[role]}" for role in sorted(used)]
    lines.append(f"V{copy}_x {copy}_x 0 DC {RESET_LEVEL} AC 1")
    if not integrating:
        lines.append(f"V{copy}_d {copy}_d 0 DC {RESET_LEVEL}")
    if gain:
        lines.append(f"V{copy}_g {copy}_g 0 DC {RESET_LEVEL}")
    if "gate" not in used:
        raise MeasurementError(f"fixture {copy}: nothing couples the integration node to the gate line")
    return lines


FIXTURES = (("ih", "integrate", 1), ("il", "integrate", 0), ("oh", "hold", 1), ("ol", "hold", 0))


def fixture_deck(elements, pixels, bias, gate_level):
    body = []
    for copy, state, gain in FIXTURES:
        body.append(f"* {state}, {'high' if gain else 'low'} gain")
        body += fixture_copy(elements, pixels, state, gain, bias, gate_level, copy)
    control = [".control", "set num_threads=1", f"foreach level {' '.join(map(str, LEVELS))}"]
    for copy, state, gain in FIXTURES:
        control.append(f"  alter v{copy}_x dc = $level")
    control.append(f"  ac lin 1 {TEST_FREQUENCY:g} {TEST_FREQUENCY:g}")
    omega = f"(2 * pi * {TEST_FREQUENCY:g})"
    for copy, state, gain in FIXTURES:
        control.append(f"  let cap_{copy} = -imag(i(v{copy}_x)) / {omega}")
        control.append(f"  echo \"cap_{copy} = $&cap_{copy}\"")
        if state == "integrate":
            control.append(f"  let gate_{copy} = imag(i(v{copy}_gate)) / {omega}")
            control.append(f"  echo \"gate_drain_{copy} = $&gate_{copy}\"")
        else:
            control.append(f"  let drain_{copy} = imag(i(v{copy}_d)) / {omega}")
            control.append(f"  echo \"coupling_{copy} = $&drain_{copy}\"")
            control.append(f"  let bus_{copy} = imag(i(v{copy}_col)) / {omega}")
            control.append(f"  echo \"bus_{copy} = $&bus_{copy}\"")
    control += ["end", ".endc"]
    return ["PIAQ model: capacitance of the integration node and drain",
            "* Copies of the devices and wiring on pixel 1's integration node, drain and",
            "* gain node, driven by one source per measured node.", *body, *control, ".end"]


def capacitor_deck(sizes):
    lines = ["PIAQ model: cap_cmim units at the corner"]
    for number, (width, length) in enumerate(sizes):
        lines += [f"V{number} top{number} 0 DC 0 AC 1", f"X{number} top{number} 0 cap_cmim w={width} l={length}"]
    lines += [".control", "set num_threads=1", f"ac lin 1 {TEST_FREQUENCY:g} {TEST_FREQUENCY:g}"]
    for number, _ in enumerate(sizes):
        lines += [f"let cap{number} = -imag(i(v{number})) / (2 * pi * {TEST_FREQUENCY:g})",
                  f"echo \"cap_{number} = $&cap{number}\""]
    return lines + [".endc", ".end"]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Runner:
    """Writes decks into the run folder and runs ngspice on each, one at a time."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)

    def template(self, name, fills):
        text = (TEMPLATES / name).read_text()
        for key, value in fills.items():
            text = text.replace(f"%{key}%", str(value))
        left = sorted(set(re.findall(r"%([A-Z_]+)%", text)))
        if left:
            raise MeasurementError(f"{name}: unfilled {', '.join(left)}")
        return text.replace("$ROOT", str(ROOT)).splitlines()

    def run(self, name, lines):
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join([lines[0], f".include {self.header}", f".include {self.netlist}",
                                   *lines[1:]]) + "\n")
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise MeasurementError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
        check_log(log, f"{name}.log")
        return log


def quad_terms(log):
    names = ["bias_lit_v", "gate_v", "gmb", "amp_gain", "gm", "gm_amp", "gate_cap",
             "drain_v", "gds_over_gm", "leak_ac", "bias_dark_v"]
    found = read_figures(log, names, "quad.log")
    terms = {name: single(found, name, "quad.log") for name in names
             if name not in ("drain_v", "gds_over_gm", "leak_ac")}
    for name in ("drain_v", "gds_over_gm", "leak_ac"):
        terms[name] = repeated(found, name, len(LEVELS), "quad.log")
    for name in ("bias_lit_v", "bias_dark_v"):
        if abs(terms[name]) > HELD_LIMIT:
            raise MeasurementError(f"quad.log: {name} = {terms[name]:.4g} V, so the loop does not hold DET1")
    return terms


def fixture_terms(log):
    names = [f"cap_{copy}" for copy, _, _ in FIXTURES] + ["gate_drain_ih", "gate_drain_il", "coupling_oh",
                                                          "coupling_ol", "bus_oh", "bus_ol"]
    found = read_figures(log, names, "node.log")
    return {name: repeated(found, name, len(LEVELS), "node.log") for name in names}


def edge_start(time, signal, crossing, lead=20e-9, share=0.01):
    """Last time before a mid-level crossing at which a control still holds,
    within `share` of its swing, the level it had `lead` earlier."""
    before = value_at(time, signal, crossing - lead)
    swing = 2 * abs(value_at(time, signal, crossing) - before)
    if swing <= 0:
        raise MeasurementError(f"no edge at {crossing * 1e6:.4f} us")
    start = crossing - lead
    for moment, level in zip(time, signal):
        if moment >= crossing:
            break
        if moment > crossing - lead and abs(level - before) <= share * swing:
            start = moment
    return start


def pixel_terms(path, node):
    """Steps of the integration node in a dark run, each from the start of a
    control edge: as the reset switch opens (read 50 ns later), from the
    integrate switch's opening to the signal read, and from its opening with
    the drain held to the reset read. Reads are taken just before SEL1
    rises."""
    wave = read_wrdata(path)
    time, level = wave.time, wave[f"v({node})"]
    (reads,) = sample_reads(time, level, [wave["v(sel1)"]], direction="rise")
    if len(reads) != 2:
        raise MeasurementError(f"{path}: {len(reads)} reads, expected a signal and a reset read")
    releases = edges(time, wave["v(rst_n)"], "rise")
    if len(releases) != 1:
        raise MeasurementError(f"{path}: {len(releases)} releases of the reset switch, expected one")
    openings = edges(time, wave["v(int)"], "fall")
    if len(openings) != 2:
        raise MeasurementError(f"{path}: the integrate switch opens {len(openings)} times, expected two")
    release = edge_start(time, wave["v(rst_n)"], releases[0])
    opened = [value_at(time, level, edge_start(time, wave["v(int)"], edge)) for edge in openings]
    return {"kick": value_at(time, level, release + 50e-9) - value_at(time, level, release),
            "switch": reads[0] - opened[0], "reset": reads[1] - opened[1], "level": opened[0]}


def read_pair(path, node, select="v(sel1)"):
    """Two reads of a node just before SEL1 falls."""
    wave = read_wrdata(path)
    (reads,) = sample_reads(wave.time, wave[node], [wave[select]])
    if len(reads) != 2:
        raise MeasurementError(f"{path}: {len(reads)} reads of {node}, expected two")
    return reads


def chain_terms(path, node):
    """Signal read less reset read at the output, the column amplifier and the node."""
    wave = read_wrdata(path)
    select = [wave["v(sel1)"]]
    (output,) = sample_reads(wave.time, wave["v(out)"], select)
    (column,) = sample_reads(wave.time, wave["v(xdut.csaout)"], select)
    (pixel,) = sample_reads(wave.time, wave[f"v({node})"], select, direction="rise")
    for name, reads in (("output", output), ("column", column), ("node", pixel)):
        if len(reads) != 2:
            raise MeasurementError(f"{path}: {len(reads)} reads of the {name}, expected two")
    swing = pixel[1] - pixel[0]
    return {"output": output[0] - output[1], "column": column[0] - column[1], "swing": swing}


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def build_injection(quad, fixture):
    return model.Injection(amp_gain=quad["amp_gain"], gm=quad["gm"], gmb=quad["gmb"],
                           gm_amp=quad["gm_amp"], gate_cap=quad["gate_cap"],
                           drain_levels=tuple(quad["drain_v"]), gate_drain_caps=tuple(fixture["gate_drain_ih"]),
                           gds_over_gm=tuple(quad["gds_over_gm"]), bias_dark=quad["bias_dark_v"],
                           bias_lit=quad["bias_lit_v"], lit_current=LIT_CURRENT)


def build_pixel(fixture, gain, high=None, low=None):
    """Pixel terms of one gain; without the dark runs the switch steps are
    left at zero, which serves to find the end level."""
    suffix = "h" if gain else "l"
    switch_levels, switch_steps = (RESET_LEVEL,), (0.0,)
    kick = reset = 0.0
    if high is not None:
        kick, reset = high["kick"], high["reset"]
        switch_levels, switch_steps = (high["level"], low["level"]), (high["switch"], low["switch"])
    return model.Pixel(levels=LEVELS, node_caps=tuple(fixture[f"cap_i{suffix}"]),
                       hold_caps=tuple(fixture[f"cap_o{suffix}"]),
                       drain_coupling=tuple(fixture[f"coupling_o{suffix}"]),
                       bus_coupling=tuple(fixture[f"bus_o{suffix}"]),
                       release_kick=kick, reset_step=reset, switch_levels=switch_levels,
                       switch_steps=switch_steps, start=RESET_LEVEL)


def column_steps(injection, pixel, current, unit_cap):
    """Steps of the column's test capacitor that carry the charges of the
    model's signal and reset reads."""
    read = model.pixel_read(injection, pixel, current)
    reset_charge = read.read_cap * (RESET_LEVEL - COLUMN_LEVEL)
    return reset_charge, (reset_charge - read.charge) / unit_cap, reset_charge / unit_cap


def column_units(unit, gain):
    width, length = unit
    count = 1 if gain else 4
    return "\n".join(f"XCS{number} step col cap_cmim w={width} l={length}" for number in range(1, count + 1))


def main(argv=None):
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"model_bench: {missing} is not set", file=sys.stderr)
        return 1
    runner = Runner(folder, header, netlist)
    try:
        figures = evaluate(runner, netlist.read_text(), temperature)
    except (OSError, MeasurementError, model.ModelError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def evaluate(runner, text, temperature):
    elements = quad_elements(text)
    quad_pixels = [find_pixel(elements, f"xquad.gate{number}", f"det{number}") for number in range(1, 5)]
    nodes = quad_pixels[0]
    print(f"* pixel 1: integration node {nodes.node}, drain {nodes.drain}, gain node {nodes.gain}, "
          f"injection device {nodes.device}")

    # capacitor units at the corner
    pixel_unit = [cap_size(element.params) for element in elements
                  if element.model == KIT_CAP and nodes.node in element.nodes]
    if len(pixel_unit) != 1:
        raise MeasurementError(f"{len(pixel_unit)} cap_cmim on {nodes.node}, expected the integration capacitor")
    sizes = [pixel_unit[0], cap_size(feedback_unit(text))]
    found = read_figures(runner.run("capacitors", capacitor_deck(sizes)), ["cap_0", "cap_1"], "capacitors.log")
    unit_cap, feedback_cap = single(found, "cap_0"), single(found, "cap_1")

    # quad small-signal terms and the node fixture
    fills = {"GATE": nodes.gate, "DRAIN": nodes.drain, "DEVICE": nodes.device,
             "LEVELS": " ".join(map(str, LEVELS)), "X": nodes.node}
    quad = quad_terms(runner.run("quad", runner.template("quad.sp", fills)))
    fixture = fixture_terms(runner.run("node", fixture_deck(elements, quad_pixels, quad["bias_lit_v"], quad["gate_v"])))

    # dark pixel in both gains, at VRST and at the lit end level
    injection = build_injection(quad, fixture)
    currents = {1: LIT_CURRENT, 0: LOW_GAIN_LIT}
    ends = {gain: model.pixel_read(injection, build_pixel(fixture, gain), currents[gain]).end for gain in (1, 0)}
    runner.run("pixel", runner.template("pixel.sp", {**fills, "LOW_1": f"{ends[1]:.4f}", "LOW_0": f"{ends[0]:.4f}"}))
    pixels = {}
    for gain in (1, 0):
        high = pixel_terms(runner.folder / f"pixel_{gain}.txt", nodes.node)
        low = pixel_terms(runner.folder / f"pixel_{gain}_low.txt", nodes.node)
        pixels[gain] = build_pixel(fixture, gain, high, low)

    # column charge transfer at the model's two reads, and the buffer
    columns, reset_charges = {}, {}
    for gain in (1, 0):
        test_cap = unit_cap * (1 if gain else 4)
        reset_charges[gain], step_a, step_b = column_steps(injection, pixels[gain], currents[gain], test_cap)
        runner.run(f"column_{gain}", runner.template("column.sp", {
            "GN": gain, "STEP_A": f"{step_a:.6f}", "STEP_B": f"{step_b:.6f}",
            "UNITS": column_units(pixel_unit[0], gain)}))
        path = runner.folder / f"column_{gain}.txt"
        (runner.folder / "column.txt").replace(path)
        steps = read_pair(path, "v(step)")
        columns[gain] = model.Column(charges=(test_cap * steps[0], test_cap * steps[1]),
                                     outputs=tuple(read_pair(path, "v(csaout)")),
                                     buses=tuple(read_pair(path, "v(out)")))
    buffer_log = runner.run("buffer", runner.template("buffer.sp", {}))
    found = read_figures(buffer_log, ["buffer_in_v", "buffer_out_v"], "buffer.log")
    buffer = model.Buffer(inputs=tuple(found["buffer_in_v"]), outputs=tuple(found["buffer_out_v"]))

    # The row is high gain's. A low-gain frame outside the column's or the
    # buffer's range gives no low-gain figures and says why.
    frames = {1: model.frame(injection, pixels[1], columns[1], buffer, currents[1], reset_charges[1])}
    try:
        frames[0] = model.frame(injection, pixels[0], columns[0], buffer, currents[0], reset_charges[0])
    except model.ModelError as error:
        print(f"* low gain not modelled: {error}")

    # transistor chain
    chains = {}
    for gain in (1, 0):
        runner.run(f"chain_{gain}", runner.template("chain.sp", {"GN": gain, "IPH": f"{currents[gain]:g}",
                                                                 "X": "xdut." + nodes.node}))
        path = runner.folder / f"chain_{gain}.txt"
        (runner.folder / "chain.txt").replace(path)
        chains[gain] = chain_terms(path, "xdut." + nodes.node)

    # noise estimate
    runner.run("noise", runner.template("noise.sp", {}))
    spectrum = read_columns(runner.folder / "noise.txt", "frequency")
    if "onoise_spectrum" not in spectrum:
        raise MeasurementError("noise.txt: no onoise_spectrum column")
    charge_noise = model.window_charge(spectrum["frequency"], spectrum["onoise_spectrum"])
    high = frames[1]
    hold, drain, bus = model.hold_terms(pixels[1], high.pixel.end, RESET_LEVEL)
    cf_effective = model.feedback_capacitance(columns[1])
    noise_pixel, noise_ktc, noise_total = model.readout_noise(charge_noise, high.pixel.node_cap, hold,
                                                              (hold - bus) * (1 - drain / hold),
                                                              cf_effective, temperature)

    if not chains[1]["output"] > 0:
        raise MeasurementError(f"the transistor chain's output is {chains[1]['output']:.4g} V, not a reading")
    errors = {gain: abs(frames[gain].output - chains[gain]["output"]) / abs(chains[gain]["output"]) * 100
              for gain in frames}
    leak_start, leak_end = (float(model.leak_at(injection, level)) for level in (RESET_LEVEL, high.pixel.end))

    record = {"injection": asdict(injection), "pixel_high": asdict(pixels[1]), "pixel_low": asdict(pixels[0]),
              "column_high": asdict(columns[1]), "column_low": asdict(columns[0]),
              "reset_charge_high": reset_charges[1], "reset_charge_low": reset_charges[0],
              "buffer": asdict(buffer), "temperature": temperature}
    (runner.folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    low_gain = [("err_low_gain_pct", errors[0]), ("model_low_gain_out_v", frames[0].output)] if 0 in frames else []
    return [
        ("err_pct", errors[1]),
        ("model_out_v", high.output),
        ("chain_out_v", chains[1]["output"]),
        *low_gain,
        ("chain_low_gain_out_v", chains[0]["output"]),
        ("eff_equation", model.loop_efficiency(injection.amp_gain, injection.gm)),
        ("eff_model", model.efficiency(injection, pixels[1])),
        ("a_gain", injection.amp_gain),
        ("gm_us", injection.gm * 1e6),
        ("gm_amp_us", injection.gm_amp * 1e6),
        ("gate_cap_pf", injection.gate_cap * 1e12),
        ("gate_drain_cap_ff", injection.gate_drain_caps[0] * 1e15),
        ("leak_start_ff", leak_start * 1e15),
        ("leak_end_ff", leak_end * 1e15),
        ("leak_ac_start_ff", quad["leak_ac"][0] * 1e15),
        ("loop_lag_us", model.loop_lag(injection.gate_cap, injection.gm, injection.gmb, injection.gm_amp) * 1e6),
        ("leak_fc", high.pixel.leak * 1e15),
        ("bias_lit_mv", injection.bias_lit * 1e3),
        ("bias_dark_mv", injection.bias_dark * 1e3),
        ("cint_ff", unit_cap * 1e15),
        ("cf_unit_ff", feedback_cap * 1e15),
        ("node_cap_ff", high.pixel.node_cap * 1e15),
        ("read_cap_ff", high.pixel.read_cap * 1e15),
        ("drain_share", model.drain_share(pixels[1], high.pixel.end, RESET_LEVEL)),
        ("release_kick_mv", pixels[1].release_kick * 1e3),
        ("reset_step_mv", pixels[1].reset_step * 1e3),
        ("switch_step_top_mv", pixels[1].switch_steps[0] * 1e3),
        ("switch_step_end_mv", pixels[1].switch_steps[1] * 1e3),
        ("model_swing_v", high.pixel.swing),
        ("chain_swing_v", chains[1]["swing"]),
        ("cf_eff_ff", cf_effective * 1e15),
        ("model_column_gain", high.column_gain),
        ("chain_column_gain", chains[1]["column"] / chains[1]["swing"]),
        ("model_buffer_gain", high.buffer_gain),
        ("bias_kick_mv", high.kick * 1e3),
        ("buffer_inl_mv", model.buffer_inl(buffer, high.column_reset,
                                           min(high.column_reset + model.OVER_RANGE, max(buffer.inputs))) * 1e3),
        ("chain_buffer_gain", chains[1]["output"] / chains[1]["column"]),
        ("noise_pixel_uv", noise_pixel * 1e6),
        ("noise_ktc_uv", noise_ktc * 1e6),
        ("noise_uv", noise_total * 1e6),
    ]


if __name__ == "__main__":
    sys.exit(main())
