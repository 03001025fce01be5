# ============================================================================
# piaq/subarray.py    Fixed-pattern record of a 192 by 144 sub-array
# ============================================================================
"""usage: python3 -m piaq.subarray [--offset DIR] [--model DIR] [--rst FILE] [--plot FILE]

Reads the detector biases of the offset bench's mismatch samples and the
model's parameters at tt, draws the quads of a 192 by 144 sub-array from the
samples' common and pixel spreads, and writes the record (doc/subarray.rst)
and its histogram (doc/plots/subarray_offsets.png).
"""

import argparse
import json
import math
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy

from piaq import model
from piaq.model_bench import read_figures
from piaq.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
COLUMNS, ROWS = 192, 144
QUADS = COLUMNS * ROWS // 4
SEED = 20240613
SAMPLES = 30
DIM, BRIGHT = 10e-9, 100e-9
COMMONS = (0.0, 1e-3, 2e-3, 3e-3, 5e-3)
SWINGS = re.compile(r"^\* pixel (\d) swings (\S+) V at 10 nA and (\S+) V at 100 nA\s*$")


# ----------------------------------------------------------------------------
# Transistor samples
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Sample:
    number: int
    biases: tuple           # DET less VREF of pixels 1 to 4 at 100 nA, V
    dim: tuple              # node swing at 10 nA, V
    bright: tuple           # node swing at 100 nA, V
    cut_off: int
    over_range: int


