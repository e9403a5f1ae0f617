#!/usr/bin/env python3
"""Type a Yosys JSON gate netlist out as a SPICE subcircuit of the kit's standard cells.

usage: netlist_to_spice.py NETLIST.json KIT_CELLS.spice OUT.sp
"""

import json
import re
import sys

SUPPLIES = ("VDD", "VSS")


def kit_ports(path):
    """Port order of every .subckt in the kit's SPICE file."""
    ports = {}
    with open(path) as kit:
        for line in kit:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    if not ports:
        raise SystemExit(f"{path}: no .subckt found")
    return ports


def node_names(module):
    """A SPICE node name for every bit: ports as NAME<index>, other public nets by name, the rest numbered."""
    names, widths = {}, {}
    for name, port in module["ports"].items():
        widths[name] = len(port["bits"])
    ranked = sorted(module["netnames"].items(), key=lambda item: (item[0] not in module["ports"], item[1].get("hide_name", 0), item[0]))
    for name, net in ranked:
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            base = re.sub(r"\W", "_", name).strip("_").upper()
            names[bit] = base if len(net["bits"]) == 1 else f"{base}{index}"
    return names, widths


def convert(netlist, kit, top="predictor"):
    module = netlist["modules"][top]
    names, _ = node_names(module)

    def node(bit):
        if isinstance(bit, str):
            raise SystemExit(f"constant {bit!r} on a cell pin: map constants to tie cells first")
        return names.get(bit, f"N{bit}")

    ports = [node(bit) for port in module["ports"].values() for bit in port["bits"]]
    lines = [f"* {top}: typed out from its Yosys gate netlist by rtl/netlist_to_spice.py; do not edit",
             f".subckt {top} " + " ".join(ports + list(SUPPLIES))]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit:
            raise SystemExit(f"cell {name} is a {kind}, which the kit's SPICE does not define")
        pins = []
        for pin in kit[kind]:
            if pin in SUPPLIES:
                pins.append(pin)
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise SystemExit(f"cell {name}: pin {pin} has {len(bits)} bits")
                pins.append(node(bits[0]))
            else:
                raise SystemExit(f"cell {name} ({kind}) leaves pin {pin} unconnected")
        lines.append(f"x{index} " + " ".join(pins) + f" {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    with open(argv[1]) as source:
        netlist = json.load(source)
    text = convert(netlist, kit_ports(argv[2]))
    with open(argv[3], "w") as out:
        out.write(text)


if __name__ == "__main__":
    main(sys.argv)
