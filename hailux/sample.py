# ============================================================================
# sample.py  Error of a column sample against its reference
# ============================================================================

import numpy as np

from hailux.measure import crossing, crossings, last_crossing, mean_between, output_offset, value_at
from hailux.waveform import WaveformError, column

AHEAD = 20e-9        # reference read this long before the amplify edge
WINDOW = 0.2e-6      # sample averaged over 200 ns
MARGIN = 0.1e-6      # window ends this long before EN falls
TRIM_BITS = 5
HOLD = 0.1e-6        # the controller's new trim code is read this long after LATCH falls


def sampled_reference(table, threshold, ready, ahead=AHEAD):
    """VREFC where CS leaves it, at the last amplify edge before READY.

    The level is read `ahead` of the edge, before the switch's charge
    injection kicks the reference line.
    """
    time = column(table, "time")
    amplify = last_crossing(time, column(table, "v(amp)"), threshold, "rise", before=ready)
    return value_at(time, column(table, "v(vrefc)"), amplify - ahead)


def sample_error(table, vrefc, start, stop):
    """Output error and column level averaged over a window.

    Returns (error, col) in V, with the error taken against
    OUT = VCM + 4 (VREFC - COL) and VREFC as sampled.
    """
    time = column(table, "time")
    out, vcm, col = (mean_between(time, column(table, f"v({name})"), start, stop)
                     for name in ("out", "vcm", "col"))
    return output_offset(out, vcm, vrefc, col), col


def error_waveform(table, vrefc):
    """The sample's error against its ideal, over the whole record."""
    return output_offset(column(table, "v(out)"), column(table, "v(vcm)"), vrefc, column(table, "v(col)"))


def trim_code(table, threshold, start, stop):
    """Trim code on D0 to D4, each bit averaged over a window."""
    time = column(table, "time")
    code = 0
    for bit in range(TRIM_BITS):
        if mean_between(time, column(table, f"v(d{bit})"), start, stop) > threshold:
            code |= 1 << bit
    return code


def frame_samples(table, threshold, window=WINDOW, margin=MARGIN):
    """Every sample of a record, one for each rise of READY.

    A sample is averaged over `window`, ending `margin` before EN falls, or
    at the end of the record when EN stays high. Returns a list of dicts with
    the error (V), VREFC as sampled, COL, OUT and the trim code, in time
    order.
    """
    time = column(table, "time")
    enable = column(table, "v(en)")
    readies = crossings(time, column(table, "v(ready)"), threshold, "rise")
    if not readies:
        raise WaveformError("READY never rises")

    samples = []
    for ready in readies:
        try:
            stop = crossing(time, enable, threshold, "fall", after=ready) - margin
        except WaveformError:
            stop = time[-1]
        if stop - window < ready:
            raise WaveformError(f"READY at {ready:g} s leaves no {window:g} s window before EN falls")
        vrefc = sampled_reference(table, threshold, ready)
        error, col = sample_error(table, vrefc, stop - window, stop)
        out = mean_between(time, column(table, "v(out)"), stop - window, stop)
        samples.append({"ready": ready, "error": error, "vrefc": vrefc, "col": col, "out": out,
                        "code": trim_code(table, threshold, stop - window, stop)})
    return samples


def code_at(table, threshold, when):
    """Trim code on D0 to D4 at one time."""
    time = column(table, "time")
    return sum(1 << bit for bit in range(TRIM_BITS)
               if value_at(time, column(table, f"v(d{bit})"), when) > threshold)


def sar_decisions(table, threshold, hold=HOLD):
    """The comparator's decisions of the search, one for each rise of LATCH.

    Returns a list of dicts in time order, MSB first, each with the bit
    decided, the time of the LATCH rise, the trial code on D0 to D4 and
    OUT - VCM (V) at that rise, and `comp`, the COMP level that the
    controller samples (True when high, which means OUT above VCM). COMP is
    read at the fall of LATCH, the clock edge at which the controller
    samples it, since the comparator's hold latch keeps it through the
    latch's reset. The bit that the controller leaves `hold` after that edge
    must be the inverse of COMP (cleared when COMP is high), or the record
    fails, because COMP was then not read where the controller sampled it.
    """
    time = column(table, "time")
    latch = column(table, "v(latch)")
    rises = crossings(time, latch, threshold, "rise")
    falls = crossings(time, latch, threshold, "fall")
    if len(rises) != TRIM_BITS:
        raise WaveformError(f"{len(rises)} rises of LATCH, expected {TRIM_BITS}")

    out, vcm, comp = (column(table, f"v({name})") for name in ("out", "vcm", "comp"))
    decisions = []
    for index, rise in enumerate(rises):
        bit = TRIM_BITS - 1 - index
        fall = next((when for when in falls if when > rise), None)
        if fall is None:
            raise WaveformError(f"LATCH rises at {rise:g} s and never falls")
        high = value_at(time, comp, fall) > threshold
        kept = code_at(table, threshold, fall + hold) >> bit & 1
        if kept == high:
            raise WaveformError(f"COMP at {fall:g} s is {'high' if high else 'low'}, "
                                f"but the controller {'kept' if kept else 'cleared'} bit {bit}")
        decisions.append({"bit": bit, "time": rise, "code": code_at(table, threshold, rise),
                          "level": value_at(time, out, rise) - value_at(time, vcm, rise),
                          "comp": high})
    return decisions


