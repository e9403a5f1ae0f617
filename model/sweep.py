#!/usr/bin/env python3
"""One point of the model's sweep: the model and the generator's RTL in Icarus, a read every cycle."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "sweep_tb.sv", ROOT / "model" / "annpred_model.sv", ROOT / "rtl" / "predictor.sv"]
PARAMETERS = ("E_FIXED_PJ", "E_COLUMN_PJ", "E_DOUT_PJ", "E_FLIP_PJ", "T_WORDLINE_NS", "T_BITLINE_NS", "T_SENSE_NS")
FIGURES = ("sweep_p", "sweep_n", "sweep_reads", "sweep_miss_bits", "mean_read_energy_pj", "mean_miss_columns",
           "mean_dout_transitions", "mean_flips", "access_ns")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class SweepError(RuntimeError):
    pass


def read_parameters(text):
    """The seven values from "NAME = VALUE" lines; a missing, repeated, unknown or garbled one is an error."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or name not in PARAMETERS or not NUMBER.fullmatch(value):
            raise SweepError(f"line {number}: not NAME = VALUE of the model: {line}")
        if name in values:
            raise SweepError(f"line {number}: {name} given twice")
        values[name] = value
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise SweepError(f"no value for {', '.join(missing)}")
    return values


def figures_of(output):
    """The "name = number" lines of the bench's output; every figure of the point must be there."""
    figures = {}
    for line in output.splitlines():
        if match := re.fullmatch(r"(\w+) = (\S+)", line.strip()):
            figures[match[1]] = float(match[2])
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SweepError(f"the bench printed no {', '.join(missing)}")
    return figures


def run_point(p, n, reads, parameters, build):
    build.mkdir(parents=True, exist_ok=True)
    binary = build / "sweep_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SweepError(f"iverilog: {(compiled.stderr or compiled.stdout).strip()}")
    plusargs = [f"+p={p}", f"+N={n}", f"+reads={reads}", *(f"+{name}={value}" for name, value in parameters.items())]
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise SweepError(f"the run failed: {(done.stdout + done.stderr).strip()}")
    return figures_of(done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--p", required=True, help="correct-prediction rate, 0 to 1")
    parser.add_argument("--n", required=True, help="NSEL, 0 to 4")
    parser.add_argument("--reads", required=True, help="reads, one a cycle")
    parser.add_argument("--params", required=True, type=Path,
                        help="the model's seven values, a line NAME = VALUE each (E_FIXED_PJ, E_COLUMN_PJ, E_DOUT_PJ, "
                             "E_FLIP_PJ, T_WORDLINE_NS, T_BITLINE_NS, T_SENSE_NS); # starts a comment")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "model")
    args = parser.parse_args(argv)
    try:
        parameters = read_parameters(args.params.read_text())
        figures = run_point(args.p, args.n, args.reads, parameters, args.build)
    except (OSError, SweepError) as error:
        sys.exit(f"sweep: {error}")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.9g}")


if __name__ == "__main__":
    main()
