# ============================================================================
# piaq/curves.py    Datasheet curves read from bench run folders
# ============================================================================

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from piaq.measure import (check_rising, check_sweep, deviations, edges, integration_window,
                          last_excursion, linearity, sample_reads, span_end, steady_level,
                          sweep_points, value_at)
from piaq import waveform
from piaq.waveform import MeasurementError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "piaq.limits.toml"

BLOCK_NAMES = {"piaq_quad":   "quad",
               "piaq_csa":    "column amplifier",
               "piaq_colbuf": "column buffer",
               "piaq_bias":   "bias tree"}


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

@dataclass
class Run:
    folder: Path
    corner: str
    temp: float
    vdd: float
    extracted: list
    schematic: list

    def conditions(self):
        return f"{self.corner} ({self.temp:g} C, {self.vdd:g} V)"

    def netlist(self):
        parts = []
        if self.extracted:
            parts.append("extracted " + join_words(BLOCK_NAMES.get(cell, cell) for cell in self.extracted))
        if self.schematic:
            parts.append("schematic " + join_words(BLOCK_NAMES.get(cell, cell) for cell in self.schematic))
        return ", ".join(parts)


def join_words(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def sources_text(paths):
    """Paths as one folder and the parts below it, for a plot's footer."""
    paths = [os.path.abspath(path) for path in paths]
    common = os.path.commonpath(paths)
    if len(paths) == 1 or common in paths:
        common = os.path.dirname(common)
    relative = ", ".join(os.path.relpath(path, common) for path in paths)
    return f"{os.path.relpath(common)}/ ({relative})"


def corner_names(limits=LIMITS):
    try:
        with open(limits, "rb") as handle:
            corners = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise MeasurementError(f"{limits}: cannot read the corners ({error})") from None
    if not corners:
        raise MeasurementError(f"{limits}: no corner")
    return corners


def run_corner(folder, corners):
    """Corner of a run folder named CORNER or CORNER_PARAMETER_VALUE."""
    name = Path(folder).name
    found = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if not found:
        raise MeasurementError(f"{folder}: folder name names none of the corners {', '.join(corners)}")
    return max(found, key=len)


def deck_value(lines, pattern, source):
    for line in lines:
        match = re.match(pattern, line.strip(), flags=re.IGNORECASE)
        if match:
            try:
                return float(match.group(1))
            except ValueError:
                raise MeasurementError(f"{source}: {line.strip()!r} holds no number") from None
    raise MeasurementError(f"{source}: no line matches {pattern!r}")


def run_deck(folder):
    """The deck that signoff wrote for a run: run.sp, or header.spice for a command."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such run folder")
    for name in ("run.sp", "header.spice"):
        if (folder / name).exists():
            return folder / name
    raise MeasurementError(f"{folder}: neither run.sp nor header.spice")


def run_parameter(folder, name):
    """Value of a .param that signoff set for the run, the first one given."""
    deck = run_deck(folder)
    return deck_value(deck.read_text().splitlines(), rf"^\.param\s+{name}\s*=\s*(\S+)$", deck)


def run_cells(folder):
    """Cells of the run by origin: (extracted, schematic).

    cells.spice heads each cell with '* NAME' or '* NAME, extracted by TOOL'.
    A deck that includes a block from ip/ itself simulates its schematic.
    """
    folder = Path(folder)
    cells = folder / "cells.spice"
    if not cells.exists():
        raise MeasurementError(f"{cells}: missing, so the netlist of the run is unknown")
    text = cells.read_text()
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE)}
    extracted, schematic = [], []
    for name, origin in re.findall(r"^\*\s+(\w+)(,[^\n]*)?$", text, flags=re.MULTILINE):
        if name.lower() not in defined:
            continue
        (extracted if "extracted" in origin else schematic).append(name)
    for deck in ("run.sp", "loop_run.sp"):
        if (folder / deck).exists():
            for name in re.findall(r"^\.include\s+\S*/ip/(\w+)\.sp\s*$", (folder / deck).read_text(),
                                   flags=re.MULTILINE | re.IGNORECASE):
                if name not in extracted + schematic:
                    schematic.append(name)
    if not extracted + schematic:
        raise MeasurementError(f"{cells}: names no cell")
    return extracted, schematic


def read_run(folder, corners=None):
    """Corner, temperature, supply and netlist of one bench run folder."""
    folder = Path(folder)
    corners = corners or corner_names()
    deck = run_deck(folder)
    temp = deck_value(deck.read_text().splitlines(), r"^\.temp\s+(\S+)$", deck)
    vdd = run_parameter(folder, "vdd")
    extracted, schematic = run_cells(folder)
    return Run(folder, run_corner(folder, corners), temp, vdd, extracted, schematic)


# ----------------------------------------------------------------------------
# Linearity sweep
# ----------------------------------------------------------------------------

@dataclass
class Sweep:
    current: list
    output: list
    end: int
    deviation: list
    worst: int
    inl: float
    reach: float


def sweep_number(path):
    stem = path.stem.rpartition("_")[2]
    if not stem.isdigit():
        raise MeasurementError(f"{path.name}: no point number")
    return int(stem)


def lin_point(path, window=2.5e-6, window_tolerance=1e-9):
    """Photocurrent and output (signal read minus reset read) of one sweep point."""
    wave = read_wrdata(path)
    integration = integration_window(wave.time, wave["v(rst_n)"], wave["v(int)"])
    if abs(integration - window) > window_tolerance:
        raise MeasurementError(f"{path}: integrates {integration * 1e6:.4f} us, "
                               f"not {window * 1e6:.4f} us")
    (reads,) = sample_reads(wave.time, wave["v(out)"], [wave["v(sel1)"]], direction="fall")
    if len(reads) != 2:
        raise MeasurementError(f"{path}: {len(reads)} reads of v(out), expected a signal and a reset read")
    current = steady_level(wave["v(photocurrent)"], f"{path} photocurrent")
    return current, reads[0] - reads[1]


def worst_index(values):
    """Index of the value of largest magnitude, the first one on a tie."""
    if not values:
        raise MeasurementError("no value to pick a worst from")
    return max(range(len(values)), key=lambda index: (abs(values[index]), -index))


def lin_curve(current, output, span=1.2, limit=2.4e-3):
    """Sweep with the endpoint line's deviations over the first `span` volts."""
    check_sweep(current)
    inl, reach = linearity(current, output, span=span, limit=limit)
    points = sweep_points(current, output)
    check_rising(points)
    end = span_end(points, span)
    deviation = deviations(points[: end + 1])
    return Sweep([x for x, _ in points], [y for _, y in points], end, deviation,
                 worst_index(deviation), inl, reach)


def lin_sweep(folder, pattern="lin_*.txt", **options):
    files = sorted(Path(folder).glob(pattern), key=sweep_number)
    if len(files) < 3:
        raise MeasurementError(f"{folder}: {len(files)} files match {pattern}, need three or more")
    current, output = zip(*(lin_point(path) for path in files))
    return lin_curve(list(current), list(output), **options)


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

@dataclass
class Wake:
    time: list
    bias: list
    final: list
    settle: list
    worst: int


def wake_curves(path, tolerance=1e-3, horizon=10e-6, pixels=4):
    """Detector biases against time from the PD release, with each pixel's
    final value (its value `horizon` after release) and settling time."""
    wave = read_wrdata(path)
    found = edges(wave.time, wave["v(pd)"], "fall")
    if len(found) != 1:
        raise MeasurementError(f"{path}: expected one PD release, found {len(found)}")
    start = found[0]
    stop = start + horizon
    if stop > wave.time[-1]:
        raise MeasurementError(f"{path}: ends {(stop - wave.time[-1]) * 1e6:.2f} us before "
                               f"the horizon of {horizon * 1e6:.1f} us")
    nodes = [wave[f"v(det{number})"] for number in range(1, pixels + 1)]
    final = [value_at(wave.time, node, stop) for node in nodes]
    settle = [last_excursion(wave.time, node, start, stop, level, tolerance) - start
              for node, level in zip(nodes, final)]
    return Wake([moment - start for moment in wave.time], nodes, final, settle, worst_index(settle))


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

@dataclass
class Crossover:
    frequency: float
    phase: float
    margin: float


def read_columns(path, scale="frequency"):
    """Columns of a wrdata file whose first column is `scale`, by name."""
    columns = waveform.read_columns(path, scale)
    points = columns[scale]
    if len(points) < 2:
        raise MeasurementError(f"{path}: fewer than two points")
    if any(second <= first for first, second in zip(points, points[1:])):
        raise MeasurementError(f"{path}: {scale} is not increasing")
    return columns


def crossover(frequency, gain_db, phase_deg):
    """First fall of the gain through 0 dB, and the phase margin there.

    Interpolates linearly in frequency, as ngspice's meas does, so the
    margin matches the figure that the loop bench prints.
    """
    for index in range(1, len(frequency)):
        before, after = gain_db[index - 1], gain_db[index]
        if before > 0 >= after:
            fraction = before / (before - after)
            point = frequency[index - 1] + fraction * (frequency[index] - frequency[index - 1])
            phase = phase_deg[index - 1] + fraction * (phase_deg[index] - phase_deg[index - 1])
            return Crossover(point, phase, 180 + phase)
    raise MeasurementError(f"the loop gain never falls through 0 dB "
                           f"({gain_db[0]:.1f} to {gain_db[-1]:.1f} dB)")


def loop_curves(path, modes=("single", "common")):
    """Gain and phase of each drive mode, with its crossover."""
    columns = read_columns(path)
    curves = {}
    for mode in modes:
        gain = columns.get(f"{mode}_db")
        phase = columns.get(f"{mode}_phase")
        if gain is None or phase is None:
            raise MeasurementError(f"{path}: no {mode}_db or {mode}_phase column")
        try:
            curves[mode] = (gain, phase, crossover(columns["frequency"], gain, phase))
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {mode}: {error}") from None
    return columns["frequency"], curves


def lowest_margin(margins):
    """Key of the lowest margin in a mapping of name to Crossover."""
    if not margins:
        raise MeasurementError("no margin to pick the lowest from")
    return min(margins, key=lambda name: margins[name].margin)
