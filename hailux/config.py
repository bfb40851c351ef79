# ============================================================================
# config.py  Entries of a sign-off configuration and the files it includes
# ============================================================================

import tomllib
from pathlib import Path


def entries(config, key, root="."):
    """Every entry under `key` of a configuration and its includes, in order.

    The included files' entries come first, as in the configuration. Include
    paths are taken from `root`, the project's root.
    """
    data = tomllib.loads(Path(config).read_text())
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    found = []
    for include in includes:
        found += entries(Path(root) / include, key, root)
    return found + data.get(key, [])