def decision_errors(decisions):
    """Trim step of the search's own trials and the error of each decision.

    The step (V per code) is the least-squares slope of OUT - VCM at the
    decisions over their trial codes. A decision's error (V) is |OUT - VCM|
    when OUT - VCM lies on the side opposite to the decision, and zero when
    the decision follows its sign. Returns (step, errors), the errors in
    the order of the decisions.
    """
    codes = np.array([decision["code"] for decision in decisions], dtype=float)
    levels = np.array([decision["level"] for decision in decisions], dtype=float)
    if np.unique(codes).size < 2:
        raise WaveformError("the decisions' trials hold fewer than two distinct codes")
    step = float(np.polyfit(codes, levels, 1)[0])
    if not step > 0:
        raise WaveformError(f"OUT - VCM does not rise with the trial code (slope {step:g} V per code)")
    errors = [abs(level) if (level > 0 and not decision["comp"]) or (level < 0 and decision["comp"]) else 0.0
              for level, decision in zip(levels, decisions)]
    return step, errors


def first_trial_distance(decisions):
    """Signed distance (V) of the first trial from the line through the later four.

    The line is the least-squares fit of OUT - VCM at the later decisions
    over their trial codes, evaluated at the first trial's code, so a first
    trial that reads low gives a negative distance. The DAC's step errors
    scatter every trial about such a line, and only a shift common to many
    samples shows that OUT was still moving at the first latch.
    """
    try:
        bits = [decision["bit"] for decision in decisions]
        codes = np.array([decision["code"] for decision in decisions], dtype=float)
        levels = np.array([decision["level"] for decision in decisions], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise WaveformError(f"unreadable decisions: {error!r}") from error
    if bits != list(range(TRIM_BITS - 1, -1, -1)):
        raise WaveformError(f"decisions of bits {bits}, expected {TRIM_BITS - 1} down to 0")
    if codes[0] != 1 << (TRIM_BITS - 1):
        raise WaveformError(f"first trial at code {codes[0]:g}, expected {1 << (TRIM_BITS - 1)}")
    if not np.all(np.isfinite(levels)):
        raise WaveformError("a decision's level is not a number")
    if np.unique(codes[1:]).size < 2:
        raise WaveformError("the later trials hold fewer than two distinct codes")

    slope, intercept = np.polyfit(codes[1:], levels[1:], 1)
    return float(levels[0] - (slope * codes[0] + intercept))


def sample_above_trial(decisions, final_code, level):
    """The sample's OUT - VCM (V) less that of the trial at the final code.

    The trial at the final code is the last one decided low, since every
    later trial was cleared. `level` is the sample's error and `final_code`
    the code read in the sample, which must be that trial's.
    """
    kept = [decision for decision in decisions if not decision["comp"]]
    if not kept:
        raise WaveformError("every trial was decided high, so no trial lies at the final code")
    if kept[-1]["code"] != final_code:
        raise WaveformError(f"the sample holds code {final_code}, but the last trial decided low "
                            f"was at code {kept[-1]['code']}")
    if not np.isfinite(level):
        raise WaveformError("the sample's level is not a number")
    return float(level - kept[-1]["level"])


def clock_cycles(table, threshold):
    """Rising clock edges from the rise of EN to the rise of READY.

    With EN just after an edge this is the wake-up's length in cycles.
    """
    time = column(table, "time")
    enable = crossing(time, column(table, "v(en)"), threshold, "rise")
    ready = crossing(time, column(table, "v(ready)"), threshold, "rise", after=enable)
    edges = crossings(time, column(table, "v(clk)"), threshold, "rise")
    if not any(edge > ready for edge in edges):
        raise WaveformError("the clock does not run through the rise of READY")
    return sum(1 for edge in edges if enable < edge <= ready)
