#!/usr/bin/env python3
# ============================================================================
# post_calibrate.py  Output offset after the wake-up calibration
# ============================================================================

import sys

from hailux.measure import crossing, mean_between, output_offset
from hailux.post import report, run_dir, supply
from hailux.waveform import column, read_wrdata

WINDOW = 0.2e-6      # sample averaged over the last 200 ns of the record


def main():
    table = read_wrdata(run_dir() / "calibrate.txt")
    time = column(table, "time")
    crossing(time, column(table, "v(ready)"), supply() / 2, "rise")

    stop = time[-1]
    start = stop - WINDOW
    level = {name: mean_between(time, column(table, f"v({name})"), start, stop)
             for name in ("out", "vcm", "vrefc", "col")}
    offset = output_offset(level["out"], level["vcm"], level["vrefc"], level["col"])

    code = 0
    for bit in range(5):
        if mean_between(time, column(table, f"v(d{bit})"), start, stop) > supply() / 2:
            code |= 1 << bit

    report("offset_mv", abs(offset) * 1e3)
    report("offset_signed_mv", offset * 1e3)
    report("trim_code", code)


if __name__ == "__main__":
    sys.exit(main())
