#!/usr/bin/env python3
# ============================================================================
# results_table.py  Types out the README's results table from a run
# ============================================================================
# Reads spec/values.csv and spec/table.md of a signoff run and the rows of
# the configuration, and prints one Markdown row a specification row with the
# worst figure at each corner and the run's own status of the row.

import csv
import sys
from pathlib import Path

from hailux.config import entries
from hailux.measure import worst


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def worst_for(row, values):
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    return worst(values)


def statuses(table_path):
    """The run's status of each row, keyed by the row's description."""
    found = {}
    for line in Path(table_path).read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        found[cells[0]] = cells[-1]
    return found


def main(spec_folder, config_path):
    spec_folder = Path(spec_folder)
    figures = {}
    status_of = statuses(spec_folder / "table.md")
    with open(spec_folder / "values.csv") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            figures.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))

    corners = [corner["name"] for corner in entries(Path(config_path), "corner")]
    print("| Row | Limit | Unit | " + " | ".join(corners) + " | Status |")
    print("|---|---|---|" + "---|" * len(corners) + "---|")
    for row in entries(Path(config_path), "spec"):
        name = row["name"]
        measured = figures.get(name, {})
        cells = []
        for corner in corners:
            values = measured.get(corner)
            cells.append(f"{worst_for(row, values):.4g}" if values else "")
        status = status_of.get(row["about"], "")
        print(f"| {name} | {limit(row)} | {row.get('unit', '')} | {' | '.join(cells)} | {status} |")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: results_table.py SPEC_FOLDER CONFIG_TOML")
    main(sys.argv[1], sys.argv[2])
