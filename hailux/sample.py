# ============================================================================
# sample.py  Error of a column sample against its reference
# ============================================================================

from hailux.measure import crossing, crossings, last_crossing, mean_between, output_offset, value_at
from hailux.waveform import WaveformError, column

AHEAD = 20e-9        # reference read this long before the amplify edge
WINDOW = 0.2e-6      # sample averaged over 200 ns
MARGIN = 0.1e-6      # window ends this long before EN falls
TRIM_BITS = 5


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
