# ============================================================================
# test_column_settle.py  Column settling against READY at the bench clock
# ============================================================================

import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from records import run_script, write_table

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post_column_settle.py"
TAU = 0.2e-6
VDD = 1.8
LINEAR_US = TAU * math.log(1000) * 1e6

_spec = importlib.util.spec_from_file_location("post_column_settle", SCRIPT)
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)


def column_record(delay, droop=0.0):
    """A 1 V step at OUT that starts `delay` after AMP rises, on a column
    that falls at `droop` (V/s) throughout, which OUT follows four times."""
    time = np.linspace(0.0, 6e-6, 12001)
    edge = 3e-6
    amp = np.where(time >= edge, VDD, 0.0)
    start = edge + delay
    col = 0.55 + droop * time
    step = np.where(time > start, 1.0 - np.exp(-(time - start) / TAU), 0.0)
    out = 0.3 + step - 4 * droop * (time - edge)
    return {"time": time, "v(out)": out, "v(amp)": amp, "v(col)": col}


def write_run(folder, delays, records=("16", "0", "31"), clock_mhz=5.0, droop=0.0):
    for record, delay in zip(records, delays):
        write_table(folder / f"column_settle_{record}.txt", column_record(delay, droop))
    if clock_mhz is not None:
        (folder / "run.log").write_text(f"Circuit: column_settle\nclock_mhz = {clock_mhz:e}\n")


def run_post(folder, *records):
    return run_script(SCRIPT, folder, VDD, *records)


# ----------------------------------------------------------------------------
# cycle count and clock
# ----------------------------------------------------------------------------

def test_cycle_count_matches_the_controller():
    source = (ROOT / "rtl" / "hailux_ctrl.sv").read_text()
    found = re.findall(r"localparam\s+int\s+SAMPLE_AMPLIFY\s*=\s*(\d+)\s*;", source)
    assert len(found) == 1
    assert post.SAMPLE_AMPLIFY == int(found[0])


@pytest.mark.parametrize("clock_mhz, ready_us", [(5.0, 2.2), (5.25, 2.0952), (4.75, 2.3158)])
def test_ready_follows_the_clock(clock_mhz, ready_us):
    assert post.ready_delay(clock_mhz) * 1e6 == pytest.approx(ready_us, abs=1e-4)


@pytest.mark.parametrize("clock_mhz", [0.0, -5.0, float("nan")])
def test_ready_refuses_a_clock_that_is_not_positive(clock_mhz):
    with pytest.raises(ValueError):
        post.ready_delay(clock_mhz)


@pytest.mark.parametrize("record, name", [("16", "code16"), ("0", "code0"), ("dark_0", "dark_code0")])
def test_record_labels(record, name):
    assert post.label(record) == name


@pytest.mark.parametrize("record", ["dark", "dark_", "16a"])
def test_record_without_a_code_is_refused(record):
    with pytest.raises(ValueError):
        post.label(record)


# ----------------------------------------------------------------------------
# post script on known records
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("delays", [(0.0, 0.3e-6, 0.1e-6), (0.3e-6, 0.1e-6, 0.0)])
def test_reports_the_slowest_code(tmp_path, delays):
    write_run(tmp_path, delays)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(LINEAR_US + 0.3, rel=0.01)
    assert figures["ready_us"] == pytest.approx(2.2, abs=1e-4)
    assert figures["ready_margin_us"] == pytest.approx(2.2 - LINEAR_US - 0.3, rel=0.02)
    assert figures["margin_code16_us"] == pytest.approx(2.2 - LINEAR_US - 1e6 * delays[0], rel=0.02)
    assert figures["step_code16_v"] == pytest.approx(1.0, abs=2e-3)


def test_margin_at_a_faster_clock(tmp_path):
    write_run(tmp_path, (0.1e-6, 0.1e-6, 0.1e-6), clock_mhz=5.25)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["ready_us"] == pytest.approx(2.0952, abs=1e-3)
    assert figures["ready_margin_us"] == pytest.approx(2.0952 - LINEAR_US - 0.1, abs=0.01)


@pytest.mark.parametrize("delays", [(0.0, 0.25e-6), (0.25e-6, 0.0)])
def test_named_records_dark_and_light(tmp_path, delays):
    write_run(tmp_path, delays, records=("0", "dark_0"), clock_mhz=5.25)
    code, figures = run_post(tmp_path, "0", "dark_0")
    assert code == 0
    assert figures["margin_code0_us"] == pytest.approx(2.0952 - LINEAR_US - 1e6 * delays[0], abs=0.01)
    assert figures["margin_dark_code0_us"] == pytest.approx(2.0952 - LINEAR_US - 1e6 * delays[1], abs=0.01)
    assert figures["ready_margin_us"] == pytest.approx(2.0952 - LINEAR_US - 0.25, abs=0.01)
    assert "settle_code16_us" not in figures


def test_takes_out_the_droop(tmp_path):
    write_run(tmp_path, (0.0, 0.0, 0.0), droop=-0.7e3)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["droop_code0_mv_per_us"] == pytest.approx(-0.7, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(LINEAR_US, rel=0.01)


# ----------------------------------------------------------------------------
# missing or garbled inputs
# ----------------------------------------------------------------------------

def test_fails_on_a_missing_code(tmp_path):
    write_run(tmp_path, (0.0, 0.0, 0.0))
    (tmp_path / "column_settle_31.txt").unlink()
    code, _ = run_post(tmp_path)
    assert code != 0


def test_fails_on_a_missing_named_record(tmp_path):
    write_run(tmp_path, (0.0,), records=("0",))
    code, _ = run_post(tmp_path, "0", "dark_0")
    assert code != 0


def test_fails_on_a_garbled_record(tmp_path):
    write_run(tmp_path, (0.0, 0.0, 0.0))
    path = tmp_path / "column_settle_0.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, _ = run_post(tmp_path)
    assert code != 0


def test_fails_without_the_run_log(tmp_path):
    write_run(tmp_path, (0.0, 0.0, 0.0), clock_mhz=None)
    code, figures = run_post(tmp_path)
    assert code != 0
    assert "ready_margin_us" not in figures


@pytest.mark.parametrize("log", ["Circuit: column_settle\n",
                                 "clock_mhz = five\n",
                                 "clock_mhz = 0.000000e+00\n",
                                 "clock_mhz = 5.0\nclock_mhz = 5.25\n"])
def test_fails_on_a_missing_or_garbled_clock(tmp_path, log):
    write_run(tmp_path, (0.0, 0.0, 0.0), clock_mhz=None)
    (tmp_path / "run.log").write_text(log)
    code, figures = run_post(tmp_path)
    assert code != 0
    assert "ready_margin_us" not in figures
