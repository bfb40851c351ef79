#!/usr/bin/env python3
# ============================================================================
# post_settle.py  Settling figures of the gain-stage step records
# ============================================================================

import sys

from hailux.measure import settling_time, crossing, value_at
from hailux.post import run_dir, supply, report
from hailux.waveform import read_wrdata, column

BAND = 1e-3          # 0.1% of the 1 V output step
RECORDS = ("mid", "plus20", "minus20")


def main():
    folder = run_dir()
    threshold = supply() / 2
    worst = None
    for tag in RECORDS:
        table = read_wrdata(folder / f"settle_{tag}.txt")
        time = column(table, "time")
        out = column(table, "v(out)")
        start = crossing(time, column(table, "v(amp)"), threshold, "rise")
        settle = settling_time(time, out, start, BAND)
        step = out[-1] - value_at(time, out, start)
        report(f"settle_{tag}_us", settle * 1e6)
        report(f"step_{tag}_v", step)
        worst = settle if worst is None else max(worst, settle)
    report("settle_us", worst * 1e6)


if __name__ == "__main__":
    sys.exit(main())
