#!/usr/bin/env python3
"""The macro's power as two decks on one stream, as a signoff command bench: run_power.py BENCH [--split]

BENCH is power (N = 4) or power_n0 (N = 0), on tests/cases/BENCH.case. The core deck (tb/power_core.sp) runs first,
with PRED from the case's reference and DOUT loaded by the generator's input stage; the generator's deck
(tb/power_predictor.sp) then runs its routed netlist on the core's own DOUT waveforms. The power is the sum of the
two decks' rails over the measured cycles (3 to the case's last). It prints the core's and the generator's power and
their sum, the reads judged by tb/measure/check_reads.py (DOUT from the core's deck, PRED from the generator's), the
share of correctly predicted bits and the PRED bits flipped a read over the measured reads, and how far the
generator's PRED edges land from the ones that the core's deck was given (pred_skew_ns).
With --split (outside CI) it also runs the generator's deck with each group of cells on a rail of its own, with and
without the routed wire, and prints each group's power.
"""

import argparse
import re
import sys
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent
sys.path.insert(0, str(TB))
sys.path.insert(0, str(TB / "measure"))
import cases  # noqa: E402
import check_reads  # noqa: E402
import run_model  # noqa: E402
import run_slice  # noqa: E402

FIRST_MEASURED = 3
BENCHES = ("power", "power_n0")
GROUPS = ("clock", "flop", "arith", "input", "reg")
INCLUDE = re.compile(r"(?i)^(\s*\.inc(?:lude)?\s+)(\S+)(.*)$")


class PowerError(RuntimeError):
    pass


# measures of the stream, from the two decks' waveforms

def level_at(waves, name, when, vdd):
    return check_reads.value_at(waves["time"], check_reads.column(waves, name), when) > vdd / 2


def word_at(waves, prefix, width, when, vdd):
    return sum(level_at(waves, f"{prefix}{bit}", when, vdd) << bit for bit in range(width))


def clock_edges(waves, vdd, cycles):
    edges = check_reads.crossings(waves["time"], check_reads.column(waves, "clk"), vdd / 2, +1)
    if len(edges) < cycles:
        raise PowerError(f"{len(edges)} rising clock edges, and the case has {cycles} cycles")
    return edges


def measured_end(case, waves, vdd):
    """The end of the measured cycles, in seconds: the case's cycle count times the clock period, as the decks'
    measures take it (the first rising edge is half a period in)."""
    edges = clock_edges(waves, vdd, len(case.cycles))
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    return len(case.cycles) * period


def share_and_flips(case, core, generator, vdd, first=FIRST_MEASURED):
    """Over the reads of cycles first on: the share of DOUT bits equal to the PRED bit that their read met (PRED from
    the generator's waveform 0.1 period before the read's rising edge, DOUT from the core's 0.9 period after it),
    and the PRED bits that changed since the cycle before, a read."""
    cycles = len(case.cycles)
    reads = [index for index, cycle in enumerate(case.cycles) if cycle.op == "read" and index >= first]
    if not reads:
        raise PowerError(f"the case has no read from cycle {first} on")
    edges = clock_edges(core, vdd, cycles)
    pred_edges = clock_edges(generator, vdd, cycles)
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    right = moved = 0
    for index in reads:
        before = pred_edges[index] - 0.1 * period
        previous = pred_edges[index - 1] - 0.1 * period
        due = edges[index] + 0.9 * period
        if due > core["time"][-1]:
            raise PowerError(f"the core's run ends before the read of cycle {index} is due")
        pred = word_at(generator, "pred", 8, before, vdd)
        word = word_at(core, "dout", 16, due, vdd)
        right += 16 - bin(word ^ (pred | pred << 8)).count("1")
        moved += bin(pred ^ word_at(generator, "pred", 8, previous, vdd)).count("1")
    return right / (16 * len(reads)), moved / len(reads)


def pred_skew(core, generator, vdd, until):
    """The largest time, in seconds, between a PRED edge of the generator's deck and the same edge of the PRED that
    the core's deck was given (p0 to p7), over the edges before until (the measured cycles' end, in seconds): the two
    must move the same bits the same number of times there. After it the generator may load a PRED that the case's
    reference does not hold, since the reference stops at the case's last cycle."""
    worst = 0.0
    for bit in range(8):
        given = [when for when in check_reads.crossings(core["time"], check_reads.column(core, f"p{bit}"), vdd / 2)
                 if when < until]
        made = [when for when in check_reads.crossings(generator["time"], check_reads.column(generator, f"pred{bit}"),
                                                        vdd / 2) if when < until]
        if len(given) != len(made):
            raise PowerError(f"PRED bit {bit} moves {len(made)} times in the generator's deck and {len(given)} times "
                             "in the core's before the measured cycles end")
        worst = max([worst, *(abs(a - b) for a, b in zip(given, made))])
    return worst


