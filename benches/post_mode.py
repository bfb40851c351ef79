#!/usr/bin/env python3
# ============================================================================
# post_mode.py  Wake-ups after EN was cut short in each phase
# ============================================================================

import sys

from hailux.measure import crossings, last_crossing, worst
from hailux.post import report, run_dir, supply
from hailux.sample import frame_samples
from hailux.waveform import WaveformError, column, read_wrdata

CUTS = ("start", "sar", "sample")


def main():
    table = read_wrdata(run_dir() / "mode.txt")
    time = column(table, "time")
    threshold = supply() / 2
    enable = column(table, "v(en)")

    samples = frame_samples(table, threshold)
    if len(samples) != len(CUTS) + 1:
        raise WaveformError(f"{len(samples)} READY edges, expected {len(CUTS) + 1}")
    clean = samples[0]
    report("error_clean_mv", clean["error"] * 1e3)

    # Each wake-up is timed from the last rise of EN before its READY.
    shifts, waits = [], []
    for cut, sample in zip(CUTS, samples[1:]):
        rise = last_crossing(time, enable, threshold, "rise", before=sample["ready"])
        wait = sample["ready"] - rise
        shifts.append(sample["error"] - clean["error"])
        waits.append(wait)
        report(f"error_{cut}_mv", sample["error"] * 1e3)
        report(f"code_{cut}", sample["code"])
        report(f"ready_{cut}_us", wait * 1e6)

    # BIAS_EN must follow every fall of EN without a clock.
    falls = crossings(time, enable, threshold, "fall")
    bias_falls = crossings(time, column(table, "v(bias_en)"), threshold, "fall")
    delays = []
    for fall in falls:
        later = [when for when in bias_falls if when >= fall]
        if not later:
            raise WaveformError(f"BIAS_EN does not fall after EN falls at {fall:g} s")
        delays.append(later[0] - fall)

    report("mode_change_mv", abs(worst(shifts)) * 1e3)
    report("mode_change_ready_us", max(waits) * 1e6)
    report("powerdown_delay_ns", max(delays) * 1e9)


if __name__ == "__main__":
    sys.exit(main())
