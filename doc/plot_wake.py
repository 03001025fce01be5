#!/usr/bin/env python3
# ============================================================================
# doc/plot_wake.py    Wake-up of the four detector biases as a PNG
# ============================================================================
"""usage: plot_wake.py OUT_PNG WAKE_TXT ...

One wake.txt of the wake bench for each corner, each in its run folder.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from piaq.curves import read_run, save_figure, wake_curves  # noqa: E402
from piaq.waveform import MeasurementError  # noqa: E402

TOLERANCE = 1e-3
HORIZON = 10e-6
VREF = 1.2
LIMIT_US = 3.0
COLOURS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
STYLES = ["-", "--", "-.", ":"]


def main(target, sources):
    runs = [(read_run(Path(source).parent), wake_curves(source, TOLERANCE, HORIZON)) for source in sources]
    netlists = {run.netlist() for run, _ in runs}
    if len(netlists) != 1:
        raise MeasurementError("the runs differ in netlist: " + "; ".join(netlists))

    figure, (bias_axes, error_axes) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)

    # bias and distance from final
    for run, wake in runs:
        colour = COLOURS.get(run.corner, "0.3")
        time = [moment * 1e6 for moment in wake.time]
        settle = wake.settle[wake.worst] * 1e6
        for pixel, (node, final) in enumerate(zip(wake.bias, wake.final)):
            style = STYLES[pixel % len(STYLES)]
            bias_axes.plot(time, [(value - VREF) * 1e3 for value in node], style, color=colour,
                           linewidth=0.9)
            error_axes.plot(time, [(value - final) * 1e3 for value in node], style, color=colour,
                            linewidth=0.9,
                            label=f"{run.corner}: {settle:.4f} us, pixel {wake.worst + 1}" if pixel == 0 else None)
        error_axes.axvline(settle, color=colour, linewidth=0.8)
        print(f"{run.corner}: wake time_us = {settle:.4f} (pixel {wake.worst + 1})")

    error_axes.axhspan(-TOLERANCE * 1e3, TOLERANCE * 1e3, color="0.85", zorder=0)
    for axes in (bias_axes, error_axes):
        axes.axvline(LIMIT_US, color="black", linestyle=":", linewidth=1)
        axes.grid(alpha=0.3)
    bias_axes.text(LIMIT_US, -18, " limit 3 us", fontsize=7, va="bottom")
    bias_axes.set_ylabel("DET - 1.2 V (mV)")
    bias_axes.text(0.99, 0.95, "pixels 1 to 4: solid, dashed, dash-dot, dotted", transform=bias_axes.transAxes,
                   fontsize=7, ha="right", va="top")
    error_axes.legend(fontsize=7, loc="lower right", title="settled to 1 mV, slowest pixel", title_fontsize=7)
    error_axes.set_ylim(-4, 4)
    error_axes.set_ylabel("DET - final (mV)")
    error_axes.set_xlabel("time after PD release (us)")
    error_axes.set_xlim(-0.5, LIMIT_US + 0.5)

    corners = ", ".join(run.conditions() for run, _ in runs)
    figure.suptitle(f"Wake-up of the detector biases at 100 nA after a 1 ms sleep, 1 mV band about the value "
                    f"10 us on\nwake bench at {corners}\n{netlists.pop()}", fontsize=8)
    save_figure(figure, target, "doc/plot_wake.py", sources)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2:])
    except MeasurementError as error:
        sys.exit(f"plot_wake: {error}")