def simplified(time, values, tolerance):
    """The points of a waveform that a PWL needs to follow it within tolerance (volts): each point kept where the
    line from the last kept point to the next one would miss it, or a point dropped since the last kept one, by more.
    The slopes from the last kept point that pass every dropped point within tolerance form a window (low, high)."""
    kept = [0]
    low, high = -float("inf"), float("inf")
    for index in range(1, len(time) - 1):
        start = kept[-1]
        span = time[index] - time[start]
        low = max(low, (values[index] - tolerance - values[start]) / span)
        high = min(high, (values[index] + tolerance - values[start]) / span)
        slope = (values[index + 1] - values[start]) / (time[index + 1] - time[start])
        if not low <= slope <= high:
            kept.append(index)
            low, high = -float("inf"), float("inf")
    kept.append(len(time) - 1)
    return [(time[index], values[index]) for index in kept]


def dout_sources(core, vdd, tolerance=1e-3):
    """DOUT as the core's deck drove it, each bit through an sg13g2_inv_1 on the bench supply from a PWL of its
    complement."""
    lines = ["* DOUT replayed from the core's deck by tb/run_power.py"]
    for bit in range(16):
        points = simplified(core["time"], [vdd - value for value in check_reads.column(core, f"dout{bit}")],
                            tolerance)
        pwl = " ".join(f"{when:.6e} {value:.5f}" for when, value in points)
        lines.append(f"vstim_dout{bit} stim_dout{bit} 0 pwl({pwl})")
        lines.append(f"xdrv_dout{bit} DOUT{bit} stim_dout{bit} vbench 0 sg13g2_inv_1")
    return "\n".join(lines) + "\n"


# decks

# Each bench's reltol where it is not signoff's own, on both its decks (doc/simulation-accuracy.rst): power agrees
# with its reference at 1e-3 in half the time; power_n0's generator deck stops on a time step too small there
RELTOL = {"power": "1e-3"}


def deck_in_folder(template, bench, folder):
    """The template with BENCH in its include names replaced by the bench's name and every include path made
    absolute: the run folder's own files (BENCH_dout.inc) where they are there, tb/ otherwise; with the bench's own
    reltol, if it has one, before its .tran line."""
    lines = []
    for line in template.read_text().split("\n"):
        match = INCLUDE.match(line)
        if match:
            name = match[2].strip("'\"").replace("BENCH", bench)
            local = folder / name
            path = local if local.is_file() else (template.parent / name).resolve()
            if "sg13g2_stdcell" not in name and not path.is_file():
                raise PowerError(f"{template}: no file {name}")
            line = f"{match[1]}{path}{match[3]}"
        lines.append(line)
    if bench in RELTOL:
        runs = [index for index, line in enumerate(lines) if line.lower().startswith(".tran ")]
        if len(runs) != 1:
            raise PowerError(f"{template}: not one .tran line for the bench's reltol")
        lines.insert(runs[0], f".option reltol={RELTOL[bench]}")
    out = folder / f"{template.stem}_{bench}.sp"
    out.write_text("\n".join(lines))
    return out


def run_deck(name, template, bench, folder, netlist, header, edit=None):
    deck_path = deck_in_folder(template, bench, folder)
    try:
        text = run_model.core_deck(name, deck_path, netlist, header)
    except run_model.ModelError as error:
        raise PowerError(str(error)) from None
    if edit:
        text = edit(text)
    try:
        measures = run_slice.simulate(name, folder, text, deck_path)
        if edit:
            # the measures that the edit added too
            measures = run_slice.judge(text, (folder / f"{name}.log").read_text(errors="replace"))
    except run_slice.SliceError as error:
        raise PowerError(f"{name}: {error}") from None
    return {key: float(value) for key, value in measures.items()}


