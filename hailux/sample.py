# ============================================================================
# sample.py  Error of a column sample against its reference
# ============================================================================

from hailux.measure import last_crossing, mean_between, output_offset, value_at
from hailux.waveform import column

AHEAD = 20e-9        # reference read this long before the amplify edge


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
