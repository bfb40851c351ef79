# ============================================================================
# test_measure.py  Known-answer tests of the waveform measurements
# ============================================================================

import math

import numpy as np
import pytest

from hailux.measure import (crossing, mean_between, output_offset, overlap_time,
                            reference_slope, reset_placement, settling_time,
                            value_at, wakeup, worst)
from hailux.sample import sampled_reference
from hailux.waveform import WaveformError, column, read_wrdata

TAU = 0.2e-6


def exponential_step(amplitude=1.0, start=1e-6, stop=6e-6, points=20001):
    time = np.linspace(0.0, stop, points)
    rise = np.where(time > start, 1.0 - np.exp(-(time - start) / TAU), 0.0)
    return time, 0.3 + amplitude * rise


# ----------------------------------------------------------------------------
# crossing
# ----------------------------------------------------------------------------

def test_crossing_rise_and_fall_differ():
    time = np.linspace(0.0, 10e-6, 1001)
    pulse = np.where((time >= 2e-6) & (time < 7e-6), 1.8, 0.0)
    assert crossing(time, pulse, 0.9, "rise") == pytest.approx(2e-6, abs=2e-8)
    assert crossing(time, pulse, 0.9, "fall") == pytest.approx(7e-6, abs=2e-8)


def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.0, 2.0])
    assert crossing(time, value, 0.5, "rise") == pytest.approx(1.25)


def test_crossing_after_skips_earlier_edges():
    time = np.linspace(0.0, 4.0, 401)
    square = np.where(np.floor(time) % 2 == 1, 1.0, 0.0)
    assert crossing(time, square, 0.5, "rise", after=1.5) == pytest.approx(3.0, abs=0.011)


def test_crossing_missing_edge_fails():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(WaveformError):
        crossing(time, np.zeros_like(time), 0.5, "rise")


def test_crossing_rejects_unknown_edge():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError):
        crossing(time, time, 0.5, "up")


# ----------------------------------------------------------------------------
# settling
# ----------------------------------------------------------------------------

def test_settling_of_a_first_order_step():
    time, value = exponential_step()
    settle = settling_time(time, value, 1e-6, 1e-3)
    assert settle == pytest.approx(TAU * math.log(1000), rel=0.01)


def test_settling_of_a_falling_step_matches_rising():
    time, value = exponential_step(amplitude=-1.0)
    settle = settling_time(time, value, 1e-6, 1e-3)
    assert settle == pytest.approx(TAU * math.log(1000), rel=0.01)


def test_settling_scales_with_band():
    time, value = exponential_step()
    wide = settling_time(time, value, 1e-6, 10e-3)
    narrow = settling_time(time, value, 1e-6, 1e-3)
    assert wide == pytest.approx(TAU * math.log(100), rel=0.01)
    assert narrow - wide == pytest.approx(TAU * math.log(10), rel=0.02)


def test_settling_counts_a_late_excursion():
    time, value = exponential_step()
    glitch = (time > 4e-6) & (time < 4.1e-6)
    value = value + np.where(glitch, 5e-3, 0.0)
    assert settling_time(time, value, 1e-6, 1e-3) == pytest.approx(3.1e-6, abs=0.01e-6)


def test_settling_undecided_at_end_of_record_fails():
    time, value = exponential_step(stop=2.2e-6)
    with pytest.raises(WaveformError):
        settling_time(time, value, 1e-6, 1e-3, final=1.3)


def test_settling_too_close_to_end_fails():
    time, value = exponential_step(stop=2.45e-6)
    with pytest.raises(WaveformError):
        settling_time(time, value, 1e-6, 1e-3, hold=0.2e-6)


def test_settling_rejects_start_outside_record():
    time, value = exponential_step()
    with pytest.raises(WaveformError):
        settling_time(time, value, 7e-6, 1e-3)


def test_settling_rejects_nan():
    time, value = exponential_step()
    value[100] = np.nan
    with pytest.raises(WaveformError):
        settling_time(time, value, 1e-6, 1e-3)


# ----------------------------------------------------------------------------
# offset and worst case
# ----------------------------------------------------------------------------

