#!/usr/bin/env python3
"""Reader of a SPEF extraction (IEEE 1481), as OpenROAD writes it for the routed predictor.

It reads the header's capacitance unit (*C_UNIT, a multiplier and FF or PF), the *NAME_MAP, and each *D_NET: its
total capacitance, its connections (*CONN) and its capacitors (*CAP), one node to ground or two nodes between nets.
Every capacitance comes back in farads, every name unescaped to its Verilog net name (count\\[0\\] is count[0]).

A net's total is its wire alone when the file holds no pin capacitance ("PIN_CAP NONE"): the ground capacitors
plus each coupling capacitor to another net. Each coupling capacitor is listed under both of its nets; couplings()
counts it once.

The reader fails (SpefError) on anything it does not understand: a garbled line, an unknown or missing
capacitance unit, a *D_NET without its *END, a file with no net, a net listed twice, or a total that differs from
the sum of its capacitors. Reduced nets (*R_NET) are not read.

usage: spef.py FILE.spef [--net NAME ...]
"""

import argparse
import re
import sys
from dataclasses import dataclass, field

# capacitance units of IEEE 1481, in farads
C_UNITS = {"FF": 1e-15, "PF": 1e-12}
# header keywords and what follows them
HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER", "*DELIMITER",
          "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT")
# a net's total against the sum of its capacitors: the file prints six significant digits
TOTAL_TOLERANCE = 1e-4
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpefError(Exception):
    pass


@dataclass
class Net:
    """One *D_NET: its name, total and ground capacitance in farads, its connections and coupling capacitors."""
    name: str
    total: float
    ground: float = 0.0
    pins: list = field(default_factory=list)
    couplings: list = field(default_factory=list)


@dataclass
class Coupling:
    """A capacitor between two nodes, once, with the nets that list it."""
    nodes: frozenset
    farads: float
    nets: frozenset


@dataclass
class Spef:
    design: str
    c_unit: float
    nets: dict

    def totals(self):
        """Each net's total capacitance in farads, by Verilog net name."""
        return {name: net.total for name, net in self.nets.items()}

    def couplings(self):
        """Every coupling capacitor once. A capacitor listed under two nets must have the same value in both."""
        listed = {}
        for net in self.nets.values():
            for first, second, farads in net.couplings:
                listed.setdefault(frozenset((first, second)), []).append((net.name, farads))
        found = []
        for nodes, entries in sorted(listed.items(), key=lambda item: sorted(item[0])):
            names = [name for name, _ in entries]
            values = [farads for _, farads in entries]
            pair = " and ".join(sorted(nodes))
            if len(entries) > 2 or len(set(names)) != len(names):
                raise SpefError(f"the capacitor between {pair} is listed {len(entries)} times (under {names})")
            if max(values) - min(values) > TOTAL_TOLERANCE * max(abs(v) for v in values):
                raise SpefError(f"the capacitor between {pair} has the values {values} under {names}")
            found.append(Coupling(nodes, values[0], frozenset(names)))
        return found


def unescape(name):
    """A SPEF name as Verilog names it: escapes dropped (count\\[0\\] is count[0])."""
    return re.sub(r"\\(.)", r"\1", name)


