#!/usr/bin/env python3
# ============================================================================
# doc/plot_frame.py    Waveforms of one sequenced frame as a PNG
# ============================================================================
"""usage: plot_frame.py FRAME_TXT OUT_PNG

Plots the last frame of the run, from 1 us before its wake-up.
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, ".")
from piaq.measure import edges  # noqa: E402
from piaq.waveform import read_wrdata  # noqa: E402


def main(source, target):
    wave = read_wrdata(source)
    begin = edges(wave.time, wave["v(pd)"], "fall")[-1] - 1e-6
    keep = [index for index, moment in enumerate(wave.time) if moment >= begin]
    time = [wave.time[index] * 1e6 for index in keep]

    def trace(name):
        values = wave[name]
        return [values[index] for index in keep]

    figure, axes = plt.subplots(4, 1, figsize=(8, 8), sharex=True)

    for number in range(1, 5):
        axes[0].plot(time, trace(f"v(xdut.xquad.xpix{number}_x)"), label=f"pixel {number}")
    axes[0].set_ylabel("integration node (V)")
    axes[0].legend(fontsize=7, ncol=4)

    for number in range(1, 5):
        axes[1].plot(time, [(v - 1.2) * 1e3 for v in trace(f"v(det{number})")])
    axes[1].set_ylabel("DET - VREF (mV)")
    axes[1].set_ylim(-15, 15)

    axes[2].plot(time, trace("v(xdut.csaout)"), label="column amplifier")
    axes[2].plot(time, trace("v(out)"), label="buffer output")
    axes[2].set_ylabel("column (V)")
    axes[2].legend(fontsize=7)

    for name, offset in (("v(pd)", 12), ("v(rst_n)", 8), ("v(int)", 4), ("v(sel1)", 0)):
        axes[3].plot(time, [v + offset for v in trace(name)], label=name[2:-1].upper())
    axes[3].set_yticks([])
    axes[3].set_ylabel("controls")
    axes[3].legend(fontsize=7, ncol=4)
    axes[3].set_xlabel("time (us)")

    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
