#!/usr/bin/env python3
# ============================================================================
# doc/plot_loop.py    Injection loop gain and phase as a PNG
# ============================================================================
"""usage: plot_loop.py OUT_PNG LOOP_TXT ...

One loop.txt of the loop bench for each photocurrent, each in its run
folder, all at one corner.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from piaq.curves import loop_curves, lowest_margin, read_run, run_parameter, save_figure  # noqa: E402
from piaq.waveform import MeasurementError  # noqa: E402

LIMIT_DEG = 45
MODES = {"single": ("pixel 1 alone", "-"), "common": ("all four lines", "--")}
COLOURS = ["tab:blue", "tab:red", "tab:green", "tab:purple"]


def main(target, sources):
    runs = []
    for source in sources:
        folder = Path(source).parent
        runs.append((run_parameter(folder, "iph"), read_run(folder), *loop_curves(source)))
    runs.sort(key=lambda entry: entry[0])
    currents = [current for current, _, _, _ in runs]
    if len(set(currents)) != len(currents):
        raise MeasurementError(f"two runs at one photocurrent: {currents}")
    conditions = {run.conditions() for _, run, _, _ in runs}
    netlists = {run.netlist() for _, run, _, _ in runs}
    if len(conditions) != 1 or len(netlists) != 1:
        raise MeasurementError("the runs differ in corner or netlist: " + "; ".join(conditions | netlists))

    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    margins = {}

    # gain, phase and each crossover
    for index, (current, _, frequency, curves) in enumerate(runs):
        colour = COLOURS[index % len(COLOURS)]
        for mode, (gain, phase, cross) in curves.items():
            words, style = MODES[mode]
            name = f"{current * 1e9:g} nA, {words}"
            margins[name] = cross
            gain_axes.semilogx(frequency, gain, style, color=colour, linewidth=1,
                               label=f"{name}: {cross.margin:.2f} deg at {cross.frequency / 1e6:.3g} MHz")
            phase_axes.semilogx(frequency, phase, style, color=colour, linewidth=1)
            gain_axes.plot(cross.frequency, 0, "o", color=colour, markersize=4)
            phase_axes.annotate("", xy=(cross.frequency, cross.phase), xytext=(cross.frequency, -180),
                                arrowprops={"arrowstyle": "<->", "color": colour, "linewidth": 0.8})
            print(f"{current * 1e9:g} nA {mode}: pm_deg = {cross.margin:.4f}, "
                  f"crossover_hz = {cross.frequency:.4g}")

    worst = lowest_margin(margins)
    gain_axes.axhline(0, color="black", linewidth=0.6)
    gain_axes.set_ylabel("loop gain (dB)")
    gain_axes.legend(fontsize=7, loc="upper right",
                     title=f"phase margin at the 0 dB crossing (lowest: {worst})", title_fontsize=7)
    phase_axes.axhline(-180, color="black", linewidth=0.6)
    phase_axes.axhline(LIMIT_DEG - 180, color="tab:red", linestyle=":", linewidth=1)
    phase_axes.text(frequency[0], LIMIT_DEG - 180, " phase at the 45 deg limit", color="tab:red",
                    fontsize=7, va="bottom")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(alpha=0.3)

    figure.suptitle(f"Injection loop gain by Tian probes in the gate lines, arrows mark the phase margin\n"
                    f"loop bench at {conditions.pop()}, {netlists.pop()}", fontsize=8)
    save_figure(figure, target, "doc/plot_loop.py", sources)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2:])
    except MeasurementError as error:
        sys.exit(f"plot_loop: {error}")
