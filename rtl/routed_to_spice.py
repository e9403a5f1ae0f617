#!/usr/bin/env python3
"""Type the flow's routed predictor out as SPICE on the kit's cells, with each routed net's extracted capacitance.

usage: routed_to_spice.py FINAL.v FINAL.spef KIT_CELLS.spice LIBERTY OUTDIR

FINAL.v is the stock flow's final gate netlist and FINAL.spef its extraction of the routed wire (rtl/spef.py reads
it). Every net of the netlist carries one capacitor to VSS, the net's total from the extraction: its capacitance to
ground and each capacitor to another net, taken as if that net stood still (capacitance only, as for the array).
A net of the netlist that the extraction lacks, or a net of the extraction that the netlist lacks, fails the run.

It writes four files into OUTDIR, each subcircuit in a file of its own name, since sign-off takes a cell's
subcircuit alone from its file:
  predictor.sp           the generator as the macro holds it: ports CLK RST_N RE WE NSEL0-2 DOUT0-15 PRED0-7 VDD VSS
  predictor_groups.sp    predictor_groups, the same cells and wire, each cell on the rail of its group (below), for
                         the power split: ports as predictor's, with VDD_CLOCK VDD_FLOP VDD_ARITH VDD_INPUT VDD_REG
                         VSS for VDD VSS; and predictor_groups_bare, the same without the wire, for the wire's share
  predictor_dout_load.sp what DOUT drives in the generator, for the core's benches: each cell input on a DOUT net,
                         as an instance of its cell whose other inputs sit at VSS and whose outputs are left open,
                         and each DOUT net's wire: ports DOUT0-15 VDD VSS
  netlist_stats.txt      the netlist's figures: cells by kind and by group, the clock tree, and the wire (to ground,
                         between nets counted once, and as typed out) on the clock nets and in all

Groups, which do not overlap, each cell in the first that takes it:
  clock  the clock tree and the clock gates: every buffer, inverter or clock gate (at its CLK pin) that the clock
         port reaches through buffers, inverters and clock gates
  reg    the PRED and NSEL registers: the flip-flops of pred and n_held
  flop   the other flip-flops
  input  the buffers on the input ports other than the clock, and every other cell with an input on such a port or
         on such a buffer's output: DOUT's inputs and their port buffers above all
  arith  the rest: the adder, the accumulator's and the counter's logic, the shifter, ties and hold buffers
"""

import re
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spef  # noqa: E402

TOP = "predictor"
# the macro's order of the generator's pins, as the benches instance it
PORTS = [("clk", None), ("rst_n", None), ("re", None), ("we", None), ("nsel", 3), ("dout", 16), ("pred", 8)]
GROUPS = ("clock", "flop", "arith", "input", "reg")
REGISTERS = ("pred", "n_held")
CLOCK_PORT = "clk"
FLOP = re.compile(r"^sg13g2_s?df")
CLOCK_GATE = re.compile(r"^sg13g2_s?lgcp")
BUFFER = re.compile(r"^sg13g2_(buf|inv|clkbuf|clkinv|dlygate)")
PORT_BUFFER = re.compile(r"^sg13g2_(buf|dlygate)")


class NetlistError(Exception):
    pass


# the flow's Verilog

