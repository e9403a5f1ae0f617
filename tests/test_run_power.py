"""Tests of the power bench's own measures and deck edits (tb/run_power.py), on waveforms and decks made here."""

import bisect
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "tb" / "measure"))
import cases  # noqa: E402
import run_model  # noqa: E402
import run_power  # noqa: E402
import run_slice  # noqa: E402

VDD = 1.2
PERIOD = 10e-9
STEP = 50e-12
RAMP = 50e-12

# Cycles 0 to 5, a read in cycles 2 to 4 (cycle 2 is before the measured ones); the rows do not matter here.
STREAM = "preload 0 0000\nreset\nidle\nread 0\nread 0\nread 0\nidle\n"
# PRED loads at the falling edge k periods in (before cycle k's rising edge at k + 0.5 periods), DOUT 0.7 periods
# in, so read k's DOUT stands at k + 1.4 periods. Read 3: PRED 0x03 (2 bits moved from 0x00), DOUT 0x030c
# (4 bits off 0x0303); read 4: PRED 0x0e (3 bits moved), DOUT 0xfe0e (4 bits off 0x0e0e). Share 24/32, 5 flips over
# 2 reads. Read 2 gets every bit wrong (DOUT 0xffff against PRED 0x00) and one flip (0x80 to 0x00).
PRED = [0x80, 0x80, 0x00, 0x03, 0x0E, 0x0E]
DOUT = [0x0000, 0x0000, 0xFFFF, 0x030C, 0xFE0E, 0xFE0E]


def times(periods):
    return [index * STEP for index in range(round(periods * PERIOD / STEP) + 1)]


def wave(time, changes, start=0):
    """A 0/VDD wave from level start, moving to each (when, level) of changes over a 50 ps ramp."""
    values = []
    for now in time:
        level = value = start
        for when, new in changes:
            if now <= when:
                break
            value = level + min(1.0, (now - when) / RAMP) * (new - level)
            level = new
        values.append(VDD * value)
    return values


def words(time, prefix, width, loads):
    """One wave a bit of a bus that holds loads[0][1] from the start and each later (when, word) from when on."""
    return {f"{prefix}{bit}": wave(time, [(when, word >> bit & 1) for when, word in loads[1:]], loads[0][1] >> bit & 1)
            for bit in range(width)}


def clock(time, cycles):
    """Rising edges at k + 0.5 periods, falling at k + 1."""
    return wave(time, [(when * PERIOD, level) for k in range(cycles) for when, level in ((k + 0.5, 1), (k + 1, 0))])


def stream_waves(end=6.3, cycles=6):
    """The core's waveforms (clk, dout, p as given) and the generator's (clk, dout, pred) of the stream above."""
    time = times(end)
    pred = [(k * PERIOD, word) for k, word in enumerate(PRED)]
    dout = [(0.0, 0)] + [((k + 0.7) * PERIOD, word) for k, word in enumerate(DOUT)]
    core = {"time": time, "clk": clock(time, cycles), **words(time, "dout", 16, dout), **words(time, "p", 8, pred)}
    generator = {"time": time, "clk": clock(time, cycles), **words(time, "dout", 16, dout),
                 **words(time, "pred", 8, pred)}
    return core, generator


def test_share_and_flips_known_answer():
    core, generator = stream_waves()
    share, flips = run_power.share_and_flips(cases.parse(STREAM), core, generator, VDD)
    assert share == pytest.approx(0.75)
    assert flips == pytest.approx(2.5)


def test_share_and_flips_from_an_earlier_cycle():
    # with read 2 too: 24 of 48 bits right, 6 flips over 3 reads
    core, generator = stream_waves()
    share, flips = run_power.share_and_flips(cases.parse(STREAM), core, generator, VDD, first=2)
    assert share == pytest.approx(0.5)
    assert flips == pytest.approx(2.0)


def test_share_and_flips_fail_on_a_run_ending_before_a_read():
    # the last cycle reads: its DOUT is due at 6.4 periods, and the run ends at 6.3
    core, generator = stream_waves()
    with pytest.raises(run_power.PowerError, match="before the read of cycle 5"):
        run_power.share_and_flips(cases.parse(STREAM.removesuffix("idle\n") + "read 0\n"), core, generator, VDD)


def test_share_and_flips_fail_on_too_few_clock_edges():
    core, generator = stream_waves()
    with pytest.raises(run_power.PowerError, match="6 rising clock edges, and the case has 7 cycles"):
        run_power.share_and_flips(cases.parse(STREAM + "idle\n"), core, generator, VDD)


