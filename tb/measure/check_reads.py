#!/usr/bin/env python3
"""Judge a macro run against its case: read data, DOUT glitches and PRED, from the waveforms that the deck wrote.

usage: check_reads.py CASE WAVES --vdd VOLTS [--held-pred]

WAVES is ngspice's wrdata output with one time column and a header of names (set wr_singlescale, wr_vecnames).
It must hold clk, dout0..15 and pred0..7; rwl0..15 and pl0..15 too for the pred line margin.
Prints read_errors, glitch_reads, pred_errors, errors (their sum), pred_margin_ns where pred lines moved, and
dout_first_ns and dout_last_ns, the earliest and latest time from the clock pin's rising edge to a DOUT bit
crossing half supply in a read's cycle, where a DOUT bit moved.
A read's DOUT is judged 0.9 of a clock period after its cycle's rising edge, and PRED 0.1 of a period before
each rising edge after the first; a run that ends before a read's DOUT is due fails.
With --held-pred the bench holds the core's PRED pins itself, so no predictor acts: the waveforms need no pred
columns, and read_errors, glitch_reads and errors (their sum) are printed, without pred_errors.
"""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cases  # noqa: E402


class WaveError(ValueError):
    pass


def read_waves(path):
    with open(path) as source:
        header = source.readline().split()
        if not header:
            raise WaveError(f"{path}: empty")
        names = [name.lower().removeprefix("v(").removesuffix(")").split(".")[-1] for name in header]
        if len(names) != len(set(names)):
            raise WaveError(f"{path}: a name stands twice in the header")
        columns = [[] for _ in names]
        for number, line in enumerate(source, 2):
            words = line.split()
            if len(words) != len(names):
                raise WaveError(f"{path}:{number}: {len(words)} values, header has {len(names)}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise WaveError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if any(math.isnan(value) for value in values):
                raise WaveError(f"{path}:{number}: nan")
            for column, value in zip(columns, values):
                column.append(value)
    if len(columns[0]) < 2:
        raise WaveError(f"{path}: fewer than two samples")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise WaveError(f"{path}: time does not rise")
    return dict(zip(names, columns))


def crossings(time, values, level, direction=0):
    """Times at which values cross level (linear between samples); direction +1 rising, -1 falling, 0 both."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after and direction >= 0 or before >= 0 > after and direction <= 0:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    """Linear interpolation at a time inside the run."""
    if not time[0] <= when <= time[-1]:
        raise WaveError(f"no sample at {when:.4g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if time[middle] <= when else (low, middle)
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def column(waves, name):
    if name not in waves:
        raise WaveError(f"the waveforms have no {name}")
    return waves[name]


def bus(waves, time, prefix, width, when, level):
    return sum((value_at(time, column(waves, f"{prefix}{bit}"), when) > level) << bit for bit in range(width))


def judge(case, waves, vdd, held_pred=False):
    expected = cases.reference(case)
    time, level = waves["time"] if "time" in waves else None, vdd / 2
    if time is None:
        raise WaveError("the waveforms have no time")
    edges = crossings(time, column(waves, "clk"), level, +1)
    if len(edges) < len(case.cycles):
        raise WaveError(f"{len(edges)} rising clock edges, and the case has {len(case.cycles)} cycles")
    period = (edges[-1] - edges[0]) / (len(edges) - 1) if len(edges) > 1 else time[-1] - edges[0]
    ends = edges[1:len(case.cycles)] + [min(time[-1], edges[len(case.cycles) - 1] + period)]
    before = [edge - 0.1 * period for edge in edges]

    read_errors = glitch_reads = pred_errors = 0
    dout_edges = [crossings(time, column(waves, f"dout{bit}"), level) for bit in range(16)]
    dout_delays = []
    for index, cycle in enumerate(case.cycles):
        start, end = edges[index], ends[index]
        moves = [sum(start <= when < end for when in bit) for bit in dout_edges]
        if cycle.op == "read":
            dout_delays += [when - start for bit in dout_edges for when in bit if start <= when < end]
            due = start + 0.9 * period
            if due > time[-1]:
                raise WaveError(f"the run ends at {time[-1] * 1e9:.4g} ns, before the read of cycle {index} is "
                                f"judged: its DOUT is due at {due * 1e9:.4g} ns")
            if bus(waves, time, "dout", 16, due, level) != expected.reads[index]:
                read_errors += 1
        allowed = 1 if cycle.op == "read" else 0
        if max(moves) > allowed:
            glitch_reads += 1
        if not held_pred and index > 0 and bus(waves, time, "pred", 8, before[index], level) != expected.pred[index]:
            pred_errors += 1
    figures = {"read_errors": read_errors, "glitch_reads": glitch_reads}
    if not held_pred:
        figures["pred_errors"] = pred_errors
    figures["errors"] = sum(figures.values())
    if dout_delays:
        # clock pin to a DOUT bit crossing half supply in a read's cycle: the earliest and the latest of the run
        figures["dout_first_ns"] = min(dout_delays) * 1e9
        figures["dout_last_ns"] = max(dout_delays) * 1e9
    if "rwl0" in waves and "pl0" in waves:
        margin = pred_margin(waves, time, level)
        if margin is not None:
            figures["pred_margin_ns"] = margin * 1e9
    return figures


def pred_margin(waves, time, level):
    """The least time from a read wordline falling to a pred line moving after it; negative if one moved
    while a wordline was high. None where no pred line moved."""
    rises = [crossings(time, column(waves, f"rwl{row}"), level, +1) for row in range(16)]
    falls = [crossings(time, column(waves, f"rwl{row}"), level, -1) for row in range(16)]
    moves = sorted(when for line in range(16) for when in crossings(time, column(waves, f"pl{line}"), level))
    margins = []
    for when in moves:
        high = [when - max(r for r in rise if r <= when) for rise, fall in zip(rises, falls)
                if any(r <= when for r in rise) and max(r for r in rise if r <= when) > max([f for f in fall if f <= when], default=-1)]
        if high:
            margins.append(-min(high))
            continue
        fallen = [f for fall in falls for f in fall if f <= when]
        if fallen:
            margins.append(when - max(fallen))
    return min(margins) if margins else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("case")
    parser.add_argument("waves")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--held-pred", action="store_true", help="the bench holds PRED; no predictor is judged")
    args = parser.parse_args(argv)
    try:
        figures = judge(cases.load(args.case), read_waves(args.waves), args.vdd, args.held_pred)
    except (OSError, cases.CaseError, WaveError) as error:
        print(f"check_reads: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
