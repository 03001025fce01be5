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

def wake_time(time, release, nodes, tolerance=1e-3, horizon=10e-6, last=False):
    """Time from the release edge until every node stays within tolerance
    of its value horizon later.

    With last, the record may hold earlier frames, and the last release
    edge is taken.
    """
    if not nodes:
        raise MeasurementError("no node to watch")
    found = edges(time, release, "fall")
    if not found or (len(found) > 1 and not last):
        raise MeasurementError(f"expected one release edge, found {len(found)}")
    start = found[-1]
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

def sample_reads(time, output, selects, before=1e-9, direction="fall"):
    """Output sampled just before each edge of each select line, falling by
    default.

    Returns, per select line, the list of samples in time order.
    """
    samples = []
    for number, select in enumerate(selects, start=1):
        found = edges(time, select, direction)
        if not found:
            raise MeasurementError(f"select line {number} has no {direction} edge")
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

def steady_level(signal, name="signal", tolerance=1e-12):
    """Value of a signal that must hold one level through the whole record."""
    if not signal:
        raise MeasurementError(f"{name} is empty")
    low, high = min(signal), max(signal)
    if not (math.isfinite(low) and math.isfinite(high)):
        raise MeasurementError(f"{name} is not finite")
    if high - low > tolerance + 1e-6 * max(abs(low), abs(high)):
        raise MeasurementError(f"{name} moves from {low!r} to {high!r}")
    return signal[0]


def check_sweep(current, tolerance=0.01):
    """A photocurrent sweep must start in the dark and rise in equal steps."""
    values = sorted(current)
    if len(values) < 3:
        raise MeasurementError(f"{len(values)} sweep points, need three or more")
    step = values[1] - values[0]
    if values[0] != 0:
        raise MeasurementError(f"the sweep starts at {values[0]!r}, not in the dark")
    if not step > 0:
        raise MeasurementError("the sweep has no step")
    for first, second in zip(values, values[1:]):
        if abs((second - first) - step) > tolerance * step:
            raise MeasurementError(f"step from {first!r} to {second!r} differs from {step!r}")
    return step


def sweep_points(current, output):
    """Points sorted by photocurrent, refused when short, repeated or not finite."""
    if len(current) != len(output):
        raise MeasurementError("photocurrent and output lengths differ")
    for x, y in zip(current, output):
        if not (math.isfinite(x) and math.isfinite(y)):
            raise MeasurementError("a point is not finite")
    points = sorted(zip(current, output))
    if len(points) < 3:
        raise MeasurementError("fewer than three points")
    for (first, _), (second, _) in zip(points, points[1:]):
        if first == second:
            raise MeasurementError(f"photocurrent {first!r} appears twice")
    return points


def check_rising(points, name="output"):
    """The read of every stage must rise from the dark point, or a sign is swapped."""
    if not points[-1][1] > points[0][1]:
        raise MeasurementError(f"{name} does not rise with photocurrent")


def deviations(points):
    """Distance of each point from the line through the first and last point."""
    (x0, y0), (x1, y1) = points[0], points[-1]
    slope = (y1 - y0) / (x1 - x0)
    return [y - (y0 + slope * (x - x0)) for x, y in points]


def endpoint_inl(points):
    """Largest distance from the line through the first and last point."""
    return max(abs(value) for value in deviations(points))


def span_end(points, span):
    """Index of the point nearest `span` volts of rise from the dark point.

    The output must rise with photocurrent, so a swapped sign fails here.
    """
    dark = points[0][1]
    swing = [y - dark for _, y in points]
    if max(swing) < span:
        raise MeasurementError(f"output rises only {max(swing):.3f} V from dark, "
                               f"less than {span} V")
    end = min(range(len(points)), key=lambda index: abs(swing[index] - span))
    if abs(swing[end] - span) > 0.1 * span:
        raise MeasurementError(f"no point within 10% of {span} V from dark")
    if end < 2:
        raise MeasurementError("fewer than three points inside the span")
    return end


def linearity(current, output, span=1.2, limit=2.4e-3):
    """INL over the first `span` volts from dark, and the longest span from dark
    whose endpoint INL stays within `limit`.

    The dark point is the smallest photocurrent, and the output must rise from
    it. Returns (inl, range).
    """
    points = sweep_points(current, output)
    end = span_end(points, span)
    inl = endpoint_inl(points[: end + 1])

    dark = points[0][1]
    reach = 0.0
    for last in range(2, len(points)):
        if endpoint_inl(points[: last + 1]) <= limit:
            reach = max(reach, points[last][1] - dark)
    return inl, reach
