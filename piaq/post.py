# ============================================================================
# piaq/post.py    Figures computed after a bench run
# ============================================================================
"""usage: python3 -m piaq.post [--dir DIR] {settle,wake,frame,lin} [options]

Reads the bench's wrdata file from the run folder ($SIGNOFF_DIR unless --dir)
and prints its figure as 'name = value'. Exits non-zero when it cannot.
"""

import argparse
import os
import sys
from pathlib import Path

from piaq.measure import (check_rising, check_sweep, deviations, frame_transfer,
                          integration_window, linearity, sample_reads, settling, span_end,
                          steady_level, sweep_points, wake_time)
from piaq.waveform import MeasurementError, read_wrdata


def run_folder(args):
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder: set SIGNOFF_DIR or give --dir")
    return Path(folder)


def settle(args):
    wave = read_wrdata(run_folder(args) / args.file)
    select, reset = wave["v(sel)"], wave["v(crst)"]
    worst, edges = settling(wave.time, wave["v(out)"], [(select, "rise"), (reset, "fall")],
                            [select, reset], tolerance=args.tolerance)
    for start, delay in edges:
        print(f"* edge at {start * 1e9:.1f} ns settles in {delay * 1e9:.2f} ns")
    print(f"time_ns = {worst * 1e9:.3f}")


def wake(args):
    for record in args.record:
        name, _, figure = record.partition(":")
        if not figure:
            raise MeasurementError(f"record {record!r} must be FILE:FIGURE")
        wave = read_wrdata(run_folder(args) / name)
        nodes = [wave[f"v(det{number})"] for number in range(1, 5)]
        delay = wake_time(wave.time, wave["v(pd)"], nodes, tolerance=args.tolerance,
                          horizon=args.horizon)
        print(f"{figure} = {delay * 1e6:.4f}")


def frame(args):
    wave = read_wrdata(run_folder(args) / args.file)
    selects = [wave[f"v(sel{number})"] for number in range(1, 5)]
    samples = sample_reads(wave.time, wave["v(out)"], selects)
    currents = [float(value) for value in args.currents.split(",")]
    for number, reads in enumerate(samples, start=1):
        print(f"* pixel {number} reads " + " ".join(f"{value:.5f}" for value in reads))
    for transfer in frame_transfer(samples, currents):
        print(f"transfer_v = {transfer:.5f}")


def sweep_number(path):
    """Point number of a file named PREFIX_N.txt, for the printed order."""
    stem = path.stem.rpartition("_")[2]
    return int(stem) if stem.isdigit() else -1


def lin(args):
    files = sorted(run_folder(args).glob(args.pattern), key=sweep_number)
    if len(files) < 3:
        raise MeasurementError(f"{len(files)} files match {args.pattern}, need three or more")

    current, output, amplifier, pixel = [], [], [], []
    for path in files:
        wave = read_wrdata(path)
        window = integration_window(wave.time, wave["v(rst_n)"], wave["v(int)"])
        if abs(window - args.window) > args.window_tolerance:
            raise MeasurementError(f"{path.name} integrates {window * 1e6:.4f} us, "
                                   f"not {args.window * 1e6:.4f} us")
        select = [wave["v(sel1)"]]
        reads = {}
        for name, node, direction in (("output", "v(out)", "fall"),
                                      ("amplifier", "v(xdut.csaout)", "fall"),
                                      ("pixel", "v(xdut.xquad.xpix1.x)", "rise")):
            (samples,) = sample_reads(wave.time, wave[node], select, direction=direction)
            if len(samples) != 2:
                raise MeasurementError(f"{path.name}: {len(samples)} reads of {node}, "
                                       "expected a signal and a reset read")
            reads[name] = samples
        current.append(steady_level(wave["v(photocurrent)"], f"{path.name} photocurrent"))
        output.append(reads["output"][0] - reads["output"][1])
        amplifier.append(reads["amplifier"][0] - reads["amplifier"][1])
        # the integration node falls with light, so its read is reset minus signal
        pixel.append(reads["pixel"][1] - reads["pixel"][0])

    check_sweep(current)
    inl, reach = linearity(current, output, span=args.span, limit=args.limit)

    # deviations of every stage over the output's endpoint span
    points = {name: sweep_points(current, values) for name, values in
              (("output", output), ("amplifier", amplifier), ("pixel", pixel))}
    for name, stage in points.items():
        check_rising(stage, name)
    end = span_end(points["output"], args.span)
    lines = {name: deviations(stage[: end + 1]) for name, stage in points.items()}
    print("* photocurrent_na  output_v  out_dev_mv  csa_dev_mv  pixel_dev_mv")
    for index, (x, y) in enumerate(points["output"]):
        if index <= end:
            print(f"* {x * 1e9:10.2f}  {y:9.5f}  {lines['output'][index] * 1e3:9.4f}"
                  f"  {lines['amplifier'][index] * 1e3:9.4f}  {lines['pixel'][index] * 1e3:9.4f}")
        else:
            print(f"* {x * 1e9:10.2f}  {y:9.5f}  beyond the span")

    print(f"inl_mv = {inl * 1e3:.4f}")
    print(f"range_v = {reach:.4f}")
    print(f"csa_inl_mv = {max(abs(value) for value in lines['amplifier']) * 1e3:.4f}")
    print(f"pixel_inl_mv = {max(abs(value) for value in lines['pixel']) * 1e3:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="piaq.post", description=__doc__)
    parser.add_argument("--dir")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("settle")
    command.add_argument("--file", default="settle.txt")
    command.add_argument("--tolerance", type=float, default=1e-3)
    command.set_defaults(handler=settle)

    command = commands.add_parser("wake")
    command.add_argument("--record", action="append", default=None,
                         help="FILE:FIGURE, once for each waveform")
    command.add_argument("--tolerance", type=float, default=1e-3)
    command.add_argument("--horizon", type=float, default=10e-6)
    command.set_defaults(handler=wake)

    command = commands.add_parser("frame")
    command.add_argument("--file", default="frame.txt")
    command.add_argument("--currents", default="100e-9,90e-9,80e-9,70e-9")
    command.set_defaults(handler=frame)

    command = commands.add_parser("lin")
    command.add_argument("--pattern", default="lin_*.txt")
    command.add_argument("--span", type=float, default=1.2)
    command.add_argument("--limit", type=float, default=2.4e-3)
    command.add_argument("--window", type=float, default=2.5e-6)
    command.add_argument("--window-tolerance", type=float, default=1e-9)
    command.set_defaults(handler=lin)

    args = parser.parse_args(argv)
    if args.command == "wake" and not args.record:
        args.record = ["wake.txt:time_us"]
    try:
        args.handler(args)
    except MeasurementError as error:
        print(f"piaq.post {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
