# ============================================================================
# test_decisions.py  Known-answer tests of the search's decisions
# ============================================================================

import numpy as np
import pytest

from hailux.sample import TRIM_BITS, decision_errors, first_trial_distance, sample_above_trial, sar_decisions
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


# ----------------------------------------------------------------------------
# first_trial_distance
# ----------------------------------------------------------------------------

# Trials of a search that ends on code 22 visit 16, 24, 20, 22 and 23. This
# scatter of the later four is orthogonal to a line over their codes, so
# their fit passes exactly through the unscattered line.
SCATTER = {24: 0.2e-3, 20: 0.2e-3, 22: -0.4e-3, 23: 0.0}


def scattered(first_shift, final=22):
    line = linear(final)
    return lambda code: line(code) + (first_shift if code == 16 else SCATTER.get(code, 0.0))


@pytest.mark.parametrize("shift", [-0.8e-3, 0.5e-3, 0.0])
def test_first_trial_against_the_line_of_scattered_later_trials(shift):
    decisions = sar_decisions(record(scattered(shift)), VDD / 2)
    assert [decision["code"] for decision in decisions] == [16, 24, 20, 22, 23]
    assert first_trial_distance(decisions) == pytest.approx(shift, abs=1e-9)


def test_first_trial_distance_ignores_the_step_and_a_common_shift():
    decisions = sar_decisions(record(scattered(-0.8e-3)), VDD / 2)
    moved = [dict(decision, level=2 * decision["level"] - 1e-3) for decision in decisions]
    assert first_trial_distance(moved) == pytest.approx(-1.6e-3, abs=1e-9)


def test_first_trial_distance_needs_five_decisions():
    decisions = sar_decisions(record(scattered(-0.8e-3)), VDD / 2)
    with pytest.raises(WaveformError):
        first_trial_distance(decisions[:4])
    with pytest.raises(WaveformError):
        first_trial_distance(decisions[1:])


@pytest.mark.parametrize("garble", [
    lambda decisions: [{key: value for key, value in decision.items() if key != "level"}
                       for decision in decisions],
    lambda decisions: [dict(decision, level=float("nan")) if decision["bit"] == 2 else decision
                       for decision in decisions],
    lambda decisions: decisions[::-1],
    lambda decisions: [dict(decision, code=12) if decision["bit"] == 4 else decision
                       for decision in decisions],
    lambda decisions: [dict(decision, code=20) if decision["bit"] < 4 else decision
                       for decision in decisions],
])
def test_first_trial_distance_fails_on_a_garbled_record(garble):
    decisions = sar_decisions(record(scattered(-0.8e-3)), VDD / 2)
    with pytest.raises(WaveformError):
        first_trial_distance(garble(decisions))


# ----------------------------------------------------------------------------
# sample_above_trial
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("final, kept", [(22, 22), (13, 13), (16, 16)])
def test_sample_above_the_trial_at_the_final_code(final, kept):
    decisions = sar_decisions(record(linear(final)), VDD / 2)
    trial = next(decision for decision in decisions if decision["code"] == kept)
    assert not trial["comp"]
    level = linear(final)(final) + 0.6 * STEP
    assert sample_above_trial(decisions, final, level) == pytest.approx(0.6 * STEP, abs=1e-9)
    assert sample_above_trial(decisions, final, trial["level"] - 0.2e-3) == pytest.approx(-0.2e-3, abs=1e-9)


def test_sample_above_trial_needs_the_sample_on_that_trial_code():
    decisions = sar_decisions(record(linear(22)), VDD / 2)
    with pytest.raises(WaveformError):
        sample_above_trial(decisions, 23, 0.0)


def test_sample_above_trial_needs_a_trial_decided_low():
    decisions = sar_decisions(record(linear(0)), VDD / 2)
    assert all(decision["comp"] for decision in decisions)
    with pytest.raises(WaveformError):
        sample_above_trial(decisions, 0, 0.0)


def test_sample_above_trial_fails_on_a_missing_level():
    decisions = sar_decisions(record(linear(22)), VDD / 2)
    with pytest.raises(WaveformError):
        sample_above_trial(decisions, 22, float("nan"))
