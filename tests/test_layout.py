# ----------------------------------------------------------------------
#  test_layout.py          Committed cells against the template
# ----------------------------------------------------------------------

import os
import pathlib
import re
import subprocess

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "spec" / "template.tcl"
BUILD = ROOT / "layout" / "build.tcl"
VIEWS = ROOT / "layout" / "views.tcl"
MAG_FILES = sorted((ROOT / "mag").glob("*.mag"))

PSD      = (14, 0)
BOUNDARY = (189, 4)

# Magic's lambda for ihp-sg13g2 (the tech file's scalefactor)
LAMBDA_NM = 10

TEMPLATE_KEYS = ("site_width", "site_height", "psd_bands", "psd_overhang")


class TemplateParseError(Exception):
    pass


# ----------------------------------------------------------------------
#  Template and mag files
# ----------------------------------------------------------------------

def parse_numbers(text, path):
    depth = 0
    stack = [[]]
    for token in re.findall(r"\{|\}|[^\s{}]+", text):
        if token == "{":
            stack.append([])
            depth += 1
        elif token == "}":
            if depth == 0:
                raise TemplateParseError(f"{path}: unbalanced braces in {text!r}")
            inner = stack.pop()
            stack[-1].append(inner)
            depth -= 1
        else:
            try:
                stack[-1].append(int(token))
            except ValueError:
                raise TemplateParseError(f"{path}: {token!r} is not an integer in {text!r}") from None
    if depth != 0:
        raise TemplateParseError(f"{path}: unbalanced braces in {text!r}")
    values = stack[0]
    return values[0] if len(values) == 1 else values


def read_template(path):
    text = pathlib.Path(path).read_text()
    body = re.search(r"^namespace eval template \{\n(.*?)^\}$", text, re.S | re.M)
    if not body:
        raise TemplateParseError(f"{path}: no namespace eval template block")
    values = {}
    for line in body.group(1).splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*variable\s+(\w+)\s+(\{.*\}|\S+)\s*(;#.*)?", line)
        if not match:
            raise TemplateParseError(f"{path}: cannot read line {line!r}")
        name, value = match.group(1), match.group(2)
        values[name] = value if name == "kit" else parse_numbers(value, path)
    for name in TEMPLATE_KEYS:
        if name not in values:
            raise TemplateParseError(f"{path}: no variable {name}")
    bands = values["psd_bands"]
    if not (isinstance(bands, list) and bands
            and all(isinstance(band, list) and len(band) == 2 for band in bands)):
        raise TemplateParseError(f"{path}: psd_bands is not a list of y ranges")
    return values


def mag_size(path):
    text = pathlib.Path(path).read_text()
    scale = re.search(r"^magscale (\d+) (\d+)$", text, re.M)
    bbox = re.search(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", text, re.M)
    assert scale, f"{path}: no magscale line"
    assert bbox, f"{path}: no FIXED_BBOX property"
    numerator, denominator = (int(value) for value in scale.groups())
    assert LAMBDA_NM * numerator % denominator == 0, f"{path}: magscale {numerator} {denominator}"
    unit = LAMBDA_NM * numerator // denominator
    x1, y1, x2, y2 = (int(value) * unit for value in bbox.groups())
    assert (x1, y1) == (0, 0), f"{path}: FIXED_BBOX does not start at the origin"
    return x2, y2


@pytest.fixture(scope="module")
def template():
    return read_template(TEMPLATE)


# ----------------------------------------------------------------------
#  Magic runs
# ----------------------------------------------------------------------

def run_magic(script, work, **variables):
    home = work / "home"
    home.mkdir(parents=True, exist_ok=True)
    rc_file = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    environment = dict(os.environ, HOME=str(home), **variables)
    environment.pop("OC_DEBUG", None)
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc_file), str(script)],
                          cwd=work, env=environment, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=300)


@pytest.fixture(scope="module", params=MAG_FILES, ids=lambda path: path.stem)
def views(request, tmp_path_factory):
    mag = request.param
    cell = mag.stem
    work = tmp_path_factory.mktemp(f"views_{cell}")
    result = run_magic(VIEWS, work, OC_CELL=cell, OC_MAG_DIR=str(mag.parent), OC_OUT_DIR=str(work / "out"))
    assert result.returncode == 0, result.stderr
    gds = work / "out" / "gds" / f"{cell}.gds"
    lef = work / "out" / "lef" / f"{cell}.lef"
    assert gds.is_file() and lef.is_file(), result.stderr
    return {"mag": mag, "cell": cell, "gds": gds, "lef": lef}


def layer_region(gds, cell_name, key):
    layout = db.Layout()
    layout.read(str(gds))
    assert layout.dbu == pytest.approx(0.001), f"{gds}: database unit {layout.dbu}"
    cell = layout.cell(cell_name)
    assert cell is not None, f"{gds}: no cell {cell_name}"
    index = layout.find_layer(*key)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def describe(region):
    return [str(polygon) for polygon in region.each()]


# ----------------------------------------------------------------------
#  Template parsing
# ----------------------------------------------------------------------

def test_committed_template_reads(template):
    assert template["site_height"] > 0
    assert len(template["psd_bands"]) == 2


def test_garbled_template_fails(tmp_path):
    path = tmp_path / "template.tcl"
    path.write_text(TEMPLATE.read_text().replace("{{-180 180}", "{{-180 18O}"))
    with pytest.raises(TemplateParseError, match=str(path)):
        read_template(path)