def test_share_and_flips_fail_without_a_measured_read():
    core, generator = stream_waves()
    with pytest.raises(run_power.PowerError, match="no read from cycle 3 on"):
        run_power.share_and_flips(cases.parse("preload 0 0\nreset\nread 0\nread 0\nidle\nidle\nidle\n"),
                                  core, generator, VDD)


def pred_decks(given, made):
    """The core's p0..p7 and the generator's pred0..pred7, each bit toggling at the times (ns) listed for it."""
    time = times(5)
    core, generator = {"time": time}, {"time": time}
    for bit in range(8):
        core[f"p{bit}"] = wave(time, [(when * 1e-9, (index + 1) % 2) for index, when in enumerate(given.get(bit, []))])
        generator[f"pred{bit}"] = wave(time, [(when * 1e-9, (index + 1) % 2)
                                              for index, when in enumerate(made.get(bit, []))])
    return core, generator


@pytest.mark.parametrize("made", [
    {0: [10.2, 29.9], 5: [20.5]},   # bit 5 the latest
    {0: [10.5, 30.1], 5: [20.2]},   # bit 0 the latest
    {0: [10.2, 30.1], 5: [19.5]},   # bit 5 the earliest
])
def test_pred_skew_is_the_worst_edge(made):
    core, generator = pred_decks({0: [10, 30], 5: [20]}, made)
    assert run_power.pred_skew(core, generator, VDD, 40e-9) == pytest.approx(0.5e-9, abs=1e-13)


def test_pred_skew_of_the_same_edges_is_zero():
    core, generator = pred_decks({0: [10, 30], 7: [20]}, {0: [10, 30], 7: [20]})
    assert run_power.pred_skew(core, generator, VDD, 40e-9) == pytest.approx(0.0, abs=1e-13)


def test_pred_skew_fails_on_other_edges():
    core, generator = pred_decks({0: [10, 30]}, {0: [10, 30], 2: [15]})
    with pytest.raises(run_power.PowerError, match="PRED bit 2 moves 1 times in the generator's deck and 0 times in the core's before"):
        run_power.pred_skew(core, generator, VDD, 40e-9)


def test_pred_skew_ignores_edges_after_the_measured_cycles():
    core, generator = pred_decks({0: [10, 30]}, {0: [10.5, 30, 41], 2: [42]})
    assert run_power.pred_skew(core, generator, VDD, 40e-9) == pytest.approx(0.5e-9, abs=1e-13)
    with pytest.raises(run_power.PowerError, match="PRED bit 0 moves 3 times"):
        run_power.pred_skew(core, generator, VDD, 45e-9)


def test_measured_end_is_the_cycle_count_times_the_period():
    case = cases.parse("preload 0 0\nreset\nread 0\nread 0\nidle\n")
    assert len(case.cycles) == 4
    waves = {"time": times(7), "clk": clock(times(7), 6)}
    assert run_power.measured_end(case, waves, VDD) == pytest.approx(4 * PERIOD, rel=1e-3)


def test_measured_end_fails_with_too_few_clock_edges():
    case = cases.parse("preload 0 0\nreset\nread 0\nread 0\nidle\n")
    waves = {"time": times(7), "clk": clock(times(7), 3)}
    with pytest.raises(run_power.PowerError, match="3 rising clock edges"):
        run_power.measured_end(case, waves, VDD)


def polyline_miss(time, values, kept):
    """The largest distance (volts) from a point of the waveform to the polyline through the kept points."""
    kept_time = [when for when, _ in kept]
    worst = 0.0
    for when, value in zip(time, values):
        right = min(max(bisect.bisect_left(kept_time, when), 1), len(kept) - 1)
        (t0, v0), (t1, v1) = kept[right - 1], kept[right]
        worst = max(worst, abs(v0 + (when - t0) / (t1 - t0) * (v1 - v0) - value))
    return worst


def test_simplified_ramp_keeps_its_ends():
    time = [index * 1e-9 for index in range(11)]
    kept = run_power.simplified(time, [0.1 * index for index in range(11)], 1e-3)
    assert kept == [(0.0, 0.0), pytest.approx((10e-9, 1.0))]


def test_simplified_triangle_keeps_its_apex():
    time = [index * 1e-9 for index in range(11)]
    values = [0.1 * min(index, 10 - index) for index in range(11)]
    kept = run_power.simplified(time, values, 1e-3)
    assert kept == [(0.0, 0.0), pytest.approx((5e-9, 0.5)), pytest.approx((10e-9, 0.0))]