def tokens(text):
    """Verilog tokens, comments dropped; an escaped name (backslash to white space) keeps its backslash."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    found = []
    for match in re.finditer(r"\\(\S+)|([A-Za-z_][\w$]*)|(\d+'[bdhBDH][0-9a-fA-FxzXZ_]+|\d+)|(\S)", text):
        escaped, name, number, char = match.groups()
        found.append("\\" + escaped if escaped else name or number or char)
    return found


def statements(words):
    statement = []
    for word in words:
        if word == ";":
            yield statement
            statement = []
        else:
            statement.append(word)
    if statement and statement != ["endmodule"]:
        raise NetlistError(f"the netlist ends in the middle of a statement: {' '.join(statement[:8])}")


def net_name(words, start):
    """A net at words[start]: NAME, NAME [ INDEX ] or an escaped name; returns the name and the next index."""
    name = words[start]
    if name.startswith("\\"):
        return name[1:], start + 1
    if not re.fullmatch(r"[^\s()\[\],.;]+", name) or re.fullmatch(r"\d.*", name):
        raise NetlistError(f"a pin holds {name!r}, which is not a net (constants and concatenations are not read)")
    if start + 3 < len(words) and words[start + 1] == "[" and words[start + 3] == "]":
        return f"{name}[{words[start + 2]}]", start + 4
    return name, start + 1


def read_verilog(text):
    """The module's ports (name to width or None) and its instances: (cell, name, {pin: net or None})."""
    words = tokens(text)
    module, ports, instances, declared = None, {}, [], set()
    for statement in statements(words):
        if not statement:
            continue
        if statement[0] == "endmodule":
            statement = statement[1:]
            if not statement:
                continue
        keyword = statement[0]
        if keyword == "module":
            if module is not None:
                raise NetlistError("the netlist holds more than one module")
            module = statement[1].lstrip("\\")
        elif keyword in ("input", "output", "inout", "wire"):
            width, rest = None, statement[1:]
            if rest and rest[0] == "[":
                if len(rest) < 5 or rest[2] != ":" or rest[4] != "]":
                    raise NetlistError(f"garbled range in {' '.join(statement)}")
                if int(rest[3]) != 0:
                    raise NetlistError(f"a bus that does not end at bit 0: {' '.join(statement)}")
                width, rest = int(rest[1]) + 1, rest[5:]
            for name in (word.lstrip("\\") for word in rest if word != ","):
                if keyword == "wire":
                    declared.add(name)
                else:
                    ports[name] = width
        elif keyword == "assign":
            raise NetlistError(f"assign statements are not read: {' '.join(statement)}")
        elif len(statement) >= 3 and statement[2] == "(" and statement[-1] == ")":
            cell, name, pins = statement[0], statement[1].lstrip("\\"), {}
            index = 3
            while index < len(statement) - 1:
                if statement[index] == ",":
                    index += 1
                    continue
                if statement[index] != "." or statement[index + 2] != "(":
                    raise NetlistError(f"instance {name}: garbled pin list near {' '.join(statement[index:index + 4])}")
                pin = statement[index + 1]
                if statement[index + 3] == ")":
                    pins[pin], index = None, index + 4
                    continue
                net, index = net_name(statement, index + 3)
                if statement[index] != ")":
                    raise NetlistError(f"instance {name}: pin {pin} holds more than one net")
                pins[pin] = net
                index += 1
            instances.append((cell, name, pins))
        else:
            raise NetlistError(f"garbled statement: {' '.join(statement[:8])}")
    if module != TOP:
        raise NetlistError(f"the netlist's module is {module!r}, not {TOP}")
    if not instances:
        raise NetlistError("the netlist holds no cell")
    return ports, instances


# the kit

def kit_ports(path):
    """Port order of every .subckt in the kit's SPICE file."""
    ports = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    if not ports:
        raise NetlistError(f"{path}: no .subckt found")
    return ports


def liberty_directions(path):
    """Each cell's pins and their directions, from the Liberty file."""
    cells, cell, pin = {}, None, None
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line)
        if match:
            cell = cells.setdefault(match[1], {})
            continue
        match = re.match(r"\s*pin\s*\(\s*\"?(\w+)\"?\s*\)", line)
        if match and cell is not None:
            pin = match[1]
            continue
        match = re.match(r"\s*direction\s*:\s*\"?(\w+)\"?\s*;", line)
        if match and cell is not None and pin is not None:
            cell[pin] = match[1]
            pin = None
    if not cells:
        raise NetlistError(f"{path}: no cell found")
    return cells


# the typed netlist

def port_bits():
    bits = []
    for name, width in PORTS:
        bits += [name] if width is None else [f"{name}[{index}]" for index in range(width)]
    return bits


def spice_node(net):
    """A port bit as the macro names it (dout[3] is DOUT3), any other net as n_ and its name in word characters."""
    match = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    for name, width in PORTS:
        if net == name:
            return name.upper()
        if match and match[1] == name and width is not None:
            return f"{name.upper()}{match[2]}"
    return "n_" + re.sub(r"\W", "_", net)


