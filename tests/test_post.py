# ============================================================================
# test_post.py  Bench post scripts on known records
# ============================================================================

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from records import run_script, write_table

from hailux.post import PrintoutError, printed

ROOT = Path(__file__).resolve().parents[1]
TAU = 0.2e-6
VDD = 1.8

_spec = importlib.util.spec_from_file_location("test_decisions", ROOT / "tests" / "test_decisions.py")
decisions = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(decisions)


def run_post(script, folder):
    return run_script(ROOT / "benches" / script, folder, VDD)


def step_record(delay, amplitude=1.0):
    time = np.linspace(0.0, 4e-6, 8001)
    amp = np.where(time >= 0.4e-6, VDD, 0.0)
    start = 0.4e-6 + delay
    out = 0.3 + amplitude * np.where(time > start, 1.0 - np.exp(-(time - start) / TAU), 0.0)
    return {"time": time, "v(out)": out, "v(amp)": amp}


# ----------------------------------------------------------------------------
# settling
# ----------------------------------------------------------------------------

def test_settle_reports_the_slowest_record(tmp_path):
    write_table(tmp_path / "settle_mid.txt", step_record(0.0))
    write_table(tmp_path / "settle_plus20.txt", step_record(0.3e-6))
    write_table(tmp_path / "settle_minus20.txt", step_record(0.1e-6, amplitude=-1.0))
    code, figures = run_post("post_settle.py", tmp_path)
    assert code == 0
    linear = TAU * math.log(1000) * 1e6
    assert figures["settle_mid_us"] == pytest.approx(linear, rel=0.01)
    assert figures["settle_plus20_us"] == pytest.approx(linear + 0.3, rel=0.01)
    assert figures["settle_us"] == pytest.approx(linear + 0.3, rel=0.01)
    assert figures["step_minus20_v"] == pytest.approx(-1.0, abs=1e-3)


def test_settle_fails_on_a_missing_record(tmp_path):
    write_table(tmp_path / "settle_mid.txt", step_record(0.0))
    write_table(tmp_path / "settle_plus20.txt", step_record(0.0))
    code, _ = run_post("post_settle.py", tmp_path)
    assert code != 0


def test_settle_fails_without_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post_settle.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0


# ----------------------------------------------------------------------------
# wake-up
# ----------------------------------------------------------------------------

def wakeup_record(ready_at, error_start, error=0.0, first_level=None):
    """A wake-up with a search ending on code 22, then the column's sample.

    `first_level` gives OUT - VCM at each trial code, linear by default.
    """
    time = np.linspace(0.0, 12e-6, 12001)
    enable = np.where(time >= 1e-6, VDD, 0.0)
    amp = np.where(time >= 8e-6, VDD, 0.0)
    ready = np.where(time >= ready_at, VDD, 0.0)
    vrefc = np.full_like(time, 0.80)
    col = np.where(time >= 2e-6, 0.55, 0.80)
    settled = np.where(time > error_start, 1.0 - np.exp(-(time - error_start) / TAU), 0.0)
    out = 0.3 + error + 4 * (0.80 - 0.55) * settled
    reset = np.where((time >= 1.2e-6) & (time < 2.5e-6), VDD, 0.0)
    search = decisions.search_columns(time, first_level or decisions.linear(22), first=2.8e-6)
    out = np.where(time < 7.5e-6, search.pop("v(out)"), out)
    clock = np.where((time - 0.1e-6) % 0.2e-6 < 0.1e-6, VDD, 0.0)
    return {"time": time, "v(en)": enable, "v(ready)": ready, "v(amp)": amp, "v(out)": out,
            "v(vcm)": np.full_like(time, 0.3), "v(vrefc)": vrefc, "v(col)": col,
            "v(rst)": reset, "v(rstph)": np.where((time >= 2.7e-6) & (time < 8e-6), VDD, 0.0),
            "v(cal)": np.zeros_like(time), "v(bias_en)": np.where(time >= 0.8e-6, VDD, 0.0),
            "v(clk)": clock, **search}