def test_simplified_step_keeps_its_corners():
    time = [index * 1e-9 for index in range(11)]
    values = [0.0] * 5 + [1.2] * 6
    assert run_power.simplified(time, values, 1e-3) == [(0.0, 0.0), (4e-9, 0.0), (5e-9, 1.2), (10e-9, 1.2)]


def test_simplified_drops_noise_within_tolerance():
    time = [index * 1e-9 for index in range(21)]
    values = [0.6 + (0.4e-3 if index % 2 else -0.4e-3) for index in range(21)]
    assert run_power.simplified(time, values, 1e-3) == [(0.0, values[0]), (20e-9, values[-1])]


@pytest.mark.parametrize("shape", ["parabola", "settling"])
def test_simplified_follows_a_curve_within_tolerance(shape):
    # every dropped point within tolerance of the kept polyline, not only of the chord to its next point
    time = [index * 10e-12 for index in range(2001)]
    if shape == "parabola":
        values = [1.2 * (index / 2000) ** 2 for index in range(2001)]
    else:
        values = [1.2 * (1 - math.exp(-when / 2e-9)) for when in time]
    kept = run_power.simplified(time, values, 1e-3)
    assert kept[0] == (time[0], values[0]) and kept[-1] == (time[-1], values[-1])
    assert len(kept) < len(time) / 10
    assert polyline_miss(time, values, kept) <= 1e-3 * (1 + 1e-9)


def test_dout_sources_replay_the_complement():
    time = times(1)
    core = {"time": time, **{f"dout{bit}": [0.0] * len(time) for bit in range(16)}}
    core["dout3"] = wave(time, [(5e-9, 1)])
    lines = run_power.dout_sources(core, VDD).strip("\n").split("\n")
    assert len(lines) == 33 and lines[0].startswith("*")
    assert [line.split()[0] for line in lines[1::2]] == [f"vstim_dout{bit}" for bit in range(16)]
    assert lines[2::2] == [f"xdrv_dout{bit} DOUT{bit} stim_dout{bit} vbench 0 sg13g2_inv_1" for bit in range(16)]
    # a low bit is a high PWL of two points; bit 3 rises at 5 ns, so its PWL falls there
    assert lines[1] == "vstim_dout0 stim_dout0 0 pwl(0.000000e+00 1.20000 1.000000e-08 1.20000)"
    pwl = re.fullmatch(r"vstim_dout3 stim_dout3 0 pwl\((.*)\)", lines[7])[1].split()
    points = [(float(when), float(value)) for when, value in zip(pwl[::2], pwl[1::2])]
    assert points == [(0.0, 1.2), (5e-9, 1.2), (pytest.approx(5.05e-9), 0.0), (1e-8, 0.0)]


INSTANCE = """xdut CLK RST_N RE WE NSEL0 NSEL1 NSEL2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ PRED0 PRED1 PRED2 PRED3 PRED4 PRED5 PRED6 PRED7 vddp 0 predictor
"""
DECK = f"""* generator
vlogic vddp 0 {{vdd}}
{INSTANCE}.option noopiter
.tran 0.1n {{(cycles+0.45)*tclk}}
.meas tran q_logic integ i(vlogic) from={{3*tclk}} to={{cycles*tclk}}
.end
"""


@pytest.mark.parametrize("bare, subckt", [(False, "predictor_groups"), (True, "predictor_groups_bare")])
def test_grouped_puts_each_group_on_its_rail(bare, subckt):
    text = run_power.grouped(DECK, bare)
    lines = text.split("\n")
    rails = "vdd_clock vdd_flop vdd_arith vdd_input vdd_reg"
    assert f"+ PRED0 PRED1 PRED2 PRED3 PRED4 PRED5 PRED6 PRED7 {rails} 0 {subckt}" in lines
    assert " vddp 0 predictor" not in text
    tran = lines.index(".tran 0.1n {(cycles+0.45)*tclk}")
    sources = [index for index, line in enumerate(lines) if line.startswith("vgroup_")]
    assert [lines[index] for index in sources] == [f"vgroup_{group} vdd_{group} 0 {{vdd}}" for group in
                                                   ("clock", "flop", "arith", "input", "reg")]
    groups = "(clock|flop|arith|input|reg)"
    measures = [index for index, line in enumerate(lines) if re.match(rf"\.meas tran (q_{groups}|{groups}_uw) ", line)]
    assert len(measures) == 10 and max(sources + measures) < tran
    assert ".meas tran q_reg integ i(vgroup_reg) from={3*tclk} to={cycles*tclk}" in lines
    assert ".meas tran flop_uw param='-q_flop * vdd / ((cycles - 3) * tclk) * 1e6'" in lines
    assert text.count(".tran ") == 1
    # the groups' subcircuits, typed out beside the generator's, come in before the run
    include = [index for index, line in enumerate(lines) if line.startswith(".include ")]
    assert len(include) == 1 and include[0] < tran
    assert lines[include[0]].endswith("build/predictor/predictor_groups.sp")
    # the rest of the deck as it was
    assert [line for index, line in enumerate(lines) if index not in sources + measures + include] == (
        DECK.replace("vddp 0 predictor\n", f"{rails} 0 {subckt}\n").split("\n"))


