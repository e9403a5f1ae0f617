#!/usr/bin/env python3
"""Type out a case file as the input sources of a bench: one PWL source a macro input, behind an sg13g2_buf_2.

usage: stimulus.py CASE OUT.inc [--pins core|macro]
       stimulus.py --loads OUT.inc [--pins core|macro]

The times are expressions of the deck's parameters tclk (period), thold (input hold after the rising edge) and
tedge (the source's edge, before the buffer), so one include serves every corner. Cycle k is low from k*tclk and
rises at (k+0.5)*tclk; its inputs are set at the previous rising edge plus thold.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cases  # noqa: E402


def levels(case, pins):
    """Each input's level (0 or 1) in each cycle."""
    table = {}
    for name in ["RE", "WE", *(f"A{bit}" for bit in range(4)), *(f"DIN{bit}" for bit in range(16))]:
        table[name] = []
    if pins == "macro":
        table["RST_N"] = []
        for bit in range(3):
            table[f"NSEL{bit}"] = []
    last_din = 0
    for cycle in case.cycles:
        table["RE"].append(int(cycle.op == "read"))
        table["WE"].append(int(cycle.op == "write"))
        for bit in range(4):
            table[f"A{bit}"].append(cycle.row >> bit & 1)
        if cycle.op == "write":
            last_din = cycle.word
        for bit in range(16):
            table[f"DIN{bit}"].append(last_din >> bit & 1)
        if pins == "macro":
            table["RST_N"].append(int(cycle.op != "reset"))
            for bit in range(3):
                table[f"NSEL{bit}"].append(cycle.nsel >> bit & 1)
    return table


def pwl(values):
    points = [f"0 {{{values[0]}*vdd}}"]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            change = f"{index - 0.5}*tclk+thold"
            points.append(f"{{{change}}} {{{values[index - 1]}*vdd}}")
            points.append(f"{{{change}+tedge}} {{{values[index]}*vdd}}")
    return " ".join(points)


def write(case, pins, source_name):
    lines = [f"* Input sources of {source_name}: typed out by tb/stimulus.py; do not edit"]
    for name, values in levels(case, pins).items():
        lines.append(f"vstim_{name.lower()} stim_{name.lower()} 0 pwl({pwl(values)})")
        lines.append(f"xbuf_{name.lower()} {name} stim_{name.lower()} vbench 0 sg13g2_buf_2")
    lines.append(f".param cycles={len(case.cycles)}")
    return "\n".join(lines) + "\n"


def loads(pins):
    """The next stage on each macro output: an sg13g2_inv_1 on the bench supply and 5 fF."""
    outputs = [f"DOUT{bit}" for bit in range(16)] + ([f"PRED{bit}" for bit in range(8)] if pins == "macro" else [])
    lines = ["* Output loads: typed out by tb/stimulus.py; do not edit"]
    for name in outputs:
        lines.append(f"xload_{name.lower()} next_{name.lower()} {name} vbench 0 sg13g2_inv_1")
        lines.append(f"cload_{name.lower()} {name} 0 5f")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("case", nargs="?")
    parser.add_argument("out")
    parser.add_argument("--pins", choices=("core", "macro"), default="macro")
    parser.add_argument("--loads", action="store_true", help="write the output loads instead")
    args = parser.parse_args(argv)
    if args.loads:
        with open(args.out, "w") as out:
            out.write(loads(args.pins))
        return
    if args.case is None:
        parser.error("a case file is needed")
    case = cases.load(args.case)
    cases.reference(case)
    with open(args.out, "w") as out:
        out.write(write(case, args.pins, os.path.basename(args.case)))


if __name__ == "__main__":
    main()