def grouped(text, bare=False):
    """The generator's deck with its cells on the rails of their groups (predictor_groups, or _bare without the wire),
    each rail a source of its own, and the group's power measured like the whole rail's."""
    subckt = "predictor_groups_bare" if bare else "predictor_groups"
    pattern = re.compile(r"(?im)^(\+ PRED0 PRED1 PRED2 PRED3 PRED4 PRED5 PRED6 PRED7) vddp 0 predictor$")
    if len(pattern.findall(text)) != 1:
        raise PowerError("the generator's deck has no single instance of predictor on vddp")
    rails = " ".join(f"vdd_{group}" for group in GROUPS)
    text = pattern.sub(rf"\1 {rails} 0 {subckt}", text)
    sources = [f"vgroup_{group} vdd_{group} 0 {{vdd}}" for group in GROUPS]
    measures = [f".meas tran q_{group} integ i(vgroup_{group}) from={{3*tclk}} to={{cycles*tclk}}\n"
                f".meas tran {group}_uw param='-q_{group} * vdd / ((cycles - 3) * tclk) * 1e6'" for group in GROUPS]
    groups = f".include {ROOT / 'build' / 'predictor' / 'predictor_groups.sp'}"
    text = text.replace("\n.tran ", "\n" + "\n".join([groups] + sources + measures) + "\n.tran ", 1)
    # a deck that saves only some vectors must save the groups' currents too
    save = re.compile(r"(?im)^(\+\s+i\(vlogic\))$")
    if re.search(r"(?im)^save ", text):
        if len(save.findall(text)) != 1:
            raise PowerError("the generator's deck saves vectors but not i(vlogic) on a line of its own")
        text = save.sub(lambda match: match[1] + "".join(f" i(vgroup_{group})" for group in GROUPS), text)
    return text


def read_waves(path):
    try:
        return check_reads.read_waves(path)
    except (OSError, check_reads.WaveError) as error:
        raise PowerError(f"waveforms: {error}") from None


def power_bench(bench, split=False):
    folder, netlist, header = run_model.environment()
    vdd = run_model.supply()
    case = cases.load(ROOT / "tests" / "cases" / f"{bench}.case")

    core_figures = run_deck("power_core", TB / "power_core.sp", bench, folder, netlist, header)
    core = read_waves(folder / "power_core.dat")
    (folder / f"{bench}_dout.inc").write_text(dout_sources(core, vdd))
    generator_figures = run_deck("power_predictor", TB / "power_predictor.sp", bench, folder, netlist, header)
    generator = read_waves(folder / "power_predictor.dat")

    try:
        reads = check_reads.judge(case, core, vdd, held_pred=True)
        preds = check_reads.judge(case, generator, vdd)
    except check_reads.WaveError as error:
        raise PowerError(f"reads: {error}") from None
    share, flips = share_and_flips(case, core, generator, vdd)
    core_uw, predictor_uw = core_figures["core_uw"], generator_figures["predictor_uw"]
    out = [f"core_uw = {core_uw:.6g}", f"predictor_uw = {predictor_uw:.6g}", f"power_uw = {core_uw + predictor_uw:.6g}",
           f"read_errors = {reads['read_errors']}", f"glitch_reads = {reads['glitch_reads']}",
           f"pred_errors = {preds['pred_errors']}",
           f"errors = {reads['read_errors'] + reads['glitch_reads'] + preds['pred_errors']}",
           f"correct_share = {share:.6g}", f"pred_flips_per_read = {flips:.6g}",
           f"pred_skew_ns = {pred_skew(core, generator, vdd, measured_end(case, core, vdd)) * 1e9:.6g}",
           f"core_share = {core_uw / (core_uw + predictor_uw):.6g}"]
    if split:
        for bare in (False, True):
            name = "power_groups_bare" if bare else "power_groups"
            figures = run_deck(name, TB / "power_predictor.sp", bench, folder, netlist, header,
                               lambda text: grouped(text, bare))
            suffix = "_bare" if bare else ""
            out += [f"{group}{suffix}_uw = {figures[f'{group}_uw']:.6g}" for group in GROUPS]
            out.append(f"groups{suffix}_uw = {sum(figures[f'{group}_uw'] for group in GROUPS):.6g}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--split", action="store_true", help="also the generator's groups, with and without wire")
    args = parser.parse_args(argv)
    try:
        lines = power_bench(args.bench, args.split)
    except (PowerError, run_model.ModelError, cases.CaseError, OSError) as error:
        print(f"run_power: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
