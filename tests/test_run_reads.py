"""The deck assembly of the benches judged by their reads (tb/run_reads.py)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "tb" / "measure"))
import run_model  # noqa: E402
import run_reads  # noqa: E402

NETLIST = """.subckt array RWL0 VSS
XMdummy VSS VSS VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMcell n1 RWL0 VSS VSS sg13_lv_nmos w=0.2u l=0.13u
.ends
"""
IMAGE = """* image-like
.model predictor_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/predictor_cosim.vvp"]
xarray RWL0 0 array
.nodeset v(xarray.n1)=0
.tran 0.1n 1n
.end
"""
GATES = """* gates-like: the image bench runs the RTL through d_cosim, this one the gates
.include stimulus/BENCH.inc
xdut a 0 cell
.tran 0.1n 1n
.end
"""


@pytest.fixture
def files(tmp_path, monkeypatch):
    """A tb/ folder with the two templates and a stimulus, a run folder with signoff's netlist and header."""
    tb, folder = tmp_path / "tb", tmp_path / "run"
    (tb / "stimulus").mkdir(parents=True)
    folder.mkdir()
    (tb / "image.sp").write_text(IMAGE)
    (tb / "gates.sp").write_text(GATES)
    (tb / "stimulus" / "predictor_gates_r2.inc").write_text("vstim_re re 0 1.2\n")
    (folder / "cells.spice").write_text(NETLIST)
    (folder / "header.spice").write_text("* tt\n.param vdd=1.2\n")
    known = {"image": (tb / "image.sp", None, "image.dat", True),
             "predictor_gates_r2": (tb / "gates.sp", None, "predictor_gates.dat", False)}
    monkeypatch.setattr(run_reads, "bench_files", lambda bench: known[bench])
    return folder


def test_image_deck_takes_the_project_root_and_the_active_array(files):
    _, text = run_reads.deck("image", files, files / "cells.spice", files / "header.spice")
    assert f'sim_args=["{ROOT}/build/logic/predictor_cosim.vvp"]' in text and "$ROOT" not in text
    assert f'.include "{files / "cells_active.spice"}"' in text
    assert "XMdummy" not in (files / "cells_active.spice").read_text()
    assert ".nodeset v(xarray.n1)=0" in text


def test_image_deck_with_d_cosim_but_no_root_path_fails(files):
    (files.parent / "tb" / "image.sp").write_text(IMAGE.replace("$ROOT/", "/elsewhere/"))
    with pytest.raises(run_model.ModelError, match=r"d_cosim without a \$ROOT path"):
        run_reads.deck("image", files, files / "cells.spice", files / "header.spice")


def test_gates_deck_takes_its_pieces_stimulus_and_no_array(files):
    _, text = run_reads.deck("predictor_gates_r2", files, files / "cells.spice", files / "header.spice")
    assert "vstim_re re 0 1.2" in text and "BENCH" not in text
    assert not (files / "cells_active.spice").exists()


def test_gates_deck_without_its_stimulus_fails(files):
    (files.parent / "tb" / "stimulus" / "predictor_gates_r2.inc").unlink()
    with pytest.raises(run_model.ModelError, match="predictor_gates_r2.inc"):
        run_reads.deck("predictor_gates_r2", files, files / "cells.spice", files / "header.spice")


def test_bench_files_know_the_benches():
    assert run_reads.bench_files("image")[0] == ROOT / "tb" / "image.sp"
    template, case, waves, holds_array = run_reads.bench_files("predictor_gates_r10")
    assert (template, case.name, waves, holds_array) == (ROOT / "tb" / "predictor_gates.sp",
                                                         "predictor_gates_r10.case", "predictor_gates.dat", False)
    for bench in ("power", "predictor_gates_n1", "predictor_gates_r"):
        with pytest.raises(run_model.ModelError, match="no bench"):
            run_reads.bench_files(bench)


def test_every_piece_has_its_case_and_stimulus():
    for piece in ("r0", "r2", "r6", "r10", "r14"):
        assert (ROOT / "tests" / "cases" / f"predictor_gates_{piece}.case").is_file()
        assert (ROOT / "tb" / "stimulus" / f"predictor_gates_{piece}.inc").is_file()


def test_main_needs_one_bench_and_signoffs_environment(monkeypatch):
    assert run_reads.main([]) == 2
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_reads.main(["image"]) == 1
