"""Tests of the slice runner (tb/run_slice.py): its deck, its reading of ngspice's output, and one RC run."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import run_slice  # noqa: E402

# a pulse through 1k into the extracted array's 1p on A: tau 1 ns, so A crosses half the step at 0.693 ns
NETLIST = """* the cells of a made-up bench
.subckt array A VSS
Cw0 A VSS 1p
.ends array
.subckt shared IN OUT
R1 IN OUT 1k
.ends shared
"""
HEADER = ".temp 25\n.param vdd=1\n"
DECK = """* rc: one resistor into the array's wire
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include shared.sp
.include own.sp
.include rc_loads.inc
vin in 0 pulse(0 {vdd} 0.1n 1p 1p 10n 20n)
xr in A shared
xown A own_load
.tran 1p 5n
.meas tran t_in when v(in)='vdd/2' rise=1
.meas tran t_a when v(a)='vdd/2' rise=1
.meas tran delay_ns param='(t_a - t_in) * 1e9'
.end
"""
OWN = ".subckt own_load N\nR1 N 0 1g\n.ends own_load\n"
SLICES = {"rc": {"A": ["A"]}}


@pytest.fixture
def bench(tmp_path, monkeypatch):
    decks, run = tmp_path / "tb", tmp_path / "run"
    decks.mkdir()
    run.mkdir()
    (decks / "rc.sp").write_text(DECK)
    (decks / "shared.sp").write_text(NETLIST.split(".ends array\n")[1])
    (decks / "own.sp").write_text(OWN)
    (run / "cells.spice").write_text(NETLIST)
    (run / "header.spice").write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(run / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(run / "header.spice"))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setenv("HOME", str(tmp_path))  # no .spiceinit loads a kit
    return decks, run


def test_deck(bench):
    decks, run = bench
    text = run_slice.assemble("rc", decks / "rc.sp", run / "header.spice", run / "cells.spice", run / "rc_loads.inc")
    includes = [line for line in text.split("\n") if line.startswith(".include")]
    # the kit's cells and models and the netlist's own file are dropped; own.sp and the loads are kept
    assert includes == [f'.include "{run / "header.spice"}"', f'.include "{run / "cells.spice"}"',
                        f'.include "{(decks / "own.sp").resolve()}"', f'.include "{run / "rc_loads.inc"}"']
    assert ".lib" not in text and text.startswith("* rc, run by")


def test_deck_without_loads(bench):
    decks, run = bench
    (decks / "rc.sp").write_text(DECK.replace(".include rc_loads.inc\n", ""))
    with pytest.raises(run_slice.SliceError, match="no .include rc_loads.inc"):
        run_slice.assemble("rc", decks / "rc.sp", run / "header.spice", run / "cells.spice", run / "rc_loads.inc")


def test_deck_with_a_missing_file(bench):
    decks, run = bench
    (decks / "own.sp").unlink()
    with pytest.raises(run_slice.SliceError, match="no file own.sp"):
        run_slice.assemble("rc", decks / "rc.sp", run / "header.spice", run / "cells.spice", run / "rc_loads.inc")


def test_rc_run(bench):
    decks, run = bench
    lines = run_slice.run("rc", decks, SLICES)
    assert lines[0] == "cap_a_ff = 1000.0000"
    values = dict(line.split(" = ") for line in lines)
    assert float(values["delay_ns"]) == pytest.approx(0.693, abs=0.01)
    assert "cwire_a A 0 1000.0000f" in (run / "rc_loads.inc").read_text()


def test_rc_run_in_a_folder(bench):
    """A slice FOLDER_NAME has its deck at FOLDER/NAME.sp, and its includes reach two folders up."""
    decks, run = bench
    folder = decks / "sub"
    folder.mkdir()
    cells = decks.parent / "cells"
    cells.mkdir()
    (cells / "own.sp").write_text(OWN)
    (folder / "rc.sp").write_text(DECK.replace(".include shared.sp", ".include ../shared.sp")
                                  .replace(".include own.sp", ".include ../../cells/own.sp")
                                  .replace("rc_loads.inc", "sub_rc_loads.inc"))
    lines = run_slice.run("sub_rc", folder, {"sub_rc": SLICES["rc"]})
    values = dict(line.split(" = ") for line in lines)
    assert float(values["delay_ns"]) == pytest.approx(0.693, abs=0.01)
    assert f'.include "{(cells / "own.sp").resolve()}"' in (run / "sub_rc.sp").read_text()


def test_deck_file_and_folder():
    tb = run_slice.TB
    assert run_slice.deck_file("model_wordline", tb / "model") == tb / "model" / "wordline.sp"
    assert run_slice.deck_file("column_mc", tb) == tb / "column_mc.sp"
    assert run_slice.deck_file("model_", tb / "model") == tb / "model" / "model_.sp"
    assert run_slice.deck_folder("model_sense") == tb / "model"
    assert run_slice.deck_folder("column_mc") == tb
    assert run_slice.deck_folder("nokit") == tb


def test_rc_run_on_a_schematic(bench):
    decks, run = bench
    (run / "cells.spice").write_text(NETLIST.replace("Cw0 A VSS 1p", "xcell A VSS cell"))
    with pytest.raises(run_slice.SliceError, match="holds no capacitor"):
        run_slice.run("rc", decks, SLICES)


def test_rc_run_with_an_ngspice_error(bench):
    decks, run = bench
    (decks / "rc.sp").write_text(DECK.replace("xr in A shared", "xr in A nokit_shared"))
    with pytest.raises(run_slice.SliceError, match="ngspice"):
        run_slice.run("rc", decks, SLICES)


def test_rc_run_with_a_failed_measure(bench):
    decks, run = bench
    (decks / "rc.sp").write_text(DECK.replace("rise=1\n.meas tran delay", "rise=3\n.meas tran delay"))
    with pytest.raises(run_slice.SliceError, match="t_a"):
        run_slice.run("rc", decks, SLICES)


def test_unset_variable(bench, monkeypatch):
    decks, _ = bench
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(run_slice.SliceError, match="SIGNOFF_NETLIST is not set"):
        run_slice.run("rc", decks, SLICES)


LOG = """
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

  Measurements for Transient Analysis

