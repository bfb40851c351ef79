# ============================================================================
# test_model.py  Known-answer tests of the model, its bench and population
# ============================================================================

import importlib.util
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from hailux import model, population

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def single_pole(unity_hz=1e6, slew=4.17e6, feedback=0.2):
    return model.Loop(dc_gain=1e7, unity_hz=unity_hz, pole2_hz=None, zero_hz=None,
                      feedback=feedback, slew_v_per_s=slew)


def recorded(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, _, value = line.partition("=")
        values[name.strip()] = float(value)
    return values


# ----------------------------------------------------------------------------
# Settling on a known single-pole loop
# ----------------------------------------------------------------------------

def test_closed_form_single_pole_answer():
    # 1 MHz and 4.17 V/us: sinh(1.507) / sinh(1.507e-3) = 1429, over 2 pi 1 MHz
    assert model.single_pole_settle(1e6, 4.17e6, 1.0, 1e-3) == pytest.approx(1.1560e-6, rel=1e-3)


def test_single_pole_settling_matches_closed_form():
    expected = model.single_pole_settle(1e6, 4.17e6, 1.0, 1e-3)
    assert model.settle_time(single_pole(), 1.0, 1e-3, 3e-6) == pytest.approx(expected, rel=5e-3)


def test_single_pole_without_slewing_is_tau_ln_1000():
    fast = single_pole(slew=1e12)
    expected = math.log(1000) / (2 * math.pi * 1e6)
    assert model.settle_time(fast, 1.0, 1e-3, 3e-6) == pytest.approx(expected, rel=5e-3)


def test_halved_slew_rate_is_seen():
    full = model.settle_time(single_pole(), 1.0, 1e-3, 3e-6)
    half = model.settle_time(single_pole(slew=4.17e6 / 2), 1.0, 1e-3, 3e-6)
    assert half > full * 1.08


def test_doubled_unity_frequency_is_seen():
    full = model.settle_time(single_pole(slew=1e12), 1.0, 1e-3, 3e-6)
    fast = model.settle_time(single_pole(unity_hz=2e6, slew=1e12), 1.0, 1e-3, 3e-6)
    assert fast == pytest.approx(full / 2, rel=0.03)


def test_downward_step_settles_alike():
    time, out = model.step_response(single_pole(), -1.0, 3e-6)
    assert out[-1] == pytest.approx(-1.0, abs=1e-5)
    assert np.all(np.diff(out) <= 1e-12)


def test_trim_imbalance_slows_the_rising_slew_on_the_sinking_side():
    mid = model.settle_time(single_pole(slew=2e6), 1.0, 1e-3, 4e-6, imbalance=0.0)
    sinking = model.settle_time(single_pole(slew=2e6), 1.0, 1e-3, 4e-6, imbalance=-0.3)
    sourcing = model.settle_time(single_pole(slew=2e6), 1.0, 1e-3, 4e-6, imbalance=0.3)
    assert sinking > mid * 1.05
    assert sinking > sourcing


def test_left_half_plane_zero_near_crossover_slows_the_dominant_pole():
    plain = model.settle_time(single_pole(slew=1e12), 1.0, 1e-3, 3e-6)
    zero = model.Loop(1e7, 1e6, 1e9, 4e6, 0.2, 1e12)
    assert model.settle_time(zero, 1.0, 1e-3, 3e-6) > plain * 1.1
    with pytest.raises(ValueError):
        model.settle_time(model.Loop(1e7, 1e6, None, 4e6, 0.2, 1e12), 1.0, 1e-3, 3e-6)


# ----------------------------------------------------------------------------
# Against the recorded transistor step
# ----------------------------------------------------------------------------

def recorded_loop(values, feedback=None):
    """The tt loop of the record, or the same OTA with another feedback factor."""
    ratio = 1.0 if feedback is None else feedback / values["feedback"]
    return model.Loop(dc_gain=10 ** (values["loop_dc_gain_db"] / 20) * ratio,
                      unity_hz=values["unity_mhz"] * 1e6 * ratio,
                      pole2_hz=values["pole2_mhz"] * 1e6, zero_hz=values["zero_mhz"] * 1e6,
                      feedback=values["feedback"] if feedback is None else feedback,
                      slew_v_per_s=values["slew_v_per_us"] * 1e6)


def errors_against_record(loop, values):
    model_times = {}
    transistor_times = {}
    # the record's step ran with the half unit in TRIMB
    for code in (16, 6, 26):
        imbalance = model.trim_imbalance_units(code) * values["dac_unit_na"] * 1e-3 / values["tail_ua"]
        model_times[code] = model.settle_time(loop, 1.0, 1e-3, 2.2e-6, imbalance)
        transistor_times[code] = values[f"t_tran_code{code}_us"] * 1e-6
    return bench.settle_error(model_times, transistor_times)[0]


def test_amplify_phase_model_agrees_with_recorded_step():
    values = recorded(CASES / "model_tt.txt")
    assert errors_against_record(recorded_loop(values), values) < 15


def test_reset_phase_feedback_reads_far_off():
    # CF shorted makes X follow OUT, so the feedback factor is one
    values = recorded(CASES / "model_tt.txt")
    wrong = recorded_loop(values, feedback=1.0)
    assert model.crossover(wrong) > 4 * model.crossover(recorded_loop(values))
    assert errors_against_record(wrong, values) > 15


# ----------------------------------------------------------------------------
# Loop measurements
# ----------------------------------------------------------------------------

def test_measured_crossover_of_an_integrator():
    frequency = np.logspace(3, 8, 201)
    assert model.measured_crossover(frequency, 1e6 / (1j * frequency)) == pytest.approx(1e6, rel=1e-3)


def test_measured_crossover_needs_a_fall_through_one():
    frequency = np.logspace(3, 8, 201)
    with pytest.raises(ValueError):
        model.measured_crossover(frequency, np.full(frequency.shape, 0.5))
    with pytest.raises(ValueError):
        model.measured_crossover(frequency[:-1], 1e6 / (1j * frequency))


def test_loop_fit_recovers_pole_and_zero():
    truth = model.Loop(5000, 0.9e6, 6e6, 4e6, 0.17, 5e6)
    frequency = np.logspace(1, 8, 141)
    fitted = model.fit_loop(frequency, model.loop_gain(truth, frequency), 5000, model.crossover(truth))
    assert fitted["unity_hz"] == pytest.approx(0.9e6, rel=0.01)
    assert fitted["pole2_hz"] == pytest.approx(6e6, rel=0.03)
    assert fitted["zero_hz"] == pytest.approx(4e6, rel=0.03)
    assert fitted["rms_db"] < 0.01


def test_loop_fit_needs_points_near_crossover():
    frequency = np.logspace(1, 3, 20)
    with pytest.raises(ValueError):
        model.fit_loop(frequency, 1e6 / (1j * frequency), 5000, 1e6)


def test_crossover_and_margin_of_the_model():
    loop = model.Loop(1e4, 1e6, 1e6, None, 0.2, 1e6)
    assert model.crossover(loop) == pytest.approx(0.786e6, rel=0.01)
    assert model.phase_margin(loop) == pytest.approx(51.8, abs=0.3)


# ----------------------------------------------------------------------------
# Figure and bench parsing
# ----------------------------------------------------------------------------

def test_settle_error_takes_the_worst_code_in_either_order():
    transistor = {"mid": 1.0, "plus20": 2.0}
    assert bench.settle_error({"mid": 1.1, "plus20": 2.6}, transistor)[0] == pytest.approx(30.0)
    assert bench.settle_error({"plus20": 2.6, "mid": 1.1}, transistor)[0] == pytest.approx(30.0)
    assert bench.settle_error({"mid": 0.7, "plus20": 2.2}, transistor)[0] == pytest.approx(30.0)


def test_settle_error_rejects_missing_codes_and_bad_references():
    with pytest.raises(ValueError):
        bench.settle_error({"mid": 1.0}, {"mid": 1.0, "plus20": 1.0})
    with pytest.raises(ValueError):
        bench.settle_error({"mid": 1.0}, {"mid": 0.0})
    with pytest.raises(ValueError):
        bench.settle_error({}, {})


def schematic_netlist():
    return "\n".join((ROOT / "circuits" / f"{name}.spice").read_text()
                     for name in ("ota", "trim_dac", "sc_network"))


def test_netlist_facts_of_the_schematic():
    facts = bench.netlist_facts(schematic_netlist())
    assert facts["tail_units"] == 8
    assert facts["diode_units"] == 1
    assert facts["dac_diode_units"] == 22
    assert facts["sampling_units"] == 4
    assert facts["miller"]["parameters"]["w"] == "18.5"
    assert facts["tail_unit"]["parameters"]["l"] == "4"


def test_netlist_without_miller_capacitor_fails():
    text = re.sub(r"^XCC .*$", "", schematic_netlist(), flags=re.MULTILINE)
    with pytest.raises(bench.BenchError):
        bench.netlist_facts(text)


def test_netlist_with_an_odd_tail_unit_fails():
    text = schematic_netlist().replace("XMT3    TAIL  IB1   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=4",
                                       "XMT3    TAIL  IB1   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=3 l=4")
    assert "w=3 l=4" in text
    with pytest.raises(bench.BenchError):
        bench.netlist_facts(text)


def test_netlist_without_the_dac_fails():
    with pytest.raises(bench.BenchError):
        bench.netlist_facts((ROOT / "circuits" / "ota.spice").read_text())


def test_echoed_value_is_read_once():
    assert bench.echoed("tail_unit_a = 5.07E-07\nother = 1\n", "tail_unit_a") == pytest.approx(5.07e-7)
    with pytest.raises(bench.BenchError):
        bench.echoed("tail_unit_a = \n", "tail_unit_a")
    with pytest.raises(bench.BenchError):
        bench.echoed("tail_unit_a = abc\n", "tail_unit_a")
    with pytest.raises(bench.BenchError):
        bench.echoed("tail_unit_a = 1\ntail_unit_a = 2\n", "tail_unit_a")


def test_step_deck_is_gain_settle_with_the_run_included():
    text = bench.step_deck(Path("/run/header.spice"), Path("/run/cells.spice"))
    lines = text.splitlines()
    assert lines[0].startswith("gain_settle")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "$ROOT" not in text
    assert text.count("tran 1n 2.6e-06") == 3


# ----------------------------------------------------------------------------
# Trim and search
# ----------------------------------------------------------------------------

def test_trim_imbalance_follows_the_dac():
    assert model.trim_imbalance_units(16) == pytest.approx(0.5)
    assert model.trim_imbalance_units(6) == pytest.approx(-19.5)
    assert model.trim_imbalance_units(26) == pytest.approx(20.5)


def test_half_unit_in_trima_adds_one_unit():
    assert model.trim_imbalance_units(16, half=True) == pytest.approx(1.5)
    assert model.trim_imbalance_units(6, half=True) == pytest.approx(-18.5)
    assert model.trim_imbalance_units(26, half=True) == pytest.approx(21.5)


def test_sample_lies_half_a_step_above_the_trial():
    assert model.output_at_code(2.0, 1.6, 16) == pytest.approx(2.0)
    assert model.output_at_code(2.0, 1.6, 16, half=True) == pytest.approx(2.8)
    assert model.output_at_code(2.0, 1.6, 11, half=True) == pytest.approx(2.0 - 4.5 * 1.6)


def test_trim_step_is_proportional_to_absolute_temperature():
    assert model.trim_step_at(2.0, 25, 85) == pytest.approx(2.4025, rel=1e-4)
    assert model.trim_step_at(2.0, 25, -20) == pytest.approx(1.6981, rel=1e-4)


def test_sar_search_of_a_recorded_sample():
    # tt sample 1: 7.35 mV before trim, 1.614 mV a step; code 11 is the last
    # trial below, and the sample lies half a step above it
    code, residual = model.sar_search(np.array([7.3537]), 1.6139, 0.0977)
    assert code[0] == 11
    assert residual[0] == pytest.approx(7.3537 - 4.5 * 1.6139)


def test_sar_search_matches_an_exhaustive_search():
    rng = np.random.default_rng(7)
    offsets = rng.normal(0.0, 12.0, 500)
    code, residual = model.sar_search(offsets, 1.6, 0.1)
    for offset, found, left in zip(offsets, code, residual):
        below = [trial for trial in range(32) if offset + (trial - 16) * 1.6 <= 0.1]
        assert found == (max(below) if below else 0)
        assert left == pytest.approx(offset + (found - 15.5) * 1.6)


def test_sar_residual_is_centred_within_half_a_step():
    offsets = np.linspace(-20.0, 20.0, 4001)
    code, residual = model.sar_search(offsets, 1.6)
    assert np.all(residual <= 0.8 + 1e-9) and np.all(residual > -0.8)
    assert np.max(residual) > 0.75 and np.min(residual) < -0.75
    assert np.mean(residual) == pytest.approx(0.0, abs=0.02)
    assert not np.any(model.beyond_reach(code, residual, 1.6))


def test_sar_residual_centres_on_the_comparator_threshold():
    offsets = np.linspace(-20.0, 20.0, 4001)
    _, residual = model.sar_search(offsets, 1.6, 0.3)
    assert np.all(residual <= 1.1 + 1e-9) and np.all(residual >= -0.5 - 1e-9)
    assert np.mean(residual) == pytest.approx(0.3, abs=0.02)


def test_beyond_reach_at_both_ends():
    code, residual = model.sar_search(np.array([40.0, -40.0, 0.0]), 1.6)
    assert list(code) == [0, 31, 16]
    assert list(model.beyond_reach(code, residual, 1.6)) == [True, True, False]


def test_reach_ends_half_a_step_past_the_end_codes():
    # at 1.6 mV a step the sample reaches pre-trim offsets of -25.6 to 25.6 mV
    offsets = np.array([25.59, 25.61, -25.59, -25.61])
    code, residual = model.sar_search(offsets, 1.6)
    assert list(code) == [0, 0, 31, 31]
    assert list(model.beyond_reach(code, residual, 1.6)) == [False, True, False, True]


def test_gain_error_and_ktc():
    assert model.gain_error(999.0) == pytest.approx(1e-3)
    assert model.closed_loop_gain(4.0, 999.0) == pytest.approx(3.996)
    assert math.sqrt(model.kt_over_c(1e-12, 26.85)) == pytest.approx(64.36e-6, rel=1e-3)


def test_sample_noise_terms():
    terms = model.sample_noise(1e-16, 1e-12, 6e6, 1e6, 0.2, 4.0, 25.0)
    assert terms.reset_ota == pytest.approx(1e-16 * math.pi / 2 * 6e6)
    assert terms.amplify_ota == pytest.approx(1e-16 * 25 * math.pi / 2 * 1e6 / 16)
    assert terms.total == pytest.approx(terms.reset_ktc + terms.reset_ota + terms.amplify_ota)


def test_pretrim_sigma_from_pelgrom():
    pair = model.pelgrom_sigma(10.9e-3, 32, 2)
    assert pair == pytest.approx(1.3625e-3, rel=1e-3)
    assert model.pretrim_sigma(3e-3, 0.0, 1.0, 4e-3, 0.2) == pytest.approx(25e-3)


# ----------------------------------------------------------------------------
# Population
# ----------------------------------------------------------------------------

def write_samples(spec, corner, count, skip=None, garble=None):
    for index in range(1, count + 1):
        if index == skip:
            continue
        folder = spec / "trim_range" / f"{corner}_sample_{index}"
        folder.mkdir(parents=True)
        offset = "abc" if index == garble else f"{index - 5.5:.4f}"
        folder.joinpath("run.log").write_text(f"pre_offset_mv = {offset}\ntrim_step_mv = 1.6\n")
        folder = spec / "comparator_offset" / f"{corner}_sample_{index}"
        folder.mkdir(parents=True)
        folder.joinpath("run.log").write_text(f"offset_signed_mv = {0.1 * index:.3f}\noffset_mv = 0.1\n")


def test_population_reads_every_sample(tmp_path):
    write_samples(tmp_path, "tt", 10)
    measured = population.read_corner(tmp_path, "tt", 10)
    assert measured["pre_offset_mv"].mean() == pytest.approx(0.0)
    assert measured["trim_step_mv"].tolist() == [1.6] * 10
    assert measured["comparator_offset_mv"][-1] == pytest.approx(1.0)


def test_population_fails_on_a_missing_sample(tmp_path):
    write_samples(tmp_path, "tt", 10, skip=7)
    with pytest.raises(population.RunError):
        population.read_corner(tmp_path, "tt", 10)


def test_population_fails_on_a_garbled_sample(tmp_path):
    write_samples(tmp_path, "tt", 10, garble=3)
    with pytest.raises(population.RunError):
        population.read_corner(tmp_path, "tt", 10)


def decision_log(offset, levels, comps, codes=(16, 8, 12, 14, 15)):
    lines = [f"offset_mv = {abs(offset)}", f"offset_signed_mv = {offset}"]
    for bit, code, level, comp in zip((4, 3, 2, 1, 0), codes, levels, comps):
        lines += [f"bit{bit}_code = {code}", f"bit{bit}_out_mv = {level}", f"bit{bit}_comp = {comp}"]
    return "\n".join(lines) + "\n"


def test_calibrated_offsets_are_read_and_a_missing_one_fails(tmp_path):
    for index in (1, 2):
        folder = tmp_path / "calibrate" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        folder.joinpath("post.log").write_text(decision_log(-index - 0.5, [8, -4, 2, 0.5, -0.3], [1, 0, 1, 1, 0]))
    assert population.read_calibrated(tmp_path, "tt", 2).tolist() == [-1.5, -2.5]
    assert population.read_calibrations(tmp_path, "tt", 2)[0]["bit2_out_mv"] == 2.0
    with pytest.raises(population.RunError):
        population.read_calibrated(tmp_path, "tt", 3)


def test_calibrations_without_decisions_fail(tmp_path):
    folder = tmp_path / "calibrate" / "tt_sample_1"
    folder.mkdir(parents=True)
    folder.joinpath("post.log").write_text("offset_mv = 0.5\noffset_signed_mv = -0.5\n")
    with pytest.raises(population.RunError):
        population.read_calibrations(tmp_path, "tt", 1)


def calibration(offset, levels, comps):
    row = {"offset_signed_mv": offset}
    for bit, code, level, comp in zip((4, 3, 2, 1, 0), (16, 8, 12, 14, 15), levels, comps):
        row.update({f"bit{bit}_code": code, f"bit{bit}_out_mv": level, f"bit{bit}_comp": comp})
    return row


def test_threshold_bracket_from_the_decisions():
    row = calibration(0.0, [8.0, -4.0, 2.0, 0.5, -0.3], [1, 0, 1, 1, 0])
    assert population.threshold_bracket(row) == (-0.3, 0.5)
    row = calibration(0.0, [8.0, -4.0, 2.0, -0.5, 0.3], [1, 0, 1, 1, 0])
    assert population.threshold_bracket(row) == (-0.5, 0.3)
    row = calibration(0.0, [8.0, 4.0, 2.0, 1.0, 0.5], [1, 1, 1, 1, 1])
    assert population.threshold_bracket(row) == (-np.inf, 0.5)


def test_threshold_fit_finds_a_known_spread():
    rng = np.random.default_rng(3)
    thresholds = rng.normal(0.4, 0.25, 400)
    levels = rng.uniform(-1.5, 1.5, (400, 2))
    brackets = []
    for threshold, (first, second) in zip(thresholds, levels):
        low, high = -np.inf, np.inf
        for level in (first, second):
            if level > threshold:
                high = min(high, level)
            else:
                low = max(low, level)
        brackets.append((low, high))
    mean, sigma = population.fit_threshold(brackets)
    assert mean == pytest.approx(0.4, abs=0.05)
    assert sigma == pytest.approx(0.25, rel=0.25)


def test_channel_errors_of_known_searches():
    step = 1.6
    rows = []
    for index, threshold in enumerate((0.5, 0.2, 0.0, 0.4)):
        codes = np.array([16, 8, 12, 14, 15])
        levels = (codes - 15) * step + 0.1 * index
        comps = [int(level > threshold) for level in levels]
        rows.append(calibration(levels[-1] + 0.8 + 0.05 * index if comps[-1] == 0 else 0.0,
                                list(levels), comps))
    errors = population.channel_errors(rows)
    assert errors.trial_sigma == pytest.approx(0.0, abs=1e-9)
    kept = [row for row in rows if row["bit0_comp"] == 0]
    assert len(kept) >= 2
    shifts = [row["offset_signed_mv"] - row["bit0_out_mv"] for row in kept]
    assert errors.half_shift.mean == pytest.approx(np.mean(shifts))
    assert -1.6 < errors.threshold_mean < 1.6


def test_channel_errors_need_two_kept_last_trials():
    rows = [calibration(0.0, [8.0, -4.0, 2.0, 0.5, 0.3], [1, 0, 1, 1, 1]) for _ in range(3)]
    rows.append(calibration(0.5, [8.0, -4.0, 2.0, 0.5, -0.3], [1, 0, 1, 1, 0]))
    with pytest.raises(population.RunError):
        population.channel_errors(rows)


def test_outside_the_model_range_in_either_order():
    measured = {"pre_offset_mv": np.array([-2.0, 0.0, 2.0, 4.0]),
                "trim_step_mv": np.array([1.6] * 4),
                "comparator_offset_mv": np.array([0.0] * 4)}
    columns = population.populate("tt", measured, columns=5000, rng=np.random.default_rng(1))
    assert population.outside(columns, [0.1, -0.2]) == []
    assert population.outside(columns, [0.1, 2.5]) == [2.5]
    assert population.outside(columns, [-2.5, 0.1]) == [-2.5]


def test_transistor_samples_lie_inside_the_model_population():
    inputs = json.loads((ROOT / "tests" / "cases" / "population_inputs.json").read_text())
    for population_of_corner in population.build(inputs["corners"]):
        assert population.outside(population_of_corner, population_of_corner.transistor_offsets) == [], \
            population_of_corner.corner


def test_population_statistics():
    measured = {"pre_offset_mv": np.array([-2.0, 0.0, 2.0, 4.0]),
                "trim_step_mv": np.array([1.6, 1.6, 1.6, 1.6]),
                "comparator_offset_mv": np.array([0.0, 0.0, 0.0, 0.0])}
    columns = population.populate("tt", measured, columns=20000, rng=np.random.default_rng(1))
    assert columns.samples.mean == pytest.approx(1.0)
    assert columns.samples.sigma == pytest.approx(2.582, rel=1e-3)
    assert np.mean(columns.before) == pytest.approx(1.0, abs=0.05)
    assert np.std(columns.before) == pytest.approx(2.582, rel=0.02)
    assert np.mean(columns.after) == pytest.approx(0.0, abs=0.03)
    assert np.all(np.abs(columns.after) <= 0.8 + 1e-9)
    assert columns.beyond_share == 0.0


def test_spread_worst_keeps_sign_in_either_order():
    assert population.spread([1.0, -3.0, 2.0]).worst == -3.0
    assert population.spread([2.0, -3.0, 1.0][::-1]).worst == -3.0
    assert population.spread([-1.0, 3.0]).worst == 3.0


def test_mismatch_plan_of_the_configuration():
    corners, samples = population.mismatch_plan(ROOT / "signoff" / "hailux.toml", ROOT)
    assert corners == ["tt", "ss_cold", "ff_hot", "fs_hot"]
    assert samples == 20
