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

from piaq.measure import (check_rising, check_sweep, deviations, edges, frame_transfer,
                          integration_window, linearity, sample_reads, settling, span_end,
                          steady_level, sweep_points, value_at, wake_time)
from piaq.netlist import kit_devices, read_deck
from piaq.waveform import MeasurementError, read_raw, read_wrdata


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
                          horizon=args.horizon, last=args.last)
        print(f"{figure} = {delay * 1e6:.4f}")


def frame(args):
    folder = run_folder(args)
    wave = read_wrdata(folder / args.file)
    selects = [wave[f"v(sel{number})"] for number in range(1, 5)]
    samples = sample_reads(wave.time, wave["v(out)"], selects)
    currents = [float(value) for value in args.currents.split(",")]
    frames = {len(reads) for reads in samples}
    if frames != {2 * args.frames}:
        raise MeasurementError(f"pixels read {sorted(frames)} times, expected {2 * args.frames}")
    for number, reads in enumerate(samples, start=1):
        print(f"* pixel {number} reads " + " ".join(f"{value:.5f}" for value in reads))
    if args.frames > 1:
        for transfer in frame_transfer([reads[:2] for reads in samples], currents):
            print(f"first_transfer_v = {transfer:.5f}")
    for transfer in frame_transfer([reads[-2:] for reads in samples], currents):
        print(f"transfer_v = {transfer:.5f}")

    # stage gains of the judged frame
    for number, select in enumerate(selects, start=1):
        rises = edges(wave.time, select, "rise")[-2:]
        falls = edges(wave.time, select, "fall")[-2:]
        node = wave[f"v(xdut.xquad.xpix{number}_x)"]
        pixel = [value_at(wave.time, node, edge - 1e-9) for edge in rises]
        column = [value_at(wave.time, wave["v(xdut.csaout)"], edge - 1e-9) for edge in falls]
        output = [value_at(wave.time, wave["v(out)"], edge - 1e-9) for edge in falls]
        swing = pixel[1] - pixel[0]
        column_gain = (column[0] - column[1]) / swing
        buffer_gain = (output[0] - output[1]) / (column[0] - column[1])
        print(f"* pixel {number} swings {swing:.5f} V, column gain {column_gain:.5f}, "
              f"buffer gain {buffer_gain:.5f}")
        if number == 1:
            print(f"pixel_swing_v = {swing:.5f}")
            print(f"column_gain = {column_gain:.5f}")
            print(f"buffer_gain = {buffer_gain:.5f}")

    if args.raw:
        stress(folder, args)


def stress(folder, args):
    from piaq.stress import device_stress

    vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise MeasurementError("no supply voltage: set SIGNOFF_VDD or give --vdd")
    subcircuits, top = read_deck(folder / args.deck)
    devices = kit_devices(subcircuits, top, scope=args.scope)
    volts, path, pair, moment = device_stress(read_raw(folder / args.raw), devices)
    print(f"* {len(devices)} devices under {args.scope}; the worst is {path}, "
          f"{pair[0]} to {pair[1]}, at {moment * 1e6:.4f} us")
    print(f"stress_v = {volts:.4f}")
    print(f"stress_margin_mv = {1e3 * (float(vdd) - volts):.2f}")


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
                                      ("pixel", "v(xdut.xquad.xpix1_x)", "rise")):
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
    command.add_argument("--last", action="store_true",
                         help="judge the last of several release edges")
    command.set_defaults(handler=wake)

    command = commands.add_parser("frame")
    command.add_argument("--file", default="frame.txt")
    command.add_argument("--currents", default="100e-9,90e-9,80e-9,70e-9")
    command.add_argument("--frames", type=int, default=1, help="frames in the run; the last is judged")
    command.add_argument("--raw", help="rawfile of every node, for the device stress")
    command.add_argument("--deck", default="run.sp")
    command.add_argument("--scope", default="xdut", help="instance whose devices are checked")
    command.add_argument("--vdd", type=float)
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
