# ----------------------------------------------------------------------
#  rowcells.py             Row cells of a sign-off configuration
# ----------------------------------------------------------------------

import pathlib
import tomllib


class ConfigError(Exception):
    pass


def _merge(into, extra):
    for key, value in extra.items():
        if key not in into:
            into[key] = value
        elif isinstance(into[key], list) and isinstance(value, list):
            into[key] = into[key] + value
        elif isinstance(into[key], dict) and isinstance(value, dict):
            _merge(into[key], value)
        else:
            raise ConfigError(f"key {key} is set twice")


def load(path, root=None):
    path = pathlib.Path(path)
    root = pathlib.Path(root) if root else path.resolve().parent.parent
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise ConfigError(f"{path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}")

    includes = config.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for name in includes:
        _merge(config, load(root / name, root))
    return config


def row_cells(path):
    """Names of the configuration's row cells, in its order"""
    config = load(path)
    names = list(config.get("library", {}).get("cells", []))
    extra = config.get("cell", [])
    for entry in extra:
        if "name" not in entry:
            raise ConfigError(f"{path}: a [[cell]] table has no name")
        if entry["name"] not in names:
            names.append(entry["name"])
    blocks = {entry["name"] for entry in extra if entry.get("row") is False}
    cells = [name for name in names if name not in blocks]
    if not cells or not all(isinstance(name, str) and name for name in cells):
        raise ConfigError(f"{path}: no row cells in [library] cells")
    return cells
