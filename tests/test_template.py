# ----------------------------------------------------------------------
#  test_template.py        Template regeneration from the kit
# ----------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "spec" / "derive_template.py"
COMMITTED = ROOT / "spec" / "template.tcl"
KIT_LIBRARY = pathlib.Path("libs.ref") / "sg13g2_stdcell"


def derive(tmp_path, *arguments):
    python = os.environ.get("PYTHON_EXE") or sys.executable
    environment = dict(os.environ, HOME=str(tmp_path / "home"))
    (tmp_path / "home").mkdir(exist_ok=True)
    return subprocess.run([python, str(SCRIPT), *arguments], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=300)


def fake_kit(tmp_path, lef_text=None, gds_bytes=None):
    base = tmp_path / "pdk" / "ihp-sg13g2" / KIT_LIBRARY
    (base / "lef").mkdir(parents=True)
    (base / "gds").mkdir(parents=True)
    lef = base / "lef" / "sg13g2_stdcell.lef"
    gds = base / "gds" / "sg13g2_stdcell.gds"
    if lef_text is not None:
        lef.write_text(lef_text)
    if gds_bytes is not None:
        gds.write_bytes(gds_bytes)
    return tmp_path / "pdk", lef, gds


def real_kit_file(kind):
    return pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / KIT_LIBRARY / kind / f"sg13g2_stdcell.{kind}"


# ----------------------------------------------------------------------
#  Regeneration
# ----------------------------------------------------------------------

def test_regenerated_template_matches_committed(tmp_path):
    output = tmp_path / "template.tcl"
    result = derive(tmp_path, "-o", str(output))
    assert result.returncode == 0, result.stderr
    assert output.read_bytes() == COMMITTED.read_bytes()


def test_standard_output_matches_committed(tmp_path):
    result = derive(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == COMMITTED.read_text()


# ----------------------------------------------------------------------
#  Bad kit and files
# ----------------------------------------------------------------------

def test_unknown_kit_fails_with_message(tmp_path):
    output = tmp_path / "template.tcl"
    result = derive(tmp_path, "--kit", "nokit", "-o", str(output))
    assert result.returncode == 1
    assert "nokit" in result.stderr
    assert not output.exists()


def test_unset_pdk_root_fails(tmp_path):
    result = derive(tmp_path, "--pdk-root", "")
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr


def test_missing_lef_is_named(tmp_path):
    pdk_root, lef, _ = fake_kit(tmp_path, gds_bytes=real_kit_file("gds").read_bytes())
    result = derive(tmp_path, "--pdk-root", str(pdk_root))
    assert result.returncode == 1
    assert str(lef) in result.stderr


def test_lef_without_core_site_is_named(tmp_path):
    pdk_root, lef, _ = fake_kit(tmp_path, lef_text="VERSION 5.7 ;\nMACRO cell\nEND cell\n",
                                gds_bytes=real_kit_file("gds").read_bytes())
    result = derive(tmp_path, "--pdk-root", str(pdk_root))
    assert result.returncode == 1
    assert f"{lef}: no SITE CoreSite" in result.stderr


def test_garbled_gds_is_named(tmp_path):
    pdk_root, _, gds = fake_kit(tmp_path, lef_text=real_kit_file("lef").read_text(),
                                gds_bytes=b"garbled stream\n")
    result = derive(tmp_path, "--pdk-root", str(pdk_root))
    assert result.returncode == 1
    assert str(gds) in result.stderr


def test_truncated_gds_is_named(tmp_path):
    pdk_root, _, gds = fake_kit(tmp_path, lef_text=real_kit_file("lef").read_text(),
                                gds_bytes=real_kit_file("gds").read_bytes()[:20000])
    output = tmp_path / "template.tcl"
    result = derive(tmp_path, "--pdk-root", str(pdk_root), "-o", str(output))
    assert result.returncode == 1
    assert str(gds) in result.stderr
    assert not output.exists()
