#!/usr/bin/env python3
# ============================================================================
# doc/plot_transfer.py    Transfer and INL of the lin bench as PNGs
# ============================================================================
"""usage: plot_transfer.py TRANSFER_PNG INL_PNG LIN_RUN_FOLDER ...

Each run folder holds one gain's sweep points (lin_N.txt). Both gains must
be given, at one corner.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from piaq.curves import lin_sweep, read_run, run_parameter, save_figure  # noqa: E402
from piaq.waveform import MeasurementError  # noqa: E402

SPAN = 1.2
LIMIT = 2.4e-3
GAINS = {1: ("high gain", "tab:blue"), 0: ("low gain", "tab:orange")}


def load(folders):
    sweeps = {}
    runs = []
    for folder in folders:
        gain = int(run_parameter(folder, "gn"))
        if gain not in GAINS:
            raise MeasurementError(f"{folder}: gn = {gain}, expected 0 or 1")
        if gain in sweeps:
            raise MeasurementError(f"{folder}: a second run at gn = {gain}")
        sweeps[gain] = lin_sweep(folder, span=SPAN, limit=LIMIT)
        runs.append(read_run(folder))
    if set(sweeps) != set(GAINS):
        raise MeasurementError(f"runs at gn = {sorted(sweeps)}, both gains are needed")
    conditions = {run.conditions() for run in runs}
    netlists = {run.netlist() for run in runs}
    if len(conditions) != 1 or len(netlists) != 1:
        raise MeasurementError("the runs differ in corner or netlist: " + "; ".join(conditions | netlists))
    return sweeps, conditions.pop(), netlists.pop()


def main(transfer_png, inl_png, folders):
    sweeps, conditions, netlist = load(folders)
    caption = f"lin bench at {conditions}, {netlist}"

    # transfer
    figure, axes = plt.subplots(figsize=(8, 5))
    for gain, sweep in sorted(sweeps.items(), reverse=True):
        label, colour = GAINS[gain]
        current = [value * 1e9 for value in sweep.current]
        end = sweep.end
        slope = (sweep.output[end] - sweep.output[0]) / (current[end] - current[0]) * 1e3
        axes.plot(current, sweep.output, "o-", color=colour, markersize=3,
                  label=f"{label}, {slope:.2f} mV/nA, range {sweep.reach:.4f} V")
    axes.set_xlabel("photocurrent (nA)")
    axes.set_ylabel("output, signal minus reset read (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    axes.set_title(f"Transfer of pixel 1 through the column, 2.5 us integration\n{caption}", fontsize=9)
    save_figure(figure, transfer_png, "doc/plot_transfer.py", folders)
    plt.close(figure)

    # INL
    figure, axes = plt.subplots(figsize=(8, 5))
    for gain, sweep in sorted(sweeps.items(), reverse=True):
        label, colour = GAINS[gain]
        swing = [value - sweep.output[0] for value in sweep.output[: sweep.end + 1]]
        deviation = [value * 1e3 for value in sweep.deviation]
        axes.plot(swing, deviation, "o-", color=colour, markersize=3,
                  label=f"{label}, INL {sweep.inl * 1e3:.4f} mV")
        axes.plot(swing[sweep.worst], deviation[sweep.worst], "s", color=colour, markersize=9,
                  markerfacecolor="none")
    for sign in (1, -1):
        axes.axhline(sign * LIMIT * 1e3, color="tab:red", linestyle=":", linewidth=1)
    axes.text(0.0, LIMIT * 1e3, " limit 2.4 mV", color="tab:red", fontsize=7, va="bottom")
    axes.set_ylim(-1.25 * LIMIT * 1e3, 1.25 * LIMIT * 1e3)
    axes.set_xlabel("output swing from dark (V)")
    axes.set_ylabel("deviation from endpoint line (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower center", title="square: worst point", title_fontsize=7)
    axes.set_title(f"INL over the first 1.2 V of output\n{caption}", fontsize=9)
    save_figure(figure, inl_png, "doc/plot_transfer.py", folders)
    plt.close(figure)

    for gain, sweep in sorted(sweeps.items()):
        print(f"gn={gain}: inl_mv = {sweep.inl * 1e3:.4f}, range_v = {sweep.reach:.4f}")


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2], sys.argv[3:])
    except MeasurementError as error:
        sys.exit(f"plot_transfer: {error}")
