"""The image bench's deck assembly (tb/run_image.py)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "tb" / "measure"))
import run_image  # noqa: E402
import run_model  # noqa: E402

NETLIST = """.subckt array RWL0 VSS
XMdummy VSS VSS VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMcell n1 RWL0 VSS VSS sg13_lv_nmos w=0.2u l=0.13u
.ends
"""
DECK = """* image-like
.model predictor_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/predictor_cosim.vvp"]
xarray RWL0 0 array
.nodeset v(xarray.n1)=0
.tran 0.1n 1n
.end
"""


@pytest.fixture
def files(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=1.2\n")
    (tmp_path / "image.sp").write_text(DECK)
    return tmp_path


def test_image_deck_takes_the_project_root_and_the_active_array(files):
    text = run_image.image_deck(files / "image.sp", files / "cells.spice", files / "header.spice")
    assert f'sim_args=["{ROOT}/build/logic/predictor_cosim.vvp"]' in text and "$ROOT" not in text
    assert f'.include "{files / "cells_active.spice"}"' in text
    assert "XMdummy" not in (files / "cells_active.spice").read_text()


def test_image_deck_without_a_root_path_fails(files):
    (files / "image.sp").write_text(DECK.replace("$ROOT/", "/elsewhere/"))
    with pytest.raises(run_model.ModelError, match=r"no \$ROOT path"):
        run_image.image_deck(files / "image.sp", files / "cells.spice", files / "header.spice")


def test_image_bench_needs_signoffs_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_image.main() == 1