def test_wakeup_reports_reset_overlap(tmp_path):
    record = wakeup_record(ready_at=10e-6, error_start=8e-6)
    write_table(tmp_path / "wakeup.txt", record)
    code, figures = run_post("post_wakeup.py", tmp_path)
    assert code == 0
    assert figures["reset_overlap_ns"] == pytest.approx(0.0, abs=1e-6)

    record["v(rstph)"] = np.where(record["time"] >= 2.3e-6, VDD, 0.0)
    write_table(tmp_path / "wakeup.txt", record)
    code, figures = run_post("post_wakeup.py", tmp_path)
    assert code == 0
    assert figures["reset_overlap_ns"] == pytest.approx(200.0, abs=2.0)


def test_wakeup_reports_reset_lead_from_bias(tmp_path):
    record = wakeup_record(ready_at=10e-6, error_start=8e-6)
    write_table(tmp_path / "wakeup.txt", record)
    code, figures = run_post("post_wakeup.py", tmp_path)
    assert code == 0
    assert figures["reset_lead_us"] == pytest.approx(0.4, abs=0.002)
    assert figures["reset_unbiased_ns"] == pytest.approx(0.0, abs=1e-6)

    record["v(bias_en)"] = np.where(record["time"] >= 1.4e-6, VDD, 0.0)
    write_table(tmp_path / "wakeup.txt", record)
    code, figures = run_post("post_wakeup.py", tmp_path)
    assert code == 0
    assert figures["reset_lead_us"] == 0.0
    assert figures["reset_unbiased_ns"] == pytest.approx(200.0, abs=2.0)


def test_wakeup_fails_without_bias_record(tmp_path):
    record = wakeup_record(ready_at=10e-6, error_start=8e-6)
    del record["v(bias_en)"]
    write_table(tmp_path / "wakeup.txt", record)
    code, _ = run_post("post_wakeup.py", tmp_path)
    assert code != 0


def test_wakeup_waits_for_the_later_of_ready_and_settling(tmp_path):
    write_table(tmp_path / "wakeup.txt", wakeup_record(ready_at=10e-6, error_start=8e-6))
    code, figures = run_post("post_wakeup.py", tmp_path)
    assert code == 0
    assert figures["wakeup_us"] == pytest.approx(9.0, abs=0.01)
    assert figures["sample_error_mv"] < 0.1

    write_table(tmp_path / "wakeup.txt", wakeup_record(ready_at=8.5e-6, error_start=8e-6))
    code, figures = run_post("post_wakeup.py", tmp_path)
    assert code == 0
    assert figures["wakeup_us"] == pytest.approx(7.0 + TAU * math.log(1000) * 1e6, rel=0.01)
    assert figures["drift_after_ready_mv"] == pytest.approx(1e3 * math.exp(-0.5e-6 / TAU), rel=0.02)


def test_wakeup_error_keeps_its_sign(tmp_path):
    write_table(tmp_path / "wakeup.txt", wakeup_record(ready_at=10e-6, error_start=8e-6, error=-5e-3))
    code, figures = run_post("post_wakeup.py", tmp_path)
    assert code == 0
    assert figures["sample_error_mv"] == pytest.approx(5.0, abs=0.05)
    assert figures["sample_error_signed_mv"] == pytest.approx(-5.0, abs=0.05)


def test_wakeup_fails_without_ready(tmp_path):
    record = wakeup_record(ready_at=10e-6, error_start=8e-6)
    record["v(ready)"] = np.zeros_like(record["time"])
    write_table(tmp_path / "wakeup.txt", record)
    code, _ = run_post("post_wakeup.py", tmp_path)
    assert code != 0


# ----------------------------------------------------------------------------
# calibration and transfer
# ----------------------------------------------------------------------------

def calibrate_record(offset, code, droop=0.0, limit=False, step=1.6e-3, threshold=0.0):
    """A search that ends on `code` with a comparator at `threshold`, then a sample at `offset`.

    The trials rise by `step` a code and lie half a step below VCM at `code`.
    """
    time = np.linspace(0.0, 10e-6, 10001)
    amp = np.where((((time % 1e-6) >= 0.4e-6) & (time < 8.8e-6)) | (time >= 9e-6), VDD, 0.0)
    vrefc = 0.6 - droop * time
    held = np.interp(9e-6 - 20e-9, time, vrefc)
    record = {"time": time, "v(ready)": np.where(time >= 9.5e-6, VDD, 0.0), "v(amp)": amp,
              "v(vrefc)": vrefc, "v(col)": np.full_like(time, held),
              "v(trim_limit)": np.full_like(time, VDD if limit else 0.0)}
    record.update(decisions.search_columns(time, decisions.linear(code, step=step), threshold=threshold))
    record["v(out)"] = np.where(time >= 9e-6, 0.3 + offset, record["v(out)"])
    return record


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_calibrate_reports_absolute_offset_and_code(tmp_path, offset):
    write_table(tmp_path / "calibrate.txt", calibrate_record(offset, 0b10110))
    code, figures = run_post("post_calibrate.py", tmp_path)
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(3.0, abs=1e-3)
    assert figures["offset_signed_mv"] == pytest.approx(offset * 1e3, abs=1e-3)
    assert figures["trim_code"] == 22
    assert figures["trim_limit"] == 0


