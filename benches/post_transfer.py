#!/usr/bin/env python3
# ============================================================================
# post_transfer.py  Output error over the four light levels
# ============================================================================

import sys

from hailux.measure import crossing, crossings, worst
from hailux.post import report, run_dir, supply
from hailux.sample import MARGIN, WINDOW, sample_error, sampled_reference
from hailux.waveform import WaveformError, column, read_wrdata

LEVELS = 4


def main():
    table = read_wrdata(run_dir() / "transfer.txt")
    time = column(table, "time")
    threshold = supply() / 2
    readies = crossings(time, column(table, "v(ready)"), threshold, "rise")
    if len(readies) != LEVELS:
        raise WaveformError(f"{len(readies)} READY edges, expected {LEVELS}")

    errors = []
    for level, ready in enumerate(readies):
        vrefc = sampled_reference(table, threshold, ready)
        stop = crossing(time, column(table, "v(en)"), threshold, "fall", after=ready) - MARGIN
        error, col = sample_error(table, vrefc, stop - WINDOW, stop)
        errors.append(error)
        report(f"error_level{level}_mv", error * 1e3)
        report(f"swing_level{level}_mv", (vrefc - col) * 1e3)
        if level == 0:
            report("vrefc_minus_col_dark_mv", (vrefc - col) * 1e3)

    report("error_mv", abs(worst(errors)) * 1e3)


if __name__ == "__main__":
    sys.exit(main())
