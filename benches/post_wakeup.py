#!/usr/bin/env python3
# ============================================================================
# post_wakeup.py  Wake-up time and first-sample error of the whole column
# ============================================================================

import sys

from hailux.measure import crossing, overlap_time, reset_placement, wakeup
from hailux.post import report, run_dir, supply
from hailux.sample import (WINDOW, clock_cycles, error_waveform, first_trial_distance, sample_error,
                           sampled_reference, sar_decisions)
from hailux.waveform import column, read_wrdata

BAND = 1e-3          # 0.1% of the 1 V full-light step


def main():
    table = read_wrdata(run_dir() / "wakeup.txt")
    time = column(table, "time")
    threshold = supply() / 2

    # The column is followed, because CS stays on it after the reference
    # was sampled.
    ready = crossing(time, column(table, "v(ready)"), threshold, "rise")
    vrefc = sampled_reference(table, threshold, ready)
    figures = wakeup(time, column(table, "v(en)"), column(table, "v(ready)"),
                     error_waveform(table, vrefc), threshold, BAND)
    error, col = sample_error(table, vrefc, time[-1] - WINDOW, time[-1])

    # The pixels' reset must end with CS on neither column.
    overlap = overlap_time(time, column(table, "v(rst)"),
                           [column(table, f"v({name})") for name in ("rstph", "amp", "cal")],
                           threshold)
    lead, unbiased = reset_placement(time, column(table, "v(rst)"), column(table, "v(bias_en)"), threshold)

    first = first_trial_distance(sar_decisions(table, threshold))
    cycles = clock_cycles(table, threshold)

    report("wakeup_us", figures["wakeup_s"] * 1e6)
    report("ready_us", (figures["ready_s"] - figures["enable_s"]) * 1e6)
    report("ready_cycles", cycles)
    report("error_settled_us", (figures["settled_s"] - figures["enable_s"]) * 1e6)
    report("drift_after_ready_mv", figures["drift_after_ready_v"] * 1e3)
    report("sample_error_mv", abs(error) * 1e3)
    report("sample_error_signed_mv", error * 1e3)
    report("vrefc_minus_col_mv", (vrefc - col) * 1e3)
    report("reset_overlap_ns", overlap * 1e9)
    report("reset_lead_us", lead * 1e6)
    report("reset_unbiased_ns", unbiased * 1e9)
    report("first_trial_mv", first * 1e3)


if __name__ == "__main__":
    sys.exit(main())
