# ============================================================================
# piaq/model.py    Equations of the PIAQ pixel and column chain
# ============================================================================
"""Python model of one PIAQ pixel read through the column, buffer and bus.

Every term below is an equation on parameters that piaq.model_bench takes
from block simulations at the same corner. Nothing is fitted.

Injection. The loop equation A gm Rd / (1 + A gm Rd) holds only while the
drain stands still. During integration the drain falls about 1 V, and the
loop must move the injection gate with it. The gate line (C_gt, about
0.35 pF with its MOS compensation) must rise by gds/gm of the drain's fall
to hold the current against the device's output conductance, and the drain
drags the line down through the gate-drain overlap and wiring (C_gd, about
0.95 fF). The amplifier delivers that charge only through an error at its
input, which is the detector node, so the 100 kOhm shunt and the detector's
capacitance supply a current C_leak dVd/dt in place of the injection
device, with

    C_leak = (C_gd + C_gt gds/gm) / (gm_amp Rd)

where gm_amp is the amplifier's transconductance into the gate line, about
8 uS at 0.5 uA a branch, so that gm_amp Rd is below 1. At tt C_leak is
1.55 fF at the start of the window and 2.0 fF at its end, since gds/gm
doubles as the drain falls, against 0.268 pF on the integration node. The
inj bench takes its efficiency from the charge difference between 95 and
105 nA, which sees C_leak near the end of the ramp: 0.75 % is lost where
the loop equation loses 0.02 %. The loop follows the ramp with the lag
C_gt (1/Rd + gm + gmb) / (gm gm_amp), about 0.36 us at tt, so the start of
the window loses less. A small-signal run that moves the drain and reads
the detector current gives C_leak within 3 % of the equation.

Charge left on the drain. While integrating, the drain shares the charge
with the integration node. At hold the integrate switch opens and the drain
returns to VRST, lifting the node through their coupling, so the column
reads the node's capacitance less that coupling, about 97.5 % of what the
photocharge discharged. The reset and integrate switches step the node as
they open; the steps are taken from a dark run at VRST and at the lit end
level.

Offset. A detector bias error e (DET less VREF) draws e / Rd through the
shunt, 10 nA a millivolt, about 0.1 V of output in high gain. A pixel whose
error is below -I Rd needs negative injection and reads dark, and one whose
swing passes 1.2 V is over range. Returning the detector common d below
VREF adds d / Rd to every pixel.

Noise. kT/C of the integration and feedback capacitors, and the injection
current's noise from a .noise run weighted by the integration window. It is
an estimate, since ngspice has no periodic noise analysis and its devices
are silent in transient.
"""

import math
from dataclasses import MISSING, dataclass, fields

import numpy

DETECTOR_SHUNT = 100e3
WINDOW         = 2.5e-6
BOLTZMANN      = 1.380649e-23
OVER_RANGE     = 1.2
DARK_SWING     = 0.01


class ModelError(ValueError):
    """A model parameter that is missing, garbled or out of range."""


# ----------------------------------------------------------------------------
# Parameter checks
# ----------------------------------------------------------------------------

def number(name, value, positive=False):
    if isinstance(value, bool) or value is None:
        raise ModelError(f"parameter {name} is {value!r}, not a number")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"parameter {name} is {value!r}, not a number") from None
    if not math.isfinite(result):
        raise ModelError(f"parameter {name} is {value!r}, not finite")
    if positive and result <= 0:
        raise ModelError(f"parameter {name} is {result!r}, must be positive")
    return result


def series(name, values, positive=False):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ModelError(f"parameter {name} is {values!r}, not a list of numbers")
    checked = tuple(number(f"{name}[{index}]", value, positive) for index, value in enumerate(values))
    if not checked:
        raise ModelError(f"parameter {name} is empty")
    return checked


class Parameters:
    """Dataclass mixin: checks every field, and builds from a mapping."""

    POSITIVE = ()

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            positive = field.name in self.POSITIVE
            if field.type is tuple:
                object.__setattr__(self, field.name, series(field.name, value, positive))
            else:
                object.__setattr__(self, field.name, number(field.name, value, positive))

    @classmethod
    def from_mapping(cls, mapping):
        if not isinstance(mapping, dict):
            raise ModelError(f"{cls.__name__} parameters must be a mapping, not {type(mapping).__name__}")
        names = [field.name for field in fields(cls)]
        required = [field.name for field in fields(cls)
                    if field.default is MISSING and field.default_factory is MISSING]
        missing = [name for name in required if name not in mapping]
        if missing:
            raise ModelError(f"{cls.__name__}: missing parameter {', '.join(missing)}")
        unknown = sorted(set(mapping) - set(names))
        if unknown:
            raise ModelError(f"{cls.__name__}: unknown parameter {', '.join(unknown)}")
        return cls(**mapping)


