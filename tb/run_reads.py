#!/usr/bin/env python3
"""A bench whose figures are its reads, as a signoff command bench: run_reads.py BENCH

BENCH is image (tb/image.sp on tests/cases/image.case, the core with its array, the predictor as its RTL through
d_cosim) or predictor_gates_rN (tb/predictor_gates.sp with stimulus/predictor_gates_rN.inc, the predictor's gate
netlist alone, on tests/cases/predictor_gates_rN.case). The deck is assembled on the netlist that signoff hands
the bench as run_slice assembles the column slices, with its .inc files written in; a deck that holds the array
gets it as the power and model benches' core decks do (tb/run_model.py: the array at the top level, its preload
paths renamed as extracted, and the drawn array's inert dummy devices left out). $ROOT in the deck, for d_cosim,
becomes the project's folder. tb/measure/check_reads.py then judges the waveform file against the case, and its
figures are printed.
"""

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
import run_power  # noqa: E402
import run_slice  # noqa: E402

GATES = re.compile(r"predictor_gates_r\d+$")
COSIM = re.compile(r"(?im)^\.model\s+\S+\s+d_cosim\b")


def bench_files(bench):
    """(deck template, case, waveform file, whether the deck holds the array) of a bench."""
    if bench == "image":
        return TB / "image.sp", ROOT / "tests" / "cases" / "image.case", "image.dat", True
    if GATES.match(bench):
        return TB / "predictor_gates.sp", ROOT / "tests" / "cases" / f"{bench}.case", "predictor_gates.dat", False
    raise run_model.ModelError(f"no bench {bench}: image or predictor_gates_rN")


def deck(bench, folder, netlist, header):
    template, _, _, holds_array = bench_files(bench)
    try:
        deck_path = run_power.deck_in_folder(template, bench, folder)
    except run_power.PowerError as error:
        raise run_model.ModelError(str(error)) from None
    if holds_array:
        text = run_model.core_deck(bench, deck_path, netlist, header)
    else:
        try:
            assembled = run_slice.assemble(bench, deck_path, header.resolve(), netlist.resolve(), None)
        except run_slice.SliceError as error:
            raise run_model.ModelError(str(error)) from None
        text = "\n".join(run_model.inlined(assembled.split("\n"), None))
    if COSIM.search(text) and "$ROOT/" not in text:
        raise run_model.ModelError(f"{template}: d_cosim without a $ROOT path")
    return deck_path, text.replace("$ROOT/", f"{ROOT}/")


def reads_bench(bench):
    _, case_path, waves_name, _ = bench_files(bench)
    folder, netlist, header = run_model.environment()
    vdd = run_model.supply()
    deck_path, text = deck(bench, folder, netlist, header)
    try:
        run_slice.simulate(bench, folder, text, deck_path, need_measures=False)
    except run_slice.SliceError as error:
        raise run_model.ModelError(f"{bench}: {error}") from None
    try:
        figures = check_reads.judge(cases.load(case_path), check_reads.read_waves(folder / waves_name), vdd)
    except (OSError, cases.CaseError, check_reads.WaveError) as error:
        raise run_model.ModelError(f"reads: {error}") from None
    return [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
            for name, value in figures.items()]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: run_reads.py BENCH", file=sys.stderr)
        return 2
    try:
        lines = reads_bench(argv[0])
    except run_model.ModelError as error:
        print(f"run_reads: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
