# ============================================================================
# population.py  Column population before trim and after calibration
# ============================================================================

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from hailux import config, model
from hailux.post import PrintoutError, printed_in

COLUMNS = 10_000
POPULATION_SEED = 20_481
FIGURES = ("pre_offset_mv", "trim_step_mv")
COMPARATOR_FIGURE = "offset_signed_mv"
SOURCE_FIGURE = "trim_range.pre_offset_mv"
BITS = tuple(reversed(range(model.TRIM_BITS)))
DECISION_FIGURES = tuple(f"bit{bit}_{name}" for bit in BITS for name in ("code", "out_mv", "comp"))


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
    """The trim figures that one sample's trim_range run.log prints."""
    return read_printout(log, FIGURES)


def read_calibrated(spec, corner, samples):
    """Signed offsets after calibration of every calibrate sample of a corner."""
    return np.array([calibration["offset_signed_mv"] for calibration in read_calibrations(spec, corner, samples)])


def read_calibrations(spec, corner, samples):
    """The sample's offset and the five decisions of every calibrate sample.

    Each is a dict with offset_signed_mv and, for each bit from the top,
    bitK_code, bitK_out_mv (OUT - VCM at the latch) and bitK_comp.
    """
    names = ("offset_signed_mv",) + DECISION_FIGURES
    return [read_printout(Path(spec) / "calibrate" / f"{corner}_sample_{index}" / "post.log", names)
            for index in range(1, samples + 1)]


def read_corner(spec, corner, samples):
    """Arrays of the trim and comparator figures over every sample of a corner."""
    rows = [read_sample(Path(spec) / "trim_range" / f"{corner}_sample_{index}" / "run.log")
            for index in range(1, samples + 1)]
    measured = {name: np.array([row[name] for row in rows]) for name in FIGURES}
    measured["comparator_offset_mv"] = np.array([
        read_printout(Path(spec) / "comparator_offset" / f"{corner}_sample_{index}" / "run.log",
                      [COMPARATOR_FIGURE])[COMPARATOR_FIGURE] for index in range(1, samples + 1)])
    return measured


# ----------------------------------------------------------------------------
# Errors of the search in the channel
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class ChannelErrors:
    """What the calibrate runs show of the search on transistors, in mV.

    threshold is the decision threshold (OUT - VCM) fitted to the brackets
    that each sample's decisions leave, trial_sigma the scatter of the
    trials about each sample's own straight line over the trial codes, and
    half_shift the sample's level over the last trial's, where that trial's
    code was kept.
    """
    threshold_mean: float
    threshold_sigma: float
    trial_sigma: float
    half_shift: "Spread"


def threshold_bracket(calibration):
    """(low, high) between which one sample's decisions put the threshold.

    A trial decided low (COMP low) lies below the threshold and one decided
    high above it. Where two decisions cross, the threshold moved between
    them, and the bracket is the span they leave.
    """
    low, high = -np.inf, np.inf
    for bit in BITS:
        level = calibration[f"bit{bit}_out_mv"]
        if calibration[f"bit{bit}_comp"] > 0.5:
            high = min(high, level)
        else:
            low = max(low, level)
    return (low, high) if low < high else (high, low)


def fit_threshold(brackets):
    """Mean and sigma of a normal threshold, most likely for the brackets."""
    low = np.array([bracket[0] for bracket in brackets])
    high = np.array([bracket[1] for bracket in brackets])
    finite = np.concatenate([low[np.isfinite(low)], high[np.isfinite(high)]])
    if finite.size < 2:
        raise RunError("the decisions bracket the threshold from fewer than two sides")

    def cost(parameters):
        mean, sigma = parameters[0], np.exp(parameters[1])
        share = stats.norm.cdf((high - mean) / sigma) - stats.norm.cdf((low - mean) / sigma)
        return -np.sum(np.log(np.maximum(share, 1e-300)))

    start = [float(np.median(finite)), np.log(max(float(np.std(finite)), 0.05))]
    result = optimize.minimize(cost, start, method="Nelder-Mead",
                               options={"xatol": 1e-4, "fatol": 1e-9, "maxiter": 4000})
    if not result.success:
        raise RunError(f"the threshold fit did not converge: {result.message}")
    return float(result.x[0]), float(np.exp(result.x[1]))