def table(name, levels, values):
    """Levels and values as rising arrays for interpolation."""
    levels = numpy.asarray(levels, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if len(levels) != len(values):
        raise ModelError(f"{name}: {len(levels)} levels but {len(values)} values")
    order = numpy.argsort(levels)
    levels, values = levels[order], values[order]
    if len(levels) > 1 and not (numpy.diff(levels) > 0).all():
        raise ModelError(f"{name}: a level appears twice")
    return levels, values


def mean_over(levels, values, low, high):
    """Mean of a tabulated quantity between two levels, linear between points."""
    if high < low:
        low, high = high, low
    if high - low < 1e-9:
        return float(numpy.interp(low, levels, values))
    grid = numpy.linspace(low, high, 201)
    return float(numpy.trapezoid(numpy.interp(grid, levels, values), grid) / (high - low))


# ----------------------------------------------------------------------------
# Injection
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Injection(Parameters):
    amp_gain: float         # gate over detector at 10 Hz
    gm: float               # injection device, S
    gmb: float              # its body transconductance, S
    gm_amp: float           # amplifier into the gate line, S
    gate_cap: float         # gate line to fixed nodes, F
    drain_levels: tuple     # V
    gate_drain_caps: tuple  # gate line to the integration node at those levels, F
    gds_over_gm: tuple      # output conductance over gm at those levels
    bias_dark: float        # DET less VREF at 0 nA, V
    bias_lit: float         # DET less VREF at lit_current, V
    lit_current: float = 100e-9
    shunt: float = DETECTOR_SHUNT
    detector_cap: float = 1e-12

    POSITIVE = ("amp_gain", "gm", "gm_amp", "gate_cap", "drain_levels", "gate_drain_caps",
                "gds_over_gm", "lit_current", "shunt", "detector_cap")

    def __post_init__(self):
        super().__post_init__()
        table("gds_over_gm", self.drain_levels, self.gds_over_gm)
        table("gate_drain_caps", self.drain_levels, self.gate_drain_caps)


def loop_efficiency(amp_gain, gm, shunt=DETECTOR_SHUNT):
    loop = amp_gain * gm * shunt
    return loop / (1 + loop)


def leak_capacitance(gate_drain_cap, gate_cap, gds_over_gm, gm_amp, shunt=DETECTOR_SHUNT):
    return (gate_drain_cap + gate_cap * gds_over_gm) / (gm_amp * shunt)


def loop_lag(gate_cap, gm, gmb, gm_amp, shunt=DETECTOR_SHUNT):
    return gate_cap * (1 / shunt + gm + gmb) / (gm * gm_amp)


def leak_at(injection, drain):
    """C_leak at drain levels, from the tabulated terms."""
    levels, ratios = table("gds_over_gm", injection.drain_levels, injection.gds_over_gm)
    _, couplings = table("gate_drain_caps", injection.drain_levels, injection.gate_drain_caps)
    return leak_capacitance(numpy.interp(drain, levels, couplings), injection.gate_cap,
                            numpy.interp(drain, levels, ratios), injection.gm_amp, injection.shunt)


def static_bias(injection, current):
    """DET less VREF held by the loop at a steady photocurrent: between the
    dark and lit points by the line through them, past the lit point by the
    loop's own slope."""
    if current <= injection.lit_current:
        share = current / injection.lit_current
        return injection.bias_dark + share * (injection.bias_lit - injection.bias_dark)
    slope = injection.shunt * (1 - loop_efficiency(injection.amp_gain, injection.gm, injection.shunt))
    return injection.bias_lit - (current - injection.lit_current) * slope / injection.shunt


def leak_error(injection, start, end, duration=WINDOW, steps=400):
    """Detector error from the drain's fall in a straight ramp, the loop
    following with its lag. Returns the time points and the error, V."""
    if end > start:
        raise ModelError(f"the drain must fall, not rise from {start:.4f} to {end:.4f} V")
    lag = loop_lag(injection.gate_cap, injection.gm, injection.gmb, injection.gm_amp, injection.shunt)
    time = numpy.linspace(0, duration, steps + 1)
    drain = start - (start - end) * time / duration
    rate = (start - end) / duration
    return time, -injection.shunt * leak_at(injection, drain) * rate * (1 - numpy.exp(-time / lag))


def leak_charge(injection, start, end, duration=WINDOW):
    """Charge that the shunt and the detector's capacitance supply in place
    of the injection device while the drain falls."""
    time, error = leak_error(injection, start, end, duration)
    return float(-numpy.trapezoid(error, time) / injection.shunt - injection.detector_cap * error[-1])


def injected_charge(injection, current, start, end, duration=WINDOW):
    """Charge drawn from the integration node: photocharge and the static
    bias current through the shunt, less the leak of the drain's fall."""
    bias = static_bias(injection, current)
    return current * duration + bias / injection.shunt * duration - leak_charge(injection, start, end, duration)


# ----------------------------------------------------------------------------
# Pixel
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Pixel(Parameters):
    levels: tuple           # node levels of the capacitance runs, V
    node_caps: tuple        # integration node with the drain, integrating, F
    hold_caps: tuple        # integration node alone in hold, F
    drain_coupling: tuple   # of the node in hold to the drain, F
    bus_coupling: tuple     # of the node in hold to the column bus, F
    release_kick: float     # node step as the reset switch opens, V
    reset_step: float       # node step as the integrate switch opens with the drain held, V
    switch_levels: tuple    # levels where the integrate switch opened with the drain free, V
    switch_steps: tuple     # node step from that opening to the signal read, V
    start: float = 2.7      # VRST, V

    POSITIVE = ("levels", "node_caps", "hold_caps", "switch_levels", "start")

    def __post_init__(self):
        super().__post_init__()
        for name in ("node_caps", "hold_caps", "drain_coupling", "bus_coupling"):
            table(name, self.levels, getattr(self, name))
        table("switch_steps", self.switch_levels, self.switch_steps)


def node_fall(pixel, charge, start):
    """Fall of the integration node that a charge takes from it."""
    levels, caps = table("node_caps", pixel.levels, pixel.node_caps)
    fall = charge / float(numpy.interp(start, levels, caps))
    for _ in range(20):
        fall = charge / mean_over(levels, caps, start - fall, start)
    return fall


def hold_terms(pixel, low, high):
    """Mean capacitance of the node in hold, its coupling to the drain and
    to the bus, between two levels."""
    return tuple(mean_over(*table(name, pixel.levels, getattr(pixel, name)), low, high)
                 for name in ("hold_caps", "drain_coupling", "bus_coupling"))


def switch_step(pixel, level):
    """Step of the node from the integrate switch's opening to the signal
    read, straight through the measured levels."""
    levels, steps = table("switch_steps", pixel.switch_levels, pixel.switch_steps)
    if len(levels) == 1:
        return float(steps[0])
    slope = (steps[-1] - steps[0]) / (levels[-1] - levels[0])
    return float(steps[0] + slope * (level - levels[0]))


def drain_share(pixel, low, high):
    """Share of the integrated charge that does not reach the column: the
    drain's own capacitance and the node's coupling to it."""
    levels, caps = table("node_caps", pixel.levels, pixel.node_caps)
    hold, drain, bus = hold_terms(pixel, low, high)
    return 1 - (hold - bus) * (1 - drain / hold) / mean_over(levels, caps, low, high)


@dataclass(frozen=True)
class PixelRead:
    fall: float             # integration node from the release, V
    end: float              # node level as the integrate switch opens, V
    swing: float            # reset read less signal read of the node, V
    charge: float           # charge difference delivered to the bus, C
    injected: float         # charge drawn from the node, C
    leak: float             # charge the shunt took as the drain fell, C
    read_cap: float         # node in hold, less its coupling to the bus, F
    node_cap: float         # node with the drain, integrating, F


def pixel_read(injection, pixel, current, duration=WINDOW):
    """One integration and its two reads.

    The node steps up by the release kick as the reset switch opens, falls
    by the charge drawn over its capacitance, and is isolated at the end
    level. The drain then returns to VRST and lifts the node through their
    coupling, and the switch's own charge moves it by the step measured at
    that level. The reset read follows the node's reset through the switch
    with the drain held.
    """
    top = pixel.start + pixel.release_kick
    fall = node_fall(pixel, current * duration, top)
    for _ in range(20):
        injected = injected_charge(injection, current, top, top - fall, duration)
        fall = node_fall(pixel, injected, top)
    end = top - fall
    hold, drain, bus = hold_terms(pixel, end, pixel.start)
    swing = (pixel.start - end) * (1 - drain / hold) + pixel.reset_step - switch_step(pixel, end)
    levels, caps = table("node_caps", pixel.levels, pixel.node_caps)
    return PixelRead(fall=fall, end=end, swing=swing, charge=swing * (hold - bus), injected=injected,
                     leak=leak_charge(injection, top, end, duration), read_cap=hold - bus,
                     node_cap=mean_over(levels, caps, end, top))


def efficiency(injection, pixel, low=95e-9, high=105e-9, duration=WINDOW):
    """Charge into the detector per photocharge between two currents, as the
    inj bench takes it."""
    charges = [pixel_read(injection, pixel, current, duration).injected for current in (low, high)]
    return (charges[1] - charges[0]) / ((high - low) * duration)


# ----------------------------------------------------------------------------
# Column and buffer
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Column(Parameters):
    charges: tuple          # charge of each test read into the bus, C
    outputs: tuple          # column amplifier output at each read, V
    buses: tuple            # buffer output at each read, V

    def __post_init__(self):
        super().__post_init__()
        table("column", self.charges, self.outputs)
        table("column bus", self.charges, self.buses)
        if len(self.charges) < 2:
            raise ModelError("column: two reads or more are needed")


def linear(name, points, values, at, reach=0.05):
    """Straight lines between points, and a little beyond the outer ones."""
    points, values = table(name, points, values)
    span = points[-1] - points[0]
    if not points[0] - reach * span <= at <= points[-1] + reach * span:
        raise ModelError(f"{name}: {at:.4g} lies outside the test points ({points[0]:.4g} to {points[-1]:.4g})")
    index = min(max(int(numpy.searchsorted(points, at)) - 1, 0), len(points) - 2)
    slope = (values[index + 1] - values[index]) / (points[index + 1] - points[index])
    return float(values[index] + slope * (at - points[index]))


def column_output(column, charge):
    """Column amplifier output for a read charge."""
    return linear("column", column.charges, column.outputs, charge)


def feedback_capacitance(column):
    charges, outputs = table("column", column.charges, column.outputs)
    return -(charges[-1] - charges[0]) / (outputs[-1] - outputs[0])


@dataclass(frozen=True)
class Buffer(Parameters):
    inputs: tuple           # V
    outputs: tuple          # V

    def __post_init__(self):
        super().__post_init__()
        table("buffer", self.inputs, self.outputs)


def buffer_output(buffer, level):
    inputs, outputs = table("buffer", buffer.inputs, buffer.outputs)
    if not inputs[0] <= level <= inputs[-1]:
        raise ModelError(f"buffer input {level:.4f} V is outside the table "
                         f"({inputs[0]:.3f} to {inputs[-1]:.3f} V)")
    return float(numpy.interp(level, inputs, outputs))


def buffer_gain(buffer, low, high):
    return (buffer_output(buffer, high) - buffer_output(buffer, low)) / (high - low)


def buffer_inl(buffer, low, high):
    """Largest distance of the DC transfer from its endpoint line between two
    input levels."""
    inputs, outputs = table("buffer", buffer.inputs, buffer.outputs)
    inside = [(level, buffer_output(buffer, level)) for level in inputs if low < level < high]
    if len(inside) < 1:
        raise ModelError(f"buffer: no table point between {low:.3f} and {high:.3f} V")
    points = [(low, buffer_output(buffer, low))] + inside + [(high, buffer_output(buffer, high))]
    (x0, y0), (x1, y1) = points[0], points[-1]
    return max(abs(y - (y0 + (y1 - y0) * (x - x0) / (x1 - x0))) for x, y in points)


def bias_kick(column, buffer):
    """Output step of the test reads that the buffer's DC transfer does not
    give: the read swings kick VBN and VBP, and the buffer's current with
    them."""
    charges, outputs = table("column", column.charges, column.outputs)
    _, buses = table("column bus", column.charges, column.buses)
    return (buses[0] - buses[-1]) - (buffer_output(buffer, outputs[0]) - buffer_output(buffer, outputs[-1]))


@dataclass(frozen=True)
class Frame:
    pixel: PixelRead
    column_reset: float     # column amplifier at the reset read, V
    column_signal: float    # and at the signal read, V
    output: float           # buffer output, signal read less reset read, V
    column_gain: float      # column swing over node swing
    buffer_gain: float      # output swing over column swing
    kick: float             # bias_kick's share of the output, V


def frame(injection, pixel, column, buffer, current, reset_charge, duration=WINDOW):
    """Signal read less reset read at the buffer output, as the frame and lin
    benches form it. reset_charge is the charge of the reset read into the
    bus. The column's test reads are taken at the two charges of this frame,
    so the bias kick applies as measured."""
    read = pixel_read(injection, pixel, current, duration)
    reset = column_output(column, reset_charge)
    signal = column_output(column, reset_charge - read.charge)
    kick = bias_kick(column, buffer)
    output = buffer_output(buffer, signal) - buffer_output(buffer, reset) + kick
    return Frame(pixel=read, column_reset=reset, column_signal=signal, output=output,
                 column_gain=(signal - reset) / read.swing, buffer_gain=output / (signal - reset), kick=kick)


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------

def shunt_current(bias, shunt=DETECTOR_SHUNT):
    return numpy.asarray(bias) / shunt


def injection_current(current, bias, common=0.0, shunt=DETECTOR_SHUNT):
    """Current the injection device must source. common is how far the
    detector common sits below VREF; the device cannot sink."""
    return numpy.maximum(0.0, current + shunt_current(numpy.asarray(bias) + common, shunt))


def cut_off(dim_swing, limit=DARK_SWING):
    """The offset bench's rule: a pixel whose node swings less than a tenth
    of the nominal 0.1 V at 10 nA reads dark."""
    return numpy.asarray(dim_swing) < limit


def over_range(bright_swing, limit=OVER_RANGE):
    """The offset bench's rule: a node swing past 1.2 V at 100 nA."""
    return numpy.asarray(bright_swing) > limit


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def ktc(temperature_c, capacitance):
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance)


