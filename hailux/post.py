# ============================================================================
# post.py  Shared helpers for the benches' post scripts
# ============================================================================

import os
import sys
from pathlib import Path


def run_dir():
    """The bench run's folder, which signoff names in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set, so there is no run to read")
    return Path(folder)


def supply():
    """The corner's supply voltage, from SIGNOFF_VDD."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit("SIGNOFF_VDD is not set to a number")


def report(name, value, digits=4):
    """Print one figure as signoff reads it."""
    print(f"{name} = {value:.{digits}g}")
