# ============================================================================
# piaq/netlist.py    Flattened kit devices of a SPICE deck
# ============================================================================

from pathlib import Path

from piaq.waveform import MeasurementError

# Kit subcircuits and their terminals, in instance order.
KIT_DEVICES = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("top", "bottom"),
    "rppd": ("plus", "minus", "body"),
    "rsil": ("plus", "minus", "body"),
    "rhigh": ("plus", "minus", "body"),
}


class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.instances = []


def logical_lines(text, source):
    """Lines with continuations joined and comments removed."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasurementError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def read_deck(path, first_line_is_title=True):
    """Subcircuits and top-level instances of a deck and the files it includes.

    Returns (subcircuits by lower-case name, top-level subcircuit).
    """
    subcircuits = {}
    top = Subcircuit("", [])
    _read_file(Path(path), subcircuits, top, first_line_is_title, set())
    return subcircuits, top


def _read_file(path, subcircuits, top, skip_title, seen):
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    if path.resolve() in seen:
        return
    seen.add(path.resolve())
    text = path.read_text()
    if skip_title:
        text = text.split("\n", 1)[1] if "\n" in text else ""
    current = top
    in_control = False
    for number, line in logical_lines(text, path):
        words = line.split()
        keyword = words[0].lower()
        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
        elif keyword == ".subckt":
            if current is not top:
                raise MeasurementError(f"{path}:{number}: .subckt inside {current.name}")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1].lower(), ports)
            if current.name in subcircuits:
                raise MeasurementError(f"{path}:{number}: {current.name} defined twice")
            subcircuits[current.name] = current
        elif keyword == ".ends":
            if current is top:
                raise MeasurementError(f"{path}:{number}: .ends with no .subckt")
            current = top
        elif keyword == ".include":
            if len(words) != 2:
                raise MeasurementError(f"{path}:{number}: cannot read {line!r}")
            included = Path(words[1].strip("'\""))
            if not included.is_absolute():
                included = path.parent / included
            # the kit's own model files hold no circuit of the project
            if included.suffix != ".lib":
                _read_file(included, subcircuits, top, False, seen)
        elif keyword.startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise MeasurementError(f"{path}:{number}: instance with no subcircuit: {line!r}")
            current.instances.append((words[0].lower(), nodes[:-1], nodes[-1], f"{path}:{number}"))
    if current is not top:
        raise MeasurementError(f"{path}: .subckt {current.name} has no .ends")


def kit_devices(subcircuits, top, scope=""):
    """Every kit device under the instance path `scope` (empty for all).

    Returns a list of (path, model, {terminal: node}), with node names as
    ngspice writes them (x1.x2.net) and ground as "0".
    """
    found = []

    def walk(subcircuit, prefix, mapping):
        for name, nodes, model, where in subcircuit.instances:
            path = prefix + name
            if model in KIT_DEVICES:
                terminals = KIT_DEVICES[model]
                if len(nodes) != len(terminals):
                    raise MeasurementError(f"{where}: {model} takes {len(terminals)} nodes, "
                                           f"not {len(nodes)}")
                found.append((path, model, {terminal: resolve(node, prefix, mapping)
                                            for terminal, node in zip(terminals, nodes)}))
                continue
            if model not in subcircuits:
                raise MeasurementError(f"{where}: unknown subcircuit {model}")
            child = subcircuits[model]
            if len(nodes) != len(child.ports):
                raise MeasurementError(f"{where}: {model} has {len(child.ports)} ports, "
                                       f"given {len(nodes)}")
            inner = {port: resolve(node, prefix, mapping) for port, node in zip(child.ports, nodes)}
            walk(child, path + ".", inner)

    def resolve(node, prefix, mapping):
        if node in ("0", "gnd"):
            return "0"
        if node in mapping:
            return mapping[node]
        return prefix + node

    walk(top, "", {})
    scope = scope.lower()
    chosen = [device for device in found
              if not scope or device[0] == scope or device[0].startswith(scope + ".")]
    if not chosen:
        raise MeasurementError(f"no kit device under {scope or 'the top level'}")
    return chosen
