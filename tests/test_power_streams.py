"""Tests of the power benches' stream generator (tests/cases/power_streams.py) and of the streams it typed out."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
sys.path.insert(0, os.path.join(ROOT, "tb", "measure"))
import cases  # noqa: E402
import power_streams  # noqa: E402


def test_matches_counts_bits_equal_to_their_predictor_bit():
    # PRED 0x80 serves columns 7 and 15 with a one, every other column with a zero
    assert power_streams.matches(0x8080, 0x80) == 16
    assert power_streams.matches(0x7F7F, 0x80) == 0
    # the low pixel right, the high pixel all ones: only bit 15 of the high pixel matches
    assert power_streams.matches(0xFF80, 0x80) == 9
    # the high pixel right, the low pixel 0x01: bits 1 to 6 match, bit 0 and bit 7 do not
    assert power_streams.matches(0x8001, 0x80) == 14


def test_flips_counts_changed_bits_either_way():
    assert power_streams.flips(0x80, 0x72) == power_streams.flips(0x72, 0x80) == 5
    assert power_streams.flips(0x55, 0x55) == 0


def test_figures_of_a_case_known_by_hand():
    # N = 0: PRED before the read of cycle k is the rounded average of the word read in cycle k - 2. Cycles 1 and 2
    # read 0xFFFF and 0x0000 (not measured); cycle 3 reads 0x00FF against PRED 255 (8 bits match) and PRED moves
    # from 128 to 255 (7 bits); cycle 4 reads 0x0000 against PRED 0 (16 match), PRED moving from 255 to 0 (8 bits).
    text = "nsel 0\npreload 0 ffff\npreload 1 0000\npreload 2 00ff\nreset\nread 0\nread 1\nread 2\nread 1\n"
    share, moved, expected = power_streams.figures(text)
    assert expected.pred[3] == 255 and expected.pred[4] == 0
    assert share == pytest.approx((8 + 16) / 32)
    assert moved == pytest.approx((7 + 8) / 2)


def test_garbled_case_fails():
    with pytest.raises(cases.CaseError):
        power_streams.figures("nsel 0\npreload 0 12345\nreset\nread 0\n")


@pytest.mark.parametrize("name, nsel, share, moved", [("power.case", 4, 0.5, 0.3125), ("power_n0.case", 0, 0.5, 2.0)])
def test_committed_streams_meet_their_rows(name, nsel, share, moved):
    with open(os.path.join(ROOT, "tests", "cases", name)) as case:
        text = case.read()
    got_share, got_moved, expected = power_streams.figures(text)
    assert {cycle.nsel for cycle in cases.parse(text).cycles} == {nsel}
    assert got_share == share
    assert got_moved == pytest.approx(moved)


def test_committed_streams_are_what_the_generator_types(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tests", "cases", "power_streams.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in ("power.case", "power_n0.case"):
        with open(tmp_path / name) as new, open(os.path.join(ROOT, "tests", "cases", name)) as old:
            assert new.read() == old.read(), name
