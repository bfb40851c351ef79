# ============================================================================
# test_generated.py  Generated netlist lines match their generator
# ============================================================================

import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
UNIT_NAME = re.compile(r"^(XMD\d+|XMR\d+|XMN\d+|XMB\d_\d+|XMS[AB]\d+)\s")


def load_generator():
    spec = importlib.util.spec_from_file_location("trim_dac_units", ROOT / "circuits" / "trim_dac_units.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_trim_dac_unit_lines_are_the_generator_output():
    netlist = (ROOT / "circuits" / "trim_dac.spice").read_text().splitlines()
    units = [line for line in netlist if UNIT_NAME.match(line)]
    assert units == load_generator().unit_lines()


def test_trim_dac_has_31_steered_units():
    lines = load_generator().unit_lines()
    assert sum(1 for line in lines if line.startswith("XMB")) == 31