def test_grouped_finds_the_instance_of_the_bench():
    text = (ROOT / "tb" / "predictor_dut.inc").read_text() + ".tran 0.1n 10n\n"
    assert "predictor_groups" in run_power.grouped(text)


def test_grouped_saves_the_groups_currents_where_the_deck_saves_vectors():
    deck = DECK.replace(".end\n", ".control\nsave v(clk)\n+ i(vlogic)\nrun\n.endc\n.end\n")
    lines = run_power.grouped(deck).split("\n")
    assert "+ i(vlogic) " + " ".join(f"i(vgroup_{group})" for group in run_power.GROUPS) in lines


def test_grouped_fails_where_the_deck_saves_no_rail_current():
    deck = DECK.replace(".end\n", ".control\nsave v(clk)\nrun\n.endc\n.end\n")
    with pytest.raises(run_power.PowerError, match="saves vectors but not i"):
        run_power.grouped(deck)


@pytest.mark.parametrize("deck", [DECK.replace(" vddp 0 predictor", " vdd 0 predictor"),
                                  DECK.replace(INSTANCE, INSTANCE + INSTANCE.replace("xdut", "xdut2"))])
def test_grouped_needs_one_instance_on_vddp(deck):
    with pytest.raises(run_power.PowerError, match="no single instance of predictor on vddp"):
        run_power.grouped(deck)


TEMPLATE = """* power_predictor
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../cells/predbuf.sp
.include stimulus/BENCH_predictor.inc
.INCLUDE "BENCH_dout.inc" $ written by the runner
.inc predictor_dut.inc
vlogic vddp 0 {vdd}
"""


@pytest.fixture
def decks(tmp_path):
    """A tb/ folder with the template's includes, and a run folder with its own DOUT and DUT files."""
    tb, folder = tmp_path / "tb", tmp_path / "runs" / "power"
    (tb / "stimulus").mkdir(parents=True)
    (tmp_path / "cells").mkdir()
    folder.mkdir(parents=True)
    (tb / "power_predictor.sp").write_text(TEMPLATE)
    (tmp_path / "cells" / "predbuf.sp").write_text("")
    (tb / "stimulus" / "power_n0_predictor.inc").write_text("")
    (tb / "predictor_dut.inc").write_text("")
    (folder / "power_n0_dout.inc").write_text("")
    (folder / "predictor_dut.inc").write_text("")
    return tb, folder


def test_deck_in_folder_names_the_bench(decks):
    tb, folder = decks
    out = run_power.deck_in_folder(tb / "power_predictor.sp", "power_n0", folder)
    assert out == folder / "power_predictor_power_n0.sp"
    lines = out.read_text().split("\n")
    cells = (tb / ".." / "cells" / "predbuf.sp").resolve()
    assert lines[1:8] == [".lib cornerMOSlv.lib mos_tt",
                          f".include {(tb / 'sg13g2_stdcell.spice').resolve()}",
                          f".include {cells}",
                          f".include {(tb / 'stimulus' / 'power_n0_predictor.inc').resolve()}",
                          # the run folder's own files before tb/'s
                          f".INCLUDE {folder / 'power_n0_dout.inc'} $ written by the runner",
                          f".inc {folder / 'predictor_dut.inc'}",
                          "vlogic vddp 0 {vdd}"]


def test_deck_in_folder_fails_on_a_missing_include(decks):
    tb, folder = decks
    (folder / "power_n0_dout.inc").unlink()
    with pytest.raises(run_power.PowerError, match="no file power_n0_dout.inc"):
        run_power.deck_in_folder(tb / "power_predictor.sp", "power_n0", folder)
    with pytest.raises(run_power.PowerError, match="no file stimulus/power_predictor.inc"):
        run_power.deck_in_folder(tb / "power_predictor.sp", "power", folder)


@pytest.fixture
def no_simulator(monkeypatch):
    """A run that reaches a deck fails the test: these runs must stop before the simulator."""
    def refuse(*args, **kwargs):
        raise AssertionError("a deck was run")
    monkeypatch.setattr(run_power, "run_deck", refuse)
    monkeypatch.setattr(run_slice, "simulate", refuse)


