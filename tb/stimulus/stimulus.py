#!/usr/bin/env python3
"""Type out a case file as the input sources of a bench: one PWL source a macro input, behind an sg13g2_buf_2.

usage: stimulus.py CASE OUT.inc [--pins core|macro|predictor] [--array INSTANCE] [--periphery INSTANCE] [--pred]
                  [--no-dout]
       stimulus.py --loads OUT.inc [--pins core|macro|predictor]

The times are expressions of the deck's parameters tclk (period), thold (input hold after the rising edge) and
tedge (the source's edge, before the buffer), so one include serves every corner. Cycle k is low from k*tclk and
rises at (k+0.5)*tclk; its inputs are set at the previous rising edge plus thold. With --pins predictor it drives
the predictor generator alone: RST_N, RE, WE and NSEL as on the macro, and DOUT as the macro would show it, each
read's word from the rising edge of its cycle plus tdout (the deck's clock-to-DOUT time) until the next read's;
--no-dout leaves DOUT to the deck. With --pins core --pred it also drives the core's predictor pins P0 to P7 with the
generator's PRED from the case's reference, each new value tpred after the falling edge that loads it.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "measure"))
import cases  # noqa: E402


def levels(case, pins, pred=False, dout=True):
    """Each input's level (0 or 1) in each cycle."""
    if pins == "predictor":
        table = predictor_levels(case)
        return table if dout else {name: values for name, values in table.items() if not name.startswith("DOUT")}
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
    if pred:
        # PRED before each cycle's rising edge, as the generator loads it on the falling edge before
        expected = cases.reference(case).pred
        for bit in range(8):
            table[f"P{bit}"] = [value >> bit & 1 for value in expected]
    return table


def predictor_levels(case):
    """The predictor generator's inputs in each cycle: the macro's RST_N, RE, WE and NSEL, and DOUT, where the
    level of cycle k is the word that the last read before cycle k returned (0 before the first read)."""
    expected = cases.reference(case)
    table = {name: [] for name in ["RST_N", "RE", "WE", "NSEL0", "NSEL1", "NSEL2", *(f"DOUT{bit}" for bit in range(16))]}
    shown = 0
    for index, cycle in enumerate(case.cycles):
        table["RST_N"].append(int(cycle.op != "reset"))
        table["RE"].append(int(cycle.op == "read"))
        table["WE"].append(int(cycle.op == "write"))
        for bit in range(3):
            table[f"NSEL{bit}"].append(cycle.nsel >> bit & 1)
        for bit in range(16):
            table[f"DOUT{bit}"].append(shown >> bit & 1)
        if index in expected.reads:
            shown = expected.reads[index]
    return table


def pwl(values, falls_after_start=False, delay="thold"):
    """A PWL of the levels, changing at each cycle's input time. An input low from the first cycle on can start
    high and fall a tenth of a cycle in, so that logic simulated through d_cosim sees an edge."""
    points = [f"0 {{{values[0]}*vdd}}"]
    if falls_after_start and values[0] == 0:
        points = ["0 {vdd}", "{0.1*tclk} {vdd}", "{0.1*tclk+tedge} 0"]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            change = f"{index - 0.5}*tclk+{delay}"
            points.append(f"{{{change}}} {{{values[index - 1]}*vdd}}")
            points.append(f"{{{change}+tedge}} {{{values[index]}*vdd}}")
    return " ".join(points)


def preload(case, array, card=".nodeset"):
    """The cell states of the array instance at the operating point: the preloaded rows' content, and 0 in the others,
    so that no cell starts balanced between its states. A .nodeset is only a guess, which gmin stepping drops; an
    .ic holds the node through the whole operating-point solution and lets it go at the transient's start."""
    lines = []
    for row in range(16):
        word = case.preload.get(row, 0)
        for column in range(16):
            bit = word >> column & 1
            cell = f"{array}.xcell_{row}_{column}"
            lines.append(f"{card} v({cell}.q)={{{bit}*vdd}} v({cell}.qb)={{{1 - bit}*vdd}}")
    return lines


def latches(case, periphery):
    """The periphery's latches at the operating point, before any cycle opens them: the output latches
    holding the case's dout (latch high gives DOUT high) and the write data latches its data_latch. Always .ic:
    left alone, the operating point can put a latch at its balanced point
    (doc/failures/bench-output-latch-operating-point.rst), and a .nodeset is only a guess."""
    lines = []
    for bit in range(16):
        level = case.dout >> bit & 1
        lines.append(f".ic v({periphery}.xsense{bit}.latch)={{{level}*vdd}} v({periphery}.xsense{bit}.latchb)={{{1 - level}*vdd}}")
    for bit in range(16):
        level = case.data_latch >> bit & 1
        lines.append(f".ic v({periphery}.xdata.xld{bit}.x)={{{level}*vdd}} v({periphery}.xdata.dl{bit}b)={{{1 - level}*vdd}}")
    return lines


