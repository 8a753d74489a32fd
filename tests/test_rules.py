import contextlib
import importlib.util
import io
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "scripts"
sys.path.insert(0, str(SCRIPTS))  # rule_wide_metal imports rule_lub

LUB = SCRIPTS / "rule_lub.py"
WIDE_METAL = SCRIPTS / "rule_wide_metal.py"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
          "metal5": (67, 0), "topmetal2": (134, 0)}


# HELPERS
def draw(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, (left, bottom, right, top) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def load(script):
    spec = importlib.util.spec_from_file_location(script.stem, script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


MODULES = {LUB: load(LUB), WIDE_METAL: load(WIDE_METAL)}


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def run(script, path, cell="top"):
    output = io.StringIO()
    errors = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = MODULES[script].main([str(path), cell])
    return status, figures_of(output.getvalue()), errors.getvalue()


def measure(script, path, cell="top"):
    status, figures, errors = run(script, path, cell)
    assert status == 0, errors
    return figures


def tie(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)), (PSD, (left, bottom, right, top)),
            (CONT, (left + 0.3, bottom + 0.3, left + 0.46, bottom + 0.46))]


def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


# LU.B
def beside_tie(far):
    # A 1 um N+ box whose far side lies the given distance from the 1 um tie at the origin, to
    # the right for a positive distance and to the left for a negative one.
    return nplus(far, 0, far + 1, 1)


@pytest.mark.parametrize("far, parts", [(19.9, 0), (20.1, 1)])
@pytest.mark.parametrize("side", [1, -1])
def test_lub_limit(tmp_path, far, parts, side):
    shapes = tie(0, 0, 1, 1) + beside_tie(side * far)
    figures = measure(LUB, draw(tmp_path / "lub.gds", shapes))
    assert figures["lub_far_parts"] == parts
    assert far <= figures["lub_max_distance_um"] <= far + 0.011


@pytest.mark.parametrize("far, parts", [(14.1, 0), (14.2, 1)])
def test_lub_diagonal(tmp_path, far, parts):
    shapes = tie(-1, -1, 0, 0) + nplus(far - 0.1, far - 0.1, far, far)
    figures = measure(LUB, draw(tmp_path / "lub.gds", shapes))
    assert figures["lub_far_parts"] == parts
    assert far * 2 ** 0.5 <= figures["lub_max_distance_um"] <= far * 2 ** 0.5 + 0.011


@pytest.mark.parametrize("left, right", [(11, 25), (25, 11)])
def test_lub_worst_in_either_order(tmp_path, left, right):
    shapes = tie(0, 0, 1, 1) + beside_tie(-left) + beside_tie(right)
    figures = measure(LUB, draw(tmp_path / "lub.gds", shapes))
    assert figures["lub_nplus_areas"] == 2
    assert figures["lub_far_parts"] == 1
    assert 25.0 <= figures["lub_max_distance_um"] <= 25.011


def test_lub_between_two_ties(tmp_path):
    shapes = tie(0, 0, 1, 1) + tie(43, 0, 44, 1) + nplus(2, 0, 42, 1)
    figures = measure(LUB, draw(tmp_path / "lub.gds", shapes))
    assert figures["lub_far_parts"] == 1
    assert 21.0 <= figures["lub_max_distance_um"] <= 21.011


def test_lub_ignores_nplus_in_nwell(tmp_path):
    shapes = tie(0, 0, 1, 1) + nplus(40, 0, 41, 1) + [(NWELL, (38, -2, 43, 3))]
    figures = measure(LUB, draw(tmp_path / "lub.gds", shapes))
    assert figures["lub_nplus_areas"] == 0
    assert figures["lub_far_parts"] == 0


def test_lub_tie_needs_contact_and_substrate(tmp_path):
    bare = [(ACTIV, (5, 0, 6, 1)), (PSD, (5, 0, 6, 1))]
    welled = tie(-6, 0, -5, 1) + [(NWELL, (-8, -2, -3, 3))]
    shapes = tie(30, 0, 31, 1) + bare + welled + nplus(0, 0, 1, 1)
    figures = measure(LUB, draw(tmp_path / "lub.gds", shapes))
    assert figures["lub_ties"] == 1
    assert figures["lub_far_parts"] == 1
    assert 30.0 <= figures["lub_max_distance_um"] <= 30.011


# WIDE METAL
def lines(layer, wide, wide_first, space, run=2.0, narrow=0.2, length=2.0):
    # A wide line of the given run and a narrow neighbour to its right, or the same pair mirrored
    # so that the wide line comes second.
    wide_line = (0, 0, wide, run)
    neighbour = (wide + space, 0, wide + space + narrow, length)
    if not wide_first:
        wide_line, neighbour = ((-right, bottom, -left, top) for left, bottom, right, top in (wide_line, neighbour))
    return [(METALS[layer], wide_line), (METALS[layer], neighbour)]


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("layer, rule, wide, inside, outside", [
    ("metal1", "m1_e", 0.31, 0.23, 0.21),
    ("metal2", "m2_e", 0.4, 0.25, 0.23),
    ("metal3", "m3_e", 0.4, 0.25, 0.23),
    ("metal4", "m4_e", 0.4, 0.25, 0.23),
    ("metal5", "m5_e", 0.4, 0.25, 0.23),
])
def test_wide_space_limit(tmp_path, wide_first, layer, rule, wide, inside, outside):
    good = measure(WIDE_METAL, draw(tmp_path / "good.gds", lines(layer, wide, wide_first, inside)))
    bad = measure(WIDE_METAL, draw(tmp_path / "bad.gds", lines(layer, wide, wide_first, outside)))
    assert good[f"{rule}_violations"] == 0 and good["wide_metal_violations"] == 0
    assert bad[f"{rule}_violations"] == 1 and bad["wide_metal_violations"] == 1
    assert good[f"{layer}_wide_space_um"] == inside
    assert bad[f"{layer}_wide_space_um"] == outside