def test_calibrate_takes_the_reference_as_sampled(tmp_path):
    write_table(tmp_path / "calibrate.txt", calibrate_record(0.0, 0b11111, droop=1e3, limit=True))
    code, figures = run_post("post_calibrate.py", tmp_path)
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["vrefc_slope_mv_per_us"] == pytest.approx(-1.0, rel=1e-3)
    assert figures["trim_code"] == 31
    assert figures["trim_limit"] == 1


@pytest.mark.parametrize("offset", [-0.8e-3, 1.2e-3])
def test_calibrate_reports_the_step_and_the_offset_in_steps(tmp_path, offset):
    write_table(tmp_path / "calibrate.txt", calibrate_record(offset, 0b01101, step=1.8e-3))
    code, figures = run_post("post_calibrate.py", tmp_path)
    assert code == 0
    assert figures["trim_step_mv"] == pytest.approx(1.8, rel=1e-4)
    assert figures["offset_steps"] == pytest.approx(offset / 1.8e-3, rel=1e-3)
    assert figures["decision_error_steps"] == 0
    assert [figures[f"bit{bit}_code"] for bit in (4, 3, 2, 1, 0)] == [16, 8, 12, 14, 13]
    assert [figures[f"bit{bit}_comp"] for bit in (4, 3, 2, 1, 0)] == [1, 0, 0, 1, 0]
    assert figures["bit0_out_mv"] == pytest.approx(-0.9, abs=1e-3)


def test_calibrate_reports_a_decision_against_the_sign(tmp_path):
    # A threshold 0.6 steps below VCM takes the trial at 13, 0.5 steps
    # below VCM, for high, and the search ends on 12.
    write_table(tmp_path / "calibrate.txt", calibrate_record(-2e-3, 0b01101, threshold=-0.96e-3))
    code, figures = run_post("post_calibrate.py", tmp_path)
    assert code == 0
    assert figures["bit0_code"] == 13
    assert figures["bit0_comp"] == 1
    assert figures["decision_error_steps"] == pytest.approx(0.5, rel=1e-3)
    assert figures["trim_code"] == 12


def test_calibrate_fails_without_the_latch(tmp_path):
    record = calibrate_record(0.0, 0b10110)
    del record["v(latch)"]
    write_table(tmp_path / "calibrate.txt", record)
    code, _ = run_post("post_calibrate.py", tmp_path)
    assert code != 0


def test_calibrate_fails_on_garbled_record(tmp_path):
    (tmp_path / "calibrate.txt").write_text(" time v(out)\n 0 0.3\n 1e-6 x\n 2e-6 0.3\n")
    code, _ = run_post("post_calibrate.py", tmp_path)
    assert code != 0


def transfer_record(errors):
    frame = 14e-6
    time = np.linspace(0.0, frame * len(errors), 28000, endpoint=False)
    phase = time % frame
    level = np.floor(time / frame).astype(int)
    enable = np.where((phase >= 1.5e-6) & (phase < 12.9e-6), VDD, 0.0)
    amp = np.where((phase >= 9.3e-6) & (phase < 12.9e-6), VDD, 0.0)
    ready = np.where((phase >= 11.1e-6) & (phase < 12.9e-6), VDD, 0.0)
    swing = np.array([0.0, 0.08, 0.16, 0.245])[level]
    offset = np.array(errors)[level]
    col = 0.8 - swing
    out = 0.3 + 4 * swing + offset
    return {"time": time, "v(en)": enable, "v(ready)": ready, "v(amp)": amp, "v(out)": out,
            "v(vcm)": np.full_like(time, 0.3), "v(vrefc)": np.full_like(time, 0.8), "v(col)": col}