def command_line(argv):
    """The command that typed an include, for its first line. The output path is left out, so that a copy typed
    elsewhere (the test of the committed includes) reads the same."""
    return " ".join(["python3 tb/stimulus/stimulus.py", *argv, "OUT"])


DELAYS = {"DOUT": "tdout", "P": "0.5*tclk+tpred"}


def write(case, pins, source_name, array=None, reset_edge=False, card=".nodeset", command=None, periphery=None,
          pred=False, dout=True):
    command = command or f"python3 tb/stimulus/stimulus.py {source_name}"
    lines = [f"* Typed out by `make stimulus` as `{command}`; do not edit. Input sources of {source_name}"]
    for name, values in levels(case, pins, pred, dout).items():
        delay = next((delay for prefix, delay in DELAYS.items() if name.rstrip("0123456789") == prefix), "thold")
        lines.append(f"vstim_{name.lower()} stim_{name.lower()} 0 pwl({pwl(values, reset_edge and name == 'RST_N', delay)})")
        lines.append(f"xbuf_{name.lower()} {name} stim_{name.lower()} vbench 0 sg13g2_buf_2")
    if case.preload and not array and pins != "predictor":
        raise SystemExit(f"{source_name} preloads rows: give the array instance with --array")
    if array:
        lines += preload(case, array, card)
    if periphery:
        lines += latches(case, periphery)
    lines.append(f".param cycles={len(case.cycles)}")
    return "\n".join(lines) + "\n"


def loads(pins, command=None):
    """The next stage on each macro output: an sg13g2_inv_1 on the bench supply and 5 fF."""
    command = command or "python3 tb/stimulus/stimulus.py --loads"
    outputs = [f"DOUT{bit}" for bit in range(16)] if pins != "predictor" else []
    outputs += [f"PRED{bit}" for bit in range(8)] if pins != "core" else []
    lines = [f"* Typed out by `make stimulus` as `{command}`; do not edit. Output loads"]
    for name in outputs:
        lines.append(f"xload_{name.lower()} next_{name.lower()} {name} vbench 0 sg13g2_inv_1")
        lines.append(f"cload_{name.lower()} {name} 0 5f")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("case", nargs="?")
    parser.add_argument("out")
    parser.add_argument("--pins", choices=("core", "macro", "predictor"), default="macro")
    parser.add_argument("--loads", action="store_true", help="write the output loads instead")
    parser.add_argument("--array", help="the array instance whose cells preload sets, as xarray")
    parser.add_argument("--periphery", help="the periphery instance (annpred_periphery) whose output and data latches"
                        " start from the case's dout and data_latch, as xdut")
    parser.add_argument("--ic-only", action="store_true", help="write only the initial cell states of --array")
    parser.add_argument("--card", choices=(".nodeset", ".ic"), default=".nodeset", help="how the cell states are set")
    parser.add_argument("--pred", action="store_true", help="with --pins core, drive P0 to P7 with the reference's PRED")
    parser.add_argument("--no-dout", action="store_true", help="with --pins predictor, leave DOUT to the deck")
    parser.add_argument("--reset-edge", action="store_true",
                        help="RST_N starts high and falls a tenth of a cycle in, for logic run through d_cosim, which"
                        " needs an edge; without it RST_N is low from the start, so that the gates' flip-flops are"
                        " in reset at the operating point")
    args = parser.parse_args(argv)
    given = list(sys.argv[1:] if argv is None else argv)
    command = command_line([word for word in given if word != args.out])
    if args.loads:
        with open(args.out, "w") as out:
            out.write(loads(args.pins, command))
        return
    if args.case is None:
        parser.error("a case file is needed")
    case = cases.load(args.case)
    cases.reference(case)
    if args.ic_only:
        if not args.array:
            parser.error("--ic-only needs --array")
        with open(args.out, "w") as out:
            out.write(f"* Typed out by `make stimulus` as `{command}`; do not edit. Initial cell states of {os.path.basename(args.case)}"
                      f" on {args.array}\n")
            out.write("\n".join(preload(case, args.array, args.card) + (latches(case, args.periphery) if args.periphery else [])) + "\n")
        return
    if args.pred and args.pins != "core":
        parser.error("--pred goes with --pins core")
    if args.no_dout and args.pins != "predictor":
        parser.error("--no-dout goes with --pins predictor")
    with open(args.out, "w") as out:
        out.write(write(case, args.pins, os.path.basename(args.case), args.array, args.reset_edge, args.card, command,
                        args.periphery, args.pred, not args.no_dout))


if __name__ == "__main__":
    main()
