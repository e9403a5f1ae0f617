#!/usr/bin/env python3
"""The image bench as a signoff command bench: run_image.py

tb/image.sp on the netlist that signoff hands the bench, assembled as the power and model benches' core decks are
(tb/run_model.py: the array at the top level, its preload paths renamed as extracted, and the drawn array's inert
dummy devices left out), with $ROOT made the project's folder for d_cosim. tb/measure/check_reads.py then judges
image.dat against tests/cases/image.case and its figures are printed.
"""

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


def image_deck(deck_path, netlist, header):
    text = run_model.core_deck("image", deck_path, netlist, header)
    if "$ROOT/" not in text:
        raise run_model.ModelError(f"{deck_path}: no $ROOT path for d_cosim")
    return text.replace("$ROOT/", f"{ROOT}/")


def image_bench():
    folder, netlist, header = run_model.environment()
    vdd = run_model.supply()
    deck_path = TB / "image.sp"
    try:
        run_slice.simulate("image", folder, image_deck(deck_path, netlist, header), deck_path, need_measures=False)
    except run_slice.SliceError as error:
        raise run_model.ModelError(f"image: {error}") from None
    try:
        figures = check_reads.judge(cases.load(ROOT / "tests" / "cases" / "image.case"),
                                    check_reads.read_waves(folder / "image.dat"), vdd)
    except (OSError, cases.CaseError, check_reads.WaveError) as error:
        raise run_model.ModelError(f"reads: {error}") from None
    return [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
            for name, value in figures.items()]


def main():
    try:
        lines = image_bench()
    except run_model.ModelError as error:
        print(f"run_image: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
