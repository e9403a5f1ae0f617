"""The model benches' own measures: the energy error, the stream's replay file, the renamed array paths."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "tb" / "measure"))
import cases  # noqa: E402
import run_model  # noqa: E402


def test_error_known_answer():
    # 10% over and 10% under, not a factor of 2 and not a swapped sign
    assert run_model.error_pct(1.1, 1.0) == pytest.approx((10.0, 10.0))
    assert run_model.error_pct(0.9, 1.0) == pytest.approx((10.0, -10.0))
    # against the core, not against the model
    assert run_model.error_pct(2.0, 1.0) == pytest.approx((100.0, 100.0))
    assert run_model.error_pct(1.0, 2.0) == pytest.approx((50.0, -50.0))


@pytest.mark.parametrize("model, core", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (float("nan"), 1.0)])
def test_error_needs_positive_energies(model, core):
    with pytest.raises(run_model.ModelError):
        run_model.error_pct(model, core)


NODES = {"xcell_0_0_q", "xcell_0_0_qb", "RWL0", "VSS"}


def test_paths_renamed_as_extracted():
    text = ".ic v(xarray.xcell_0_0.q)={vdd} v(xarray.xcell_0_0.qb)=0 v(xdut.xdata.xld0.x)=0"
    assert run_model.extracted_paths(text, NODES) == (
        ".ic v(xarray.xcell_0_0_q)={vdd} v(xarray.xcell_0_0_qb)=0 v(xdut.xdata.xld0.x)=0")


def test_path_to_a_missing_node_fails():
    with pytest.raises(run_model.ModelError, match="xcell_3_3_q"):
        run_model.extracted_paths(".ic v(xarray.xcell_3_3.q)=0", NODES)


def test_array_nodes_from_a_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt array RWL0 VSS\nX1 xcell_0_0_q RWL0 VSS VSS sg13_lv_nmos w=0.2u\n"
                       "C1 xcell_0_0_q VSS 1f\n.ends\n.subckt other A\nX2 A inner A A sg13_lv_nmos\n.ends\n")
    nodes = run_model.array_nodes(netlist)
    assert {"xcell_0_0_q", "RWL0", "VSS"} <= nodes
    assert "inner" not in nodes
    missing = tmp_path / "none.spice"
    missing.write_text(".subckt other A\n.ends\n")
    with pytest.raises(run_model.ModelError):
        run_model.array_nodes(missing)


def test_stream_ops_follow_the_case():
    case = cases.parse("preload 2 f72a\npreload 9 1629\ndout 5a5a\nread 2\nread 9\nread 2\nidle\n")
    ops = run_model.stream_ops(case, pred=(0x5A, 0x3C), after=1, first=1).split("\n")
    assert ops[:4] == ["pred 5a", "preload 2 f72a", "preload 9 1629", "dout 5a5a"]
    assert ops[4:] == ["read 2", "count", "read 9", "pred 3c", "read 2", "idle", ""]


def test_stream_ops_refuse_writes_and_short_streams():
    with pytest.raises(run_model.ModelError):
        run_model.stream_ops(cases.parse("write 1 ffff\nread 1\nread 1\n"), after=0, first=1)
    with pytest.raises(run_model.ModelError):
        run_model.stream_ops(cases.parse("read 1\nread 1\n"), after=4, first=1)


def test_stream_deck_holds_the_pred_that_the_model_replays():
    """The stream deck's PRED buffers give STREAM_PRED's first word, then its second after the change."""
    deck = (ROOT / "tb" / "model" / "stream.sp").read_text()
    sources = dict(re.findall(r"(?m)^xbuf_p(\d) P\d stim_p_(\w+) ", deck))
    assert sorted(sources) == [str(bit) for bit in range(8)]
    before = sum((sources[str(bit)] in ("high", "fall")) << bit for bit in range(8))
    after = sum((sources[str(bit)] in ("high", "rise")) << bit for bit in range(8))
    assert (before, after) == run_model.STREAM_PRED
    change = re.search(r"\.param tflip='(\d+)\*tclk", deck)
    # the change lies in the low phase after read STREAM_PRED_AFTER (its rising edge at (k + 0.5) tclk)
    assert int(change[1]) == run_model.STREAM_PRED_AFTER + 1


def test_stream_case_is_half_predicted_with_distinct_words():
    case = cases.load(run_model.STREAM_CASE)
    reads = [cycle.row for cycle in case.cycles if cycle.op == "read"]
    words = [case.preload[row] for row in reads]
    assert len(set(words)) == len(words)
    for index, word in enumerate(words):
        pred = run_model.STREAM_PRED[index > run_model.STREAM_PRED_AFTER]
        assert bin(word ^ (pred << 8 | pred)).count("1") == 8


def test_model_parameters_are_the_seven():
    energies = {"e_fixed_pj": 0.2, "e_column_fj": 50.0, "e_dout_fj": 15.0, "e_flip_fj": 40.0}
    times = {"t_wordline_ns": 1.0, "t_bitline_ns": 2.0, "t_sense_ns": 0.5}
    parameters = run_model.model_parameters(energies, times)
    assert parameters["E_COLUMN_PJ"] == pytest.approx(0.05)
    assert parameters["T_BITLINE_NS"] == 2.0
    with pytest.raises(run_model.ModelError):
        run_model.model_parameters(energies, {"t_wordline_ns": 1.0})


def test_replay_counts_a_known_stream(tmp_path):
    parameters = {"E_FIXED_PJ": 1.0, "E_COLUMN_PJ": 0.1, "E_DOUT_PJ": 0.01, "E_FLIP_PJ": 0.5,
                  "T_WORDLINE_NS": 1.0, "T_BITLINE_NS": 2.0, "T_SENSE_NS": 0.25}
    ops = "pred 00\npreload 0 ffff\npreload 1 0000\ndout 0000\nread 0\ncount\nread 1\npred 01\nread 0\nidle\n"
    figures = run_model.run_model(tmp_path, parameters, ops)
    # read 1: no miss, 16 DOUT bits; PRED bit 0 flips two columns; read 0: 14 misses against 0x0101, 16 DOUT bits
    assert figures["counted_reads"] == 2
    assert figures["counted_miss_columns"] == 14
    assert figures["counted_dout_transitions"] == 32
    assert figures["counted_flips"] == 2
    assert figures["counted_energy_pj"] == pytest.approx(2 * 1.0 + 14 * 0.1 + 32 * 0.01 + 2 * 0.5)
    assert figures["access_ns"] == pytest.approx(3.25)


@pytest.mark.parametrize("ops", ["pred 00\nread 0\nidle\n", "pred 00\ncount\nread 0\nbogus 1\n"])
def test_replay_refuses_a_stream_it_cannot_count(tmp_path, ops):
    parameters = dict.fromkeys(("E_FIXED_PJ", "E_COLUMN_PJ", "E_DOUT_PJ", "E_FLIP_PJ", "T_WORDLINE_NS",
                                "T_BITLINE_NS", "T_SENSE_NS"), 1.0)
    with pytest.raises(run_model.ModelError):
        run_model.run_model(tmp_path, parameters, ops)


def test_nested_includes_are_written_in_from_their_own_folder(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "inner.inc").write_text("vinner a 0 1\n")
    (tmp_path / "sub" / "cells.sp").write_text(".subckt keep a b\n.ends\n")
    (tmp_path / "outer.inc").write_text("vouter b 0 2\n.include sub/inner.inc\n.include sub/cells.sp\n")
    lines = run_model.inlined([f".include {tmp_path / 'outer.inc'}", ".tran 1n 2n"], None)
    assert "vouter b 0 2" in lines and "vinner a 0 1" in lines
    assert f".include {tmp_path / 'sub' / 'cells.sp'}" in lines
    assert lines[-1] == ".tran 1n 2n"


def test_a_missing_nested_include_fails(tmp_path):
    (tmp_path / "outer.inc").write_text(".include gone.inc\n")
    with pytest.raises(run_model.ModelError, match="gone.inc"):
        run_model.inlined([f".include {tmp_path / 'outer.inc'}"], None)


ARRAY = """* extracted
.subckt array RWL0 BL0 VDDC VSS
XM1 BL0 RWL0 n1 VSS sg13_lv_nmos w=0.2u l=0.13u
XMdummy_n VSS VSS VSS VSS sg13_lv_nmos w=0.2u
+ l=0.13u
XMdummy_p VDDC VDDC VDDC VDDC sg13_lv_pmos w=0.15u l=1u
XMtied VSS VSS VSS n1 sg13_lv_nmos w=0.2u l=0.13u
C1 BL0 VSS 1f
.ends
.subckt other A VSS
XMkeep VSS VSS VSS VSS sg13_lv_nmos w=0.2u l=0.13u
.ends
"""


def test_active_array_drops_only_the_arrays_inert_devices(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ARRAY)
    text = run_model.active_array(netlist).read_text()
    assert text.startswith("* cells.spice without the 2 inert devices of its array")
    assert "XMdummy_n" not in text and "+ l=0.13u" not in text
    assert "XMdummy_p" not in text
    for kept in ("XM1 BL0", "XMtied VSS VSS VSS n1", "C1 BL0 VSS 1f", "XMkeep VSS VSS VSS VSS"):
        assert kept in text
    assert (tmp_path / "cells_active.spice").is_file()


def test_active_array_needs_the_array(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ARRAY.replace("subckt array", "subckt arrays"))
    with pytest.raises(run_model.ModelError, match="no .subckt array"):
        run_model.active_array(netlist)
    with pytest.raises(run_model.ModelError, match="gone.spice"):
        run_model.active_array(tmp_path / "gone.spice")