@pytest.mark.parametrize("layer, narrow, wide", [("metal1", 0.3, 0.31), ("metal2", 0.39, 0.4)])
def test_wide_width_limit(tmp_path, layer, narrow, wide):
    space = 0.21 if layer == "metal1" else 0.23
    below = measure(WIDE_METAL, draw(tmp_path / "below.gds", lines(layer, narrow, True, space)))
    above = measure(WIDE_METAL, draw(tmp_path / "above.gds", lines(layer, wide, True, space)))
    assert below["wide_metal_violations"] == 0
    assert above["wide_metal_violations"] == 1


@pytest.mark.parametrize("wide_first", [True, False])
def test_wide_run_limit(tmp_path, wide_first):
    short = measure(WIDE_METAL, draw(tmp_path / "short.gds", lines("metal2", 0.4, wide_first, 0.23, length=0.9)))
    long = measure(WIDE_METAL, draw(tmp_path / "long.gds", lines("metal2", 0.4, wide_first, 0.23, length=1.1)))
    assert short["m2_e_violations"] == 0
    assert long["m2_e_violations"] == 1


@pytest.mark.parametrize("wide_length, violations", [(0.9, 0), (1.1, 1)])
def test_wide_part_sets_the_run(tmp_path, wide_length, violations):
    # One straight edge faces the neighbour over 3 um, but the line is wide along part of it only.
    shapes = [(METALS["metal2"], (0, 0, 0.2, 3)), (METALS["metal2"], (0, 1, 0.4, 1 + wide_length)),
              (METALS["metal2"], (-0.43, 0, -0.23, 3))]
    figures = measure(WIDE_METAL, draw(tmp_path / "part.gds", shapes))
    assert figures["m2_e_violations"] == violations


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("width, run, space, violations", [
    (10.1, 10.1, 0.65, 0),
    (10.1, 10.1, 0.55, 1),
    (10.0, 10.1, 0.55, 0),
    (10.1, 9.9, 0.55, 0),
])
def test_very_wide_space(tmp_path, wide_first, width, run, space, violations):
    shapes = lines("metal3", width, wide_first, space, run=run, length=run)
    figures = measure(WIDE_METAL, draw(tmp_path / "wide.gds", shapes))
    assert figures["m3_f_violations"] == violations
    assert figures["m3_e_violations"] == 0
    assert figures["wide_metal_violations"] == violations


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("width, run, space, violations", [
    (5.5, 51, 5.1, 0),
    (5.5, 51, 4.9, 1),
    (5.0, 51, 4.9, 0),
    (5.5, 49, 4.9, 0),
])
def test_topmetal2_space(tmp_path, wide_first, width, run, space, violations):
    shapes = lines("topmetal2", width, wide_first, space, run=run, narrow=2.0, length=run)
    figures = measure(WIDE_METAL, draw(tmp_path / "tm2.gds", shapes))
    assert figures["tm2_br_violations"] == violations
    assert figures["wide_metal_violations"] == violations


def test_two_wide_lines_count_once(tmp_path):
    shapes = [(METALS["metal2"], (0, 0, 0.4, 2)), (METALS["metal2"], (0.63, 0, 1.03, 2))]
    figures = measure(WIDE_METAL, draw(tmp_path / "pair.gds", shapes))
    assert figures["m2_e_violations"] == 1


@pytest.mark.parametrize("left, right", [(0.3, 0.5), (0.5, 0.3)])
def test_smallest_space_in_either_order(tmp_path, left, right):
    shapes = [(METALS["metal2"], (0, 0, 0.4, 2)),
              (METALS["metal2"], (-left - 0.2, 0, -left, 2)),
              (METALS["metal2"], (0.4 + right, 0, 0.6 + right, 2))]
    figures = measure(WIDE_METAL, draw(tmp_path / "sides.gds", shapes))
    assert figures["metal2_wide_space_um"] == 0.3
    assert figures["wide_metal_violations"] == 0


# BROKEN INPUT
@pytest.mark.parametrize("script", [LUB, WIDE_METAL])
def test_command_line_fails_on_missing_gds(tmp_path, script):
    result = subprocess.run([sys.executable, str(script), str(tmp_path / "absent.gds"), "top"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not figures_of(result.stdout)


@pytest.mark.parametrize("script", [LUB, WIDE_METAL])
def test_missing_gds_fails(tmp_path, script):
    status, figures, errors = run(script, tmp_path / "absent.gds")
    assert status != 0 and "no layout" in errors
    assert not figures


@pytest.mark.parametrize("script", [LUB, WIDE_METAL])
def test_garbled_gds_fails(tmp_path, script):
    whole = draw(tmp_path / "whole.gds", tie(0, 0, 1, 1) + lines("metal2", 0.4, True, 0.23))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(whole.read_bytes()[:200])
    status, figures, errors = run(script, garbled)
    assert status != 0 and "cannot read" in errors
    assert not figures


@pytest.mark.parametrize("script", [LUB, WIDE_METAL])
def test_missing_cell_fails(tmp_path, script):
    path = draw(tmp_path / "cell.gds", tie(0, 0, 1, 1))
    status, figures, errors = run(script, path, cell="comp_bank")
    assert status != 0 and "no cell" in errors
    assert not figures

