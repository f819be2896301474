# ----------------------------------------------------------------------
#  decktools.py            Shared runs and layouts of the deck tests
# ----------------------------------------------------------------------

import os
import pathlib
import stat
import subprocess

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
ORTHOCHECK = ROOT / "bin" / "orthocheck"


def kit_root():
    return pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


def kit_gds():
    return kit_root() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def environment(tmp_path, **changes):
    home = tmp_path / "home"
    home.mkdir(exist_ok=True)
    result = dict(os.environ, HOME=str(home))
    for key, value in changes.items():
        if value is None:
            result.pop(key, None)
        else:
            result[key] = value
    return result


def orthocheck(tmp_path, *arguments, env=None):
    return subprocess.run([str(ORTHOCHECK), "-out", str(tmp_path / "decks"), *map(str, arguments)],
                          cwd=ROOT, env=env or environment(tmp_path), capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=300)


def nm(text):
    return int(round(float(text) * 1000))


def write_layout(path, cells):
    """cells: {name: [(layer, shape), ...]}, a shape being a box or a text"""
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, shape in shapes:
            cell.shapes(layout.layer(*layer)).insert(shape)
    layout.write(str(path))
    return path


def assert_cannot_judge(result, *words):
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stdout == ""
    for word in words:
        assert word in result.stderr


def boundary_cell(width=1440):
    return [((189, 4), db.Box(0, 0, width, 3780))]


FAKE_KLAYOUT = """#!/bin/sh
for argument in "$@"; do
    case "$argument" in results=*) results="${argument#results=}" ;; esac
done
"""


# A klayout on PATH that writes the given results
def fake_klayout(tmp_path, deck, body):
    folder = tmp_path / "fakebin"
    folder.mkdir()
    script = folder / "klayout"
    script.write_text(FAKE_KLAYOUT + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    path = write_layout(tmp_path / "cell.gds", {"cell": boundary_cell()})
    env = environment(tmp_path, PATH=f"{folder}:{os.environ['PATH']}")
    return orthocheck(tmp_path, deck, path, env=env), path
