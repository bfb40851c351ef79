#!/usr/bin/env python3
# ============================================================================
# second_draw.py  Record of calibrate on a second mismatch draw
# ============================================================================
"""Writes doc/second_draw.rst from the spec folder of `make second-draw`.
The record is generated; edit this script, not the record."""

import argparse
import csv
import math
import statistics
import subprocess
import sys
import textwrap
from pathlib import Path

from hailux.config import entries
from hailux.post import PrintoutError, printed_in

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "hailux.toml"
CORNERS = ("tt", "ss_cold", "ff_hot", "fs_hot")
SAMPLES = 20

WORST_ROW = "offset_after_cal"
MEAN_ROW = "offset_after_cal_mean"
FIRST_ROW = "first_trial_mean"


class RecordError(ValueError):
    """The run is incomplete, garbled or disagrees with itself."""


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def read_values(path):
    """Rows of a spec folder's values.csv as {row: {where: value}}."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    values = {}
    with open(path, newline="") as stream:
        for line in csv.DictReader(stream):
            try:
                value = float(line["value"])
            except (KeyError, TypeError, ValueError):
                raise RecordError(f"{path}: unreadable line {line}") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}: {line['row']} at {line['where']} is not finite")
            values.setdefault(line["row"], {})[line["where"]] = value
    return values


def corner_value(values, row, corner):
    """The one value of a statistic row at a corner."""
    found = [value for where, value in values.get(row, {}).items() if where.split(",")[0] == corner]
    if len(found) != 1:
        raise RecordError(f"{len(found)} values of {row} at {corner}, expected one")
    return found[0]


def sample_values(values, row, corner):
    """The per-sample values of a row at a corner, in any order."""
    found = [value for where, value in values.get(row, {}).items()
             if where.split()[0] == corner and "sample" in where]
    if len(found) != SAMPLES:
        raise RecordError(f"{len(found)} samples of {row} at {corner}, expected {SAMPLES}")
    return found


def signed_offsets(spec, corner):
    """Signed offset after calibration of every sample of a corner, in mV.

    A draw's samples are numbered from its seed, so the folders are found
    by corner and counted.
    """
    folders = sorted(Path(spec, "calibrate").glob(f"{corner}_sample_*"))
    if len(folders) != SAMPLES:
        raise RecordError(f"{len(folders)} calibrate samples at {corner}, expected {SAMPLES}")
    offsets = []
    for folder in folders:
        log = folder / "post.log"
        try:
            offsets.append(printed_in(log, ["offset_signed_mv"])["offset_signed_mv"])
        except PrintoutError as error:
            raise RecordError(str(error)) from None
    return offsets


def corner_figures(spec, values, corner):
    """Mean, sigma and worst (largest magnitude, signed) of the calibrated
    offset and the mean first trial at a corner, in mV.

    The mean and the worst magnitude must agree with the rows that signoff
    judged, so that the samples read are the run's.
    """
    offsets = signed_offsets(spec, corner)
    mean = statistics.fmean(offsets)
    worst = max(offsets, key=abs)
    judged_mean = corner_value(values, MEAN_ROW, corner)
    judged_worst = max(sample_values(values, WORST_ROW, corner))
    if not math.isclose(mean, judged_mean, rel_tol=1e-6, abs_tol=1e-9):
        raise RecordError(f"{corner}: mean of the samples {mean:.6g} mV, but {MEAN_ROW} is {judged_mean:.6g} mV")
    if not math.isclose(abs(worst), judged_worst, rel_tol=1e-6, abs_tol=1e-9):
        raise RecordError(f"{corner}: worst sample {abs(worst):.6g} mV, but {WORST_ROW} is {judged_worst:.6g} mV")
    return {"mean": mean, "sigma": statistics.stdev(offsets), "worst": worst,
            "first": corner_value(values, FIRST_ROW, corner)}


def row_limits(name):
    """(min, max) of an own row of the configuration."""
    for row in entries(CONFIG, "spec", ROOT):
        if row.get("name") == name:
            return row["min"], row["max"]
    raise RecordError(f"no row {name} in {CONFIG}")


# What a calibrate run reads
SOURCES = ("circuits", "benches", "rtl", "hailux", "layout", "mk", "signoff")


def commit():
    """Short hash of the checked-out commit, marked when a source differs."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    head = git("rev-parse", "--short", "HEAD").strip()
    changed = git("status", "--porcelain", "--untracked-files=no", "--", *SOURCES).strip()
    return f"the working tree of commit {head}, with uncommitted changes" if changed else f"commit {head}"


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "   ".join("=" * width for width in widths)
    line = lambda cells: "   ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def verdicts(figures, key, limits, what):
    """One sentence on where a corner's figure lies outside its row's limits."""
    low, high = limits
    missed = [f"{corner} ({figures[corner][key]:+.3f} mV)" for corner in CORNERS
              if not low <= figures[corner][key] <= high]
    bound = f"{low:+.2f} to {high:+.2f} mV"
    if not missed:
        return f"The {what} lies within {bound} at every corner."
    return f"The {what} misses {bound} at {', '.join(missed)}."


def record(figures, seed, source, made_from):
    mean_limits = row_limits(MEAN_ROW)
    first_limits = row_limits(FIRST_ROW)
    rows = [[corner, f"{figures[corner]['mean']:+.3f}", f"{figures[corner]['sigma']:.3f}",
             f"{figures[corner]['worst']:+.3f}", f"{figures[corner]['first']:+.3f}"] for corner in CORNERS]
    header = ["Corner", "Mean (mV)", "Sigma (mV)", "Worst (mV)", "First trial (mV)"]
    command = (f"signoff sim signoff/hailux.toml calibrate --corner {','.join(CORNERS)} "
               f"--samples {SAMPLES} --seed {seed}")
    title = "Calibration on a second draw"
    introduction = (
        f"The calibrate testbench was run on a second draw of {SAMPLES} mismatch samples a corner "
        f"(seed {seed}), with the OTA and the DAC extracted, on {made_from} "
        f"(``{command}``, run folder {source}). doc/second_draw.py wrote this record from the "
        "run's spec folder. The calibrated offset of each corner is given in the following "
        "table, with the mean distance of the first trial from the line through the later four. "
        "The worst is the sample of the largest magnitude, with its sign.")
    verdict = " ".join([
        verdicts(figures, "mean", mean_limits, f"mean of the calibrated offset (row {MEAN_ROW})"),
        verdicts(figures, "first", first_limits, f"mean first trial (row {FIRST_ROW})")])
    lines = [
        ".. " + "=" * 76,
        ".. second_draw.rst  Calibration on a second mismatch draw",
        ".. " + "=" * 76,
        "",
        "=" * len(title),
        title,
        "=" * len(title),
        "",
        textwrap.fill(introduction, 78, break_on_hyphens=False, break_long_words=False),
        "",
        table(header, rows),
        "",
        textwrap.fill(verdict, 78, break_on_hyphens=False, break_long_words=False),
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the --out folder of the second-draw run")
    parser.add_argument("--seed", type=int, required=True, help="the draw's seed")
    parser.add_argument("--output", default=str(ROOT / "doc" / "second_draw.rst"))
    arguments = parser.parse_args(argv)

    spec = Path(arguments.run) / "spec"
    try:
        values = read_values(spec / "values.csv")
        figures = {corner: corner_figures(spec, values, corner) for corner in CORNERS}
        text = record(figures, arguments.seed, arguments.run, commit())
    except RecordError as error:
        print(f"second_draw.py: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
