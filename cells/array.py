#!/usr/bin/env python3
"""Type out cells/array.sp, the 16 x 16 bitcell array with its replica column as a 17th column."""

import sys

ROWS = 16
COLUMNS = 16


def bus(name, count=16):
    return " ".join(f"{name}{index}" for index in range(count))


def netlist():
    lines = [
        "* 16 x 16 bitcell array with its replica column",
        "* Typed out by `python3 cells/array.py cells/array.sp`; do not edit.",
        ".include bitcell.sp",
        ".include replica.sp",
        "",
        ".subckt array",
        f"+ {bus('RWL')}",
        f"+ {bus('WWL')}",
        f"+ {bus('BL')}",
        f"+ {bus('BLB')}",
        f"+ {bus('RBL0_')}",
        f"+ {bus('RBL1_')}",
        f"+ {bus('PL')}",
        f"+ {bus('PLB')}",
        "+ RBLR VDDC VSS",
    ]
    for row in range(ROWS):
        lines += ["", f"* row {row}"]
        for column in range(COLUMNS):
            lines.append(f"xcell_{row}_{column} WWL{row} RWL{row} BL{column} BLB{column} RBL0_{column} RBL1_{column}"
                         f" PL{column} PLB{column} VDDC VSS bitcell")
        lines.append(f"xreplica_{row} WWL{row} RWL{row} RBLR VDDC VSS replica")
    lines.append(".ends array")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: array.py OUT.sp")
    with open(sys.argv[1], "w") as out:
        out.write(netlist())
