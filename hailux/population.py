# ============================================================================
# population.py  Column population before trim and after calibration
# ============================================================================

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hailux import config, model
from hailux.post import PrintoutError, printed_in

COLUMNS = 10_000
POPULATION_SEED = 20_481
FIGURES = ("pre_offset_mv", "trim_step_mv", "comparator_offset_mv")
SOURCE_FIGURE = "trim_range.pre_offset_mv"


class RunError(ValueError):
    """A spec folder lacks a sample or holds an unreadable one."""


# ----------------------------------------------------------------------------
# Mismatch runs
# ----------------------------------------------------------------------------


def mismatch_plan(configuration, root="."):
    """Corners and sample count of the pre-trim offset rows.

    Returns (corners, samples), the union of the corners of every row on
    trim_range.pre_offset_mv and their largest sample count.
    """
    corners = []
    samples = 0
    for row in config.entries(configuration, "spec", root):
        if row.get("figure") != SOURCE_FIGURE:
            continue
        for corner in row.get("corners", []):
            if corner not in corners:
                corners.append(corner)
        samples = max(samples, int(row.get("samples", 0)))
    if not corners or samples < 2:
        raise RunError(f"no row on {SOURCE_FIGURE} with corners and samples in {configuration}")
    return corners, samples


def read_printout(log, names):
    """Figures of one sample's printout, or a RunError naming the file."""
    try:
        return printed_in(log, names)
    except PrintoutError as error:
        raise RunError(str(error)) from None


def read_sample(log):
    """The three trim figures that one sample's run.log prints."""
    return read_printout(log, FIGURES)


def read_calibrated(spec, corner, samples):
    """Signed offsets after calibration of every calibrate sample of a corner."""
    name = "offset_signed_mv"
    return np.array([read_printout(Path(spec) / "calibrate" / f"{corner}_sample_{index}" / "post.log",
                                   [name])[name] for index in range(1, samples + 1)])


def read_corner(spec, corner, samples):
    """Arrays of the trim figures over every sample of a corner."""
    rows = [read_sample(Path(spec) / "trim_range" / f"{corner}_sample_{index}" / "run.log")
            for index in range(1, samples + 1)]
    return {name: np.array([row[name] for row in rows]) for name in FIGURES}


# ----------------------------------------------------------------------------
# Population
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float
    worst: float


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ValueError("a spread needs at least two values")
    return Spread(float(np.mean(values)), float(np.std(values, ddof=1)),
                  float(values[np.argmax(np.abs(values))]))


@dataclass(frozen=True)
class CornerPopulation:
    corner: str
    samples: Spread
    step_mv: float
    comparator: Spread
    before: np.ndarray
    after: np.ndarray
    beyond: np.ndarray
    calibrated: Spread | None = None

    @property
    def beyond_share(self):
        return float(np.mean(self.beyond))


def populate(corner, measured, columns=COLUMNS, rng=None, calibrated=None):
    """Columns drawn from a corner's mismatch samples and calibrated.

    The pre-trim offset and the comparator's offset are normal, with the mean
    and sigma of the samples, and the trim step is the samples' mean.
    """
    rng = np.random.default_rng(POPULATION_SEED) if rng is None else rng
    samples = spread(measured["pre_offset_mv"])
    comparator = spread(measured["comparator_offset_mv"])
    step = float(np.mean(measured["trim_step_mv"]))
    if step <= 0:
        raise RunError(f"{corner}: the mean trim step is not positive")
    before = rng.normal(samples.mean, samples.sigma, columns)
    threshold = rng.normal(comparator.mean, comparator.sigma, columns)
    code, after = model.sar_search(before, step, threshold)
    beyond = model.beyond_reach(code, after, step, threshold)
    return CornerPopulation(corner, samples, step, comparator, before, after, beyond,
                            None if calibrated is None else spread(calibrated))


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------


def table_row(cells, widths):
    return "   ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "   ".join("=" * width for width in widths)
    lines = [rule, table_row(header, widths), rule]
    lines += [table_row(row, widths) for row in rows]
    lines.append(rule)
    return lines


