#!/usr/bin/env python3
"""The model's sweep as a table: sweep_table.py PARAMETER_RUNS OUT.md [--reads N] [--run TEXT]

PARAMETER_RUNS is the --out folder of `signoff sim signoff/annpred.toml model_parameters --corner tt --at vdd=...`,
whose runs print the model's parameters at each supply. For each supply, correct-prediction rate and N, the model
and the generator's RTL run in Icarus on a synthetic stream (model/sweep.py), and the table gives the mean read
energy and the access time. `make sweep` runs both steps.
"""

import argparse
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import sweep  # noqa: E402

RATES = (0.0, 0.25, 0.5, 0.75, 1.0)
WINDOWS = (0, 1, 2, 3, 4)
LINE = re.compile(r"^(\w+) = (\S+)$")
FOLDER = re.compile(r"^tt_vdd_(\d+(?:\.\d+)?)$")


def parameter_runs(folder):
    """{supply: the model's seven values} from the runs of the model_parameters bench."""
    runs = {}
    base = Path(folder) / "spec" / "model_parameters"
    if not base.is_dir():
        raise sweep.SweepError(f"no runs of model_parameters in {folder}")
    for run in sorted(base.iterdir()):
        match = FOLDER.match(run.name)
        if not match:
            raise sweep.SweepError(f"{run}: not a run at tt and one supply")
        log = run / "command.log"
        if not log.is_file():
            raise sweep.SweepError(f"{run}: no command.log")
        printed = {}
        for line in log.read_text().splitlines():
            if found := LINE.match(line.strip()):
                printed[found[1]] = float(found[2])
        try:
            values = {"E_FIXED_PJ": printed["e_fixed_pj"], "E_COLUMN_PJ": printed["e_column_fj"] / 1e3,
                      "E_DOUT_PJ": printed["e_dout_fj"] / 1e3, "E_FLIP_PJ": printed["e_flip_fj"] / 1e3,
                      "T_WORDLINE_NS": printed["t_wordline_ns"], "T_BITLINE_NS": printed["t_bitline_ns"],
                      "T_SENSE_NS": printed["t_sense_ns"]}
        except KeyError as error:
            raise sweep.SweepError(f"{log}: no {error.args[0]}") from None
        runs[float(match[1])] = {name: f"{value:.6g}" for name, value in values.items()}
    if not runs:
        raise sweep.SweepError(f"no runs of model_parameters in {folder}")
    return runs


def table(runs, reads, build):
    """Markdown tables: energy against rate and N at each supply, and the parameters with the access time."""
    out = []
    for vdd in sorted(runs):
        parameters = runs[vdd]
        out += [f"### {vdd:g} V: mean read energy (pJ) against the correct-prediction rate and N", "",
                "| Rate | " + " | ".join(f"N = {n}" for n in WINDOWS) + " |",
                "|---|" + "---|" * len(WINDOWS)]
        access = None
        for rate in RATES:
            cells = []
            for n in WINDOWS:
                figures = sweep.run_point(rate, n, reads, parameters, build)
                cells.append(f"{figures['mean_read_energy_pj']:.3f}")
                access = figures["access_ns"]
            out.append(f"| {rate:.0%} | " + " | ".join(cells) + " |")
        out += ["", f"Access time {access:.2f} ns. Parameters: " +
                ", ".join(f"{name} = {value}" for name, value in parameters.items()) + ".", ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--reads", type=int, default=512)
    parser.add_argument("--run", default="", help="what made the parameter runs, for the table's heading")
    parser.add_argument("--build", type=Path, default=HERE.parent / "build" / "sweep" / "icarus")
    args = parser.parse_args(argv)
    try:
        body = table(parameter_runs(args.runs), args.reads, args.build)
    except (OSError, sweep.SweepError) as error:
        print(f"sweep_table: {error}", file=sys.stderr)
        return 1
    head = ["# Model sweep", "",
            "Typed out by model/sweep_table.py (`make sweep`); do not edit. The model's mean read energy and access "
            "time, from the model alone (model/annpred_model.sv with the generator's RTL in Icarus), on synthetic "
            f"streams: a read every cycle, {args.reads} reads a point, each word drawn so that a set share of its 16 "
            "bits differs from the predictor word in use, at random positions and a fixed seed. Real pixel "
            "statistics are not swept. The parameters come from the model's block decks at tt and each supply "
            f"({args.run or 'the run is not named'}).", ""]
    args.out.write_text("\n".join(head) + "\n" + body + "\n")
    print(f"sweep_table: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
