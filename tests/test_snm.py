"""Tests of the hold SNM measure (tb/measure/snm_measure.inc) on ideal latches in ngspice."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "snm"


def simulate(deck, folder):
    # -n keeps any .spiceinit away, so that no kit is loaded
    done = subprocess.run(["ngspice", "-b", "-n", str(CASES / deck)], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    values = [float(value) for value in re.findall(r"(?m)^hold_snm_mv = (\S+)\s*$", output)]
    return done.returncode, values, output


# Inverters of gain 4 clamped to the rails. With equal inverters switching
# about 0.5 V each lobe is vdd/2 * (1 - 1/4) = 375 mV. When one inverter's
# slope starts at P and the other's ends at vdd - R, a lobe is
# (4 min(P, R) + max(P, R)) / 5; with one slope moved down by 0.1 V the lobes
# are (4 x 0.275 + 0.375) / 5 = 295 mV and (4 x 0.375 + 0.475) / 5 = 395 mV,
# the small one on the other side in each of the two skewed decks.
@pytest.mark.parametrize("deck, expected", [
    ("latch_symmetric.sp", 375.0),
    ("latch_skew_qb.sp", 295.0),
    ("latch_skew_q.sp", 295.0),
])
def test_known_answer(deck, expected, tmp_path):
    code, values, output = simulate(deck, tmp_path)
    assert code == 0, output
    assert len(values) == 1, output
    assert values[0] == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("deck", [
    "missing_vdd.sp",
    "open_inverter.sp",
    "wrong_node.sp",
    "buffer_loop.sp",
])
def test_bad_input_prints_no_number(deck, tmp_path):
    code, values, output = simulate(deck, tmp_path)
    assert code != 0, output
    assert values == [], output
    assert re.search(r"(?m)^(Error|ERROR)\b", output), output


def test_bench_uses_the_same_measure():
    bench = (ROOT / "tb" / "snm.sp").read_text()
    assert re.search(r"(?m)^\.include measure/snm_measure\.inc\s*$", bench)
    assert re.search(r"(?m)^xsnm xcell\.q xcell\.qb snm_probe\s*$", bench)
