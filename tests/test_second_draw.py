# ============================================================================
# test_second_draw.py  Record of the second draw on a known run
# ============================================================================

import importlib.util
import statistics
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

_spec = importlib.util.spec_from_file_location("second_draw", ROOT / "doc" / "second_draw.py")
second_draw = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(second_draw)

CORNERS = second_draw.CORNERS


def offsets_of(corner):
    # ff_hot leans high, and its worst sample is negative
    base = {"tt": 0.05, "ss_cold": -0.1, "ff_hot": 0.65, "fs_hot": 0.2}[corner]
    values = [round(base + 0.3 * ((index % 5) - 2), 4) for index in range(20)]
    if corner == "ff_hot":
        values[7] = -1.9
    return values


def first_of(corner):
    return {"tt": -0.05, "ss_cold": 0.1, "ff_hot": -0.31, "fs_hot": 0.02}[corner]


def write_run(folder, offsets=offsets_of, first=first_of, skip_log=None, first_sample=10001, drop=None):
    spec = folder / "spec"
    lines = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        values = offsets(corner)
        for index, value in enumerate(values, start=first_sample):
            if (corner, index) == drop:
                continue
            log = spec / "calibrate" / f"{corner}_sample_{index}" / "post.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            if (corner, index) != skip_log:
                log.write_text(f"offset_mv = {abs(value):.4g}\noffset_signed_mv = {value:.4g}\n")
            lines.append(f"offset_after_cal,{corner} sample {index},{abs(float(f'{value:.4g}'))},mV,layout")
        mean = statistics.fmean(float(f"{value:.4g}") for value in values)
        lines.append(f"offset_after_cal_mean,\"{corner}, mean of 20 samples\",{mean!r},mV,layout")
        lines.append(f"first_trial_mean,\"{corner}, mean of 20 samples\",{first(corner)},mV,layout")
    (spec / "values.csv").write_text("\n".join(lines) + "\n")


def test_record_gives_mean_sigma_and_signed_worst(tmp_path):
    write_run(tmp_path)
    figures = {corner: second_draw.corner_figures(tmp_path / "spec", second_draw.read_values(
        tmp_path / "spec" / "values.csv"), corner) for corner in CORNERS}
    ff = offsets_of("ff_hot")
    assert figures["ff_hot"]["mean"] == pytest.approx(statistics.fmean(ff), abs=1e-9)
    assert figures["ff_hot"]["sigma"] == pytest.approx(statistics.stdev(ff), abs=1e-9)
    assert figures["ff_hot"]["worst"] == pytest.approx(-1.9)
    assert figures["ff_hot"]["first"] == pytest.approx(-0.31)
    assert figures["tt"]["worst"] == pytest.approx(0.65)


def test_record_says_where_a_corner_misses(tmp_path):
    write_run(tmp_path)
    output = tmp_path / "second_draw.rst"
    assert second_draw.main([str(tmp_path), "--seed", "3", "--output", str(output)]) == 0
    text = " ".join(output.read_text().split())
    mean_ff = statistics.fmean(offsets_of("ff_hot"))
    assert f"misses -0.37 to +0.37 mV at ff_hot ({mean_ff:+.3f} mV)." in text
    assert "misses -0.20 to +0.20 mV at ff_hot (-0.310 mV)." in text
    assert "seed 3" in text
    assert "tt (" not in text


def test_record_fails_on_a_missing_sample(tmp_path):
    write_run(tmp_path, skip_log=("fs_hot", 10012))
    assert second_draw.main([str(tmp_path), "--seed", "3", "--output", str(tmp_path / "out.rst")]) != 0
    assert not (tmp_path / "out.rst").exists()


def test_record_fails_on_a_corner_short_of_samples(tmp_path):
    write_run(tmp_path, drop=("ss_cold", 10005))
    assert second_draw.main([str(tmp_path), "--seed", "3", "--output", str(tmp_path / "out.rst")]) != 0


def test_record_reads_the_fixed_draw_numbering(tmp_path):
    write_run(tmp_path, first_sample=1)
    assert second_draw.main([str(tmp_path), "--seed", "3", "--output", str(tmp_path / "out.rst")]) == 0


def test_record_fails_when_the_samples_disagree_with_the_judged_mean(tmp_path):
    write_run(tmp_path)
    values = (tmp_path / "spec" / "values.csv").read_text()
    (tmp_path / "spec" / "values.csv").write_text(
        values.replace("first_trial_mean", "ignored", 1).replace(
            "offset_after_cal_mean,\"tt, mean of 20 samples\",", "offset_after_cal_mean,\"tt, mean of 20 samples\",1"))
    assert second_draw.main([str(tmp_path), "--seed", "3", "--output", str(tmp_path / "out.rst")]) != 0


def test_record_fails_without_values(tmp_path):
    write_run(tmp_path)
    (tmp_path / "spec" / "values.csv").unlink()
    assert second_draw.main([str(tmp_path), "--seed", "3", "--output", str(tmp_path / "out.rst")]) != 0


def test_record_fails_on_a_garbled_value(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "spec" / "values.csv"
    path.write_text(path.read_text().replace("-0.31", "x"))
    assert second_draw.main([str(tmp_path), "--seed", "3", "--output", str(tmp_path / "out.rst")]) != 0
