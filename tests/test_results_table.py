# ============================================================================
# test_results_table.py  Datasheet form of the results table
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

CONFIG = """\
[[corner]]
name = "tt"
vdd = 1.8

[[corner]]
name = "ss_cold"
vdd = 1.62

[[corner]]
name = "ff_hot"
vdd = 1.98

[library]
cells = ["ota", "comparator"]

[[cell]]
name   = "ota"
layout = "build/layout/ota.gds"

[[cell]]
name = "comparator"

[[spec]]
name   = "gain"
figure = "ota_ac.dc_gain_db"
min    = 78
unit   = "dB"
about  = "open-loop gain"

[[spec]]
name    = "offset"
figure  = "calibrate.offset_mv"
max     = 10
unit    = "mV"
samples = 2
about   = "offset after calibration"

[[spec]]
name   = "agreement"
figure = "model.settle_error_pct"
max    = 15
unit   = "%"
about  = "model against transistors"
"""

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain | at least 78 | 80 | dB | ss_cold | 80 | 90 | met on the schematic |
| offset after calibration | at most 10 | 4 | mV | ff_hot sample 2 | 0.5 | 4 | met on the schematic |
| model against transistors | at most 15 |  | % |  |  |  | not measured |
"""

# Corner figures differ, so least and greatest are told apart from typical
# and from each other. The samples come in both orders.
VALUES = """\
row,where,value,unit,netlist
gain,tt,85,dB,schematic
gain,ss_cold,80,dB,schematic
gain,ff_hot,90,dB,schematic
offset,tt sample 1,3,mV,schematic
offset,tt sample 2,-1,mV,schematic
offset,ss_cold sample 1,0.5,mV,schematic
offset,ss_cold sample 2,2,mV,schematic
offset,ff_hot sample 1,1,mV,schematic
offset,ff_hot sample 2,4,mV,schematic
"""


def load_script():
    spec = importlib.util.spec_from_file_location("results_table", ROOT / "doc" / "results_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


results_table = load_script()


def make_run(tmp_path, values=VALUES, cells=("ota", "comparator")):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "table.md").write_text(TABLE)
    (spec / "values.csv").write_text(values)
    for bench in ("ota_ac", "calibrate"):
        folder = spec / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("".join(f".subckt {cell} A B\n.ends\n" for cell in cells))
    return spec, config


def rows_of(output):
    lines = output.strip().splitlines()[2:]
    return {cells[0]: cells for cells in ([cell.strip() for cell in line.strip("|").split("|")] for line in lines)}


# ----------------------------------------------------------------------------
# Least, typical and greatest
# ----------------------------------------------------------------------------

def test_least_typical_greatest_of_the_corner_figures(tmp_path, capsys):
    spec, config = make_run(tmp_path)
    results_table.main(spec, config, datasheet=True)
    rows = rows_of(capsys.readouterr().out)

    assert rows["gain"][3:6] == ["80", "85", "90"]
    assert rows["offset"][3:6] == ["2", "3", "4"]
    assert rows["agreement"][3:6] == ["", "", ""]
    assert rows["agreement"][-1] == "not measured"


def test_spread_in_both_orders():
    for order in (("tt", "ss_cold", "ff_hot"), ("ff_hot", "ss_cold", "tt")):
        figures = {"tt": 5.0, "ss_cold": 2.0, "ff_hot": 7.0}
        by_corner = {corner: figures[corner] for corner in order}
        assert results_table.spread(by_corner) == (2.0, 5.0, 7.0)
    assert results_table.spread({"tt": None, "ff_hot": 3.0}) == (3.0, None, 3.0)


# ----------------------------------------------------------------------------
# Source mark
# ----------------------------------------------------------------------------

def test_source_mark_from_the_run(tmp_path, capsys):
    spec, config = make_run(tmp_path)
    drawn = results_table.drawn_cells(config)
    assert drawn == {"ota"}
    assert results_table.source_mark("ota_ac", spec, drawn, {"schematic"}) == "S+X"
    assert results_table.source_mark("ota_ac", spec, set(), {"schematic"}) == "S"
    assert results_table.source_mark("ota_ac", spec, {"ota", "comparator"}, {"schematic"}) == "X"
    assert results_table.source_mark("ota_ac", spec, set(), {"layout"}) == "X"
    assert results_table.source_mark("model", spec, drawn, {"schematic"}) == "M"


def test_readme_form_keeps_the_worst_at_each_corner(tmp_path, capsys):
    spec, config = make_run(tmp_path)
    results_table.main(spec, config)
    rows = rows_of(capsys.readouterr().out)
    assert rows["gain"][3:6] == ["85", "80", "90"]
    assert rows["offset"][3:6] == ["3", "2", "4"]


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_values_fail(tmp_path):
    spec, config = make_run(tmp_path)
    (spec / "values.csv").unlink()
    with pytest.raises(results_table.TableError):
        results_table.main(spec, config, datasheet=True)


def test_garbled_value_fails(tmp_path):
    spec, config = make_run(tmp_path, values=VALUES.replace("80,dB", "eighty,dB"))
    with pytest.raises(results_table.TableError):
        results_table.main(spec, config, datasheet=True)


def test_short_record_fails(tmp_path):
    spec, config = make_run(tmp_path, values=VALUES + "gain,tt\n")
    with pytest.raises(results_table.TableError):
        results_table.main(spec, config, datasheet=True)


def test_missing_cells_of_a_measured_bench_fail(tmp_path):
    spec, config = make_run(tmp_path)
    (spec / "calibrate" / "tt" / "cells.spice").unlink()
    with pytest.raises(results_table.TableError):
        results_table.main(spec, config, datasheet=True)


# ----------------------------------------------------------------------------
# Model form
# ----------------------------------------------------------------------------

def model_printout(error_pct):
    figures = {name: 1.0 for name, _ in results_table.MODEL_FIGURES}
    figures["t_tran_code16_us"] = 1.25
    figures["t_model_code16_us"] = 1.3
    figures["settle_error_pct"] = error_pct
    return "".join(f"{name} = {value}\n" for name, value in figures.items()) + "noise_model_uv = 217.7\n"


def add_model_logs(spec, errors):
    for corner, error in errors.items():
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(model_printout(error))


def test_model_form_reads_each_corner(tmp_path, capsys):
    spec, config = make_run(tmp_path)
    add_model_logs(spec, {"tt": 8.1, "ss_cold": 5.7, "ff_hot": 11.4})
    results_table.main(spec, config, model=True)
    rows = rows_of(capsys.readouterr().out)

    assert list(rows) == ["tt", "ss_cold", "ff_hot"]
    assert rows["tt"][1:3] == ["1.25", "1.3"]
    assert rows["ff_hot"][7] == "11.4"
    assert rows["ss_cold"][7] == "5.7"


def test_model_form_fails_on_a_missing_corner(tmp_path):
    spec, config = make_run(tmp_path)
    add_model_logs(spec, {"tt": 8.1, "ss_cold": 5.7})
    with pytest.raises(results_table.TableError):
        results_table.main(spec, config, model=True)


def test_model_form_fails_on_a_garbled_figure(tmp_path):
    spec, config = make_run(tmp_path)
    add_model_logs(spec, {"tt": 8.1, "ss_cold": 5.7, "ff_hot": 11.4})
    log = spec / "model" / "ff_hot" / "command.log"
    log.write_text(log.read_text().replace("settle_error_pct = 11.4", "settle_error_pct = nan%"))
    with pytest.raises(results_table.TableError):
        results_table.main(spec, config, model=True)


def test_status_of_a_description_with_escaped_pipes(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(TABLE + "| worst \\|a / b - 1\\| over the outputs | at most 10 | 4.5 | % | ff_hot | 0.9 | 4.5 | met on the schematic |\n")
    found = results_table.statuses(table)
    assert found["worst |a / b - 1| over the outputs"] == "met on the schematic"
    assert found["open-loop gain"] == "met on the schematic"
    assert found["model against transistors"] == "not measured"


# ----------------------------------------------------------------------------
# Pipes within a cell
# ----------------------------------------------------------------------------

RATIO_ROW = """
[[spec]]
name   = "ratio"
figure = "ota_ac.ratio_pct"
max    = 10
unit   = "%"
about  = "worst |a / b - 1| over the outputs"
"""

RATIO_STATUS = ("| worst \\|a / b - 1\\| over the outputs | at most 10 | 4.5 | % | ff_hot | 2.5 | 4.5 "
                "| met on the schematic |\n")


def cells_of(line):
    return [cell.strip() for cell in results_table.CELL_RULE.split(line.strip().strip("|"))]


def test_pipes_in_a_description_are_escaped_on_writing(tmp_path, capsys):
    spec, config = make_run(tmp_path, values=VALUES + "ratio,tt,2.5,%,schematic\nratio,ff_hot,4.5,%,schematic\n")
    config.write_text(CONFIG + RATIO_ROW)
    (spec / "table.md").write_text(TABLE + RATIO_STATUS)

    for form in ({"datasheet": True}, {}):
        results_table.main(spec, config, **form)
        lines = capsys.readouterr().out.strip().splitlines()
        ratio = next(line for line in lines if line.startswith("| ratio |"))
        assert len(cells_of(ratio)) == len(cells_of(lines[0]))
        assert ratio.count("|") - ratio.count("\\|") == len(cells_of(lines[0])) + 1
        assert cells_of(ratio)[-1] == "met on the schematic"
        assert "4.5" in cells_of(ratio)