t_in                =  1.005000e-10
t_a                 =  7.936000e-10
delay_ns            =  6.93100e-01
"""
MEASURED = ".meas tran t_in when v(in)=0.5 rise=1\n.meas tran t_a when v(a)=0.5 rise=1\n.meas tran delay_ns param='1'\n"


def test_judge():
    assert run_slice.judge(MEASURED, LOG) == {"t_in": "1.005000e-10", "t_a": "7.936000e-10", "delay_ns": "6.93100e-01"}


@pytest.mark.parametrize("log, reason", [
    (LOG.replace("t_a                 =  7.936000e-10\n", ""), "t_a has no value"),
    (LOG.replace("7.936000e-10", "failed"), "t_a has no value"),
    (LOG.replace("6.93100e-01", "nan"), "delay_ns is nan"),
    (LOG + "Error: no such vector a\n", "ngspice: Error"),
    (LOG + "Warning: IC on non-existent node xcell.q\n", "ngspice: Warning"),
    (LOG.replace("Doing analysis", "Skipping"), "no analysis"),
])
def test_judge_fails(log, reason):
    with pytest.raises(run_slice.SliceError, match=reason):
        run_slice.judge(MEASURED, log)


def test_judge_of_a_deck_without_measures():
    with pytest.raises(run_slice.SliceError, match="the deck has no measure"):
        run_slice.judge(".tran 1n 10n\n", LOG)
    assert run_slice.judge(".tran 1n 10n\n", LOG, need_measures=False) == {}
    with pytest.raises(run_slice.SliceError, match="no analysis"):
        run_slice.judge(".tran 1n 10n\n", LOG.replace("Doing analysis", "Skipping"), need_measures=False)
    with pytest.raises(run_slice.SliceError, match="ngspice: Error"):
        run_slice.judge(".tran 1n 10n\n", LOG + "Error: no such vector a\n", need_measures=False)


def test_header_parameters_win(bench):
    """A parameter given on the command line (in the header) is stated again before .end, after the deck's default,
    so that ngspice, which keeps the last definition, takes it; the run's delay follows the given load."""
    decks, run = bench
    (decks / "rc.sp").write_text(DECK.replace(".tran 1p 5n", ".param rload=1g\n.tran 1p 5n"))
    (run / "header.spice").write_text(HEADER + ".param rload=2g\n")
    text = run_slice.assemble("rc", decks / "rc.sp", run / "header.spice", run / "cells.spice", run / "rc_loads.inc")
    lines = text.strip().split("\n")
    assert lines[-1] == ".end" and lines[-3:-1] == [".param vdd=1", ".param rload=2g"]
    assert lines.index(".param rload=1g") < lines.index(".param rload=2g")


def test_header_missing(bench):
    decks, run = bench
    (run / "header.spice").unlink()
    with pytest.raises(run_slice.SliceError, match="No such file"):
        run_slice.assemble("rc", decks / "rc.sp", run / "header.spice", run / "cells.spice", run / "rc_loads.inc")


