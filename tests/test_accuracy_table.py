"""Tests of the convergence table's reader and judge (tb/accuracy_table.py)."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import accuracy_table  # noqa: E402

REFERENCE = """row,where,value,unit,netlist
pred_margin,tt tstep=5e-11 reltol=1e-05,5.0,ns,schematic
image,tt tstep=5e-11,0.0,,schematic
"""


def write_run(folder, name, values, cpu="cpu_s 100.5 2.5 wall_s 104.0\nrc 0\n"):
    (folder / name / "spec").mkdir(parents=True)
    (folder / name / "spec" / "values.csv").write_text(values)
    (folder / f"{name}.time").write_text(cpu)


def test_read_values_drops_the_step(tmp_path):
    write_run(tmp_path, "image-reference", REFERENCE)
    values = accuracy_table.read_values(tmp_path / "image-reference" / "spec" / "values.csv")
    assert values == {("pred_margin", "tt"): 5.0, ("image", "tt"): 0.0}


@pytest.mark.parametrize("text, reason", [
    (REFERENCE.replace("5.0,ns", "5.O,ns"), "no number"),
    (REFERENCE.replace("5.0,ns", "nan,ns"), "is nan"),
    (REFERENCE.replace("row,where,value", "row;where;value"), "no header"),
    (REFERENCE + "image\n", "not row,where,value"),
])
def test_read_values_fails(tmp_path, text, reason):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(accuracy_table.AccuracyError, match=reason):
        accuracy_table.read_values(tmp_path / "values.csv")


def test_read_values_missing(tmp_path):
    with pytest.raises(accuracy_table.AccuracyError, match="No such file"):
        accuracy_table.read_values(tmp_path / "values.csv")


def test_read_cpu(tmp_path):
    (tmp_path / "a.time").write_text("cpu_s 100.5 2.5 wall_s 104.0\nrc 1\n")
    assert accuracy_table.read_cpu(tmp_path / "a.time") == (103.0, 1)
    (tmp_path / "b.time").write_text("Command exited with non-zero status 1\ncpu_s 1 2\n")
    with pytest.raises(accuracy_table.AccuracyError, match="no cpu_s"):
        accuracy_table.read_cpu(tmp_path / "b.time")


@pytest.mark.parametrize("kind, value, reference, note, out", [
    ("time", 5.04, 5.0, "+0.80%", False),
    ("time", 4.94, 5.0, "-1.20%", True),
    ("time", 10.0, 5.0, "+100.00%", True),
    ("power", 330.0, 328.9, "+0.33%", False),
    ("energy", 0.2, 0.288, "-30.56%", True),
    ("margin", 204.0, 200.0, "+4.0 mV", False),
    ("margin", 194.0, 200.0, "-6.0 mV", True),
    ("count", 1.0, 0.0, "+1", True),
    ("count", 0.0, 0.0, "equal", False),
    ("exact", 0.5, 0.5, "equal", False),
    ("exact", 0.3125, 0.25, "+0.0625", True),
])
def test_differs(kind, value, reference, note, out):
    assert accuracy_table.differs(kind, value, reference) == (note, out)


def test_compare_and_cheapest():
    reference = {("pred_margin", "tt"): 5.0, ("image", "tt"): 0.0}
    runs = {"reference": reference, "before": {("pred_margin", "tt"): 5.03, ("image", "tt"): 0.0},
            "step": {("pred_margin", "tt"): 5.02, ("image", "tt"): 0.0},
            "reltol": {("pred_margin", "tt"): 5.2, ("image", "tt"): 0.0}}
    misses = accuracy_table.compare(runs)
    assert misses["before"] == [] and misses["step"] == []
    assert misses["reltol"] == [("pred_margin", "tt", "+4.00%")]
    # the cheaper agreeing setting wins, whichever it is
    assert accuracy_table.cheapest(misses, {"reference": 900, "before": 300, "step": 200, "reltol": 100}) == "step"
    assert accuracy_table.cheapest(misses, {"reference": 900, "before": 200, "step": 300, "reltol": 100}) == "before"
    # the setting from before the study stays unless another saves 10% of its time
    assert accuracy_table.cheapest(misses, {"reference": 900, "before": 300, "step": 280, "reltol": 100}) == "before"
    assert accuracy_table.cheapest(misses, {"reference": 900, "before": 300, "step": 260, "reltol": 100}) == "step"
    # nothing agrees: the reference
    assert accuracy_table.cheapest({"reference": [], "before": [("x", "tt", "")]}, {"reference": 9, "before": 1}) == "reference"


def test_compare_fails():
    reference = {("pred_margin", "tt"): 5.0}
    with pytest.raises(accuracy_table.AccuracyError, match="no reference"):
        accuracy_table.compare({"before": reference})
    with pytest.raises(accuracy_table.AccuracyError, match="not the reference's figures"):
        accuracy_table.compare({"reference": reference, "before": {("pred_margin", "ss"): 5.0}})
    with pytest.raises(accuracy_table.AccuracyError, match="no tolerance for the rows dout_last"):
        accuracy_table.compare({"reference": {("dout_last", "tt"): 5.0}})


def test_main(tmp_path, capsys):
    write_run(tmp_path, "image-reference", REFERENCE, "cpu_s 900 0 wall_s 900\nrc 0\n")
    write_run(tmp_path, "image-before", REFERENCE.replace("tt tstep=5e-11", "tt").replace("5.0,ns", "5.06,ns"))
    write_run(tmp_path, "image-step", REFERENCE.replace("tstep=5e-11", "tstep=2e-10").replace("5.0,ns", "5.02,ns"),
              "cpu_s 50 0 wall_s 50\nrc 0\n")
    assert accuracy_table.main([str(tmp_path), "image"]) == 0
    out = capsys.readouterr().out
    assert "image: cheapest setting within tolerance: 0.2 ns step" in out
    assert "image: before: 0.1 ns, reltol 1e-4: pred_margin tt +1.20%, outside its tolerance" in out
    assert "5.06 (+1.20%)" in out and "CPU (s)" in out
    (tmp_path / "image-before.time").unlink()
    assert accuracy_table.main([str(tmp_path), "image"]) == 1


def test_a_run_without_figures_agrees_with_nothing(tmp_path, capsys):
    """A setting whose simulation stopped leaves a values.csv with its header alone: it is shown and never agrees."""
    write_run(tmp_path, "image-reference", REFERENCE, "cpu_s 900 0 wall_s 900\nrc 0\n")
    write_run(tmp_path, "image-before", REFERENCE.replace("tt tstep=5e-11", "tt"))
    write_run(tmp_path, "image-reltol", "row,where,value,unit,netlist\n", "cpu_s 10 0 wall_s 10\nrc 1\n")
    assert accuracy_table.main([str(tmp_path), "image"]) == 0
    out = capsys.readouterr().out
    assert "image: cheapest setting within tolerance: before" in out
    assert "image: reltol 1e-3: every figure  none: the run gave no figure, outside its tolerance" in out
    assert "10 (rc 1)" in out


def test_a_reference_without_figures_fails(tmp_path):
    write_run(tmp_path, "image-reference", "row,where,value,unit,netlist\n")
    write_run(tmp_path, "image-before", REFERENCE.replace("tt tstep=5e-11", "tt"))
    with pytest.raises(accuracy_table.AccuracyError, match="reference run gave no figure"):
        accuracy_table.table(*accuracy_table.bench_runs(tmp_path, "image"))
