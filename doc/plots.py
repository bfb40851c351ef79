#!/usr/bin/env python3
# ============================================================================
# plots.py  Datasheet plots from a run's spec folder
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from hailux.config import entries
from hailux.measure import crossing
from hailux.waveform import WaveformError, column, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BAND_MV = 1.0
LIMIT_US = 12.0
CODES = {"mid": "code 16", "plus20": "code 6 (+20 mV)", "minus20": "code 26 (-20 mV)"}
STYLES = {"mid": "-", "plus20": "--", "minus20": ":"}
PLOTS = ("settling", "loop", "wakeup")

# Every PNG is about 800 px wide and carries no version stamp, so that a
# rerun on the same records writes the same file.
SIZE = (8.0, 4.6)
DPI = 100
METADATA = {"Software": None}


def corner_supplies(config):
    return {corner["name"]: float(corner["vdd"]) for corner in entries(config, "corner", ROOT)}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata=METADATA)
    plt.close(figure)
    print(f"{path}: {path.stat().st_size / 1024:.0f} kB")


# ----------------------------------------------------------------------------
# Gain-stage settling at every corner
# ----------------------------------------------------------------------------

def plot_settling(spec, supplies, path):
    figure, (step_axis, error_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]

    end_us = 0.0
    for index, (corner, vdd) in enumerate(supplies.items()):
        for tag, label in CODES.items():
            table = read_wrdata(spec / "gain_settle" / corner / f"settle_{tag}.txt")
            time = column(table, "time")
            out = column(table, "v(out)")
            start = crossing(time, column(table, "v(amp)"), vdd / 2, "rise")
            after = time >= start
            time_us = (time[after] - start) * 1e6
            end_us = max(end_us, time_us[-1])
            colour = colours[index % len(colours)]
            if tag == "mid":
                step_axis.plot(time_us, out[after], color=colour, label=corner)
            error_axis.plot(time_us, (out[after] - out[-1]) * 1e3, color=colour,
                            linestyle=STYLES[tag], linewidth=1,
                            label=label if index == 0 else None)

    error_axis.axhspan(-BAND_MV, BAND_MV, color="0.85", zorder=0)
    error_axis.set_ylim(-5 * BAND_MV, 5 * BAND_MV)
    error_axis.set_xlim(0, end_us)
    step_axis.set_ylabel("OUT (V), code 16")
    error_axis.set_ylabel("OUT - final (mV)")
    error_axis.set_xlabel("time from the 50% rise of AMP (us)")
    step_axis.legend(loc="lower right", fontsize="small", ncols=2)
    error_axis.legend(loc="upper right", fontsize="small")
    for axis in (step_axis, error_axis):
        axis.grid(True, linewidth=0.3)
    save(figure, path)


# ----------------------------------------------------------------------------
# Gain-stage loop gain, amplify and reset
# ----------------------------------------------------------------------------

def plot_loop(spec, path):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True)

    for phase in ("amplify", "reset"):
        table = read_wrdata(spec / "gain_loop" / "tt" / f"loop_{phase}.txt")
        frequency = column(table, "frequency")
        gain_axis.semilogx(frequency, column(table, "loop_db"), label=phase)
        phase_axis.semilogx(frequency, column(table, "loop_phase"), label=phase)

    gain_axis.axhline(0, color="0.4", linewidth=0.8)
    phase_axis.axhline(-180, color="0.4", linewidth=0.8)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("loop phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_ylim(-60, 110)
    phase_axis.set_ylim(-270, 30)
    phase_axis.set_yticks(range(-270, 31, 90))
    gain_axis.legend(loc="upper right", fontsize="small")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    save(figure, path)


# ----------------------------------------------------------------------------
# Wake-up at the typical corner
# ----------------------------------------------------------------------------

def plot_wakeup(spec, supplies, path):
    table = read_wrdata(spec / "wakeup" / "tt" / "wakeup.txt")
    time = column(table, "time")
    time_us = time * 1e6
    vdd = supplies["tt"]
    enable = crossing(time, column(table, "v(en)"), vdd / 2, "rise")

    figure, (logic_axis, out_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                                  gridspec_kw={"height_ratios": [1, 1.3]})

    # Logic traces are stacked 2 V apart so that their edges stay apart.
    names = ("ready", "bias_en", "en")
    for level, name in enumerate(names):
        logic_axis.plot(time_us, column(table, f"v({name})") + 2.0 * level, linewidth=1)
    logic_axis.set_yticks([2.0 * level + vdd / 2 for level in range(len(names))],
                          [name.upper() for name in names])
    out_axis.plot(time_us, column(table, "v(out)"), linewidth=1, color="black")

    for axis in (logic_axis, out_axis):
        axis.axvline(enable * 1e6 + LIMIT_US, color="tab:red", linewidth=0.8, linestyle="--",
                     label=f"rise of EN + {LIMIT_US:g} us")
        axis.grid(True, linewidth=0.3)
    out_axis.legend(loc="upper left", fontsize="small")
    out_axis.set_ylabel("OUT (V)")
    out_axis.set_xlabel("time (us)")
    out_axis.set_xlim(time_us[0], time_us[-1])
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff run's spec folder")
    parser.add_argument("spec", nargs="?", default=ROOT / "build/signoff/hailux/spec", type=Path)
    parser.add_argument("--config", default=ROOT / "signoff/hailux.toml", type=Path)
    parser.add_argument("--out", default=ROOT / "doc", type=Path)
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=PLOTS)
    arguments = parser.parse_args()

    spec = arguments.spec
    if not spec.is_dir():
        sys.exit(f"{spec}: no such spec folder")
    supplies = corner_supplies(arguments.config)

    try:
        if "settling" in arguments.only:
            plot_settling(spec, supplies, arguments.out / "gain_settling.png")
        if "loop" in arguments.only:
            plot_loop(spec, arguments.out / "gain_loop.png")
        if "wakeup" in arguments.only:
            plot_wakeup(spec, supplies, arguments.out / "wakeup.png")
    except WaveformError as error:
        sys.exit(f"plots.py: {error}")


if __name__ == "__main__":
    main()