def record(populations, run_name, samples):
    corners = ", ".join(population.corner for population in populations)
    header = ["Corner", "Step (mV)", "Before: mean", "sigma", "worst",
              "After: mean", "sigma", "worst", "Beyond reach (%)"]
    rows = []
    for population in populations:
        before = spread(population.before)
        after = spread(population.after)
        rows.append([population.corner, f"{population.step_mv:.3f}",
                     f"{before.mean:.3f}", f"{before.sigma:.3f}", f"{before.worst:.3f}",
                     f"{after.mean:.3f}", f"{after.sigma:.3f}", f"{after.worst:.3f}",
                     f"{100 * population.beyond_share:.3f}"])
    inputs = [[population.corner, f"{population.samples.mean:.3f}", f"{population.samples.sigma:.3f}",
               f"{population.step_mv:.3f}", f"{population.comparator.mean:.3f}",
               f"{population.comparator.sigma:.3f}"] for population in populations]

    lines = [
        "..",
        "   Generated by hailux/population.py (make population) from the spec folder",
        f"   of {run_name}. Do not edit by hand.",
        "",
        "Column population",
        "=================",
        "",
        "1 Offset before trim and after calibration",
        "------------------------------------------",
        "",
        f"The figures below come from the model, for {COLUMNS:,} columns at each corner "
        f"({corners}) drawn with the seed {POPULATION_SEED}. Each column's pre-trim output "
        "offset and comparator offset are normal, with the mean and sigma of the "
        f"{samples} mismatch samples of trim_range at that corner in {run_name}, and the "
        "trim step is those samples' mean. The model runs the controller's 5-bit search "
        "on each column, with the half unit in TRIMB for the trials and in TRIMA for the "
        "sample, and keeps the sample's output offset at the final code. A column is beyond "
        "the trim's reach when its search ends on code 0 or 31 more than half a step from "
        "the comparator's threshold. All offsets are output-referred, in mV, and "
        "the worst is the value of largest magnitude, with its sign.",
        "",
    ]
    lines += rst_table(header, rows)
    lines += [
        "",
        "The search ends on the last code whose trial lies below the comparator's "
        "threshold, and the sample lies half a step above that trial, so the offset "
        "after calibration lies within half a step of the threshold on either side.",
        "",
        "2 Inputs from the mismatch runs",
        "-------------------------------",
        "",
        f"The inputs taken from the {samples} samples of each corner are given in the "
        "following table, in mV.",
        "",
    ]
    lines += rst_table(["Corner", "Pre-trim mean", "sigma", "Step", "Comparator mean", "sigma"], inputs)
    checked = [population for population in populations if population.calibrated is not None]
    if checked:
        lines += [
            "",
            "3 Against the transistor calibration",
            "------------------------------------",
            "",
            f"The following table sets the model's offset after calibration beside that of the {samples} "
            f"calibrate samples of each corner in {run_name}, which run the search on transistors, "
            "in mV. The model's only errors are the trim step and the comparator's threshold, so "
            "whatever else the transistor runs carry into the sample is missing from it, and its "
            "worst is taken over many more columns.",
            "",
        ]
        against = []
        for population in checked:
            after, transistors = spread(population.after), population.calibrated
            against.append([population.corner] + [f"{value:.3f}" for value in (
                after.mean, after.sigma, after.worst, transistors.mean, transistors.sigma, transistors.worst)])
        lines += rst_table(["Corner", "Model mean", "sigma", "worst", "Transistors mean", "sigma", "worst"],
                           against)
    lines += [
        "",
        f"{4 if checked else 3} Histograms",
        "------------",
        "",
        "The histograms of the offset before trim and after calibration at each corner "
        f"are in offset_population.png, made by the same command from {run_name}.",
        "",
        ".. image:: offset_population.png",
        "",
    ]
    return "\n".join(lines)


def histogram(populations, path, run_name):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 2, figsize=(8, 6), sharex=True)
    edges = np.arange(-12.0, 12.0 + 0.25, 0.25)
    for axis, population in zip(axes.flat, populations):
        axis.hist(np.clip(population.before, edges[0], edges[-1]), bins=edges, alpha=0.6, label="before trim")
        axis.hist(np.clip(population.after, edges[0], edges[-1]), bins=edges, alpha=0.8, label="after calibration")
        axis.set_title(population.corner)
        axis.set_xlabel("output offset (mV)")
        axis.set_ylabel("columns")
    axes.flat[0].legend(fontsize="small")
    figure.suptitle(f"Model, {COLUMNS:,} columns a corner, seed {POPULATION_SEED}, from {run_name}", fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": None})
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Column population from the mismatch runs")
    parser.add_argument("--run", default="build/signoff/hailux/spec", help="spec folder of a finished signoff run")
    parser.add_argument("--run-name", default="the signoff run in build/signoff/hailux",
                        help="how the record names that run")
    parser.add_argument("--config", default="signoff/hailux.toml")
    parser.add_argument("--record", default="doc/population.rst")
    parser.add_argument("--figure", default="doc/offset_population.png")
    arguments = parser.parse_args(argv)

    spec = Path(arguments.run)
    if not spec.is_dir():
        raise RunError(f"{spec}: no such spec folder")
    corners, samples = mismatch_plan(arguments.config)
    rng = np.random.default_rng(POPULATION_SEED)
    populations = [populate(corner, read_corner(spec, corner, samples), rng=rng,
                            calibrated=read_calibrated(spec, corner, samples)) for corner in corners]

    Path(arguments.record).write_text(record(populations, arguments.run_name, samples))
    histogram(populations, arguments.figure, arguments.run_name)
    for population in populations:
        after = spread(population.after)
        print(f"{population.corner}: before sigma {population.samples.sigma:.3f} mV, "
              f"after worst {after.worst:.3f} mV, beyond reach {100 * population.beyond_share:.3f} %")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, ValueError, OSError) as error:
        sys.exit(f"population: {error}")
