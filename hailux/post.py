# ============================================================================
# post.py  Shared helpers for the benches' post scripts
# ============================================================================

import math
import os
import re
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


class PrintoutError(ValueError):
    """A figure is missing from a printout, printed twice, or not a number."""


def printed(text, name):
    """The one finite number that a printout gives as 'name = number'."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise PrintoutError(f"{len(values)} lines of {name}, expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise PrintoutError(f"{name} is not a number: {values[0]!r}") from None
    if not math.isfinite(value):
        raise PrintoutError(f"{name} is not finite: {values[0]!r}")
    return value


def printed_in(path, names):
    """The figures that a printout file gives, as {name: number}."""
    path = Path(path)
    if not path.is_file():
        raise PrintoutError(f"{path}: missing")
    text = path.read_text()
    try:
        return {name: printed(text, name) for name in names}
    except PrintoutError as error:
        raise PrintoutError(f"{path}: {error}") from None
