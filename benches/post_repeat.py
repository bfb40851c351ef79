#!/usr/bin/env python3
# ============================================================================
# post_repeat.py  Repeated wake-ups and recovery from over-range
# ============================================================================

import sys

from hailux.post import report, run_dir, supply
from hailux.sample import frame_samples
from hailux.waveform import WaveformError, read_wrdata

WAKEUPS = 4
OVERRANGE = 2        # index of the over-range frame


def main():
    table = read_wrdata(run_dir() / "repeat.txt")
    samples = frame_samples(table, supply() / 2)
    if len(samples) != WAKEUPS:
        raise WaveformError(f"{len(samples)} READY edges, expected {WAKEUPS}")
    first, second, bright, after = samples

    for number, sample in enumerate(samples, start=1):
        report(f"error_{number}_mv", sample["error"] * 1e3)
        report(f"code_{number}", sample["code"])

    # Frame 3 is beyond full scale, so its error is the clipping itself.
    report("out_overrange_v", bright["out"])
    report("ideal_overrange_v", bright["out"] - bright["error"])

    report("repeat_mv", abs(second["error"] - first["error"]) * 1e3)
    report("overrange_recovery_mv", abs(after["error"] - second["error"]) * 1e3)


if __name__ == "__main__":
    sys.exit(main())
