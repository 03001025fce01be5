# ============================================================================
# piaq/flow_bench.py    Sequencer through the kit's OpenROAD flow
# ============================================================================
"""usage: python3 -m piaq.flow_bench [--dir DIR]

Runs the stock OpenROAD flow of $FLOW_HOME on the sequencer with
flow/config.mk, in DIR/orfs ($SIGNOFF_DIR unless --dir), times the routed
design at the slow and fast corners with flow/sta.tcl, and prints
setup_slack_ns, hold_slack_ns (the worse corner of each) and
route_violations. Runs from the project's root. Exits non-zero when the flow
fails or a report or figure is missing.
"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from piaq.waveform import MeasurementError

CONFIG = "flow/config.mk"
STA_SCRIPT = "flow/sta.tcl"
CORES = 2
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# Route violations are the detailed router's remaining DRC markers and the
# nets that break the antenna rule after its repair.
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

# Bounds on a hung tool only. The flow takes about 3 minutes.
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 300
SHOWN_LINES = 15


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise MeasurementError("FLOW_HOME is not set to an OpenROAD-flow-scripts flow folder")
    for name in ("make", "yosys", "openroad"):
        if not shutil.which(name):
            raise MeasurementError(f"{name} is not on PATH")
    return Path(home)


def make_command(home, work, *targets):
    return ["make", "-C", str(home), f"DESIGN_CONFIG={Path(CONFIG).resolve()}",
            f"WORK_HOME={work.resolve()}", f"NUM_CORES={CORES}", *targets]


def flow_variables(home, work, names):
    """Values of the flow's own variables, as its Makefile sets them."""
    result = subprocess.run(make_command(home, work, *(f"print-{name}" for name in names)),
                            capture_output=True, text=True, timeout=STA_TIMEOUT_S)
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+): (.*)", line.strip())
        if match and match.group(1) in names:
            values[match.group(1)] = match.group(2).strip()
    missing = [name for name in names if not values.get(name)]
    if result.returncode != 0 or missing:
        raise MeasurementError(f"the flow's Makefile gave no {', '.join(missing) or 'values'} "
                               f"(exit {result.returncode}): {result.stderr.strip()[-300:]}")
    return values


def run_flow(home, work, log):
    # The work folder is emptied first, so that no result of an earlier run
    # can stand in for a step that fails now.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    with open(log, "w") as output:
        try:
            result = subprocess.run(make_command(home, work, "finish"), stdout=output,
                                    stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"the flow ran for more than {FLOW_TIMEOUT_S} s, see {log}") from None
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text().strip().splitlines()[-SHOWN_LINES:])
        raise MeasurementError(f"the flow failed (exit {result.returncode}), see {log}:\n{tail}")


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def read_route_violations(path):
    """Route violations from the detailed router's metrics file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no routing metrics at {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"garbled routing metrics in {path}: {error}") from None
    total = 0
    for name in ROUTE_METRICS:
        value = metrics.get(name)
        if value is None:
            raise MeasurementError(f"{path} has no {name}")
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise MeasurementError(f"{name} in {path} is {value!r}, not a count")
        total += value
    return total


def read_slacks(log):
    """Worst slack of each corner and check from the timing script's log."""
    slacks = {}
    endpoints = None
    clean = None
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] not in ("slack", "endpoints", "constraints_clean"):
            continue
        if words[0] == "slack":
            match = re.fullmatch(r"slack (\w+) (\w+) (\S+)", line.strip())
            if not match or match.group(1) not in CORNERS or match.group(2) not in CHECKS:
                raise MeasurementError(f"garbled slack line: {line.strip()!r}")
            try:
                value = float(match.group(3))
            except ValueError:
                raise MeasurementError(f"garbled slack line: {line.strip()!r}") from None
            # OpenSTA gives an enormous slack when no path is timed.
            if not math.isfinite(value) or abs(value) > 1e6:
                raise MeasurementError(f"no timed path behind {line.strip()!r}")
            key = (match.group(1), match.group(2))
            if key in slacks:
                raise MeasurementError(f"slack {' '.join(key)} is printed twice")
            slacks[key] = value
        else:
            match = re.fullmatch(r"(\w+) (\d+)", line.strip())
            if not match:
                raise MeasurementError(f"garbled line: {line.strip()!r}")
            if words[0] == "endpoints":
                endpoints = int(match.group(2))
            else:
                clean = int(match.group(2))

    if not endpoints:
        raise MeasurementError("the timing script found no endpoints")
    if clean != 1:
        raise MeasurementError("check_setup found unconstrained endpoints, unclocked registers or loops"
                               if clean == 0 else "the timing script printed no constraint check")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise MeasurementError(f"the timing script printed no slack for {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    """The lower slack of one check over the corners."""
    return min(slacks[(corner, check)] for corner in CORNERS)


def run_sta(variables, odb, spef, folder):
    for path in (odb, spef):
        if not Path(path).is_file():
            raise MeasurementError(f"the flow wrote no {path}")
    environment = dict(os.environ,
                       FLOW_ODB=str(odb), FLOW_SPEF=str(spef), FLOW_SDC=variables["SDC_FILE"],
                       SLOW_LIB_FILES=variables["SLOW_LIB_FILES"], FAST_LIB_FILES=variables["FAST_LIB_FILES"])
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit",
                                 str(Path(STA_SCRIPT).resolve())],
                                capture_output=True, text=True, env=environment, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"the timing script ran for more than {STA_TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (Path(folder) / "sta.log").write_text(log)
    if result.returncode != 0:
        tail = "\n".join(log.strip().splitlines()[-SHOWN_LINES:])
        raise MeasurementError(f"the timing script failed (exit {result.returncode}):\n{tail}")
    return log


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m piaq.flow_bench")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow_bench: no run folder: set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 1
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        for path in (CONFIG, STA_SCRIPT):
            if not Path(path).is_file():
                raise MeasurementError(f"missing {path} (run from the project's root)")
        home = flow_home()
        work = folder / "orfs"
        run_flow(home, work, folder / "flow.log")
        variables = flow_variables(home, work, ("RESULTS_DIR", "LOG_DIR", "SDC_FILE",
                                                "SLOW_LIB_FILES", "FAST_LIB_FILES"))
        results = Path(variables["RESULTS_DIR"])
        violations = read_route_violations(Path(variables["LOG_DIR"]) / "5_2_route.json")
        slacks = read_slacks(run_sta(variables, results / "6_final.odb", results / "6_final.spef", folder))
    except MeasurementError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[(corner, check)]:.4f}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
