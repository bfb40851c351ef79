#!/usr/bin/env python3
# ============================================================================
# post_calibrate.py  Output offset after the wake-up calibration
# ============================================================================

import sys

from hailux.measure import crossing, reference_slope
from hailux.post import report, run_dir, supply
from hailux.sample import (WINDOW, decision_errors, first_trial_distance, sample_above_trial, sample_error,
                           sampled_reference, sar_decisions, trim_code)
from hailux.waveform import column, read_wrdata


def main():
    table = read_wrdata(run_dir() / "calibrate.txt")
    time = column(table, "time")
    threshold = supply() / 2
    ready = crossing(time, column(table, "v(ready)"), threshold, "rise")

    stop = time[-1]
    start = stop - WINDOW           # the sample, over the last window of the record
    vrefc = sampled_reference(table, threshold, ready)
    offset, _ = sample_error(table, vrefc, start, stop)
    limit = float(column(table, "v(trim_limit)")[-1] > threshold)
    slope = reference_slope(time, column(table, "v(amp)"), column(table, "v(vrefc)"), threshold, ready)

    # The search's decisions against OUT - VCM at each latch, in steps of
    # the trim as its own five trials give it
    decisions = sar_decisions(table, threshold)
    step, errors = decision_errors(decisions)
    code = trim_code(table, threshold, start, stop)
    first = first_trial_distance(decisions)
    shift = sample_above_trial(decisions, code, offset)

    report("offset_mv", abs(offset) * 1e3)
    report("offset_signed_mv", offset * 1e3)
    report("trim_code", code)
    report("trim_limit", limit)
    report("vrefc_v", vrefc)
    report("vrefc_slope_mv_per_us", slope * 1e3 * 1e-6)
    for decision in decisions:
        bit = decision["bit"]
        report(f"bit{bit}_code", decision["code"])
        report(f"bit{bit}_out_mv", decision["level"] * 1e3)
        report(f"bit{bit}_comp", float(decision["comp"]))
    report("trim_step_mv", step * 1e3)
    report("decision_error_steps", max(errors) / step)
    report("offset_steps", offset / step)
    report("first_trial_mv", first * 1e3)
    report("half_shift_steps", shift / step)


if __name__ == "__main__":
    sys.exit(main())
