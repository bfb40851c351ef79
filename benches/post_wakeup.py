#!/usr/bin/env python3
# ============================================================================
# post_wakeup.py  Wake-up time and first-sample error of the whole column
# ============================================================================

import sys

from hailux.measure import crossing, last_crossing, mean_between, output_offset, value_at, wakeup
from hailux.post import report, run_dir, supply
from hailux.waveform import column, read_wrdata

BAND = 1e-3          # 0.1% of the 1 V full-light step
WINDOW = 0.2e-6      # sample averaged over the last 200 ns of the record
AHEAD = 20e-9        # reference read this long before the amplify edge


def main():
    table = read_wrdata(run_dir() / "wakeup.txt")
    time = column(table, "time")
    threshold = supply() / 2

    # CS leaves VREFC when the last amplify phase starts, so the reference
    # is taken just ahead of that edge, before the switch kicks it. The
    # column is followed, because CS stays on it.
    ready = crossing(time, column(table, "v(ready)"), threshold, "rise")
    amplify = last_crossing(time, column(table, "v(amp)"), threshold, "rise", before=ready)
    vrefc = value_at(time, column(table, "v(vrefc)"), amplify - AHEAD)

    error = output_offset(column(table, "v(out)"), column(table, "v(vcm)"),
                          vrefc, column(table, "v(col)"))
    figures = wakeup(time, column(table, "v(en)"), column(table, "v(ready)"), error,
                     threshold, BAND)

    stop = time[-1]
    start = stop - WINDOW
    level = {name: mean_between(time, column(table, f"v({name})"), start, stop)
             for name in ("out", "vcm", "col")}
    error = output_offset(level["out"], level["vcm"], vrefc, level["col"])

    report("wakeup_us", figures["wakeup_s"] * 1e6)
    report("ready_us", (figures["ready_s"] - figures["enable_s"]) * 1e6)
    report("error_settled_us", (figures["settled_s"] - figures["enable_s"]) * 1e6)
    report("drift_after_ready_mv", figures["drift_after_ready_v"] * 1e3)
    report("sample_error_mv", abs(error) * 1e3)
    report("sample_error_signed_mv", error * 1e3)
    report("vrefc_minus_col_mv", (vrefc - level["col"]) * 1e3)
    report("out_v", level["out"])


if __name__ == "__main__":
    sys.exit(main())
