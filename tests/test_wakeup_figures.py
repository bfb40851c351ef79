# ============================================================================
# test_wakeup_figures.py  First trial and cycle count of the wake-up record
# ============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

_spec = importlib.util.spec_from_file_location("test_post", ROOT / "tests" / "test_post.py")
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

decisions = post.decisions


# The clock rises at 0.1 us and every 0.2 us after it, and EN rises at
# 1.0 us, so the edges after EN fall at 1.1, 1.3 ... us.
@pytest.mark.parametrize("ready_at, cycles", [(9.95e-6, 45), (9.85e-6, 44), (10.06e-6, 45)])
def test_wakeup_counts_clock_edges_from_enable_to_ready(tmp_path, ready_at, cycles):
    post.write_table(tmp_path / "wakeup.txt", post.wakeup_record(ready_at=ready_at, error_start=8e-6))
    code, figures = post.run_post("post_wakeup.py", tmp_path)
    assert code == 0
    assert figures["ready_cycles"] == cycles


def test_wakeup_cycles_need_the_clock_past_ready(tmp_path):
    record = post.wakeup_record(ready_at=9.95e-6, error_start=8e-6)
    record["v(clk)"] = np.where(record["time"] < 9.0e-6, record["v(clk)"], 0.0)
    post.write_table(tmp_path / "wakeup.txt", record)
    code, _ = post.run_post("post_wakeup.py", tmp_path)
    assert code != 0


@pytest.mark.parametrize("missing", ["v(clk)", "v(latch)", "v(comp)"])
def test_wakeup_fails_without_a_record_of_the_search(tmp_path, missing):
    record = post.wakeup_record(ready_at=9.95e-6, error_start=8e-6)
    del record[missing]
    post.write_table(tmp_path / "wakeup.txt", record)
    code, _ = post.run_post("post_wakeup.py", tmp_path)
    assert code != 0


@pytest.mark.parametrize("shift", [-0.8e-3, 0.5e-3])
def test_wakeup_reports_the_first_trial_against_the_later_ones(tmp_path, shift):
    level = decisions.scattered(shift)
    post.write_table(tmp_path / "wakeup.txt",
                     post.wakeup_record(ready_at=9.95e-6, error_start=8e-6, first_level=level))
    code, figures = post.run_post("post_wakeup.py", tmp_path)
    assert code == 0
    assert figures["first_trial_mv"] == pytest.approx(shift * 1e3, abs=1e-4)


def test_wakeup_fails_on_a_search_of_four_latches(tmp_path):
    record = post.wakeup_record(ready_at=9.95e-6, error_start=8e-6)
    record["v(latch)"][record["time"] > 6.5e-6] = 0.0
    post.write_table(tmp_path / "wakeup.txt", record)
    code, _ = post.run_post("post_wakeup.py", tmp_path)
    assert code != 0


# ----------------------------------------------------------------------------
# calibrate
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.8e-3, -0.3e-3])
def test_calibrate_reports_the_sample_above_its_last_trial(tmp_path, offset):
    # The search ends on 13, whose trial lies half a step below VCM
    post.write_table(tmp_path / "calibrate.txt", post.calibrate_record(offset, 0b01101, step=1.6e-3))
    code, figures = post.run_post("post_calibrate.py", tmp_path)
    assert code == 0
    assert figures["half_shift_steps"] == pytest.approx((offset + 0.8e-3) / 1.6e-3, rel=1e-3)
    assert figures["first_trial_mv"] == pytest.approx(0.0, abs=1e-4)
