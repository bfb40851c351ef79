# ============================================================================
# records.py  Known records written as ngspice wrdata tables
# ============================================================================

import numpy as np


def write_table(path, columns):
    """Write {name: values} as wrdata does with wr_vecnames and wr_singlescale."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