def test_output_offset_sign():
    assert output_offset(0.31, 0.30, 0.60, 0.60) == pytest.approx(0.01)
    assert output_offset(0.29, 0.30, 0.60, 0.60) == pytest.approx(-0.01)


def test_output_offset_uses_gain_of_four():
    assert output_offset(1.30, 0.30, 0.60, 0.35) == pytest.approx(0.0, abs=1e-12)
    assert output_offset(0.80, 0.30, 0.60, 0.35) == pytest.approx(-0.5)


@pytest.mark.parametrize("values", [[2e-3, -7e-3, 5e-3], [5e-3, -7e-3, 2e-3], [-7e-3, 5e-3, 2e-3]])
def test_worst_keeps_sign_in_any_order(values):
    assert worst(values) == pytest.approx(-7e-3)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst([])


def test_value_and_mean():
    time = np.linspace(0.0, 1.0, 101)
    assert value_at(time, 2 * time, 0.25) == pytest.approx(0.5)
    assert mean_between(time, 2 * time, 0.0, 1.0) == pytest.approx(1.0)
    with pytest.raises(WaveformError):
        value_at(time, time, 2.0)


# ----------------------------------------------------------------------------
# wake-up
# ----------------------------------------------------------------------------

def wakeup_record(ready_at, settle_start):
    time = np.linspace(0.0, 14e-6, 14001)
    enable = np.where(time >= 1e-6, 1.8, 0.0)
    ready = np.where(time >= ready_at, 1.8, 0.0)
    rise = np.where(time > settle_start, 1.0 - np.exp(-(time - settle_start) / TAU), 0.0)
    return time, enable, ready, 0.3 + rise


def test_wakeup_ready_after_settling():
    time, enable, ready, out = wakeup_record(ready_at=11e-6, settle_start=8e-6)
    figures = wakeup(time, enable, ready, out, 0.9, 1e-3)
    assert figures["wakeup_s"] == pytest.approx(10e-6, abs=0.01e-6)
    assert figures["drift_after_ready_v"] < 1e-3


def test_wakeup_ready_before_settling():
    time, enable, ready, out = wakeup_record(ready_at=8.5e-6, settle_start=8e-6)
    figures = wakeup(time, enable, ready, out, 0.9, 1e-3)
    settled = 8e-6 + TAU * math.log(1000)
    assert figures["wakeup_s"] == pytest.approx(settled - 1e-6, rel=0.01)
    assert figures["drift_after_ready_v"] > 0.05


def test_wakeup_without_ready_fails():
    time, enable, _, out = wakeup_record(ready_at=11e-6, settle_start=8e-6)
    with pytest.raises(WaveformError):
        wakeup(time, enable, np.zeros_like(time), out, 0.9, 1e-3)


# ----------------------------------------------------------------------------
# wrdata reader
# ----------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    return path


def test_reader_reads_named_columns(tmp_path):
    path = write(tmp_path, " time  v(out)  v(amp)\n 0 0.3 0\n 1e-6 0.5 1.8\n 2e-6 0.7 1.8\n")
    table = read_wrdata(path)
    assert column(table, "V(OUT)")[2] == pytest.approx(0.7)
    assert column(table, "time")[1] == pytest.approx(1e-6)


def test_reader_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    " time v(out)\n 0 0.3\n 1e-6 abc\n 2e-6 0.4\n",
    " time v(out)\n 0 0.3\n 1e-6\n 2e-6 0.4\n",
    " 0 0.3\n 1e-6 0.4\n 2e-6 0.5\n",
    " time v(out)\n 0 0.3\n 2e-6 0.4\n 1e-6 0.5\n",
    " time v(out)\n 0 0.3\n 1e-6 nan\n 2e-6 0.5\n",
    " time v(out)\n 0 0.3\n",
])
def test_reader_garbled_input_fails(tmp_path, text):
    with pytest.raises(WaveformError):
        read_wrdata(write(tmp_path, text))


def test_missing_column_fails(tmp_path):
    table = read_wrdata(write(tmp_path, " time v(out)\n 0 0.3\n 1e-6 0.4\n 2e-6 0.5\n"))
    with pytest.raises(WaveformError):
        column(table, "v(amp)")


# ----------------------------------------------------------------------------
# sampled reference
# ----------------------------------------------------------------------------

