# ============================================================================
# piaq/stress.py    Largest voltage across any two device terminals
# ============================================================================

from itertools import combinations

import numpy

from piaq.waveform import MeasurementError


def node_voltage(wave, node):
    if node == "0":
        return numpy.zeros(len(wave.time))
    name = f"v({node})"
    if name not in wave:
        raise MeasurementError(f"no vector {name} for a device terminal")
    return numpy.asarray(wave[name])


def device_stress(wave, devices):
    """Worst voltage across any terminal pair of any device, over the whole run.

    devices: (path, model, {terminal: node}) as piaq.netlist.kit_devices gives.
    Returns (volts, path, (terminal, terminal), time).
    """
    if not devices:
        raise MeasurementError("no device to check")
    cache = {}
    worst = (-1.0, None, None, None)
    for path, _, terminals in devices:
        for (first, node_a), (second, node_b) in combinations(terminals.items(), 2):
            if node_a == node_b:
                continue
            for node in (node_a, node_b):
                if node not in cache:
                    cache[node] = node_voltage(wave, node)
            across = numpy.abs(cache[node_a] - cache[node_b])
            index = int(numpy.argmax(across))
            if across[index] > worst[0]:
                worst = (float(across[index]), path, (first, second), wave.time[index])
    if worst[1] is None:
        raise MeasurementError("every device has all its terminals on one node")
    return worst