def test_template_without_bands_fails(tmp_path):
    path = tmp_path / "template.tcl"
    text = "".join(line for line in TEMPLATE.read_text().splitlines(keepends=True)
                   if "psd_bands" not in line)
    path.write_text(text)
    with pytest.raises(TemplateParseError, match="no variable psd_bands"):
        read_template(path)


# ----------------------------------------------------------------------
#  Written views (design review R1)
# ----------------------------------------------------------------------

def test_committed_cells_exist():
    assert MAG_FILES, "no mag/*.mag"


def test_psd_is_template_bands(views, template):
    width, _ = mag_size(views["mag"])
    overhang = template["psd_overhang"]
    expected = db.Region()
    for y1, y2 in template["psd_bands"]:
        expected.insert(db.Box(-overhang, y1, width + overhang, y2))
    actual = layer_region(views["gds"], views["cell"], PSD)
    assert (actual ^ expected).is_empty(), f"pSD {describe(actual)}, expected {describe(expected.merged())}"


def test_boundary_is_cell_box(views, template):
    width, height = mag_size(views["mag"])
    assert height == template["site_height"]
    assert width % template["site_width"] == 0
    expected = db.Region(db.Box(0, 0, width, template["site_height"]))
    actual = layer_region(views["gds"], views["cell"], BOUNDARY)
    assert (actual ^ expected).is_empty(), f"prBoundary {describe(actual)}, expected {describe(expected)}"


def test_lef_class_site_and_size(views, template):
    width, _ = mag_size(views["mag"])
    text = views["lef"].read_text()
    macro = re.search(rf"^MACRO {views['cell']}\n(.*?)^END {views['cell']}$", text, re.S | re.M)
    assert macro, f"{views['lef']}: no MACRO {views['cell']}"
    body = macro.group(1)
    assert re.search(r"^\s*CLASS CORE ;$", body, re.M)
    assert re.search(r"^\s*SITE CoreSite ;$", body, re.M)
    size = f"SIZE {width / 1000:.3f} BY {template['site_height'] / 1000:.3f} ;"
    assert re.search(rf"^\s*{re.escape(size)}$", body, re.M), f"{views['lef']}: no {size}"


def test_clock_inverter_lef(tmp_path):
    mag = ROOT / "mag" / "oc_clkinv_1.mag"
    assert mag.is_file(), f"{mag}: file missing"
    result = run_magic(VIEWS, tmp_path, OC_CELL=mag.stem, OC_MAG_DIR=str(mag.parent),
                       OC_OUT_DIR=str(tmp_path / "out"))
    assert result.returncode == 0, result.stderr
    lines = [line.strip() for line in (tmp_path / "out" / "lef" / "oc_clkinv_1.lef").read_text().splitlines()]
    for expected in ("CLASS CORE ;", "SITE CoreSite ;", "SIZE 1.440 BY 3.780 ;"):
        assert expected in lines


def port_layers(text):
    layers = set()
    for port in re.findall(r"^\s*PORT\s*$(.*?)^\s*END\s*$", text, re.S | re.M):
        layers.update(re.findall(r"^\s*LAYER\s+(\S+)\s*;", port, re.M))
    return layers


# A router must land on the Metal1 of a port, never on its poly
def test_lef_ports_hold_metal1_only(views):
    assert port_layers(views["lef"].read_text()) == {"Metal1"}


@pytest.mark.parametrize("lef", sorted((ROOT / "lef").glob("*.lef")), ids=lambda path: path.stem)
def test_committed_lef_ports_hold_metal1_only(lef):
    assert port_layers(lef.read_text()) == {"Metal1"}


def test_port_layers_sees_a_poly_port():
    text = "  PIN A\n    PORT\n      LAYER GatPoly ;\n        RECT 0 0 1 1 ;\n      LAYER Metal1 ;\n    END\n  END A\n"
    assert port_layers(text) == {"GatPoly", "Metal1"}


# ----------------------------------------------------------------------
#  Rebuild
# ----------------------------------------------------------------------

@pytest.mark.parametrize("mag", MAG_FILES, ids=lambda path: path.stem)
def test_rebuild_matches_committed(mag, tmp_path):
    output = tmp_path / "mag"
    result = run_magic(BUILD, tmp_path, OC_CELL=mag.stem, OC_MAG_DIR=str(output))
    assert result.returncode == 0, result.stderr
    rebuilt = output / mag.name
    assert rebuilt.is_file(), result.stderr
    assert rebuilt.read_bytes() == mag.read_bytes()


# ----------------------------------------------------------------------
#  Bad input
# ----------------------------------------------------------------------

def test_views_missing_mag_is_named(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = run_magic(VIEWS, tmp_path, OC_CELL="oc_clkinv_1", OC_MAG_DIR=str(empty),
                       OC_OUT_DIR=str(tmp_path / "out"))
    assert result.returncode != 0
    assert str(empty / "oc_clkinv_1.mag") in result.stderr


def test_build_unknown_cell_is_named(tmp_path):
    result = run_magic(BUILD, tmp_path, OC_CELL="oc_nocell", OC_MAG_DIR=str(tmp_path / "mag"))
    assert result.returncode != 0
    assert "oc_nocell.tcl" in result.stderr
    assert not (tmp_path / "mag").exists()
