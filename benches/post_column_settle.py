#!/usr/bin/env python3
# ============================================================================
# post_column_settle.py  Settling of the sample from the column against READY
# ============================================================================

import sys

from hailux.measure import crossing, settling_time, value_at
from hailux.post import PrintoutError, printed_in, report, run_dir, supply
from hailux.waveform import column, read_wrdata

BAND = 1e-3          # 0.1% of the 1 V full-light step
GAIN = 4.0
DROOP_FROM = 0.5e-6  # column droop read over this stretch ahead of the edge
DROOP_TO = 20e-9
RECORDS = ("16", "0", "31")

# Clock cycles from the sample's amplify edge to READY. The controller's
# SAMPLE_AMPLIFY localparam gives the same count, which a test compares.
SAMPLE_AMPLIFY = 11


def ready_delay(clock_mhz):
    """Time (s) from the sample's amplify edge to READY at this clock."""
    if not clock_mhz > 0:
        raise ValueError(f"clock of {clock_mhz} MHz")
    return SAMPLE_AMPLIFY / (clock_mhz * 1e6)


def label(record):
    """Figure name of a record: "0" is code0, "dark_0" is dark_code0."""
    light, _, code = record.rpartition("_")
    if not code.isdigit():
        raise ValueError(f"record {record!r} names no trim code")
    return f"{light}_code{code}" if light else f"code{code}"


def settle(table, threshold):
    """Settling time (s) of one record, the column's droop (V/s) and the step.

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


def main(records):
    folder = run_dir()
    threshold = supply() / 2
    try:
        clock_mhz = printed_in(folder / "run.log", ["clock_mhz"])["clock_mhz"]
        ready = ready_delay(clock_mhz)
    except (PrintoutError, ValueError) as error:
        sys.exit(f"no clock for READY: {error}")

    settled = {}
    for record in records:
        name = label(record)
        table = read_wrdata(folder / f"column_settle_{record}.txt")
        time, droop, step = settle(table, threshold)
        settled[record] = time
        report(f"settle_{name}_us", time * 1e6)
        report(f"step_{name}_v", step)
        report(f"droop_{name}_mv_per_us", droop * 1e-3)
        report(f"margin_{name}_us", (ready - time) * 1e6)

    worst = max(settled.values())
    report("ready_us", ready * 1e6)
    report("settle_us", worst * 1e6)
    report("ready_margin_us", (ready - worst) * 1e6)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or RECORDS))
