"""Tests of the stimulus writer's predictor pins: DOUT as the macro shows it, RST_N, and bad input."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb", "measure"))
sys.path.insert(0, os.path.join(ROOT, "tb", "stimulus"))
import cases  # noqa: E402
import stimulus  # noqa: E402

SMALL = """
nsel 0
reset
write 0 1234
write 1 abcd
read 1
read 0
idle
"""


def test_predictor_dout_follows_each_read_one_cycle_later():
    table = stimulus.levels(cases.parse(SMALL), "predictor")
    words = [sum(table[f"DOUT{bit}"][cycle] << bit for bit in range(16)) for cycle in range(6)]
    # cycle 3 reads row 1 (abcd), cycle 4 reads row 0 (1234); each word shows from the next cycle's level on
    assert words == [0, 0, 0, 0, 0xABCD, 0x1234]


def test_predictor_dout_changes_tdout_after_the_reads_rising_edge():
    text = stimulus.write(cases.parse(SMALL), "predictor", "small.case")
    line = next(line for line in text.splitlines() if line.startswith("vstim_dout0 "))
    # bit 0: 0 until abcd (1) shows, then 1234 (0); the read of cycle 3 rises at 3.5 tclk
    assert "{3.5*tclk+tdout} {0*vdd} {3.5*tclk+tdout+tedge} {1*vdd}" in line
    assert "{4.5*tclk+tdout} {1*vdd} {4.5*tclk+tdout+tedge} {0*vdd}" in line
    assert "thold" not in line


def test_inputs_change_at_the_hold_time_and_reset_starts_low():
    text = stimulus.write(cases.parse(SMALL), "predictor", "small.case")
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("vstim_")}
    assert lines["vstim_re"].endswith("pwl(0 {0*vdd} {2.5*tclk+thold} {0*vdd} {2.5*tclk+thold+tedge} {1*vdd}"
                                      " {4.5*tclk+thold} {1*vdd} {4.5*tclk+thold+tedge} {0*vdd})")
    assert "pwl(0 {0*vdd} {0.5*tclk+thold}" in lines["vstim_rst_n"]
    edge = stimulus.write(cases.parse(SMALL), "macro", "small.case", reset_edge=True)
    assert "pwl(0 {vdd} {0.1*tclk} {vdd} {0.1*tclk+tedge} 0" in edge


def test_garbled_case_fails(tmp_path):
    bad = tmp_path / "bad.case"
    bad.write_text("write 0 12345\n")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "stimulus", "stimulus.py"), str(bad),
                             str(tmp_path / "out.inc"), "--pins", "predictor"], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.inc").exists()


def test_missing_case_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "stimulus", "stimulus.py"), str(tmp_path / "none.case"),
                             str(tmp_path / "out.inc")], capture_output=True, text=True)
    assert result.returncode != 0


def test_committed_includes_are_what_the_generator_types(tmp_path):
    """Every include that `make stimulus` types out equals the committed one in tb/stimulus/."""
    result = subprocess.run(["make", "-s", "-C", ROOT, "stimulus", f"STIM_DIR={tmp_path}"], capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    made = sorted(os.listdir(tmp_path))
    assert len(made) == 22
    for name in made:
        with open(tmp_path / name) as new, open(os.path.join(ROOT, "tb", "stimulus", name)) as old:
            assert new.read() == old.read(), name


def test_preload_as_ic_sets_each_cell_of_the_named_array():
    case = cases.parse("preload 2 0001\nreset\nread 2\n")
    text = stimulus.write(case, "macro", "small.case", array="xarray", card=".ic")
    lines = [line for line in text.splitlines() if line.startswith(".ic ")]
    assert len(lines) == 256
    # row 2 holds 0x0001: column 0 stores 1, column 1 stores 0; every other row stores 0
    assert ".ic v(xarray.xcell_2_0.q)={1*vdd} v(xarray.xcell_2_0.qb)={0*vdd}" in lines
    assert ".ic v(xarray.xcell_2_1.q)={0*vdd} v(xarray.xcell_2_1.qb)={1*vdd}" in lines
    assert ".ic v(xarray.xcell_0_0.q)={0*vdd} v(xarray.xcell_0_0.qb)={1*vdd}" in lines
    assert ".nodeset" not in text


def test_latch_states_follow_dout_and_data_latch_bit_by_bit():
    case = cases.parse("dout 0003\ndata_latch 8000\nidle\n")
    lines = stimulus.latches(case, "xdut")
    assert len(lines) == 32
    # DOUT bits 0 and 1 high (latch high, latchb low), bit 2 low; data latch bit 15 high, bit 0 low
    assert ".ic v(xdut.xsense0.latch)={1*vdd} v(xdut.xsense0.latchb)={0*vdd}" in lines
    assert ".ic v(xdut.xsense1.latch)={1*vdd} v(xdut.xsense1.latchb)={0*vdd}" in lines
    assert ".ic v(xdut.xsense2.latch)={0*vdd} v(xdut.xsense2.latchb)={1*vdd}" in lines
    assert ".ic v(xdut.xsense15.latch)={0*vdd} v(xdut.xsense15.latchb)={1*vdd}" in lines
    assert ".ic v(xdut.xdata.xld15.x)={1*vdd} v(xdut.xdata.dl15b)={0*vdd}" in lines
    assert ".ic v(xdut.xdata.xld0.x)={0*vdd} v(xdut.xdata.dl0b)={1*vdd}" in lines


def test_latch_states_default_to_zero_and_only_with_a_periphery():
    case = cases.parse("idle\n")
    assert (case.dout, case.data_latch) == (0, 0)
    assert ".ic v(xperiphery.xsense3.latch)={0*vdd} v(xperiphery.xsense3.latchb)={1*vdd}" in stimulus.latches(
        case, "xperiphery")
    assert "xsense" not in stimulus.write(case, "core", "idle.case")


@pytest.mark.parametrize("text", ["dout 12345\nidle\n", "dout\nidle\n", "data_latch zz\nidle\n", "dout 1 2\nidle\n"])
def test_garbled_latch_state_fails(text):
    with pytest.raises(cases.CaseError):
        cases.parse(text)


def test_ic_only_names_the_top_level_array_and_the_periphery(tmp_path):
    case = tmp_path / "state.case"
    case.write_text("preload 15 8000\ndout 0001\nidle\n")
    out = tmp_path / "state.inc"
    subprocess.run([sys.executable, os.path.join(ROOT, "tb", "stimulus", "stimulus.py"), str(case), str(out),
                    "--ic-only", "--array", "xarray1", "--card", ".ic", "--periphery", "xperiphery1"], check=True)
    lines = out.read_text().splitlines()[1:]
    assert len(lines) == 256 + 32
    # row 15 holds 0x8000: column 15 stores 1, column 14 stores 0; DOUT bit 0 high, bit 1 low
    assert ".ic v(xarray1.xcell_15_15.q)={1*vdd} v(xarray1.xcell_15_15.qb)={0*vdd}" in lines
    assert ".ic v(xarray1.xcell_15_14.q)={0*vdd} v(xarray1.xcell_15_14.qb)={1*vdd}" in lines
    assert ".ic v(xperiphery1.xsense0.latch)={1*vdd} v(xperiphery1.xsense0.latchb)={0*vdd}" in lines
    assert ".ic v(xperiphery1.xsense1.latch)={0*vdd} v(xperiphery1.xsense1.latchb)={1*vdd}" in lines
    assert ".ic v(xperiphery1.xdata.xld0.x)={0*vdd} v(xperiphery1.xdata.dl0b)={1*vdd}" in lines
