# ============================================================================
# records.py  Known records written as ngspice wrdata tables
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def write_table(path, columns):
    """Write {name: values} as wrdata does with wr_vecnames and wr_singlescale."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def run_script(script, folder, vdd, *arguments):
    """Run a post script on a folder as signoff would, and return its exit
    status and the figures it printed as {name: value}."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    result = subprocess.run([sys.executable, str(script), *arguments], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures
