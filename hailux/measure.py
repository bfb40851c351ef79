# ============================================================================
# measure.py  Settling, offset and wake-up measurements
# ============================================================================

import numpy as np

from hailux.waveform import WaveformError


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be 1-D arrays of the same length, at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time is not monotonic")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Every time at which value crosses level on the given edge, in order."""
    time, value = _check(time, value)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    above = value >= level
    if edge == "rise":
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]

    times = []
    for index in hits:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        times.append(float(t0 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0)))
    return times


def crossing(time, value, level, edge="rise", after=0.0):
    """First time after `after` at which value crosses level on the given edge."""
    for when in crossings(time, value, level, edge):
        if when >= after:
            return when
    raise WaveformError(f"no {edge} crossing of {level:g} after {after:g} s")


def last_crossing(time, value, level, edge="rise", before=np.inf):
    """Last time before `before` at which value crosses level on the given edge."""
    earlier = [when for when in crossings(time, value, level, edge) if when <= before]
    if not earlier:
        raise WaveformError(f"no {edge} crossing of {level:g} before {before:g} s")
    return earlier[-1]


def value_at(time, value, when):
    """Linear interpolation of value at a time inside the record."""
    time, value = _check(time, value)
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"time {when:g} s is outside the record {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(when, time, value))


def overlap_time(time, first, others, threshold):
    """Time during which `first` and any of `others` are all above threshold."""
    time, first = _check(time, first)
    if not others:
        raise ValueError("no other waveform to overlap with")
    busy = np.zeros(time.shape, dtype=bool)
    for other in others:
        _, other = _check(time, other)
        busy |= other > threshold
    both = ((first > threshold) & busy).astype(float)
    return float(np.sum(0.5 * (both[:-1] + both[1:]) * np.diff(time)))


def mean_between(time, value, start, stop):
    """Time-weighted mean over a window that lies inside the record."""
    time, value = _check(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveformError(f"window {start:g} to {stop:g} s is not inside the record")
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, time, value)))


def settling_time(time, value, start, band, final=None, stop=None, hold=0.2e-6):
    """Time from `start` until value stays within `band` of its final value.

    The final value is the value at `stop` (default: the end of the record)
    unless given. The value must then stay inside the band up to `stop`, and
    the settled stretch must last at least `hold`, otherwise the record is too
    short to decide and the measurement fails.
    """
    time, value = _check(time, value)
    if band <= 0:
        raise ValueError("band must be positive")
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"start {start:g} s and stop {stop:g} s do not lie in order inside the record")
    if final is None:
        final = value_at(time, value, stop)

    inside = (time > start) & (time <= stop)
    window_time = np.concatenate(([start], time[inside]))
    window_value = np.concatenate(([value_at(time, value, start)], value[inside]))
    outside = np.abs(window_value - final) > band
    if not outside.any():
        settled = start
    else:
        last = np.nonzero(outside)[0][-1]
        if last + 1 >= window_time.size:
            raise WaveformError("value is outside the band at the end of the window")
        t0, t1 = window_time[last], window_time[last + 1]
        v0, v1 = window_value[last], window_value[last + 1]
        edge = final + band if v0 > final else final - band
        settled = t0 if v1 == v0 else t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    if stop - settled < hold:
        raise WaveformError(f"settled only {stop - settled:.3g} s before the end of the window, less than {hold:g} s")
    return float(settled - start)


def output_offset(out, vcm, vrefc, col, gain=4.0):
    """Output-referred error of the stage against OUT = VCM + gain (VREFC - COL).

    Takes numbers or arrays of equal length.
    """
    error = np.asarray(out, dtype=float) - vcm - gain * (np.asarray(vrefc, dtype=float) - col)
    return float(error) if error.ndim == 0 else error


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values to take the worst of")
    return max(values, key=abs)


def wakeup(time, enable, ready, signal, threshold, band, hold=0.2e-6):
    """Wake-up figures from one record that starts in power-down.

    `signal` is the waveform whose settling ends the wake-up, normally the
    sample's error against its ideal value, so that a slow drift of the
    column itself is not taken for unsettled output. Returns a dict with the
    enable, ready and settled times (s from the start of the record), the
    wake-up time (s, from enable to the later of READY and a settled signal)
    and the largest excursion of the signal from its final value after READY
    (V).
    """
    time, signal = _check(time, signal)
    t_enable = crossing(time, enable, threshold, "rise")
    t_ready = crossing(time, ready, threshold, "rise", after=t_enable)
    settle = settling_time(time, signal, t_enable, band, hold=hold)
    t_settled = t_enable + settle
    final = signal[-1]
    after_ready = time >= t_ready
    drift = float(np.max(np.abs(signal[after_ready] - final)))
    return {
        "enable_s": t_enable,
        "ready_s": t_ready,
        "settled_s": t_settled,
        "wakeup_s": max(t_ready, t_settled) - t_enable,
        "drift_after_ready_v": drift,
    }


def reference_slope(time, amp, vrefc, threshold, before, ahead=20e-9):
    """Mean slope of VREFC (V/s) from the first to the last AMP rise before `before`.

    VREFC is read `ahead` of each edge, before the switches kick the line.
    """
    edges = [when for when in crossings(time, amp, threshold, "rise") if when <= before]
    if len(edges) < 2:
        raise WaveformError(f"{len(edges)} AMP rises before {before:g} s, at least two are needed")
    first = value_at(time, vrefc, edges[0] - ahead)
    last = value_at(time, vrefc, edges[-1] - ahead)
    return (last - first) / (edges[-1] - edges[0])


def reset_placement(time, reset, bias, threshold):
    """Placement of the pixel reset pulses against BIAS_EN.

    Returns (lead, unbiased): the shortest time from a rise of `bias` to the
    rise of `reset` that follows it (s), and the time during which `reset`
    is high while `bias` is low (s). A reset that rises while `bias` is low
    has a lead of zero.
    """
    time, reset = _check(time, reset)
    _, bias = _check(time, bias)
    starts = crossings(time, reset, threshold, "rise")
    if not starts:
        raise WaveformError("the reset never rises")

    bias_rises = crossings(time, bias, threshold, "rise")
    leads = []
    for start in starts:
        if value_at(time, bias, start) <= threshold:
            leads.append(0.0)
            continue
        earlier = [when for when in bias_rises if when <= start]
        if not earlier:
            raise WaveformError(f"bias is high from the start of the record, so the reset at {start:g} s has no lead")
        leads.append(start - earlier[-1])

    alone = ((reset > threshold) & (bias <= threshold)).astype(float)
    unbiased = float(np.sum(0.5 * (alone[:-1] + alone[1:]) * np.diff(time)))
    return min(leads), unbiased
