# ============================================================================
# piaq/measure.py    Settling, wake-up, frame reads and INL
# ============================================================================

import math

from piaq.waveform import MeasurementError


# ----------------------------------------------------------------------------
# Edges and sampling
# ----------------------------------------------------------------------------

def threshold(signal):
    low, high = min(signal), max(signal)
    if high - low <= 0:
        raise MeasurementError("control signal never changes")
    return 0.5 * (low + high)


def edges(time, signal, direction):
    """Times where signal crosses its mid level, rising or falling."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction!r}")
    level = threshold(signal)
    found = []
    for index in range(1, len(time)):
        before, after = signal[index - 1], signal[index]
        crossed = before < level <= after if direction == "rise" else before > level >= after
        if crossed:
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def value_at(time, signal, when):
    """Linear interpolation of signal at time when."""
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"time {when:.4g} s is outside the waveform "
                               f"({time[0]:.4g} to {time[-1]:.4g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span == 0:
        return signal[high]
    fraction = (when - time[low]) / span
    return signal[low] + fraction * (signal[high] - signal[low])


def last_excursion(time, signal, start, stop, final, tolerance):
    """Last time in [start, stop] where signal lies farther than tolerance from final.

    Returns start when the signal never leaves the band.
    """
    last = start
    for index in range(1, len(time)):
        if time[index] < start or time[index] > stop:
            continue
        error_before = abs(signal[index - 1] - final) - tolerance
        error_after = abs(signal[index] - final) - tolerance
        if error_after > 0:
            last = time[index]
        elif error_before > 0:
            # entered the band between the two samples
            fraction = error_before / (error_before - error_after)
            last = max(last, time[index - 1] + fraction * (time[index] - time[index - 1]))
    return max(last, start)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settling(time, output, triggers, boundaries, tolerance=1e-3, dwell=0.2):
    """Worst settling time of output after each trigger edge.

    triggers: list of (signal, direction) whose edges move the output.
    boundaries: signals whose every edge ends a settling window.
    The final value is the output at the end of each window. The output must
    stay in the band for the last `dwell` share of the window, or the edge
    did not settle and the measurement fails.
    """
    starts = []
    for signal, direction in triggers:
        found = edges(time, signal, direction)
        if not found:
            raise MeasurementError(f"no {direction} edge of a trigger signal")
        starts += found
    stops = sorted(edge for signal in boundaries
                   for direction in ("rise", "fall") for edge in edges(time, signal, direction))

    results = []
    for start in sorted(starts):
        later = [stop for stop in stops if stop > start]
        stop = later[0] if later else time[-1]
        final = value_at(time, output, stop)
        settled = last_excursion(time, output, start, stop, final, tolerance)
        if settled > stop - dwell * (stop - start):
            raise MeasurementError(f"output still moving at {stop * 1e9:.1f} ns, "
                                   f"after the edge at {start * 1e9:.1f} ns")
        results.append((start, settled - start))
    return max(delay for _, delay in results), results


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def wake_time(time, release, nodes, tolerance=1e-3, horizon=10e-6):
    """Time from the release edge until every node stays within tolerance
    of its value horizon later."""
    if not nodes:
        raise MeasurementError("no node to watch")
    found = edges(time, release, "fall")
    if len(found) != 1:
        raise MeasurementError(f"expected one release edge, found {len(found)}")
    start = found[0]
    stop = start + horizon
    if stop > time[-1]:
        raise MeasurementError(f"waveform ends {(stop - time[-1]) * 1e6:.2f} us before "
                               f"the horizon of {horizon * 1e6:.1f} us")
    worst = 0.0
    for node in nodes:
        final = value_at(time, node, stop)
        worst = max(worst, last_excursion(time, node, start, stop, final, tolerance) - start)
    return worst


# ----------------------------------------------------------------------------
# Frame reads
# ----------------------------------------------------------------------------

def sample_reads(time, output, selects, before=1e-9):
    """Output sampled just before each falling edge of each select line.

    Returns, per select line, the list of samples in time order.
    """
    samples = []
    for number, select in enumerate(selects, start=1):
        found = edges(time, select, "fall")
        if not found:
            raise MeasurementError(f"select line {number} never falls")
        samples.append([value_at(time, output, edge - before) for edge in found])
    return samples


def frame_transfer(samples, currents, reference=100e-9):
    """Signal read minus reset-level read per pixel, scaled to the reference current."""
    if len(samples) != len(currents):
        raise MeasurementError(f"{len(samples)} pixels read but {len(currents)} currents given")
    transfers = []
    for number, (reads, current) in enumerate(zip(samples, currents), start=1):
        if len(reads) != 2:
            raise MeasurementError(f"pixel {number} has {len(reads)} reads, expected a signal and a reset read")
        if current <= 0:
            raise MeasurementError(f"pixel {number} has no photocurrent")
        signal, reset = reads
        transfers.append((signal - reset) * reference / current)
    return transfers


def integration_window(time, reset_n, integrate, slack=5e-9):
    """Integration time: RST_N rising to the next INT falling edge.

    An INT edge up to `slack` before the RST_N edge counts as the same clock,
    which is the case of a zero-length integration.
    """
    starts = edges(time, reset_n, "rise")
    if not starts:
        raise MeasurementError("RST_N never rises")
    ends = [edge for edge in edges(time, integrate, "fall") if edge >= starts[0] - slack]
    if not ends:
        raise MeasurementError("INT never falls after RST_N rises")
    return max(0.0, ends[0] - starts[0])


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def _checked_points(exposure, output):
    if len(exposure) != len(output):
        raise MeasurementError("exposure and output lengths differ")
    points = sorted(zip(exposure, output))
    if len(points) < 3:
        raise MeasurementError("fewer than three points")
    for (first, _), (second, _) in zip(points, points[1:]):
        if first == second:
            raise MeasurementError(f"exposure {first!r} appears twice")
    for x, y in points:
        if not (math.isfinite(x) and math.isfinite(y)):
            raise MeasurementError("a point is not finite")
    return points


def endpoint_inl(points):
    """Largest distance from the line through the first and last point."""
    (x0, y0), (x1, y1) = points[0], points[-1]
    slope = (y1 - y0) / (x1 - x0)
    return max(abs(y - (y0 + slope * (x - x0))) for x, y in points)


def linearity(exposure, output, span=1.2, limit=2.4e-3):
    """INL over the first `span` volts from dark, and the longest span from dark
    whose endpoint INL stays within `limit`.

    The dark point is the smallest exposure. Output may rise or fall.
    Returns (inl, range).
    """
    points = _checked_points(exposure, output)
    dark = points[0][1]
    swing = [abs(y - dark) for _, y in points]
    if max(swing) < span:
        raise MeasurementError(f"output swings only {max(swing):.3f} V, less than {span} V")

    # endpoint line over the first span volts: up to the point nearest the span
    end = min(range(len(points)), key=lambda index: abs(swing[index] - span))
    if abs(swing[end] - span) > 0.1 * span:
        raise MeasurementError(f"no point within 10% of {span} V from dark")
    if end < 2:
        raise MeasurementError("fewer than three points inside the span")
    inl = endpoint_inl(points[: end + 1])

    # longest span from dark within the limit
    reach = 0.0
    for end in range(2, len(points)):
        if endpoint_inl(points[: end + 1]) <= limit:
            reach = max(reach, swing[end])
    return inl, reach