def channel_errors(calibrations):
    """Threshold, trial scatter and half shift of a corner's calibrate samples."""
    threshold_mean, threshold_sigma = fit_threshold([threshold_bracket(row) for row in calibrations])

    residuals = []
    for row in calibrations:
        codes = np.array([row[f"bit{bit}_code"] for bit in BITS])
        levels = np.array([row[f"bit{bit}_out_mv"] for bit in BITS])
        slope, intercept = np.polyfit(codes, levels, 1)
        residuals.extend(levels - (slope * codes + intercept))
    freedom = len(calibrations) * (len(BITS) - 2)
    trial_sigma = float(np.sqrt(np.sum(np.square(residuals)) / freedom))

    shifts = [row["offset_signed_mv"] - row["bit0_out_mv"] for row in calibrations if row["bit0_comp"] < 0.5]
    if len(shifts) < 2:
        raise RunError(f"only {len(shifts)} samples kept their last trial's code, at least two are needed")
    return ChannelErrors(threshold_mean, threshold_sigma, trial_sigma, spread(shifts))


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
    channel: ChannelErrors | None = None
    transistor_offsets: np.ndarray | None = None

    @property
    def beyond_share(self):
        return float(np.mean(self.beyond))


def populate(corner, measured, columns=COLUMNS, rng=None, calibrated=None, channel=None):
    """Columns drawn from a corner's mismatch samples and calibrated.

    The pre-trim offset is normal, with the mean and sigma of the samples,
    and the trim step is the samples' mean. Without channel errors the
    threshold is normal with the comparator's own spread and the sample lies
    half a step above its last trial. With them the threshold, each trial's
    error and the sample's shift over its trial are normal with the spreads
    that the calibrate runs show.
    """
    rng = np.random.default_rng(POPULATION_SEED) if rng is None else rng
    samples = spread(measured["pre_offset_mv"])
    comparator = spread(measured["comparator_offset_mv"])
    step = float(np.mean(measured["trim_step_mv"]))
    if step <= 0:
        raise RunError(f"{corner}: the mean trim step is not positive")
    before = rng.normal(samples.mean, samples.sigma, columns)
    if channel is None:
        threshold = rng.normal(comparator.mean, comparator.sigma, columns)
        code, after = model.sar_search(before, step, threshold)
    else:
        threshold = rng.normal(channel.threshold_mean, channel.threshold_sigma, columns)
        trial_error = rng.normal(0.0, channel.trial_sigma, (model.TRIM_BITS, columns))
        shift = rng.normal(channel.half_shift.mean, channel.half_shift.sigma, columns)
        code, after = model.sar_search(before, step, threshold, trial_error, shift)
    beyond = model.beyond_reach(code, after, step, threshold)
    return CornerPopulation(corner, samples, step, comparator, before, after, beyond,
                            None if calibrated is None else spread(calibrated), channel,
                            None if calibrated is None else np.asarray(calibrated, dtype=float))


def outside(population, offsets):
    """The transistor offsets that lie outside the model's range at a corner."""
    low, high = float(np.min(population.after)), float(np.max(population.after))
    return [value for value in offsets if not low <= value <= high]


def sigma_uncertainty(sigma, samples):
    """Standard error of a sample sigma of a normal spread."""
    return sigma / np.sqrt(2.0 * (samples - 1))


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
               f"{sigma_uncertainty(population.samples.sigma, samples):.3f}",
               f"{population.step_mv:.3f}", f"{population.comparator.mean:.3f}",
               f"{population.comparator.sigma:.3f}"] for population in populations]
    channel = [[population.corner, f"{population.channel.threshold_mean:.3f}",
                f"{population.channel.threshold_sigma:.3f}", f"{population.channel.trial_sigma:.3f}",
                f"{population.channel.half_shift.mean:.3f}", f"{population.channel.half_shift.sigma:.3f}"]
               for population in populations if population.channel is not None]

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
        f"offset is normal, with the mean and sigma of the {samples} mismatch samples of "
        f"trim_range at that corner in {run_name}, and the trim step is those samples' mean. "
        "The model runs the controller's 5-bit search on each column, with the half unit in "
        "TRIMB for the trials and in TRIMA for the sample. Its decision threshold, the error "
        "of each trial and the sample's level over its last trial are normal, with the "
        "spreads that the calibrate samples of the same corner show (section 2). A column is "
        "beyond the trim's reach when its search ends on code 0 or 31 more than half a step "
        "from its threshold. All offsets are output-referred, in mV, and the worst is the "
        "value of largest magnitude, with its sign.",
        "",
    ]
    lines += rst_table(header, rows)
    lines += [
        "",
        "The search ends on the last code whose trial lies below the decision threshold, "
        "and the sample lies about half a step above that trial, so the offset after "
        "calibration lies within about half a step of the threshold on either side.",
        "",
        "2 Inputs from the mismatch runs",
        "-------------------------------",
        "",
        f"The inputs taken from trim_range and comparator_offset, {samples} samples a corner, "
        "are given in the following table, in mV. The uncertainty is the standard error of "
        f"a sigma from {samples} samples of a normal spread, about "
        f"{100 / np.sqrt(2.0 * (samples - 1)):.0f}% of it, so another draw of {samples} "
        "samples can land well away from this one. The comparator's columns are its "
        "threshold on a bench input, at the last of five decisions.",
        "",
    ]
    lines += rst_table(["Corner", "Pre-trim mean", "sigma", "uncertainty", "Step",
                        "Comparator mean", "sigma"], inputs)
    if channel:
        lines += [
            "",
            f"The search's own errors, taken from the {samples} calibrate samples of each corner, "
            "are given in the following table, in mV. The threshold is the normal spread most "
            "likely to give the brackets that each sample's five decisions leave on OUT - VCM. "
            "The trial scatter is that of the five trials about each sample's straight line "
            "over the trial codes, which holds the DAC's step errors and whatever OUT still "
            "moves at the latch. The shift is the sample's offset less its last trial's "
            "OUT - VCM, over the samples whose last trial's code was kept. Brackets wider "
            "than the threshold's own spread can't bound its sigma from below, so a fitted sigma "
            "near zero means that the decisions show no spread beyond the trials' scatter, not "
            "that the comparator has none (its bench threshold is in the table above).",
            "",
        ]
        lines += rst_table(["Corner", "Threshold mean", "sigma", "Trial scatter",
                            "Shift mean", "sigma"], channel)
    checked = [population for population in populations if population.calibrated is not None]
    if checked:
        lines += [
            "",
            "3 Against the transistor calibration",
            "------------------------------------",
            "",
            f"The following table sets the model's offset after calibration beside that of the {samples} "
            f"calibrate samples of each corner in {run_name}, which run the search on transistors, "
            "in mV. The last column counts the transistor samples that lie outside the model's "
            "range at the same corner, which `make population` fails on.",
            "",
        ]
        against = []
        for population in checked:
            after, transistors = population.after, population.calibrated
            against.append([population.corner, f"{np.min(after):.3f}", f"{np.max(after):.3f}",
                            f"{spread(after).mean:.3f}", f"{transistors.mean:.3f}",
                            f"{transistors.sigma:.3f}", f"{transistors.worst:.3f}",
                            str(len(outside(population, population.transistor_offsets)))])
        lines += rst_table(["Corner", "Model least", "greatest", "mean", "Transistors mean",
                            "sigma", "worst", "Outside"], against)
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


