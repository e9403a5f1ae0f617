"""Tests of layout/kit_rules.py on small drawn layouts, clean and with one planted violation each."""

import math
import pathlib
import re
import subprocess
import sys

import klayout.db as kdb
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "kit_rules.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
LAYERS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal2": (134, 0)}

# narrow width, least space, width that is not yet wide, space beside a wide line (um)
METALS = {
    "metal1": (0.16, 0.18, 0.30, 0.22),
    "metal2": (0.20, 0.21, 0.39, 0.24),
    "metal3": (0.20, 0.21, 0.39, 0.24),
    "metal4": (0.20, 0.21, 0.39, 0.24),
    "metal5": (0.20, 0.21, 0.39, 0.24),
}

FIGURES = ["lu_b_violations", "lu_b_uncovered_area_um2"] + [f"{metal}_wide_space_violations" for metal in METALS] + [
    "very_wide_space_violations", "topmetal2_wide_space_violations", "wide_space_violations", "violations"]


class Drawing:
    def __init__(self, top="array"):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))

    def nplus(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)

    def tie(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)

    def write(self, path):
        self.layout.write(str(path))
        return path


def clean():
    drawing = Drawing()

    # N+ beside a tie, both sides; well taps and P+ in an NWell far off
    drawing.tie(0, 0, 1, 1)
    drawing.nplus(5, 0, 8, 1)
    drawing.nplus(-8, 0, -6, 2)
    drawing.box(NWELL, 30, -5, 40, 10)
    drawing.nplus(32, 2, 33, 3)
    drawing.tie(35, 2, 36, 3)

    # The same lines on every metal, 100 um above the diffusion
    for metal, (narrow, least, not_wide, beside) in METALS.items():
        layer = LAYERS[metal]
        y = 100
        drawing.box(layer, 0, y, 1, y + 20)
        drawing.box(layer, 0, y + 15, 1, y + 30)
        drawing.box(layer, 1 + beside, y + 2, 1 + beside + narrow, y + 12)
        drawing.box(layer, 3, y, 3 + narrow, y + 10)
        drawing.box(layer, 3 + narrow + least, y, 3 + 2 * narrow + least, y + 10)
        drawing.box(layer, 5, y, 5 + not_wide, y + 10)
        drawing.box(layer, 5 + not_wide + least, y, 5 + not_wide + least + narrow, y + 10)
        drawing.box(layer, 10, y, 22, y + 15)
        drawing.box(layer, 22.6, y, 22.6 + narrow, y + 15)

    # TopMetal2: a wide line with a line 5 um beside it, and two lines at the least space
    drawing.box(LAYERS["topmetal2"], 0, 200, 6, 320)
    drawing.box(LAYERS["topmetal2"], 11, 210, 13, 270)
    drawing.box(LAYERS["topmetal2"], 20, 200, 22, 300)
    drawing.box(LAYERS["topmetal2"], 24, 200, 26, 300)
    return drawing


def run(*arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          timeout=120)
    return done.returncode, done.stdout, done.stderr


def figures(path, *cell):
    code, output, errors = run(path, *cell)
    assert code == 0, errors
    values = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (-?[0-9.]+)", line)
        assert match, f"unparsed line: {line!r}"
        values[match[1]] = float(match[2])
    assert list(values) == FIGURES
    return values


def violations(values, **expected):
    """Every count is zero except those named."""
    for name in FIGURES:
        if name.endswith("violations") and name not in ("wide_space_violations", "violations"):
            assert values[name] == expected.get(name, 0), name
    wide = sum(values[name] for name in FIGURES if name.endswith("_wide_space_violations"))
    assert values["wide_space_violations"] == wide
    assert values["violations"] == wide + values["lu_b_violations"]


def test_clean(tmp_path):
    values = figures(clean().write(tmp_path / "clean.gds"))
    violations(values)
    assert values["lu_b_uncovered_area_um2"] == 0


def test_tie_removed(tmp_path):
    drawing = Drawing()
    drawing.nplus(5, 0, 8, 1)
    drawing.nplus(-8, 0, -6, 2)
    values = figures(drawing.write(tmp_path / "untied.gds"))
    violations(values, lu_b_violations=2)
    assert values["lu_b_uncovered_area_um2"] == pytest.approx(3 + 4, abs=1e-6)


@pytest.mark.parametrize("end, count, area", [(21.1, 1, 0.1), (20.9, 0, 0.0)])
def test_nplus_reach(tmp_path, end, count, area):
    # The tie's right side is at x = 1, so N+ ending at x = 21.1 has its last 0.1 um beyond reach.
    drawing = clean()
    drawing.nplus(10, 0, end, 1)
    values = figures(drawing.write(tmp_path / "reach.gds"))
    violations(values, lu_b_violations=count)
    assert values["lu_b_uncovered_area_um2"] == pytest.approx(area, abs=1e-6)


@pytest.mark.parametrize("angle", [45.0, 22.5])
@pytest.mark.parametrize("distance, count", [(19.9, 0), (20.1, 1)])
def test_nplus_reach_diagonal(tmp_path, angle, distance, count):
    # The far corner of a 1 um N+ square lies off the tie's corner at the angle and distance given. A square
    # reach would miss 20.1 um at 45 degrees, and an octagon 20.1 um at 22.5 degrees.
    x = round(1 + distance * math.cos(math.radians(angle)), 3)
    y = round(1 + distance * math.sin(math.radians(angle)), 3)
    drawing = clean()
    drawing.nplus(x - 1, y - 1, x, y)
    values = figures(drawing.write(tmp_path / "diagonal.gds"))
    violations(values, lu_b_violations=count)