class Reader:
    def __init__(self, source):
        self.source = source
        self.lineno = 0
        self.names = {}
        self.c_unit = None
        self.design = None
        self.delimiter = ":"
        self.bus = "[]"
        self.nets = {}

    def fail(self, message):
        raise SpefError(f"{self.source}:{self.lineno}: {message}")

    def garbled(self, line):
        self.fail(f"garbled line {line!r}")

    def number(self, word, line):
        if not re.fullmatch(NUMBER, word):
            self.garbled(line)
        return float(word)

    def name(self, word):
        """A name or a *NAME_MAP index, unescaped; a bus bit in other delimiters is written name[bit]."""
        if re.fullmatch(r"\*\d+", word):
            if word not in self.names:
                self.fail(f"{word} is not in the *NAME_MAP")
            word = self.names[word]
        if self.bus != "[]":
            opening, closing = re.escape(self.bus[0]), re.escape(self.bus[-1])
            word = re.sub(rf"(?<!\\){opening}(\d+)(?<!\\){closing}$", r"[\1]", word)
        return unescape(word)

    def node(self, word):
        """A node: a port, an instance pin (instance:pin) or a net's inner node (net:index)."""
        split, escaped = None, False
        for index, char in enumerate(word):
            if escaped:
                escaped = False
            elif char == "\\":
                escaped = True
            elif char == self.delimiter:
                split = index
        if split is None:
            return self.name(word)
        if split == 0 or split == len(word) - 1:
            self.fail(f"garbled node {word!r}")
        return f"{self.name(word[:split])}{self.delimiter}{word[split + 1:]}"

    def header(self, words, line):
        keyword = words[0]
        if keyword not in HEADER:
            self.garbled(line)
        if keyword == "*C_UNIT":
            if len(words) != 3:
                self.garbled(line)
            multiplier = self.number(words[1], line)
            if words[2].upper() not in C_UNITS:
                self.fail(f"unknown capacitance unit {words[2]!r} in *C_UNIT (known: {', '.join(C_UNITS)})")
            if multiplier <= 0:
                self.fail(f"capacitance multiplier {words[1]} in *C_UNIT")
            self.c_unit = multiplier * C_UNITS[words[2].upper()]
        elif keyword == "*DESIGN":
            self.design = " ".join(words[1:]).strip('"')
        elif keyword == "*DELIMITER":
            if len(words) != 2 or len(words[1]) != 1:
                self.garbled(line)
            self.delimiter = words[1]
        elif keyword == "*BUS_DELIMITER":
            if len(words) not in (2, 3) or len("".join(words[1:])) not in (1, 2):
                self.garbled(line)
            self.bus = "".join(words[1:])

    def parse(self, text):
        section = "header"
        net = None
        for self.lineno, raw in enumerate(text.splitlines(), 1):
            line = raw.split("//", 1)[0].strip()
            if not line:
                continue
            words = line.split()
            keyword = words[0]
            if keyword == "*D_NET":
                if net is not None:
                    self.fail(f"*D_NET {net.name} has no *END")
                if self.c_unit is None:
                    self.fail("no *C_UNIT in the header")
                if len(words) != 3:
                    self.garbled(line)
                name = self.name(words[1])
                if name in self.nets:
                    self.fail(f"net {name} is listed twice")
                net = Net(name, self.number(words[2], line) * self.c_unit)
                net.line, net.listed = self.lineno, 0.0
                section = "net"
            elif keyword == "*END":
                if net is None or len(words) != 1:
                    self.garbled(line)
                self.close(net)
                net, section = None, "between"
            elif net is not None:
                if keyword in ("*CONN", "*CAP", "*RES", "*INDUC"):
                    if len(words) != 1:
                        self.garbled(line)
                    section = keyword
                elif section == "*CONN":
                    self.connection(net, words, line)
                elif section == "*CAP":
                    self.capacitor(net, words, line)
                elif section in ("*RES", "*INDUC"):
                    if len(words) != 4:
                        self.garbled(line)
                    self.number(words[3], line)
                else:
                    self.garbled(line)
            elif keyword == "*R_NET":
                self.fail("reduced nets (*R_NET) are not read")
            elif keyword == "*NAME_MAP" and section in ("header", "ports") and len(words) == 1:
                section = "map"
            elif keyword == "*PORTS" and section in ("header", "map") and len(words) == 1:
                section = "ports"
            elif section == "header":
                self.header(words, line)
            elif section == "map":
                if len(words) != 2 or not re.fullmatch(r"\*\d+", keyword):
                    self.garbled(line)
                self.names[keyword] = words[1]
            elif section == "ports":
                if len(words) < 2 or words[1] not in ("I", "O", "B"):
                    self.garbled(line)
            else:
                self.garbled(line)
        if net is not None:
            self.lineno = net.line
            self.fail(f"*D_NET {net.name} has no *END: the file is truncated")
        if self.c_unit is None:
            self.fail("no *C_UNIT in the header")
        if not self.nets:
            self.fail("no *D_NET: the file holds no net")
        return Spef(self.design, self.c_unit, self.nets)

    def connection(self, net, words, line):
        if words[0] in ("*P", "*I"):
            if len(words) < 3 or words[2] not in ("I", "O", "B"):
                self.garbled(line)
            net.pins.append(self.node(words[1]))
        elif words[0] != "*N" or len(words) < 2:
            self.garbled(line)

    def capacitor(self, net, words, line):
        if not re.fullmatch(r"\d+", words[0]) or len(words) not in (3, 4):
            self.garbled(line)
        farads = self.number(words[-1], line) * self.c_unit
        if farads < 0:
            self.fail(f"negative capacitance {words[-1]}")
        if len(words) == 3:
            net.ground += farads
        else:
            net.couplings.append((self.node(words[1]), self.node(words[2]), farads))
        net.listed += farads

    def close(self, net):
        listed = net.listed
        if net.ground or net.couplings:
            if abs(listed - net.total) > TOTAL_TOLERANCE * max(listed, net.total) + 1e-24:
                self.lineno = net.line
                self.fail(f"net {net.name}: total {net.total:.6g} F but its capacitors add up to {listed:.6g} F")
        del net.line, net.listed
        self.nets[net.name] = net


def parse(text, source="<spef>"):
    """The extraction of a SPEF text."""
    return Reader(source).parse(text)


def read(path):
    """The extraction of a SPEF file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SpefError(f"{path}: {error.strerror}") from None
    return parse(text, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("spef", help="the extraction")
    parser.add_argument("--net", action="append", default=[], help="print this net's total")
    args = parser.parse_args(argv)
    try:
        spef = read(args.spef)
        couplings = spef.couplings()
        for name in args.net:
            if name not in spef.nets:
                raise SpefError(f"{args.spef}: no net {name}")
    except SpefError as error:
        print(f"spef: {error}", file=sys.stderr)
        return 1
    ground = sum(net.ground for net in spef.nets.values())
    print(f"design {spef.design}")
    print(f"nets {len(spef.nets)}")
    print(f"ground_ff {ground * 1e15:.3f}")
    print(f"coupling_ff {sum(c.farads for c in couplings) * 1e15:.3f}")
    print(f"totals_ff {sum(spef.totals().values()) * 1e15:.3f}")
    for name in args.net:
        print(f"net {name} {spef.nets[name].total * 1e15:.6g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