def test_given_parameter_reaches_ngspice(bench):
    """The RC run with a deck default of 1k and a header of 2k: the delay is 2 x 0.693 ns, not 0.693 ns."""
    decks, run = bench
    (decks / "shared.sp").write_text(".subckt shared IN OUT\nR1 IN OUT {rser}\n.ends shared\n")
    (run / "cells.spice").write_text(NETLIST.replace("R1 IN OUT 1k", "R1 IN OUT {rser}"))
    (decks / "rc.sp").write_text(DECK.replace(".tran 1p 5n", ".param rser=1k\n.tran 1p 5n"))
    (run / "header.spice").write_text(HEADER + ".param rser=2k\n")
    values = dict(line.split(" = ") for line in run_slice.run("rc", decks, SLICES))
    assert float(values["delay_ns"]) == pytest.approx(1.386, abs=0.02)


MISMATCH_HEADER = "* ss sample 1\n.lib x.lib mos_ss_mismatch\n.option seed=1 reltol=1e-4 method=gear klu\n.param vdd=0.9\n"


def test_sample_header(bench, monkeypatch):
    """Sample k of a run with first_sample 193 takes the seed of the default draw's sample 192 + k."""
    decks, run = bench
    header = run / "header.spice"
    header.write_text(MISMATCH_HEADER)
    monkeypatch.delenv("SIGNOFF_FIRST_SAMPLE", raising=False)
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    assert run_slice.sample_header(header, run) == header
    monkeypatch.setenv("SIGNOFF_FIRST_SAMPLE", "193.0")
    out = run_slice.sample_header(header, run)
    assert out != header and ".option seed=193 reltol=1e-4 method=gear klu" in out.read_text()
    assert "seed=1 " in header.read_text()  # signoff's own header is left as it is
    header.write_text(MISMATCH_HEADER.replace("seed=1 ", "seed=2 "))
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    assert ".option seed=194 reltol" in run_slice.sample_header(header, run).read_text()


@pytest.mark.parametrize("first, seed, header, reason", [
    ("0", "1", MISMATCH_HEADER, "not a whole number"),
    ("19x", "1", MISMATCH_HEADER, "not a whole number"),
    ("19.5", "1", MISMATCH_HEADER, "not a whole number"),
    ("nan", "1", MISMATCH_HEADER, "not a whole number"),
    ("193", "1930001", MISMATCH_HEADER, "default draw"),
    ("193", "", MISMATCH_HEADER, "default draw"),
    ("193", "1", MISMATCH_HEADER.replace("_mismatch", ""), "statistical models"),
    ("193", "1", MISMATCH_HEADER.replace("seed=1 ", ""), "no single .option line"),
    ("193", "2", MISMATCH_HEADER, "no single .option line"),
])
def test_sample_header_fails(bench, monkeypatch, first, seed, header, reason):
    decks, run = bench
    (run / "header.spice").write_text(header)
    monkeypatch.setenv("SIGNOFF_FIRST_SAMPLE", first)
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    with pytest.raises(run_slice.SliceError, match=reason):
        run_slice.sample_header(run / "header.spice", run)


def test_given_reltol_comes_last(bench, monkeypatch):
    """A deck's own reltol gives way to --at reltol=X: the option is stated after it, before .end."""
    decks, run = bench
    (decks / "rc.sp").write_text(DECK.replace(".tran 1p 5n", ".option reltol=1e-3\n.tran 1p 5n"))
    monkeypatch.setenv("SIGNOFF_RELTOL", "1e-05")
    text = run_slice.assemble("rc", decks / "rc.sp", run / "header.spice", run / "cells.spice", run / "rc_loads.inc")
    lines = text.strip().split("\n")
    assert lines[-2:] == [".option reltol=1e-05", ".end"]
    assert lines.index(".option reltol=1e-3") < lines.index(".option reltol=1e-05")
    monkeypatch.delenv("SIGNOFF_RELTOL")
    text = run_slice.assemble("rc", decks / "rc.sp", run / "header.spice", run / "cells.spice", run / "rc_loads.inc")
    assert ".option reltol=1e-05" not in text


@pytest.mark.parametrize("reltol", ["0", "1", "abc", "nan"])
def test_given_reltol_garbled(bench, monkeypatch, reltol):
    decks, run = bench
    monkeypatch.setenv("SIGNOFF_RELTOL", reltol)
    with pytest.raises(run_slice.SliceError, match="not a number between"):
        run_slice.assemble("rc", decks / "rc.sp", run / "header.spice", run / "cells.spice", run / "rc_loads.inc")
