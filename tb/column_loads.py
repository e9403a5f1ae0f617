#!/usr/bin/env python3
"""In-array wire load of a column slice, from the extracted array's capacitors: column_loads.py NETLIST SLICE OUT"""

import re
import sys

ROWS = range(16)


def column_lines(column):
    """A column's six lines in the slice, named as the slice names them, against the array's nets."""
    return {"BL": [f"BL{column}"], "BLB": [f"BLB{column}"], "RBL0": [f"RBL0_{column}"],
            "RBL1": [f"RBL1_{column}"], "PL": [f"PL{column}"], "PLB": [f"PLB{column}"]}


# slice node: the array nets it stands for
SLICES = {
    # far column and row 15; rows 0 to 14 merged into RWLU and WWLU
    "column_mc": {**column_lines(15), "RBLR": ["RBLR"],
                  "RWL15": ["RWL15"], "WWL15": ["WWL15"],
                  "RWLU": [f"RWL{row}" for row in range(15)], "WWLU": [f"WWL{row}" for row in range(15)]},
    # column 15's write and read bitlines, the replica bitline and the three written rows
    "write_release": {"BL": ["BL15"], "BLB": ["BLB15"], "RBL0": ["RBL0_15"], "RBL1": ["RBL1_15"], "RBLR": ["RBLR"],
                      "WWL3": ["WWL3"], "WWL4": ["WWL4"], "WWL5": ["WWL5"]},
    # the whole far column and every wordline
    "column_full": {**column_lines(15), "RBLR": ["RBLR"],
                    **{f"RWL{row}": [f"RWL{row}"] for row in ROWS}, **{f"WWL{row}": [f"WWL{row}"] for row in ROWS}},
    # the model's delays (tb/model/): row 15's read wordline; the replica bitline; the sense of column 15
    "model_wordline": {"RWL15": ["RWL15"]},
    "model_bitline": {"RWL15": ["RWL15"], "RBLR": ["RBLR"]},
    "model_sense": {"RBL0_RISE": ["RBL0_15"], "RBL1_FALL": ["RBL1_15"]},
}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?f?", re.IGNORECASE)


class LoadError(ValueError):
    pass


def farads(text):
    """A SPICE value in farads: a number with an optional scale suffix and an optional F after it."""
    match = VALUE.fullmatch(text)
    if not match:
        raise LoadError(f"not a value: {text!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def cards(path):
    """The netlist's cards with their line numbers, continuation lines joined and comments dropped."""
    try:
        with open(path) as netlist:
            lines = netlist.read().split("\n")
    except OSError as error:
        raise LoadError(f"{path}: {error.strerror}") from None
    out = []
    for number, line in enumerate(lines, 1):
        line = re.split(r"\s\$|;", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise LoadError(f"{path}:{number}: a continuation line opens the file")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((number, line))
    return out


def capacitance(path, subckt="array"):
    """{net: farads on it} over the capacitors of the subcircuit, and its ports."""
    inside, ports, found, total = False, None, 0, {}
    for number, card in cards(path):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            if ports is not None:
                raise LoadError(f"{path}:{number}: a second .subckt {subckt}")
            inside, ports = True, [word for word in words[2:] if "=" not in word]
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword[0] == "c":
            if len(words) != 4:
                raise LoadError(f"{path}:{number}: a capacitor needs two nets and a value: {card}")
            try:
                value = farads(words[3])
            except LoadError as error:
                raise LoadError(f"{path}:{number}: {error}") from None
            if value < 0:
                raise LoadError(f"{path}:{number}: a negative capacitor: {card}")
            found += 1
            if words[1] != words[2]:
                for net in words[1:3]:
                    total[net] = total.get(net, 0.0) + value
    if ports is None:
        raise LoadError(f"{path}: no .subckt {subckt}")
    if inside:
        raise LoadError(f"{path}: .subckt {subckt} has no .ends")
    if not found:
        raise LoadError(f"{path}: .subckt {subckt} holds no capacitor (a schematic, not an extraction?)")
    return total, ports


def loads(path, nodes, subckt="array"):
    """{slice node: farads} for a map of slice nodes to the array nets they stand for."""
    total, ports = capacitance(path, subckt)
    result = {}
    for node, nets in nodes.items():
        for net in nets:
            if net not in ports:
                raise LoadError(f"{path}: {net} is not a port of {subckt}")
            if net not in total:
                raise LoadError(f"{path}: no capacitor on {net}")
        result[node] = sum(total[net] for net in nets)
    return result


def span(nets):
    return nets[0] if len(nets) == 1 else f"{nets[0]} to {nets[-1]}, {len(nets)} nets summed"


def include(slice_name, nodes, values, source):
    lines = [f"* {slice_name}: in-array wire load from the extracted array, coupling counted as to ground",
             f"* typed out by tb/column_loads.py from {source}"]
    lines += [f"cwire_{node.lower()} {node} 0 {values[node] * 1e15:.4f}f $ {span(nets)}"
              for node, nets in nodes.items()]
    return "\n".join(lines) + "\n"


def figures(values):
    return [f"cap_{node.lower()}_ff = {value * 1e15:.4f}" for node, value in values.items()]


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().split("\n")[2], file=sys.stderr)
        return 2
    netlist, slice_name, out = argv
    if slice_name not in SLICES:
        print(f"column_loads: no slice {slice_name!r} (known: {', '.join(SLICES)})", file=sys.stderr)
        return 2
    try:
        values = loads(netlist, SLICES[slice_name])
    except LoadError as error:
        print(f"column_loads: {error}", file=sys.stderr)
        return 1
    with open(out, "w") as target:
        target.write(include(slice_name, SLICES[slice_name], values, netlist))
    print("\n".join(figures(values)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