def read_sample(path, number):
    """Figures of one offset run's log."""
    text = Path(path).read_text()
    names = ["bias_mv", "bias_pixel2_mv", "bias_pixel3_mv", "bias_pixel4_mv", "cut_off_pixels",
             "over_range_pixels"]
    found = read_figures(text, names, str(path))
    values = {}
    for name in names:
        if len(found[name]) != 1:
            raise MeasurementError(f"{path}: {name} printed {len(found[name])} times, expected once")
        values[name] = found[name][0]
    swings = {}
    for line in text.splitlines():
        match = SWINGS.match(line)
        if match:
            try:
                swings[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
            except ValueError:
                raise MeasurementError(f"{path}: cannot read {line.strip()!r}") from None
    if sorted(swings) != [1, 2, 3, 4]:
        raise MeasurementError(f"{path}: swings of pixels {sorted(swings)}, expected 1 to 4")
    biases = tuple(values[name] * 1e-3 for name in names[:4])
    return Sample(number, biases, tuple(swings[k][0] for k in range(1, 5)),
                  tuple(swings[k][1] for k in range(1, 5)), int(values["cut_off_pixels"]),
                  int(values["over_range_pixels"]))


def read_samples(folder, count=SAMPLES):
    folder = Path(folder)
    runs = sorted(folder.glob("*_sample_*"), key=lambda path: int(path.name.rpartition("_")[2]))
    if len(runs) != count:
        raise MeasurementError(f"{folder}: {len(runs)} sample runs, expected {count}")
    return [read_sample(run / "run.log", int(run.name.rpartition("_")[2])) for run in runs]


def netlist_kind(folder):
    """Whether the offset runs simulated the drawn quad's extraction."""
    cells = sorted(Path(folder).glob("*_sample_*/cells.spice"))
    if not cells:
        raise MeasurementError(f"{folder}: no cells.spice")
    return "extracted" if "extracted" in cells[0].read_text()[:300] else "schematic"


# ----------------------------------------------------------------------------
# Spreads and draws
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Spread:
    mean: float             # V
    common: float           # sigma of the quad's common part, V
    pixel: float            # sigma of a pixel's own part, V
    positions: tuple        # mean pixel part of each position, V


def split(biases):
    """Common part (the quad's mean) and pixel parts (each pixel less that
    mean) of the samples' biases, one row a quad.

    A pixel part is the pixel's own error less the mean of the four. Once
    each position's mean is taken out, the parts keep 3 (S - 1) degrees of
    freedom over S samples, and the mean of four carries a quarter of the
    pixel variance on top of the common one.
    """
    biases = numpy.asarray(biases, dtype=float)
    if biases.ndim != 2 or biases.shape[1] != 4 or biases.shape[0] < 3:
        raise MeasurementError(f"biases must be three or more quads of four, not {biases.shape}")
    means = biases.mean(axis=1)
    parts = biases - means[:, None]
    positions = parts.mean(axis=0)
    residual = parts - positions
    pixel = math.sqrt((residual ** 2).sum() / (3 * (biases.shape[0] - 1)))
    common_square = means.var(ddof=1) - pixel ** 2 / 4
    return Spread(float(means.mean()), math.sqrt(max(common_square, 0.0)), pixel, tuple(positions))


def draw(spread, quads=QUADS, seed=SEED):
    """Biases of every pixel of the sub-array, one row a quad."""
    generator = numpy.random.default_rng(seed)
    common = spread.mean + spread.common * generator.standard_normal(quads)
    own = spread.pixel * generator.standard_normal((quads, 4))
    return common[:, None] + numpy.asarray(spread.positions)[None, :] + own


# ----------------------------------------------------------------------------
# Model pixel
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class PixelTable:
    currents: numpy.ndarray     # injected current, A
    falls: numpy.ndarray        # node fall from the release, V
    reads: numpy.ndarray        # reset read less signal read of the node, V
    kick: float                 # release kick, V
    gain: float                 # column and buffer, output over node read swing
    bias_shift: float           # static bias at 10 nA less at 100 nA, V
    node_cap: float             # at 100 nA, F


def pixel_table(record):
    """Node swings of the tt model against the current that the injection
    device carries, which folds in the pixel's bias."""
    injection = model.Injection.from_mapping(record["injection"])
    pixel = model.Pixel.from_mapping(record["pixel_high"])
    column = model.Column.from_mapping(record["column_high"])
    buffer = model.Buffer.from_mapping(record["buffer"])
    nominal = model.frame(injection, pixel, column, buffer, BRIGHT, record["reset_charge_high"])
    unbiased = model.Injection.from_mapping({**record["injection"], "bias_dark": 0.0, "bias_lit": 0.0})
    currents = numpy.linspace(0, 300e-9, 301)
    reads = [model.pixel_read(unbiased, pixel, current) for current in currents]
    shift = model.static_bias(injection, DIM) - model.static_bias(injection, BRIGHT)
    return PixelTable(currents, numpy.array([read.fall for read in reads]),
                      numpy.array([read.swing for read in reads]), pixel.release_kick,
                      nominal.output / nominal.pixel.swing, shift, nominal.pixel.node_cap)


def cut_off_bias(table, common=0.0):
    """Bias below which a pixel swings less than the dark limit at 10 nA."""
    level = numpy.interp(model.DARK_SWING + table.kick, table.falls, table.currents)
    return (level - DIM) * model.DETECTOR_SHUNT - table.bias_shift - common


def injected(current, bias, common=0.0):
    return model.injection_current(current, bias, common)


def node_swing(table, current, bias, common=0.0):
    """Node swing as the offset bench reads it, from before the release."""
    level = injected(current, bias + (table.bias_shift if current == DIM else 0.0), common)
    return numpy.interp(level, table.currents, table.falls) - table.kick


def output(table, current, bias, common=0.0):
    level = injected(current, bias + (table.bias_shift if current == DIM else 0.0), common)
    return table.gain * numpy.interp(level, table.currents, table.reads)


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Prediction:
    cut_off: float          # share at 10 nA
    over_range: float       # share of node swings past 1.2 V at 100 nA
    output_over: float      # share of outputs past 1.2 V at 100 nA
    spread: float           # sigma of the output at 100 nA, V
    swing_spread: float     # sigma of the node swing at 100 nA, V
    mean_output: float      # at 100 nA, V
    pedestal: float         # mean output in the dark, V
    typical_pedestal: float # dark output of a pixel at the mean bias, V


def predict(table, biases, common=0.0):
    dim = node_swing(table, DIM, biases, common)
    bright = node_swing(table, BRIGHT, biases, common)
    lit = output(table, BRIGHT, biases, common)
    dark = output(table, 0.0, biases, common)
    typical = output(table, 0.0, numpy.array([float(numpy.mean(biases))]), common)[0]
    return Prediction(float(model.cut_off(dim).mean()), float(model.over_range(bright).mean()),
                      float(model.over_range(lit).mean()), float(lit.std()), float(bright.std()),
                      float(lit.mean()), float(dark.mean()), float(typical))


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "piaq", "benches", "ip", "signoff"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with local changes" if dirty else "")


def wrap(text):
    return textwrap.wrap(text, 76, break_on_hyphens=False, break_long_words=False)


def table_rst(intro, header, rows, widths):
    lines = wrap(intro) + ["", ".. list-table::", "   :header-rows: 1",
                                        f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def record_rst(samples, kind, spread, table, draws, sweep, tested, source):
    measured = numpy.array([sample.biases for sample in samples])
    bright = numpy.array([sample.bright for sample in samples]).ravel()
    pixels = measured.size
    cut_measured = sum(sample.cut_off for sample in samples)
    over_measured = sum(sample.over_range for sample in samples)
    base = sweep[0.0]
    standard = math.sqrt(max(cut_measured / pixels * (1 - cut_measured / pixels), 1e-12) / pixels)

    title = "PIAQ sub-array fixed pattern"
    lines = ["=" * len(title), title, "=" * len(title),
             "",
             ".. This file is generated by piaq/subarray.py (make subarray). Do not edit.",
             "",
             "1 Design",
             "========",
             "",
             "The detector is held at zero bias, so each pixel's bias error reaches the",
             "output through the 100 kOhm shunt, 10 nA for each millivolt. A 192 by 144",
             f"sub-array of {QUADS} quads is drawn from the mismatch samples of the offset",
             "bench: each sample's four biases are split into the quad's common part",
             "(their mean) and the pixel parts, and every quad of the sub-array takes a",
             "common part and four pixel parts from normal spreads of the same sigma,",
             "with each position's mean pixel part added. The model at tt turns each",
             "bias into the current that the injection device carries, and that current",
             "into a node swing and an output.",
             "",
             "2 Runs",
             "======",
             "",
             *wrap(
                 f"The record was written by piaq/subarray.py on {source}. The biases come from "
                 f"``signoff sim signoff/piaq.toml offset --corner tt``, {len(samples)} fixed-seed mismatch "
                 f"samples on the {kind} quad. The model's parameters come from ``signoff sim "
                 f"signoff/piaq.toml model --corner tt`` in the same tree. The sub-array draw uses the "
                 f"seed {SEED}. Figures marked model are the sub-array's, and figures marked {kind} "
                 "are the transistor samples'."),
             "",
             "3 Spread",
             "========",
             ""]
    lines += table_rst("The samples' biases at 100 nA split as follows.",
                       ["Part", "Value", "Source"],
                       [["Mean bias", f"{spread.mean * 1e3:.3f} mV", kind],
                        ["Common part, sigma", f"{spread.common * 1e3:.3f} mV", kind],
                        ["Pixel part, sigma", f"{spread.pixel * 1e3:.3f} mV", kind],
                        ["Position means, pixels 1 to 4",
                         " ".join(f"{value * 1e3:+.3f}" for value in spread.positions) + " mV", kind],
                        ["Pixel 1 bias, sigma over samples", f"{measured[:, 0].std(ddof=1) * 1e3:.3f} mV", kind],
                        ["All pixels, sigma", f"{measured.std(ddof=1) * 1e3:.3f} mV", kind],
                        ["Sub-array biases, sigma", f"{draws.std() * 1e3:.3f} mV", "model"]],
                       [40, 30, 20])
    lines += table_rst(
        "The model reads each transistor pixel's own bias and predicts its node "
        "swings, which the offset bench measured. The table gives the difference.",
        ["Figure", "Model less transistors", "Pixels"],
        [["Node swing at 100 nA, mean", f"{tested['bright_mean'] * 1e3:+.2f} mV", str(pixels)],
         ["Node swing at 100 nA, rms", f"{tested['bright_rms'] * 1e3:.2f} mV", str(pixels)],
         ["Pixels cut off at 10 nA", f"{tested['cut_off']} against {cut_measured}", str(pixels)],
         ["Pixels past 1.2 V at 100 nA", f"{tested['over_range']} against {over_measured}", str(pixels)]],
        [40, 30, 20])
    lines += ["4 Figures",
              "=========",
              ""]
    lines += table_rst(
        "The table compares the sub-array with the transistor samples at 100 nA "
        "in high gain and at 10 nA. A pixel is cut off when its node swings less "
        "than 10 mV at 10 nA, and over range when its node swings more than 1.2 V "
        "at 100 nA, the offset bench's rules.",
        ["Figure", "Model", kind.capitalize(), "Note"],
        [["Share cut off at 10 nA", f"{base.cut_off:.4f}", f"{cut_measured / pixels:.4f} ({cut_measured} of {pixels})",
          f"standard error of the samples' share {standard:.3f}"],
         ["Share past 1.2 V of node swing at 100 nA", f"{base.over_range:.4f}",
          f"{over_measured / pixels:.4f} ({over_measured} of {pixels})", ""],
         ["Share past 1.2 V of output at 100 nA", f"{base.output_over:.4f}", "not run", ""],
         ["Node swing at 100 nA, sigma", f"{base.swing_spread * 1e3:.1f} mV", f"{bright.std(ddof=1) * 1e3:.1f} mV",
          "fixed pattern before trim"],
         ["Output at 100 nA, sigma", f"{base.spread * 1e3:.1f} mV", "not run",
          f"{base.spread / base.mean_output * 100:.1f} % of the mean"],
         ["Output at 100 nA, mean", f"{base.mean_output:.4f} V", "not run", ""]],
        [34, 16, 22, 28])
    lines += ["5 Detector common below VREF",
              "============================",
              "",
              "Returning the detector common a few millivolts below VREF makes every",
              "pixel inject that offset over 100 kOhm as well as its photocurrent. Fewer",
              "pixels are cut off in low light, at the cost of a pedestal in the dark and",
              "of range at full scale.",
              ""]
    lines += table_rst("The model gives the trade over the sub-array. The pedestal is the dark "
                       "output of a pixel at the mean bias, and the mean pedestal is the dark "
                       "output over all pixels, whose cut-off pixels read no pedestal.",
                       ["Common below VREF", "Cut off at 10 nA", "Node past 1.2 V at 100 nA",
                        "Output past 1.2 V at 100 nA", "Pedestal", "Mean pedestal"],
                       [[f"{common * 1e3:.0f} mV", f"{sweep[common].cut_off:.4f}", f"{sweep[common].over_range:.4f}",
                         f"{sweep[common].output_over:.4f}",
                         f"{(sweep[common].typical_pedestal - base.typical_pedestal) * 1e3:.0f} mV",
                         f"{(sweep[common].pedestal - base.pedestal) * 1e3:.0f} mV"] for common in COMMONS],
                       [16, 16, 17, 17, 17, 17])
    lines += ["The histogram gives the biases of the sub-array (model) and of the",
              f"samples ({kind}), with the bias below which a pixel is cut off at 10 nA.",
              "",
              ".. image:: plots/subarray_offsets.png",
              ""]
    return "\n".join(lines)


def plot(path, samples, draws, table, sweep, kind):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    measured = numpy.array([sample.biases for sample in samples]).ravel() * 1e3
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=80)
    bins = numpy.linspace(min(draws.min() * 1e3, measured.min()) - 0.2,
                          max(draws.max() * 1e3, measured.max()) + 0.2, 40)
    left.hist(draws.ravel() * 1e3, bins=bins, density=True, color="0.75", label="sub-array (model)")
    left.hist(measured, bins=bins, density=True, histtype="step", color="k", label=f"samples ({kind})")
    threshold = cut_off_bias(table) * 1e3
    left.axvline(threshold, color="r", linestyle="--", label="cut off at 10 nA")
    left.set_xlabel("detector bias at 100 nA (mV)")
    left.set_ylabel("density (1/mV)")
    left.legend(fontsize=7)
    commons = [common * 1e3 for common in COMMONS]
    right.plot(commons, [sweep[common].cut_off for common in COMMONS], "o-k", label="cut off at 10 nA")
    right.plot(commons, [sweep[common].output_over for common in COMMONS], "s--", color="0.4",
               label="output past 1.2 V")
    right.set_xlabel("detector common below VREF (mV)")
    right.set_ylabel("share of pixels (model)")
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="piaq.subarray", description=__doc__)
    parser.add_argument("--offset", default=str(ROOT / "build/signoff/piaq.sim.offset/spec/offset"))
    parser.add_argument("--model", default=str(ROOT / "build/signoff/piaq.sim.model/spec/model/tt"))
    parser.add_argument("--rst", default=str(ROOT / "doc/subarray.rst"))
    parser.add_argument("--plot", default=str(ROOT / "doc/plots/subarray_offsets.png"))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)
    try:
        record_path = Path(args.model) / "model.json"
        if not record_path.exists():
            raise MeasurementError(f"{record_path}: missing; run the model bench at tt first")
        record = json.loads(record_path.read_text())
        samples = read_samples(args.offset, args.samples)
        kind = netlist_kind(args.offset)
        table = pixel_table(record)
        measured = numpy.array([sample.biases for sample in samples])
        spread = split(measured)
        draws = draw(spread)
        sweep = {common: predict(table, draws, common) for common in COMMONS}
        bright = numpy.array([sample.bright for sample in samples])
        dim = numpy.array([sample.dim for sample in samples])
        predicted_bright = node_swing(table, BRIGHT, measured)
        predicted_dim = node_swing(table, DIM, measured)
        tested = {"bright_mean": float((predicted_bright - bright).mean()),
                  "bright_rms": float(numpy.sqrt(((predicted_bright - bright) ** 2).mean())),
                  "cut_off": int(model.cut_off(predicted_dim).sum()),
                  "over_range": int(model.over_range(predicted_bright).sum()),
                  "dim_rms": float(numpy.sqrt(((predicted_dim - dim) ** 2).mean()))}
        source = commit()
        Path(args.rst).write_text(record_rst(samples, kind, spread, table, draws, sweep, tested, source) + "\n")
        plot(args.plot, samples, draws, table, sweep, kind)
    except (OSError, ValueError, KeyError, MeasurementError, model.ModelError) as error:
        print(f"piaq.subarray: {error}", file=sys.stderr)
        return 1
    base = sweep[0.0]
    print(f"cut_off_share = {base.cut_off:.4f}")
    print(f"over_range_share = {base.over_range:.4f}")
    print(f"output_spread_mv = {base.spread * 1e3:.2f}")
    print(f"swing_rms_error_mv = {tested['bright_rms'] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
