#!/usr/bin/env python3
# ============================================================================
# sizing/gmid_sweep.py    gm/ID tables of the hv devices from ngspice
# ============================================================================
"""Write build/gmid/DEVICE_CORNER.csv from ngspice DC sweeps.

usage: gmid_sweep.py [--out DIR] [--corner NAME ...]
"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from piaq.corners import corners  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
SPICEINIT = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

# ----------------------------------------------------------------------------
# Sweep grid
# ----------------------------------------------------------------------------

WIDTH_UM = 10.0
LENGTHS_UM = [0.6, 1.0, 2.0, 5.0, 10.0]
SOURCE_BULK_V = [0.0, 0.5, 1.2]
DRAIN_SOURCE_V = 1.0
VGS_START, VGS_STOP, VGS_STEP = 0.2, 2.0, 0.01
JUNCTION_LENGTH_UM = 0.34

PARAMETERS = ["ids", "gm", "gds", "gmb", "vth", "cgg", "vdss"]
DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
HEADER = ["l_um", "vsb", "vgs", "id_per_w", "gm_id", "gm_gds", "gmb_gm", "vth", "cgg_per_w", "vdsat"]


def instance_lines(kind, index, length, vsb):
    """One device with its own source, drain and gate levels."""
    model = DEVICES[kind]
    area = WIDTH_UM * JUNCTION_LENGTH_UM
    perimeter = 2 * (WIDTH_UM + JUNCTION_LENGTH_UM)
    sizes = (f"w={WIDTH_UM}u l={length}u ng=1 ad={area:.4f}p as={area:.4f}p "
             f"pd={perimeter:.3f}u ps={perimeter:.3f}u")
    if kind == "nmos":
        return [
            f"vs{index} s{index} 0 {vsb}",
            f"vd{index} d{index} s{index} {DRAIN_SOURCE_V}",
            f"eg{index} g{index} s{index} sweep 0 1",
            f"xm{index} d{index} g{index} s{index} 0 {model} {sizes}",
        ]

    # pmos with the bulk at the top rail
    return [
        f"vs{index} bulk s{index} {vsb}",
        f"vd{index} s{index} d{index} {DRAIN_SOURCE_V}",
        f"eg{index} s{index} g{index} sweep 0 1",
        f"xm{index} d{index} g{index} s{index} bulk {model} {sizes}",
    ]


def deck(kind, corner, out_file):
    grid = [(length, vsb) for length in LENGTHS_UM for vsb in SOURCE_BULK_V]
    inner = "n" if kind == "nmos" else "n"
    lines = [
        f"gm/ID sweep {kind} {corner.name}",
        f".lib {MODELS}/cornerMOShv.lib mos_{corner.process}",
        f".temp {corner.temp}",
        "vsweep sweep 0 0",
        "vbulk bulk 0 3.6",
    ]
    for index, (length, vsb) in enumerate(grid):
        lines += instance_lines(kind, index, length, vsb)
    saves = []
    for index in range(len(grid)):
        device = f"@{inner}.xm{index}.n{DEVICES[kind]}"
        saves += [f"{device}[{name}]" for name in PARAMETERS]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        f"dc vsweep {VGS_START} {VGS_STOP + VGS_STEP / 2} {VGS_STEP}",
        f"wrdata {out_file} " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", grid


def parse(raw_file, grid):
    with open(raw_file) as handle:
        names = handle.readline().split()
        rows = [[float(value) for value in line.split()] for line in handle if line.strip()]
    if not rows:
        raise RuntimeError(f"{raw_file}: no sweep points")
    column = {name: position for position, name in enumerate(names)}
    table = []
    for index, (length, vsb) in enumerate(grid):
        key = next(name for name in names if f".xm{index}." in name and name.endswith("[ids]"))
        prefix = key[: -len("[ids]")]
        for row in rows:
            value = {name: row[column[f"{prefix}[{name}]"]] for name in PARAMETERS}
            vgs = row[0]
            current = abs(value["ids"])
            gm = abs(value["gm"])
            gds = abs(value["gds"])
            if current <= 0 or gds <= 0:
                continue
            table.append([length, vsb, vgs, current / WIDTH_UM, gm / current, gm / gds,
                          abs(value["gmb"]) / gm if gm > 0 else 0.0, abs(value["vth"]),
                          abs(value["cgg"]) / WIDTH_UM, abs(value["vdss"])])
    return table


def sweep(kind, corner, out_dir):
    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        shutil.copy(SPICEINIT, Path(work) / ".spiceinit")
        raw = Path(work) / "sweep.txt"
        text, grid = deck(kind, corner, raw)
        (Path(work) / "sweep.sp").write_text(text)
        env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, env=env,
                                capture_output=True, text=True, timeout=600)
        if result.returncode != 0 or not raw.exists():
            sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
            raise RuntimeError(f"ngspice failed for {kind} at {corner.name}")
        table = parse(raw, grid)
    out = Path(out_dir) / f"{kind}_{corner.name}.csv"
    with open(out, "w") as handle:
        handle.write(f"# generated by sizing/gmid_sweep.py: {DEVICES[kind]}, {corner.name}, "
                     f"W {WIDTH_UM} um, VDS {DRAIN_SOURCE_V} V, {corner.temp} C\n")
        handle.write(",".join(HEADER) + "\n")
        for row in table:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", action="append")
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    table = corners()
    for name in args.corner or sorted(table):
        for kind in DEVICES:
            print(sweep(kind, table[name], args.out))


if __name__ == "__main__":
    main()