def window_weight(frequency, duration=WINDOW):
    """|Fourier transform of a window of the given length|^2, s^2."""
    frequency = numpy.asarray(frequency, dtype=float)
    arg = numpy.pi * frequency * duration
    sinc = numpy.where(arg == 0, 1.0, numpy.sin(arg) / numpy.where(arg == 0, 1.0, arg))
    return (duration * sinc) ** 2


def window_charge(frequency, density, duration=WINDOW, points_per_null=20, points_per_decade=200):
    """rms charge that a current noise density (A/rtHz) leaves over the window.

    The density is resampled, straight in log-log, onto the union of a fine
    logarithmic grid, for the low frequencies where the weight is flat, and
    a linear grid that follows the weight's nulls, 1/duration apart, since
    the .noise sweep is far coarser than those at high frequency.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or frequency.size < 2:
        raise ModelError("noise spectrum: frequency and density must be equal lists of two or more")
    if not (numpy.isfinite(frequency).all() and numpy.isfinite(density).all()):
        raise ModelError("noise spectrum: a value is not finite")
    if not (numpy.diff(frequency) > 0).all() or frequency[0] <= 0:
        raise ModelError("noise spectrum: frequency must be positive and rise")
    if (density < 0).any():
        raise ModelError("noise spectrum: a density is negative")
    low, high = frequency[0], frequency[-1]
    step = 1 / (duration * points_per_null)
    count = int(math.ceil((high - low) / step)) + 1
    if count > 5_000_000:
        raise ModelError(f"noise spectrum: {count} points to {high:.3g} Hz, too many")
    decades = math.log10(high / low)
    fine = numpy.unique(numpy.concatenate([
        numpy.logspace(math.log10(low), math.log10(high), max(int(decades * points_per_decade), 2)),
        numpy.linspace(low, high, count), frequency]))
    floor = max(density.max() * 1e-30, 1e-300)
    level = numpy.exp(numpy.interp(numpy.log(fine), numpy.log(frequency), numpy.log(numpy.maximum(density, floor))))
    return math.sqrt(numpy.trapezoid(level ** 2 * window_weight(fine, duration), fine))


def readout_noise(charge, node_cap, read_cap, kept_cap, feedback_cap, temperature_c):
    """Column output noise of one frame: the window's charge noise and kT/C
    of two pixel resets and two column resets, summed in power."""
    pixel = charge * kept_cap / node_cap / feedback_cap
    reset_pixel = ktc(temperature_c, read_cap) * read_cap / feedback_cap
    reset_column = ktc(temperature_c, feedback_cap)
    ktc_total = math.sqrt(2 * reset_pixel ** 2 + 2 * reset_column ** 2)
    return pixel, ktc_total, math.hypot(pixel, ktc_total)
