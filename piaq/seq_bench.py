# ============================================================================
# piaq/seq_bench.py    Sequencer testbench and reset test in Icarus
# ============================================================================
"""usage: python3 -m piaq.seq_bench [--dir DIR]

Compiles and runs the sequencer's testbench and its reset test in Icarus,
in the run folder ($SIGNOFF_DIR unless --dir), and prints their counts as
'name = value'. Runs from the project's root. A failed check is a figure;
a failed compile, a crash or a log without its counts exits non-zero.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from piaq.waveform import MeasurementError

RTL = ["rtl/piaq_sequencer.sv"]
VERIF = "verif"

# top: (sources, counts that its log must print, counts that must not be zero)
BENCHES = {
    "piaq_sequencer_tb": (["verif/piaq_sequencer_tb.sv", "verif/piaq_sequencer_ref.sv"] + RTL,
                          ("frames", "checks", "failures"), ("frames", "checks")),
    "piaq_sequencer_reset_tb": (["verif/piaq_sequencer_reset_tb.sv"] + RTL,
                                ("resets", "samples", "unknowns"), ("resets", "samples")),
}

# A bound on a hung simulator only. The testbenches stop themselves by a
# count of clocks, in about 5 s.
RUN_TIMEOUT_S = 600
SHOWN_LINES = 10


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if not path:
        raise MeasurementError(f"{name} is not on PATH")
    return path


def compile_bench(top, sources, folder):
    """Compile one top with iverilog; returns the .vvp file."""
    missing = [source for source in sources if not Path(source).is_file()]
    if missing:
        raise MeasurementError(f"missing source {', '.join(missing)} (run from the project's root)")
    output = Path(folder) / f"{top}.vvp"
    output.unlink(missing_ok=True)
    result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-I", VERIF, "-s", top, "-o", str(output)]
                            + sources,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{top}.compile.log").write_text(log)
    if result.returncode != 0 or not output.is_file():
        shown = "\n".join(log.strip().splitlines()[:SHOWN_LINES])
        raise MeasurementError(f"iverilog failed on {top} (exit {result.returncode}):\n{shown}")
    return output


def run_bench(top, compiled, folder):
    """Run a compiled top with vvp; returns its log."""
    try:
        result = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True,
                                timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"vvp ran {top} for more than {RUN_TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (Path(folder) / f"{top}.log").write_text(log)
    if result.returncode != 0:
        shown = "\n".join(log.strip().splitlines()[-SHOWN_LINES:])
        raise MeasurementError(f"vvp failed on {top} (exit {result.returncode}):\n{shown}")
    return log


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def read_counts(log, names, nonzero=()):
    """The counts that a testbench printed as 'name = N', each exactly once."""
    counts = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] not in names:
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if not match:
            raise MeasurementError(f"garbled count line: {line.strip()!r}")
        name, value = match.group(1), int(match.group(2))
        if name in counts:
            raise MeasurementError(f"{name} is printed twice")
        counts[name] = value
    missing = [name for name in names if name not in counts]
    if missing:
        raise MeasurementError(f"the log has no {', '.join(missing)}: the testbench did not finish")
    empty = [name for name in nonzero if counts[name] == 0]
    if empty:
        raise MeasurementError(f"{', '.join(empty)} = 0: the testbench checked nothing")
    return counts


def findings(log):
    return [line.strip() for line in log.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m piaq.seq_bench")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("seq_bench: no run folder: set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 1
    Path(folder).mkdir(parents=True, exist_ok=True)

    try:
        counts = {}
        for top, (sources, names, nonzero) in BENCHES.items():
            log = run_bench(top, compile_bench(top, sources, folder), folder)
            for line in findings(log)[:SHOWN_LINES]:
                print(f"* {line}")
            counts.update(read_counts(log, names, nonzero))
    except MeasurementError as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1

    for name, value in counts.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