def test_sampled_reference_is_read_ahead_of_the_kick():
    time = np.linspace(0.0, 10e-6, 10001)
    amp = np.where(((time >= 2e-6) & (time < 3e-6)) | (time >= 6e-6), 1.8, 0.0)
    droop = 1e3 * time
    kick = np.where((time >= 6e-6) & (time < 6.01e-6), 5e-3, 0.0)
    table = {"time": time, "v(amp)": amp, "v(vrefc)": 0.80 - droop * 1e-3 + kick}
    assert sampled_reference(table, 0.9, ready=8e-6) == pytest.approx(0.80 - 5.98e-6, abs=0.1e-6)
    assert sampled_reference(table, 0.9, ready=4e-6) == pytest.approx(0.80 - 1.98e-6, abs=0.1e-6)


def test_sampled_reference_needs_an_amplify_edge():
    time = np.linspace(0.0, 10e-6, 101)
    table = {"time": time, "v(amp)": np.zeros_like(time), "v(vrefc)": np.full_like(time, 0.8)}
    with pytest.raises(WaveformError):
        sampled_reference(table, 0.9, ready=8e-6)


# ----------------------------------------------------------------------------
# overlap
# ----------------------------------------------------------------------------

def test_overlap_counts_only_common_time():
    time = np.linspace(0.0, 10.0, 10001)
    first = np.where((time >= 2) & (time < 5), 1.8, 0.0)
    early = np.where((time >= 4) & (time < 6), 1.8, 0.0)
    late = np.where(time >= 8, 1.8, 0.0)
    assert overlap_time(time, first, [early, late], 0.9) == pytest.approx(1.0, abs=0.01)
    assert overlap_time(time, first, [late], 0.9) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        overlap_time(time, first, [], 0.9)


# ----------------------------------------------------------------------------
# reset placement
# ----------------------------------------------------------------------------

def reset_waveforms(bias_at, reset_at, reset_width=1.3e-6, bias_off=12e-6):
    time = np.linspace(0.0, 14e-6, 14001)
    bias = np.where((time >= bias_at) & (time < bias_off), 1.8, 0.0)
    reset = np.where((time >= reset_at) & (time < reset_at + reset_width), 1.8, 0.0)
    return reset_placement(time, reset, bias, 0.9)


def test_reset_lead_is_measured_from_bias():
    lead, unbiased = reset_waveforms(bias_at=1e-6, reset_at=1.35e-6)
    assert lead == pytest.approx(0.35e-6, abs=2e-9)
    assert unbiased == pytest.approx(0.0, abs=1e-12)


def test_reset_before_bias_has_no_lead_and_counts_as_unbiased():
    lead, unbiased = reset_waveforms(bias_at=1.5e-6, reset_at=1.0e-6)
    assert lead == 0.0
    assert unbiased == pytest.approx(0.5e-6, abs=2e-9)


def test_reset_after_bias_falls_counts_as_unbiased():
    lead, unbiased = reset_waveforms(bias_at=1e-6, reset_at=11.5e-6, bias_off=12e-6)
    assert lead == pytest.approx(10.5e-6, abs=2e-9)
    assert unbiased == pytest.approx(0.8e-6, abs=2e-9)


def test_reset_placement_without_reset_fails():
    time = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(WaveformError):
        reset_placement(time, np.zeros_like(time), np.full_like(time, 1.8), 0.9)


# ----------------------------------------------------------------------------
# reference slope
# ----------------------------------------------------------------------------

def amplify_train(time):
    return np.where((time % 1e-6) >= 0.6e-6, 1.8, 0.0)


@pytest.mark.parametrize("slope", [-0.8e3, 0.3e3])
def test_reference_slope_keeps_sign_and_size(slope):
    time = np.linspace(0.0, 10e-6, 20001)
    vrefc = 0.8 + slope * time
    assert reference_slope(time, amplify_train(time), vrefc, 0.9, before=9e-6) == pytest.approx(slope, rel=1e-3)


def test_reference_slope_needs_two_edges():
    time = np.linspace(0.0, 10e-6, 20001)
    with pytest.raises(WaveformError):
        reference_slope(time, amplify_train(time), np.full_like(time, 0.8), 0.9, before=1e-6)