def test_main_fails_outside_signoff(monkeypatch, capsys, no_simulator):
    for key in ("DIR", "NETLIST", "HEADER", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    assert run_power.main(["power"]) == 1
    assert re.fullmatch(r"run_power: SIGNOFF_\w+ is not set.*\n", capsys.readouterr().err)


@pytest.mark.parametrize("text, message", [(None, "power_n0.case"), ("read 99\n", "row '99' is not 0 to 15"),
                                           ("", "no cycles")])
def test_main_fails_on_a_missing_or_garbled_case(tmp_path, monkeypatch, capsys, no_simulator, text, message):
    monkeypatch.setattr(run_model, "environment", lambda: [tmp_path, tmp_path / "cells.spice",
                                                          tmp_path / "header.spice"])
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(run_power, "ROOT", tmp_path)
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    if text is not None:
        (tmp_path / "tests" / "cases" / "power_n0.case").write_text(text)
    assert run_power.main(["power_n0"]) == 1
    err = capsys.readouterr().err
    assert err.startswith("run_power: ") and message in err


def test_main_fails_without_a_supply(tmp_path, monkeypatch, capsys, no_simulator):
    monkeypatch.setattr(run_model, "environment", lambda: [tmp_path] * 3)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert run_power.main(["power"]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_main_knows_its_benches():
    with pytest.raises(SystemExit):
        run_power.main(["power_n9"])


GROUP_LOG = """
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

  Measurements for Transient Analysis

q_logic             =  -1.00000e-12
predictor_uw        =   1.50000e+01
q_clock             =  -2.00000e-12
clock_uw            =   3.00000e+01
"""


def test_run_deck_reads_the_measures_that_an_edit_adds(decks, monkeypatch):
    tb, folder = decks
    (tb / "power_predictor.sp").write_text(TEMPLATE + ".meas tran q_logic integ i(vlogic)\n"
                                           ".meas tran predictor_uw param='-q_logic'\n")
    monkeypatch.setattr(run_model, "core_deck", lambda name, path, netlist, header: path.read_text())

    def simulate(name, where, text, deck_path):
        (where / f"{name}.log").write_text(GROUP_LOG)
        return run_slice.judge(deck_path.read_text(), GROUP_LOG)

    monkeypatch.setattr(run_slice, "simulate", simulate)
    plain = run_power.run_deck("power_predictor", tb / "power_predictor.sp", "power_n0", folder, None, None)
    assert plain == {"q_logic": -1e-12, "predictor_uw": 15.0}
    edited = run_power.run_deck("power_groups", tb / "power_predictor.sp", "power_n0", folder, None, None,
                                lambda text: text + ".meas tran q_clock integ i(vgroup_clock)\n"
                                                    ".meas tran clock_uw param='-q_clock'\n")
    assert edited["clock_uw"] == 30.0 and edited["predictor_uw"] == 15.0
    with pytest.raises(run_power.PowerError, match="the measure reg_uw has no value"):
        run_power.run_deck("power_groups", tb / "power_predictor.sp", "power_n0", folder, None, None,
                           lambda text: text + ".meas tran reg_uw param='1'\n")


def test_deck_in_folder_sets_the_bench_reltol(decks, monkeypatch):
    """A bench with a reltol of its own gets it on the line before .tran; one without keeps signoff's."""
    tb, folder = decks
    (tb / "power_predictor.sp").write_text(TEMPLATE + ".tran {tstep} 10n\n.end\n")
    monkeypatch.setattr(run_power, "RELTOL", {"power_n0": "1e-3"})
    lines = run_power.deck_in_folder(tb / "power_predictor.sp", "power_n0", folder).read_text().split("\n")
    assert lines[-4:-2] == [".option reltol=1e-3", ".tran {tstep} 10n"]
    monkeypatch.setattr(run_power, "RELTOL", {"power": "1e-3"})
    text = run_power.deck_in_folder(tb / "power_predictor.sp", "power_n0", folder).read_text()
    assert "reltol" not in text


def test_deck_in_folder_needs_one_tran_for_a_reltol(decks, monkeypatch):
    tb, folder = decks
    monkeypatch.setattr(run_power, "RELTOL", {"power_n0": "1e-3"})
    with pytest.raises(run_power.PowerError, match="not one .tran line"):
        run_power.deck_in_folder(tb / "power_predictor.sp", "power_n0", folder)


def test_reltol_of_the_benches():
    """power takes 1e-3 and power_n0 signoff's own (doc/simulation-accuracy.rst)."""
    assert run_power.RELTOL == {"power": "1e-3"}