class Netlist:
    def __init__(self, verilog_text, extraction, kit, directions):
        self.ports, self.instances = read_verilog(verilog_text)
        expected = {name: width for name, width in PORTS}
        if self.ports != expected:
            raise NetlistError(f"the netlist's ports {self.ports} are not the generator's {expected}")
        self.extraction = extraction
        self.kit, self.directions = kit, directions
        self.nodes = {}
        for net in port_bits():
            self.node(net)
        for cell, name, pins in self.instances:
            if cell not in kit:
                raise NetlistError(f"instance {name} is a {cell}, which the kit's SPICE does not define")
            if cell not in directions:
                raise NetlistError(f"instance {name} is a {cell}, which the Liberty file does not define")
            for pin in pins:
                if pin not in kit[cell]:
                    raise NetlistError(f"instance {name}: {cell} has no pin {pin}")
            undirected = [pin for pin in kit[cell] if pin not in ("VDD", "VSS") and pin not in directions[cell]]
            if undirected:
                raise NetlistError(f"the Liberty file gives no direction for {cell}'s pins {undirected}")
            for pin, net in pins.items():
                if net is not None:
                    self.node(net)
        self.nets = sorted({net for _, _, pins in self.instances for net in pins.values() if net} | set(port_bits()))
        missing = [net for net in self.nets if net not in extraction.nets]
        if missing:
            raise NetlistError(f"{len(missing)} nets of the netlist are missing from the extraction: {missing[:5]}")
        extra = sorted(set(extraction.nets) - set(self.nets))
        if extra:
            raise NetlistError(f"{len(extra)} nets of the extraction are not in the netlist: {extra[:5]}")
        names = Counter(re.sub(r"[^A-Za-z0-9_]", "_", name) for _, name, _ in self.instances)
        clashes = [name for name, count in names.items() if count > 1]
        if clashes:
            raise NetlistError(f"instances whose SPICE names clash: {clashes[:5]}")
        self.groups = self.group_cells()

    def node(self, net):
        node = spice_node(net)
        if self.nodes.setdefault(node, net) != net:
            raise NetlistError(f"the nets {self.nodes[node]} and {net} both become node {node}")
        return node

    def inputs(self, cell, pins):
        return {pin: net for pin, net in pins.items() if self.directions[cell].get(pin) == "input" and net}

    def outputs(self, cell, pins):
        return {pin: net for pin, net in pins.items() if self.directions[cell].get(pin) == "output" and net}

    def group_cells(self):
        """Each instance's group (by instance name) and the clock nets."""
        clock, nets, changed = set(), {CLOCK_PORT}, True
        while changed:
            changed = False
            for cell, name, pins in self.instances:
                if name in clock:
                    continue
                inputs = self.inputs(cell, pins)
                if CLOCK_GATE.match(cell):
                    on_clock = inputs.get("CLK") in nets
                elif BUFFER.match(cell):
                    on_clock = any(net in nets for net in inputs.values())
                else:
                    on_clock = False
                if on_clock:
                    clock.add(name)
                    nets |= set(self.outputs(cell, pins).values())
                    changed = True
        self.clock_nets = nets
        input_nets = {bit for bit in port_bits() if not bit.startswith(("pred", CLOCK_PORT))}
        port_buffers = {name for cell, name, pins in self.instances if name not in clock and PORT_BUFFER.match(cell)
                        and set(self.inputs(cell, pins).values()) <= input_nets}
        for cell, name, pins in self.instances:
            if name in port_buffers:
                input_nets |= set(self.outputs(cell, pins).values())
        groups = {}
        for cell, name, pins in self.instances:
            if name in clock:
                group = "clock"
            elif FLOP.match(cell):
                register = re.match(r"(\w+)\[", name)
                group = "reg" if register and register[1] in REGISTERS else "flop"
            elif name in port_buffers or any(net in input_nets for net in self.inputs(cell, pins).values()):
                group = "input"
            else:
                group = "arith"
            groups[name] = group
        return groups

    def instance(self, cell, name, pins, supply, ground="VSS", open_prefix=None, fixed=None):
        words = [f"x{re.sub(r'[^A-Za-z0-9_]', '_', name)}"]
        for pin in self.kit[cell]:
            if pin == "VDD":
                words.append(supply)
            elif pin == "VSS":
                words.append(ground)
            elif fixed is not None:
                words.append(fixed(pin))
            elif pins.get(pin):
                words.append(self.node(pins[pin]))
            elif self.directions[cell].get(pin) == "output":
                words.append(f"{open_prefix or 'open'}_{re.sub(r'[^A-Za-z0-9_]', '_', name)}_{pin}")
            else:
                raise NetlistError(f"instance {name} ({cell}) leaves input {pin} unconnected")
        return " ".join(words + [cell])

    def capacitors(self, nets=None):
        lines = []
        for index, net in enumerate(nets if nets is not None else self.nets):
            farads = self.extraction.nets[net].total
            if farads > 0:
                lines.append(f"cw{index} {self.node(net)} VSS {farads:.6e}")
        return lines

    def signal_ports(self):
        return [spice_node(bit) for bit in port_bits()]

    def subckt(self, name, rails, wire, supply_of):
        lines = [f".subckt {name} " + " ".join(self.signal_ports() + rails + ["VSS"])]
        for cell, instance, pins in sorted(self.instances, key=lambda item: item[1]):
            lines.append(self.instance(cell, instance, pins, supply_of(instance)))
        if wire:
            lines.append("* each routed net's extracted total, to VSS")
            lines += self.capacitors()
        lines.append(f".ends {name}")
        return lines

    def dout_load(self):
        lines = [".subckt predictor_dout_load " + " ".join(f"DOUT{bit}" for bit in range(16)) + " VDD VSS"]
        douts = [f"dout[{bit}]" for bit in range(16)]
        for cell, name, pins in sorted(self.instances, key=lambda item: item[1]):
            inputs = self.inputs(cell, pins)
            if not any(net in douts for net in inputs.values()):
                continue

            def fixed(pin, cell=cell, name=name, pins=pins, inputs=inputs):
                if pin in inputs and inputs[pin] in douts:
                    return self.node(inputs[pin])
                if self.directions[cell].get(pin) == "output":
                    return f"open_{re.sub(r'[^A-Za-z0-9_]', '_', name)}_{pin}"
                return "VSS"

            lines.append(self.instance(cell, name, pins, "VDD", fixed=fixed))
        lines.append("* each DOUT net's extracted total, to VSS")
        lines += self.capacitors(douts)
        lines.append(".ends predictor_dout_load")
        return lines

    def spice(self, source):
        """The three files' texts, by file name."""
        head = [f"* The predictor generator as the stock flow routed it, typed out by rtl/routed_to_spice.py from "
                f"{source};",
                "* a generated file: do not edit. Each routed net carries its extracted total as one capacitor to VSS."]
        rails = [f"VDD_{group.upper()}" for group in GROUPS]
        groups = list(head)
        for name, wire in (("predictor_groups", True), ("predictor_groups_bare", False)):
            groups += self.subckt(name, rails, wire, lambda instance: f"VDD_{self.groups[instance].upper()}") + [""]
        return {"predictor.sp": "\n".join(head + self.subckt(TOP, ["VDD"], True, lambda name: "VDD")) + "\n",
                "predictor_groups.sp": "\n".join(groups),
                "predictor_dout_load.sp": "\n".join(head + self.dout_load()) + "\n"}

    def stats(self):
        kinds = Counter(cell for cell, _, _ in self.instances)
        groups = Counter(self.groups.values())
        clock_kinds = Counter(cell for cell, name, _ in self.instances if self.groups[name] == "clock")
        couplings = self.extraction.couplings()

        def wire(nets):
            ground = sum(self.extraction.nets[net].ground for net in nets)
            between = sum(c.farads for c in couplings if c.nets & set(nets))
            typed = sum(self.extraction.nets[net].total for net in nets)
            return ground, between, typed

        lines = [f"cells = {len(self.instances)}"]
        lines += [f"cells_{kind} = {count}" for kind, count in sorted(kinds.items())]
        lines += [f"group_{group}_cells = {groups.get(group, 0)}" for group in GROUPS]
        lines += [f"clock_cells_{kind} = {count}" for kind, count in sorted(clock_kinds.items())]
        clock_nets = sorted(net for net in self.clock_nets if net in self.extraction.nets)
        for label, nets in (("clock", clock_nets), ("all", self.nets)):
            ground, between, typed = wire(nets)
            lines += [f"nets_{label} = {len(nets)}", f"wire_{label}_ground_ff = {ground * 1e15:.3f}",
                      f"wire_{label}_between_ff = {between * 1e15:.3f}",
                      f"wire_{label}_typed_ff = {typed * 1e15:.3f}"]
        return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 6:
        print(__doc__, file=sys.stderr)
        return 2
    verilog, extraction_path, kit, liberty, out = argv[1:]
    try:
        netlist = Netlist(Path(verilog).read_text(), spef.read(extraction_path), kit_ports(kit),
                          liberty_directions(liberty))
        files = netlist.spice(Path(verilog).name)
        files["netlist_stats.txt"] = netlist.stats()
    except (NetlistError, spef.SpefError, OSError) as error:
        print(f"routed_to_spice: {error}", file=sys.stderr)
        return 1
    Path(out).mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (Path(out) / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