@pytest.mark.parametrize("errors", [[1e-3, -4e-3, 2e-3, 0.5e-3], [0.5e-3, 2e-3, -4e-3, 1e-3]])
def test_transfer_takes_the_worst_level_in_any_order(tmp_path, errors):
    write_table(tmp_path / "transfer.txt", transfer_record(errors))
    code, figures = run_post("post_transfer.py", tmp_path)
    assert code == 0
    assert figures["error_mv"] == pytest.approx(4.0, abs=0.02)
    assert figures["swing_level3_mv"] == pytest.approx(245.0, abs=0.1)


def test_transfer_fails_with_a_missing_level(tmp_path):
    write_table(tmp_path / "transfer.txt", transfer_record([1e-3, 2e-3, 3e-3]))
    code, _ = run_post("post_transfer.py", tmp_path)
    assert code != 0


# ----------------------------------------------------------------------------
# repeated wake-up
# ----------------------------------------------------------------------------

def repeat_record(errors, codes, frame=12.5e-6, swing=0.245):
    time = np.linspace(0.0, frame * len(errors), 12500 * len(errors), endpoint=False)
    phase = time % frame
    index = np.floor(time / frame).astype(int)
    swings = np.full(len(errors), swing)
    record = {"time": time,
              "v(en)": np.where((phase >= 0.45e-6) & (phase < 11.4e-6), VDD, 0.0),
              "v(amp)": np.where((phase >= 9e-6) & (phase < 11.4e-6), VDD, 0.0),
              "v(ready)": np.where((phase >= 10.9e-6) & (phase < 11.4e-6), VDD, 0.0),
              "v(out)": 0.3 + 4 * swings[index] + np.array(errors)[index],
              "v(vcm)": np.full_like(time, 0.3), "v(vrefc)": np.full_like(time, 0.8),
              "v(col)": 0.8 - swings[index]}
    for bit in range(5):
        record[f"v(d{bit})"] = np.where(np.array(codes)[index] >> bit & 1, VDD, 0.0)
    return record


@pytest.mark.parametrize("errors", [[-1.5e-3, 0.5e-3, -0.9, 2.5e-3], [0.5e-3, -1.5e-3, -0.9, -3.5e-3]])
def test_repeat_compares_the_right_frames(tmp_path, errors):
    write_table(tmp_path / "repeat.txt", repeat_record(errors, [14, 15, 3, 14]))
    code, figures = run_post("post_repeat.py", tmp_path)
    assert code == 0
    assert figures["repeat_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["overrange_recovery_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["error_1_mv"] == pytest.approx(errors[0] * 1e3, abs=0.01)
    assert figures["out_overrange_v"] == pytest.approx(0.3 + 0.98 - 0.9, abs=1e-4)
    assert figures["ideal_overrange_v"] == pytest.approx(1.28, abs=1e-4)
    assert figures["code_1"] == 14
    assert figures["code_2"] == 15


def test_repeat_fails_with_a_missing_wakeup(tmp_path):
    write_table(tmp_path / "repeat.txt", repeat_record([1e-3, 1e-3, -0.9], [14, 14, 3]))
    code, _ = run_post("post_repeat.py", tmp_path)
    assert code != 0


def test_repeat_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "repeat.txt").write_text((ROOT / "tests" / "cases" / "repeat_garbled.txt").read_text())
    code, _ = run_post("post_repeat.py", tmp_path)
    assert code != 0


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------


PRINTOUT = "out_level = 3.07e-01 from= 8e-07\npre_offset_mv = 7.3537\ntrim_step_mv = 1.6139\n"


def test_printed_figure_is_read():
    assert printed(PRINTOUT, "pre_offset_mv") == pytest.approx(7.3537)
    assert printed(PRINTOUT, "trim_step_mv") == pytest.approx(1.6139)


@pytest.mark.parametrize("text", [
    PRINTOUT.replace("trim_step_mv = 1.6139\n", ""),
    PRINTOUT + "trim_step_mv = 1.7\n",
    PRINTOUT.replace("1.6139", "1.61.39"),
    PRINTOUT.replace("1.6139", "nan"),
])
def test_missing_repeated_or_garbled_figure_fails(text):
    with pytest.raises(PrintoutError):
        printed(text, "trim_step_mv")