def test_nwell_pplus_is_no_tie(tmp_path):
    drawing = clean()
    drawing.nplus(27, 2, 28, 3)
    values = figures(drawing.write(tmp_path / "nwell.gds"))
    violations(values, lu_b_violations=1)
    assert values["lu_b_uncovered_area_um2"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("metal", METALS)
def test_wide_lines_close(tmp_path, metal):
    narrow, least, not_wide, beside = METALS[metal]
    drawing = clean()
    drawing.box(LAYERS[metal], -1 - beside + 0.02, 100, -beside + 0.02, 120)
    values = figures(drawing.write(tmp_path / "close.gds"))
    violations(values, **{f"{metal}_wide_space_violations": 1})


@pytest.mark.parametrize("metal", METALS)
def test_space_edge(tmp_path, metal):
    # The clean line beside the wide one sits at exactly the rule; 1 nm closer fails.
    narrow, least, not_wide, beside = METALS[metal]
    drawing = clean()
    drawing.box(LAYERS[metal], 1 + beside - 0.001, 102, 1 + beside, 112)
    values = figures(drawing.write(tmp_path / "edge.gds"))
    violations(values, **{f"{metal}_wide_space_violations": 1})


@pytest.mark.parametrize("metal", METALS)
@pytest.mark.parametrize("length, count", [(0.9, 0), (1.1, 1)])
def test_parallel_run(tmp_path, metal, length, count):
    narrow, least, not_wide, beside = METALS[metal]
    drawing = clean()
    drawing.box(LAYERS[metal], 1 + least, 114, 1 + least + narrow, 114 + length)
    values = figures(drawing.write(tmp_path / "run.gds"))
    violations(values, **{f"{metal}_wide_space_violations": count})


@pytest.mark.parametrize("metal", METALS)
@pytest.mark.parametrize("length, count", [(0.5, 0), (1.5, 1)])
def test_run_beside_wide_part(tmp_path, metal, length, count):
    # A narrow line that widens into a pad along one straight side; only the run beside the pad counts.
    narrow, least, not_wide, beside = METALS[metal]
    drawing = clean()
    drawing.box(LAYERS[metal], 40, 100, 40 + narrow, 110)
    drawing.box(LAYERS[metal], 40, 110, 41, 120)
    drawing.box(LAYERS[metal], 40 - least - narrow, 105, 40 - least, 110 + length)
    values = figures(drawing.write(tmp_path / "pad.gds"))
    violations(values, **{f"{metal}_wide_space_violations": count})


@pytest.mark.parametrize("metal", METALS)
def test_just_wide(tmp_path, metal):
    # The clean line at exactly the width limit is not wide; 1 nm wider, its narrow neighbour is too close.
    narrow, least, not_wide, beside = METALS[metal]
    drawing = clean()
    drawing.box(LAYERS[metal], 5 - 0.001, 100, 5, 110)
    values = figures(drawing.write(tmp_path / "width.gds"))
    violations(values, **{f"{metal}_wide_space_violations": 1})


@pytest.mark.parametrize("metal", METALS)
def test_notch(tmp_path, metal):
    narrow, least, not_wide, beside = METALS[metal]
    drawing = clean()
    drawing.box(LAYERS[metal], -1 - least, 100, -least, 140)
    drawing.box(LAYERS[metal], -1 - least, 130, 1, 140)
    values = figures(drawing.write(tmp_path / "notch.gds"))
    violations(values, **{f"{metal}_wide_space_violations": 1})


@pytest.mark.parametrize("metal", METALS)
@pytest.mark.parametrize("space, count", [(0.5, 1), (0.6, 0)])
def test_very_wide(tmp_path, metal, space, count):
    narrow, least, not_wide, beside = METALS[metal]
    drawing = clean()
    drawing.box(LAYERS[metal], 10 - space - narrow, 100, 10 - space, 115)
    values = figures(drawing.write(tmp_path / "very_wide.gds"))
    violations(values, very_wide_space_violations=count)


@pytest.mark.parametrize("length, count", [(60, 1), (49, 0)])
def test_topmetal2(tmp_path, length, count):
    drawing = clean()
    drawing.box(LAYERS["topmetal2"], -6.5, 200, -4.5, 200 + length)
    values = figures(drawing.write(tmp_path / "topmetal2.gds"))
    violations(values, topmetal2_wide_space_violations=count)


def test_topmetal2_inductor(tmp_path):
    drawing = clean()
    drawing.box(LAYERS["topmetal2"], -6.5, 200, -4.5, 260)
    drawing.box((27, 0), -1, 190, 7, 330)
    values = figures(drawing.write(tmp_path / "inductor.gds"))
    violations(values)


def test_several_top_cells(tmp_path):
    drawing = clean()
    spare = drawing.layout.create_cell("spare")
    spare.shapes(drawing.layout.layer(*ACTIV)).insert(kdb.DBox(0, 0, 1, 1))
    path = drawing.write(tmp_path / "two.gds")
    code, output, errors = run(path)
    assert code != 0 and "top cells" in errors and output == ""
    violations(figures(path, "array"))
    code, output, errors = run(path, "nocell")
    assert code != 0 and output == ""


def test_missing_file(tmp_path):
    code, output, errors = run(tmp_path / "none.gds")
    assert code != 0 and "no such file" in errors and output == ""


def test_garbage(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 8)
    code, output, errors = run(path)
    assert code != 0 and "not readable" in errors and output == ""


def test_no_activ(tmp_path):
    drawing = Drawing()
    drawing.box(LAYERS["metal1"], 0, 0, 1, 20)
    code, output, errors = run(drawing.write(tmp_path / "metal.gds"))
    assert code != 0 and "no Activ" in errors and output == ""


def test_no_top_cell(tmp_path):
    layout = kdb.Layout()
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    code, output, errors = run(path)
    assert code != 0 and output == ""
