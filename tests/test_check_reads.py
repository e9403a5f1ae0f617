"""Tests of the read checker and the case reference, on waveforms made here with known answers."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb", "measure"))
import cases  # noqa: E402
import check_reads  # noqa: E402

VDD = 1.2
PERIOD = 10e-9
STEP = 0.05e-9

SMALL = """
nsel 0
reset
write 0 1234
write 1 abcd
read 0
read 1
idle
idle
"""

# the same reads, with the case ending in the second: cycles 0 to 4, the last read's rising edge at 4.5 periods
# and its DOUT due 0.9 periods later, at 5.4 periods (54 ns)
LAST_READ = """
nsel 0
reset
write 0 1234
write 1 abcd
read 0
read 1
"""


def square(times, edges):
    """A 0/VDD wave that toggles at each time in edges, starting low; 50 ps ramps."""
    values, level, index = [], 0, 0
    for time in times:
        while index < len(edges) and edges[index] + 50e-12 <= time:
            level, index = 1 - level, index + 1
        if index < len(edges) and edges[index] <= time:
            share = (time - edges[index]) / 50e-12
            values.append(VDD * (level + (1 - 2 * level) * share))
        else:
            values.append(VDD * level)
    return values


def macro_waves(case, strobe=0.3, late_pred=False, glitch=None, wrong=None, rwl=True, end=0.3):
    """Waveforms of a macro that does exactly what the reference says, with faults asked for; cycle k's rising
    edge is at k + 0.5 periods, and the run ends at (cycles + end) periods."""
    expected = cases.reference(case)
    count = len(case.cycles)
    times = [index * STEP for index in range(int((count + end) * PERIOD / STEP))]
    clock = [edge for cycle in range(count + 1) for edge in ((cycle + 0.5) * PERIOD, (cycle + 1) * PERIOD)]
    waves = {"time": times, "clk": square(times, clock)}
    dout = {bit: [] for bit in range(16)}
    state = 0
    for index, cycle in enumerate(case.cycles):
        if cycle.op == "read":
            word = expected.reads[index] ^ (wrong if wrong and wrong[0] == index else (0, 0))[1]
            when = (index + 0.5 + (strobe.get(index, 0.3) if isinstance(strobe, dict) else strobe)) * PERIOD
            for bit in range(16):
                if (word ^ state) >> bit & 1:
                    dout[bit].append(when)
                    if glitch == (index, bit):
                        dout[bit] += [when + 0.5e-9, when + 1e-9]
            state = word
    for bit in range(16):
        waves[f"dout{bit}"] = square(times, sorted(dout[bit]))
    pred_edges = {bit: [] for bit in range(8)}
    for index in range(1, count):
        change = expected.pred[index] ^ expected.pred[index - 1]
        when = (index + (0.6 if late_pred else 0.1)) * PERIOD
        for bit in range(8):
            if change >> bit & 1:
                pred_edges[bit].append(when)
    high = [(128 >> bit & 1) for bit in range(8)]
    for bit in range(8):
        wave = square(times, pred_edges[bit])
        waves[f"pred{bit}"] = [VDD - value for value in wave] if high[bit] else wave
    if rwl:
        for row in range(16):
            edges = []
            for index, cycle in enumerate(case.cycles):
                if cycle.op == "read" and cycle.row == row:
                    late = strobe.get(index, 0.3) if isinstance(strobe, dict) else strobe
                    edges += [(index + 0.55) * PERIOD, (index + 0.5 + late + 0.05) * PERIOD]
            waves[f"rwl{row}"] = square(times, edges)
        for line in range(16):
            waves[f"pl{line}"] = [value for value in waves[f"pred{line % 8}"]]
    return waves


def write(waves, path):
    names = list(waves)
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in zip(*(waves[name] for name in names)):
            out.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def run(case_text, waves, tmp_path, *options):
    (tmp_path / "case").write_text(case_text)
    write(waves, tmp_path / "waves")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "measure", "check_reads.py"), str(tmp_path / "case"),
                           str(tmp_path / "waves"), "--vdd", str(VDD), *options], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    return done.returncode, {name: float(value) for name, value in figures.items()}


def test_reference_average():
    case = cases.parse(SMALL)
    expected = cases.reference(case)
    # N = 0: each read is a window of two pixels, (1 + 0x12 + 0x34) >> 1 = 35, then (1 + 0xab + 0xcd) >> 1 = 188
    assert expected.reads == {3: 0x1234, 4: 0xabcd}
    assert expected.loads == [4, 5]
    assert expected.pred[5] == 35 and expected.pred[6] == 188
    assert expected.pred[:5] == [128] * 5


def test_reference_window_and_nsel_clamp():
    text = "nsel 7\nreset\n" + "".join(f"write {row} 0101\n" for row in range(16)) + "".join(f"read {row}\n" for row in range(16)) + "idle\nidle\n"
    expected = cases.reference(cases.parse(text))
    # NSEL 7 acts as 4: one load after 16 reads, (16 + 32 * 1) >> 5 = 1
    assert expected.loads == [33]
    assert expected.pred[34] == 1 and expected.pred[33] == 128


def test_clean_run(tmp_path):
    code, figures = run(SMALL, macro_waves(cases.parse(SMALL)), tmp_path)
    assert code == 0
    assert figures["errors"] == 0 and figures["read_errors"] == 0 and figures["glitch_reads"] == 0
    # the wordline of the last read falls at 0.35 cycles after its edge, the pred line moves at 0.1 cycles
    # after the next falling edge: 0.5 + 0.1 - 0.35 = 0.25 cycles = 2.5 ns
    assert figures["pred_margin_ns"] == pytest.approx(2.5, abs=0.06)


def test_dout_times_from_the_clock_pin(tmp_path):
    # DOUT moves 0.3 cycles after each read's rising edge, and crosses half supply halfway up its 50 ps ramp
    code, figures = run(SMALL, macro_waves(cases.parse(SMALL)), tmp_path)
    assert code == 0
    assert figures["dout_first_ns"] == pytest.approx(3.025, abs=0.03)
    assert figures["dout_last_ns"] == pytest.approx(3.025, abs=0.03)


@pytest.mark.parametrize("early, late", [(3, 4), (4, 3)])
def test_dout_times_take_the_earliest_and_the_latest_read(tmp_path, early, late):
    # reads in cycles 3 and 4; one at 0.2 cycles, the other at 0.45 cycles, in both orders
    strobe = {early: 0.2, late: 0.45}
    code, figures = run(SMALL, macro_waves(cases.parse(SMALL), strobe=strobe), tmp_path)
    assert code == 0
    assert figures["dout_first_ns"] == pytest.approx(2.025, abs=0.03)
    assert figures["dout_last_ns"] == pytest.approx(4.525, abs=0.03)


def test_wrong_bit(tmp_path):
    code, figures = run(SMALL, macro_waves(cases.parse(SMALL), wrong=(4, 1 << 9)), tmp_path)
    assert code == 0 and figures["read_errors"] == 1 and figures["errors"] == 1


@pytest.mark.parametrize("strobe, errors", [(0.85, 0), (0.95, 1)])
def test_last_read_judged_at_its_due_time(tmp_path, strobe, errors):
    # the run reaches 5.45 periods (5.6 for the late DOUT to land in it); DOUT of the last read moves at 4.5 +
    # strobe periods, just before or just after it is due at 5.4
    case = cases.parse(LAST_READ)
    code, figures = run(LAST_READ, macro_waves(case, strobe={4: strobe}, end=0.6 if errors else 0.45), tmp_path)
    assert code == 0
    assert figures["read_errors"] == errors and figures["errors"] == errors
    assert figures["glitch_reads"] == 0 and figures["pred_errors"] == 0


def test_last_read_wrong(tmp_path):
    code, figures = run(LAST_READ, macro_waves(cases.parse(LAST_READ), wrong=(4, 1 << 6), end=0.45), tmp_path)
    assert code == 0 and figures["read_errors"] == 1 and figures["errors"] == 1


def test_run_ending_before_the_last_read_is_due_fails(tmp_path):
    # the run ends at 5.35 periods, before the last read's DOUT is due at 5.4; DOUT itself is already right
    case = cases.parse(LAST_READ)
    waves = macro_waves(case, end=0.35)
    with pytest.raises(check_reads.WaveError, match=r"read of cycle 4 .* due at 54\.0"):
        check_reads.judge(case, waves, VDD)
    code, figures = run(LAST_READ, waves, tmp_path)
    assert code == 1 and not figures


def test_glitch(tmp_path):
    code, figures = run(SMALL, macro_waves(cases.parse(SMALL), glitch=(3, 2)), tmp_path)
    assert code == 0 and figures["glitch_reads"] == 1 and figures["read_errors"] == 0


def test_pred_late_by_half_a_cycle(tmp_path):
    # a PRED loaded on the rising edge instead of the falling one misses the check before that edge
    code, figures = run(SMALL, macro_waves(cases.parse(SMALL), late_pred=True), tmp_path)
    assert code == 0 and figures["pred_errors"] == 2


def test_pred_margin_negative_while_wordline_high(tmp_path):
    case = cases.parse(SMALL)
    waves = macro_waves(case)
    times = waves["time"]
    # the pred lines move 1 ns after the wordline of the read in cycle 4 rises
    rise = 4.55 * PERIOD
    waves["pl3"] = square(times, [rise + 1e-9])
    code, figures = run(SMALL, waves, tmp_path)
    assert code == 0 and figures["pred_margin_ns"] == pytest.approx(-1.0, abs=0.06)


@pytest.mark.parametrize("order", [0, 1])
def test_pred_margin_takes_the_smaller(tmp_path, order):
    case = cases.parse(SMALL)
    waves = macro_waves(case)
    times = waves["time"]
    # two extra pred line moves after the last wordline fell (at 4.85 cycles): 1 ns and 3 ns later
    first, second = 4.85 * PERIOD + 3e-9, 4.85 * PERIOD + 1e-9
    moves = [first, second] if order else [second, first]
    waves["pl10"] = square(times, [moves[0]])
    waves["pl11"] = square(times, [moves[1]])
    code, figures = run(SMALL, waves, tmp_path)
    assert code == 0 and figures["pred_margin_ns"] == pytest.approx(1.0, abs=0.06)


def test_missing_column_fails(tmp_path):
    waves = macro_waves(cases.parse(SMALL))
    del waves["dout7"]
    code, figures = run(SMALL, waves, tmp_path)
    assert code != 0 and "errors" not in figures


def test_garbled_number_fails(tmp_path):
    (tmp_path / "case").write_text(SMALL)
    write(macro_waves(cases.parse(SMALL)), tmp_path / "waves")
    text = (tmp_path / "waves").read_text().split("\n")
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "waves").write_text("\n".join(text))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "measure", "check_reads.py"), str(tmp_path / "case"),
                           str(tmp_path / "waves"), "--vdd", str(VDD)], capture_output=True, text=True)
    assert done.returncode != 0 and "errors =" not in done.stdout


def test_empty_waves_fail(tmp_path):
    (tmp_path / "case").write_text(SMALL)
    (tmp_path / "waves").write_text("")
    code, figures = run(SMALL, {"time": []}, tmp_path)
    assert code != 0 and not figures


def test_short_run_fails(tmp_path):
    waves = macro_waves(cases.parse(SMALL))
    cut = len(waves["time"]) // 2
    code, figures = run(SMALL, {name: values[:cut] for name, values in waves.items()}, tmp_path)
    assert code != 0 and not figures


@pytest.mark.parametrize("line", ["write 16 0000", "write 1 12345", "read x", "fetch 3", "nsel 9"])
def test_garbled_case_fails(line):
    with pytest.raises(cases.CaseError):
        cases.parse("reset\n" + line + "\n")


def test_read_before_write_fails():
    with pytest.raises(cases.CaseError):
        cases.reference(cases.parse("reset\nread 2\nidle\n"))


def test_held_pred_judges_reads_without_pred_columns(tmp_path):
    # a core bench holds PRED itself: no pred columns, and a wrong bit and a glitch still count
    def core_waves(**faults):
        waves = macro_waves(cases.parse(SMALL), rwl=False, **faults)
        for bit in range(8):
            del waves[f"pred{bit}"]
        return waves
    code, figures = run(SMALL, core_waves(), tmp_path, "--held-pred")
    assert code == 0 and figures == {"read_errors": 0, "glitch_reads": 0, "errors": 0,
                                     "dout_first_ns": pytest.approx(3.0, abs=0.03),
                                     "dout_last_ns": pytest.approx(3.0, abs=0.03)}
    code, figures = run(SMALL, core_waves(wrong=(3, 1 << 15)), tmp_path, "--held-pred")
    assert code == 0 and figures["read_errors"] == 1 and figures["errors"] == 1
    code, figures = run(SMALL, core_waves(glitch=(4, 0)), tmp_path, "--held-pred")
    assert code == 0 and figures["glitch_reads"] == 1 and figures["errors"] == 1
    # without the flag the same waveforms lack pred0 and must fail; with it, a missing DOUT bit must fail
    code, figures = run(SMALL, core_waves(), tmp_path)
    assert code != 0 and not figures
    waves = core_waves()
    del waves["dout3"]
    code, figures = run(SMALL, waves, tmp_path, "--held-pred")
    assert code != 0 and not figures
