#!/usr/bin/env python3
"""Type out the power benches' streams, power.case (N = 4) and power_n0.case (N = 0), from the generator's reference.

usage: power_streams.py OUT_FOLDER

Each stream preloads 16 distinct words, resets the generator and reads every cycle after. PRED for each read comes
from tb/measure/cases.py's reference, the one that the benches judge PRED against, so that at N = 0 read k + 2 is
predicted from read k. The words are drawn with a fixed seed until every measured read (cycle 3 on) matches the PRED
that it is read against in exactly 8 of its 16 bits, and PRED moves: at N = 4 the window's end moves it by at least
two bits, and at N = 0 it moves by exactly two bits before every measured read, the power budget's two flips a read.
"""

import os
import random
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tb", "measure"))
import cases  # noqa: E402

FIRST_MEASURED = 3
SEED = 20261225


def matches(word, pred):
    """Bits of word that equal the predictor bit of their column (bit b and b + 8 share PRED bit b)."""
    return 16 - bin(word ^ (pred | pred << 8)).count("1")


def flips(before, after):
    return bin(before ^ after).count("1")


def text(nsel, words, order, header):
    lines = [f"# {line}" if line else "#" for line in header]
    lines.append(f"nsel {nsel}")
    lines += [f"preload {row} {word:04x}" for row, word in enumerate(words)]
    lines.append("reset")
    lines += [f"read {row}" for row in order]
    return "\n".join(lines) + "\n"


def figures(case_text):
    """Share of correctly predicted bits and PRED bits flipped a read over the measured reads, from the reference."""
    case = cases.parse(case_text)
    expected = cases.reference(case)
    measured = [index for index in sorted(expected.reads) if index >= FIRST_MEASURED]
    right = sum(matches(expected.reads[index], expected.pred[index]) for index in measured)
    moved = sum(flips(expected.pred[index - 1], expected.pred[index]) for index in measured)
    return right / (16 * len(measured)), moved / len(measured), expected


def word_against(draw, pred, taken):
    """A word not yet taken that matches pred in exactly 8 of its 16 bits."""
    while True:
        word = draw.getrandbits(16)
        if word not in taken and matches(word, pred) == 8:
            return word


def stream_n4(draw):
    """Rows 0 to 15 read in order, then rows 0 and 1: one whole window (cycles 1 to 16) and its PRED load before
    cycle 18. The measured reads, cycles 3 to 18, are rows 2 to 15, 0 and 1; all but the last meet PRED = 128."""
    while True:
        words = [0] * 16
        taken = set()
        for row in [0, *range(2, 16)]:
            words[row] = word_against(draw, 128, taken)
            taken.add(words[row])
        for _ in range(200):
            words[1] = draw.getrandbits(16)
            if words[1] in taken:
                continue
            body = text(4, words, [*range(16), 0, 1], [])
            share, moved, expected = figures(body)
            if share == 0.5 and flips(128, expected.pred[-1]) >= 2:
                return words


def stream_n0(draw, reads=10):
    """Distinct rows read in a drawn order; at N = 0 PRED before the read of cycle k is the rounded average of the
    word read in cycle k - 2. Each measured word meets its PRED in 8 bits and moves PRED by exactly two bits."""
    while True:
        order = draw.sample(range(16), reads)
        words = {}
        history = [128, 128, 128]          # PRED before cycles 0, 1 and 2
        ok = True
        for index, row in enumerate(order):
            cycle = index + 1
            pred = history[cycle]
            for _ in range(2000):
                word = word_against(draw, pred, set(words.values())) if cycle >= FIRST_MEASURED else draw.getrandbits(16)
                if word in words.values():
                    continue
                following = ((word & 0xFF) + (word >> 8) + 1) >> 1
                if flips(history[cycle + 1], following) == 2:
                    break
            else:
                ok = False
                break
            words[row] = word
            history.append(following)
        if ok:
            rest = [row for row in range(16) if row not in words]
            for row in rest:
                words[row] = word_against(draw, 128, set(words.values()))
            return [words[row] for row in range(16)], order


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    folder = argv[1]
    draw = random.Random(SEED)

    words = stream_n4(draw)
    body = text(4, words, [*range(16), 0, 1], [])
    share, moved, expected = figures(body)
    header = [
        "Power at N = 4: typed out by tests/cases/power_streams.py from the reference of tb/measure/cases.py; do not",
        "edit. 16 distinct words preloaded, a reset, then a read every cycle: rows 0 to 15 (one whole window) and rows",
        "0 and 1. The benches measure cycles 3 to 18; over their 16 reads the share of correctly predicted bits is",
        f"{share:.4g} and PRED flips {moved:.4g} bits a read (the window's load moves PRED from 128 to "
        f"{expected.pred[-1]}).",
    ]
    with open(os.path.join(folder, "power.case"), "w") as out:
        out.write(text(4, words, [*range(16), 0, 1], header))

    words, order = stream_n0(draw)
    body = text(0, words, order, [])
    share, moved, expected = figures(body)
    header = [
        "Power at N = 0: typed out by tests/cases/power_streams.py from the reference of tb/measure/cases.py; do not",
        f"edit. 16 distinct words preloaded, a reset, then {len(order)} reads of distinct rows, one every cycle. At",
        "N = 0 every read ends a window, so PRED before the read of cycle k is the rounded average of the word read in",
        f"cycle k - 2. The benches measure cycles 3 to {len(order)}; over their {len(order) - 2} reads the share of",
        f"correctly predicted bits is {share:.4g} and PRED flips {moved:.4g} bits a read.",
    ]
    with open(os.path.join(folder, "power_n0.case"), "w") as out:
        out.write(text(0, words, order, header))


if __name__ == "__main__":
    main(sys.argv)
