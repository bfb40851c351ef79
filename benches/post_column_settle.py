#!/usr/bin/env python3
# ============================================================================
# post_column_settle.py  Settling of the full-light sample from the column
# ============================================================================

import sys

from hailux.measure import crossing, settling_time, value_at
from hailux.post import report, run_dir, supply
from hailux.waveform import column, read_wrdata

BAND = 1e-3          # 0.1% of the 1 V full-light step
GAIN = 4.0
READY = 2.0e-6       # READY follows the amplify edge by 10 clock cycles
DROOP_FROM = 0.5e-6  # column droop read over this stretch ahead of the edge
DROOP_TO = 20e-9
CODES = (16, 0, 31)


def settle(table, threshold):
    """Settling time (s) of one record and the column's droop (V/s).

    The photodiode's dark current keeps the column falling at a steady rate,
    which OUT follows four times over, so a record of a few us never holds
    still within 1 mV. That rate is read on COL ahead of the amplify edge,
    with the light off and CS on VREFC, and OUT is taken less its share of
    it from the edge on.
    """
    time = column(table, "time")
    out = column(table, "v(out)")
    col = column(table, "v(col)")
    start = crossing(time, column(table, "v(amp)"), threshold, "rise")
    droop = (value_at(time, col, start - DROOP_TO) - value_at(time, col, start - DROOP_FROM)) \
        / (DROOP_FROM - DROOP_TO)
    level = out + GAIN * droop * (time - start)
    return settling_time(time, level, start, BAND), droop, level[-1] - value_at(time, level, start)


def main():
    folder = run_dir()
    threshold = supply() / 2
    worst = None
    for code in CODES:
        table = read_wrdata(folder / f"column_settle_{code}.txt")
        time, droop, step = settle(table, threshold)
        report(f"settle_code{code}_us", time * 1e6)
        report(f"step_code{code}_v", step)
        report(f"droop_code{code}_mv_per_us", droop * 1e-3)
        worst = time if worst is None else max(worst, time)
    report("settle_us", worst * 1e6)
    report("ready_margin_us", (READY - worst) * 1e6)


if __name__ == "__main__":
    sys.exit(main())