def corner_inputs(spec, corners, samples):
    """Every figure that the population takes from a run, by corner."""
    inputs = {}
    for corner in corners:
        measured = read_corner(spec, corner, samples)
        inputs[corner] = {"measured": {name: values.tolist() for name, values in measured.items()},
                          "calibrations": read_calibrations(spec, corner, samples)}
    return inputs


def build(inputs, columns=COLUMNS):
    """The populations of every corner, in order, from corner_inputs()."""
    rng = np.random.default_rng(POPULATION_SEED)
    populations = []
    for corner, corner_input in inputs.items():
        measured = {name: np.array(values) for name, values in corner_input["measured"].items()}
        calibrations = corner_input["calibrations"]
        populations.append(populate(corner, measured, columns=columns, rng=rng,
                                    calibrated=[row["offset_signed_mv"] for row in calibrations],
                                    channel=channel_errors(calibrations)))
    return populations


def main(argv=None):
    parser = argparse.ArgumentParser(description="Column population from the mismatch runs")
    parser.add_argument("--run", default="build/signoff/hailux/spec", help="spec folder of a finished signoff run")
    parser.add_argument("--run-name", default="the signoff run in build/signoff/hailux",
                        help="how the record names that run")
    parser.add_argument("--config", default="signoff/hailux.toml")
    parser.add_argument("--record", default="doc/population.rst")
    parser.add_argument("--figure", default="doc/offset_population.png")
    parser.add_argument("--inputs", default="tests/cases/population_inputs.json",
                        help="where the run's figures are kept for the tests")
    arguments = parser.parse_args(argv)

    spec = Path(arguments.run)
    if not spec.is_dir():
        raise RunError(f"{spec}: no such spec folder")
    corners, samples = mismatch_plan(arguments.config)
    inputs = corner_inputs(spec, corners, samples)
    populations = build(inputs)

    Path(arguments.record).write_text(record(populations, arguments.run_name, samples))
    histogram(populations, arguments.figure, arguments.run_name)
    Path(arguments.inputs).write_text(json.dumps(
        {"generated_by": f"hailux/population.py (make population) from the spec folder of {arguments.run_name}",
         "samples": samples, "corners": inputs}, indent=1) + "\n")

    missed = 0
    for population in populations:
        after = spread(population.after)
        beyond = outside(population, population.transistor_offsets)
        missed += len(beyond)
        print(f"{population.corner}: before sigma {population.samples.sigma:.3f} mV, "
              f"after worst {after.worst:.3f} mV, beyond reach {100 * population.beyond_share:.3f} %, "
              f"transistor samples outside the model's range: {len(beyond)}")
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, ValueError, OSError) as error:
        sys.exit(f"population: {error}")
