# ============================================================================
# waveform.py  Reader for ngspice wrdata tables
# ============================================================================

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file is missing, garbled or cannot answer the question."""


def read_wrdata(path):
    """Read a table written with wr_singlescale and wr_vecnames set.

    Returns a dict of numpy arrays keyed by the header names.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")

    names = lines[0].split()
    if names[0] != "time" and names[0] != "frequency":
        raise WaveformError(f"{path}: header does not start with the scale (set wr_vecnames and wr_singlescale)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
        rows.append(values)

    table = np.array(rows)
    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        raise WaveformError(f"{path}: scale is not monotonic")
    return {name: table[:, column] for column, name in enumerate(names)}


def column(table, name):
    """One vector of a table, by its ngspice name, case-insensitive."""
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise WaveformError(f"no vector {name!r} in table (have {', '.join(table)})")
