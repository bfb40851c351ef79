#!/usr/bin/env python3
# ============================================================================
# results_table.py  Types out the results tables from a run
# ============================================================================
# Reads spec/values.csv and spec/table.md of a signoff run and the rows of
# the configuration. The README form prints the worst figure at each corner
# and the run's own status of the row. The datasheet form prints the least,
# typical and greatest of those figures and the source of each row. The model
# form prints the model bench's settling times and loop at each corner.

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

from hailux.config import entries
from hailux.measure import worst
from hailux.post import PrintoutError, printed_in

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = "tt"
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
CELL_RULE = re.compile(r"(?<!\\)\|")          # a cell border, not a pipe escaped within a cell

# Command benches simulate no deck of their own, so their source is named
# here. Every other bench's source is read from the netlists of the run.
COMMAND_SOURCES = {
    "model":       "M",
    "logic_bench": "L",
    "logic_reset": "L",
    "logic_flow":  "L",
}


class TableError(ValueError):
    """A run's spec folder is missing a file or holds a line that can't be read."""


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
    table_path = Path(table_path)
    if not table_path.is_file():
        raise TableError(f"{table_path}: no such file")
    found = {}
    for line in table_path.read_text().splitlines()[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in CELL_RULE.split(line.strip().strip("|"))]
        if len(cells) < 2:
            raise TableError(f"{table_path}: unreadable line {line!r}")
        found[cells[0]] = cells[-1]
    return found


def read_values(values_path):
    """Figures and netlists of each row, as {row: {corner: [value]}} and {row: {netlist}}."""
    values_path = Path(values_path)
    if not values_path.is_file():
        raise TableError(f"{values_path}: no such file")
    figures = {}
    netlists = {}
    with open(values_path, newline="") as handle:
        for number, record in enumerate(csv.DictReader(handle), start=2):
            try:
                corner = record["where"].split()[0].rstrip(",")
                value = float(record["value"])
                netlist = record["netlist"]
            except (AttributeError, IndexError, KeyError, TypeError, ValueError):
                raise TableError(f"{values_path}:{number}: unreadable record {record}") from None
            figures.setdefault(record["row"], {}).setdefault(corner, []).append(value)
            netlists.setdefault(record["row"], set()).add(netlist)
    return figures, netlists


def corner_figures(row, measured, corners):
    """The worst figure of a row at each corner, None where it was not measured."""
    return {corner: worst_for(row, measured[corner]) if measured.get(corner) else None
            for corner in corners}


def spread(by_corner):
    """Least, typical and greatest of a row's corner figures, None where absent."""
    present = [value for value in by_corner.values() if value is not None]
    if not present:
        return None, None, None
    return min(present), by_corner.get(TYPICAL), max(present)


def drawn_cells(config_path):
    """Cells that the configuration simulates from their layout."""
    data = tomllib.loads(Path(config_path).read_text())
    library = data.get("library", {})
    if "layout" in library:
        return set(library.get("cells", []))
    return {cell["name"] for cell in entries(config_path, "cell", ROOT) if "layout" in cell}


def bench_cells(spec_folder, bench):
    """Every subcircuit that the bench's runs were given."""
    files = sorted((Path(spec_folder) / bench).glob("*/cells.spice"))
    if not files:
        raise TableError(f"{spec_folder}/{bench}: no run holds a cells.spice")
    found = set()
    for path in files:
        found |= {name.lower() for name in SUBCIRCUIT.findall(path.read_text())}
    if not found:
        raise TableError(f"{files[0]}: no .subckt line")
    return found


def source_mark(bench, spec_folder, drawn, netlists):
    """M model, L logic, X extracted layout, S schematic, S+X schematic with drawn blocks extracted."""
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    if netlists == {"layout"}:
        return "X"
    cells = bench_cells(spec_folder, bench)
    extracted = cells & {name.lower() for name in drawn}
    if not extracted:
        return "S"
    return "X" if extracted == cells else "S+X"


def number(value):
    return "" if value is None else f"{value:.4g}"


def table_line(cells):
    """One Markdown table line, with the pipes inside each cell escaped."""
    return "| " + " | ".join(str(cell).replace("|", "\\|") for cell in cells) + " |"


# ----------------------------------------------------------------------------
# README and datasheet forms
# ----------------------------------------------------------------------------

def readme_table(rows, figures, status_of, corners):
    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " | Status |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]
    for row in rows:
        by_corner = corner_figures(row, figures.get(row["name"], {}), corners)
        lines.append(table_line([row["name"], limit(row), row.get("unit", "")]
                                + [number(by_corner[corner]) for corner in corners]
                                + [status_of.get(row["about"], "")]))
    return lines


def datasheet_table(rows, figures, netlists, status_of, corners, spec_folder, drawn):
    lines = ["| Row | Parameter | Limit | Least | Typical | Greatest | Unit | Source | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        least, typical, greatest = spread(corner_figures(row, figures.get(name, {}), corners))
        bench = row["figure"].split(".")[0]
        mark = source_mark(bench, spec_folder, drawn, netlists[name]) if name in figures else ""
        lines.append(table_line([name, row["about"], limit(row), number(least), number(typical),
                                 number(greatest), row.get("unit", ""), mark, status_of.get(row["about"], "")]))
    return lines


# Model bench figures of the model form, as (printed name, heading)
MODEL_FIGURES = (
    ("t_tran_code16_us",   "t_tran 16 (us)"),
    ("t_model_code16_us",  "t_model 16 (us)"),
    ("t_tran_code6_us",    "t_tran 6 (us)"),
    ("t_model_code6_us",   "t_model 6 (us)"),
    ("t_tran_code26_us",   "t_tran 26 (us)"),
    ("t_model_code26_us",  "t_model 26 (us)"),
    ("settle_error_pct",   "error (%)"),
    ("crossover_mhz",      "crossover (MHz)"),
    ("pole2_mhz",          "pole 2 (MHz)"),
    ("zero_mhz",           "zero (MHz)"),
    ("feedback",           "feedback"),
    ("slew_v_per_us",      "slew (V/us)"),
)


def model_printout(log_path):
    """The figures that the model bench printed at one corner."""
    try:
        return printed_in(log_path, [name for name, _ in MODEL_FIGURES])
    except PrintoutError as error:
        raise TableError(str(error)) from None


def model_table(spec_folder, corners):
    lines = ["| Corner | " + " | ".join(heading for _, heading in MODEL_FIGURES) + " |",
             "|---|" + "---|" * len(MODEL_FIGURES)]
    for corner in corners:
        found = model_printout(spec_folder / "model" / corner / "command.log")
        lines.append(table_line([corner] + [number(found[name]) for name, _ in MODEL_FIGURES]))
    return lines


def main(spec_folder, config_path, datasheet=False, model=False):
    spec_folder = Path(spec_folder)
    config_path = Path(config_path)
    status_of = statuses(spec_folder / "table.md")
    figures, netlists = read_values(spec_folder / "values.csv")
    corners = [corner["name"] for corner in entries(config_path, "corner", ROOT)]
    rows = entries(config_path, "spec", ROOT)
    if model:
        lines = model_table(spec_folder, corners)
    elif datasheet:
        lines = datasheet_table(rows, figures, netlists, status_of, corners, spec_folder, drawn_cells(config_path))
    else:
        lines = readme_table(rows, figures, status_of, corners)
    print("\n".join(lines))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Results table of a signoff run")
    parser.add_argument("spec_folder")
    parser.add_argument("config")
    parser.add_argument("--datasheet", action="store_true", help="least, typical and greatest, with the source")
    parser.add_argument("--model", action="store_true", help="the model bench's settling times and loop")
    arguments = parser.parse_args()
    try:
        main(arguments.spec_folder, arguments.config, arguments.datasheet, arguments.model)
    except TableError as error:
        sys.exit(f"results_table.py: {error}")
