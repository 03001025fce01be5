#!/usr/bin/env python3
# ============================================================================
# crossings/run.py    Shortest benches at the crossings of the ranges
# ============================================================================
"""usage: run.py [--out DIR] [BENCH ...]

Runs each block's shortest bench once at every crossing below and writes
what it printed to DIR/BENCH.CROSSING.log, and a table of the figures and
row verdicts to DIR/table.rst. Exits non-zero if a run could not be read.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

CHANNEL = "signoff/piaq.toml"
PASSIVES = "crossings/piaq_passives.toml"

# name: (configuration, corner, extra settings)
CROSSINGS = {
    "slow, 85 C, 3.0 V":               (CHANNEL, "slow_cold", ["temp=85"]),
    "fast, 85 C, 3.0 V":               (CHANNEL, "fast_hot", ["vdd=3.0", "vctrl=3.0"]),
    "slow, -40 C, 3.6 V":              (CHANNEL, "slow_cold", ["vdd=3.6", "vctrl=3.6"]),
    "fast, passives wcs, 85 C, 3.6 V": (PASSIVES, "ff_res_wcs", []),
    "slow, passives bcs, -40 C, 3.0 V": (PASSIVES, "ss_res_bcs", []),
}

# block: its shortest bench
BENCHES = {
    "amplifier and pixels": "inj",
    "injection loop": "loop",
    "column amplifier": "csa",
    "column buffer": "settle",
    "bias tree and park level": "wake",
    "power-down": "pd",
}


def run(bench, config, corner, settings, folder):
    command = ["signoff", "sim", config, bench, "--corner", corner]
    for setting in settings:
        command += ["--at", setting]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    label = re.sub(r"[^a-z0-9]+", "_", f"{bench} {corner} {' '.join(settings)}".lower()).strip("_")
    (folder / f"{label}.log").write_text(" ".join(command) + "\n" + text)
    figures = [line.split(": ", 1)[1] for line in text.splitlines()
               if line.startswith(f"{bench} ") and ": " in line]
    rows = [line[4:] for line in text.splitlines() if line.startswith("row ")]
    if not figures and not rows:
        raise RuntimeError(f"{' '.join(command)} printed no figure, see {folder / label}.log")
    return figures, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("benches", nargs="*")
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    chosen = {block: bench for block, bench in BENCHES.items()
              if not args.benches or bench in args.benches}

    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Block (bench)",
             "     - Crossing", "     - Rows", "     - Figures"]
    failed = 0
    for block, bench in chosen.items():
        for crossing, (config, corner, settings) in CROSSINGS.items():
            print(f"== {bench} at {crossing}", flush=True)
            try:
                figures, rows = run(bench, config, corner, settings, folder)
            except RuntimeError as error:
                print(error, file=sys.stderr)
                failed += 1
                figures, rows = ["no figure, see the log"], []
            for line in rows + figures:
                print("   " + line)
            lines += [f"   * - {block} ({bench})", f"     - {crossing}",
                      "     - " + ("; ".join(rows) or "none"),
                      "     - " + "; ".join(figures)]
    (folder / "table.rst").write_text("\n".join(lines) + "\n")
    print(f"table in {folder / 'table.rst'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
