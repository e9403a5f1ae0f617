"""Lists the registers of the predictor generator from Yosys's JSON netlist, one name a line."""

import json
import sys


def register_names(netlist, top="predictor"):
    """Names of the flip-flops and latches of the flattened module top, each by its public net name."""
    modules = netlist.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise ValueError(f"no module {top} in the netlist")
    module = modules[top]
    nets = module.get("netnames", {})
    names = set()
    for cell_name, cell in module.get("cells", {}).items():
        kind = cell.get("type", "")
        if kind.startswith("$mem"):
            raise ValueError(f"memory {cell_name}: its words are not listed")
        # every register cell of Yosys, flip-flop or latch, has a Q output; no other cell has
        if "Q" not in cell.get("connections", {}):
            continue
        bits = set(cell["connections"]["Q"])
        aliases = [name for name, net in nets.items() if bits & set(net["bits"])]
        public = [name for name in aliases if not nets[name].get("hide_name", 0)]
        if not aliases:
            raise ValueError(f"register {cell_name} drives no named net")
        # the generator's own variable before an instance's port; a hidden name only if nothing else names it
        chosen = min(public or aliases, key=lambda name: (name.count("."), len(name), name))
        names.add(chosen)
    if not names:
        raise ValueError(f"no register in module {top}")
    return sorted(names)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: predictor_registers.py NETLIST.json OUT.txt")
    with open(argv[1]) as handle:
        netlist = json.load(handle)
    names = register_names(netlist)
    with open(argv[2], "w") as handle:
        handle.write("".join(name + "\n" for name in names))


if __name__ == "__main__":
    main(sys.argv)
