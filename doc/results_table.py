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


# Benches of the column alone load the bus with one schematic pixel. Every
# other bench takes the drawn quad's extraction, and signoff marks them as
# schematic only because the column and bias tree are not drawn.
COLUMN_ROWS = ("Column amplifier phase margin", "Column settling")


def netlist(row):
    if not row["Worst"]:
        return "none"
    if row["Row"].startswith(COLUMN_ROWS):
        return "schematic column"
    return "extracted quad, schematic column and bias"


def main(path, label):
    print("| Row | Limit | Worst | Corner | Netlist | Status | Run |")
    print("|---|---|---|---|---|---|---|")
    for row in rows(path):
        worst = f"{row['Worst']} {row['Unit']}".strip() if row["Worst"] else "not measured"
        status = row["Status"].replace(" on the schematic", "")
        print(f"| {row['Row']} | {row['Limit']} {row['Unit']} | {worst} | {row['Where'] or '-'} "
              f"| {netlist(row)} | {status} | {label} |")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
