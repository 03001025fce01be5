#!/usr/bin/env python3
# ============================================================================
# doc/results_table.py    README results table from a sign-off run
# ============================================================================
"""usage: results_table.py TABLE_MD RUN_LABEL

Reads the spec table that `signoff run` leaves in build/signoff/NAME/spec/
and prints the README's table of results in Markdown.
"""

import sys
from pathlib import Path


def rows(path):
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise SystemExit(f"{path}: no table")
    names = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if names != ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]:
        raise SystemExit(f"{path}: unexpected columns {names}")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(names):
            raise SystemExit(f"{path}: cannot read row {line!r}")
        yield dict(zip(names, cells))


def netlist(status):
    if "schematic" in status:
        return "schematic"
    if "extracted" in status or "layout" in status:
        return "extracted layout"
    return "none"


def main(path, label):
    print("| Row | Limit | Worst | Corner | Netlist | Status | Run |")
    print("|---|---|---|---|---|---|---|")
    for row in rows(path):
        worst = f"{row['Worst']} {row['Unit']}".strip() if row["Worst"] else "not measured"
        status = row["Status"].replace(" on the schematic", "")
        print(f"| {row['Row']} | {row['Limit']} {row['Unit']} | {worst} | {row['Where'] or '-'} "
              f"| {netlist(row['Status'])} | {status} | {label} |")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
