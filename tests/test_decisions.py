# ============================================================================
# test_decisions.py  Known-answer tests of the search's decisions
# ============================================================================

import numpy as np
import pytest

from hailux.sample import TRIM_BITS, decision_errors, sar_decisions
from hailux.waveform import WaveformError

VDD = 1.8
VCM = 0.3
STEP = 1.6e-3


def search_columns(time, level_of_code, threshold=0.0, first=3.8e-6, period=1e-6, width=0.2e-6):
    """OUT, VCM, LATCH, COMP and D0 to D4 of a five-bit search.

    OUT - VCM is level_of_code(code) for the code on D0 to D4 at each time.
    The comparator decides at each rise of LATCH, COMP high when OUT - VCM
    lies above `threshold`, and the controller clears the bit when COMP is
    high and sets the next one, 5 ns after LATCH falls.
    """
    codes = np.zeros_like(time, dtype=int)
    latch = np.zeros_like(time)
    comp = np.zeros_like(time)
    code = 1 << (TRIM_BITS - 1)
    codes[:] = code
    for index in range(TRIM_BITS):
        bit = TRIM_BITS - 1 - index
        rise = first + index * period
        fall = rise + width
        latch[(time >= rise) & (time < fall)] = VDD
        high = level_of_code(code) > threshold
        comp[time >= rise + 20e-9] = VDD if high else 0.0
        if high:
            code &= ~(1 << bit)
        if bit > 0:
            code |= 1 << (bit - 1)
        codes[time >= fall + 5e-9] = code
    columns = {"v(out)": VCM + np.array([level_of_code(value) for value in codes]),
               "v(vcm)": np.full_like(time, VCM), "v(latch)": latch, "v(comp)": comp}
    for bit in range(TRIM_BITS):
        columns[f"v(d{bit})"] = np.where(codes >> bit & 1, VDD, 0.0)
    return columns


def linear(final, step=STEP, below=0.5):
    """OUT - VCM that rises by `step` a code and lies `below` a step under VCM at `final`."""
    return lambda code: step * (code - final - below)


def record(level_of_code, **options):
    time = np.linspace(0.0, 10e-6, 20001)
    return {"time": time, **search_columns(time, level_of_code, **options)}


# ----------------------------------------------------------------------------
# sar_decisions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("final", [0, 13, 22, 31])
def test_decisions_follow_the_search(final):
    decisions = sar_decisions(record(linear(final)), VDD / 2)
    assert [decision["bit"] for decision in decisions] == [4, 3, 2, 1, 0]
    assert decisions[0]["code"] == 16
    for decision in decisions:
        assert decision["level"] == pytest.approx(linear(final)(decision["code"]), abs=1e-9)
        assert decision["comp"] == (decision["level"] > 0)
    last = decisions[-1]
    assert last["code"] - (1 if last["comp"] else 0) == final


def test_decisions_read_the_level_at_the_rise_of_latch():
    table = record(linear(22))
    drift = 5e-3 * (table["time"] > 3.8e-6 + 1e-9)      # OUT moves just after the first latch
    table["v(out)"] = table["v(out)"] + drift
    decisions = sar_decisions(table, VDD / 2)
    assert decisions[0]["level"] == pytest.approx(linear(22)(16), abs=1e-9)


def test_decisions_fail_when_comp_disagrees_with_the_controller():
    table = record(linear(22))
    table["v(comp)"] = VDD - table["v(comp)"]
    with pytest.raises(WaveformError):
        sar_decisions(table, VDD / 2)


def test_decisions_need_five_latches():
    table = record(linear(22))
    table["v(latch)"][table["time"] > 7e-6] = 0.0
    with pytest.raises(WaveformError):
        sar_decisions(table, VDD / 2)


# ----------------------------------------------------------------------------
# decision_errors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("step", [1.5e-3, 1.9e-3])
def test_step_of_the_trials_and_no_error_for_a_true_comparator(step):
    decisions = sar_decisions(record(linear(13, step=step)), VDD / 2)
    found, errors = decision_errors(decisions)
    assert found == pytest.approx(step, rel=1e-6)
    assert errors == [0.0] * TRIM_BITS


def test_step_ignores_a_constant_shift_of_the_trials():
    decisions = sar_decisions(record(linear(13, below=0.2)), VDD / 2)
    shifted = [dict(decision, level=decision["level"] - STEP / 2) for decision in decisions]
    assert decision_errors(shifted)[0] == pytest.approx(decision_errors(decisions)[0], rel=1e-9)


def test_error_of_a_comparator_that_decides_high_below_vcm():
    # The trials lie 0.3 steps below VCM at 13 and 0.7 above at 14. A
    # threshold 0.5 steps below VCM takes the trial at 13 for high.
    decisions = sar_decisions(record(linear(13, below=0.3), threshold=-0.5 * STEP), VDD / 2)
    step, errors = decision_errors(decisions)
    wrong = [decision for decision, error in zip(decisions, errors) if error > 0]
    assert [decision["code"] for decision in wrong] == [13]
    assert wrong[0]["comp"]
    assert max(errors) / step == pytest.approx(0.3, rel=1e-6)


def test_error_of_a_comparator_that_decides_low_above_vcm():
    decisions = sar_decisions(record(linear(13, below=0.8), threshold=0.5 * STEP), VDD / 2)
    step, errors = decision_errors(decisions)
    wrong = [decision for decision, error in zip(decisions, errors) if error > 0]
    assert [decision["code"] for decision in wrong] == [14]
    assert not wrong[0]["comp"]
    assert max(errors) / step == pytest.approx(0.2, rel=1e-6)


def test_a_decision_exactly_at_vcm_has_no_error():
    decisions = [{"code": 16, "level": 0.0, "comp": True}, {"code": 8, "level": -8 * STEP, "comp": False}]
    assert decision_errors(decisions)[1] == [0.0, 0.0]


def test_step_needs_two_codes():
    decisions = [{"code": 16, "level": 1e-3, "comp": True}, {"code": 16, "level": 2e-3, "comp": True}]
    with pytest.raises(WaveformError):
        decision_errors(decisions)


def test_step_must_rise_with_the_code():
    decisions = [{"code": 16, "level": -1e-3, "comp": False}, {"code": 24, "level": -9e-3, "comp": False}]
    with pytest.raises(WaveformError):
        decision_errors(decisions)
