"""The array beside its periphery: line-by-line wiring, and cell states named from the bench's top level."""

import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIPHERIES = ("annpred_periphery", "annpred_open")
# benches that set or probe cell states, and so hold their arrays at the top level
DECKS = ("access", "energy", "power_core", "power_joint", "leakage_core", "image", "model/fixed", "model/stream")
# the power benches' core deck names its stimulus by the bench (BENCH_core.inc); the wiring is checked on each
BENCHES = {"power_core": ("power", "power_n0")}
NODE = re.compile(r"\bv\(([^),]+)\)", re.IGNORECASE)


def cards(path):
    """The cards of a netlist, continuation lines joined, comments dropped, lower case."""
    out = []
    with open(path) as netlist:
        for line in netlist:
            line = re.split(r"\s\$|;", line, maxsplit=1)[0].strip().lower()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not out:
                    raise ValueError(f"{path}: a continuation line opens the file")
                out[-1] += " " + line[1:].strip()
            else:
                out.append(line)
    return out


def load(path, subckts=None, bench=None):
    """The subcircuits of a netlist and the files it includes that exist (a kit's files are not read), and its
    top-level cards outside .control; BENCH in an include's name (bench, as the cards are in lower case) stands for
    bench."""
    subckts = {} if subckts is None else subckts
    top, body, control = [], None, False
    for card in cards(path):
        words = card.split()
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        elif control:
            continue
        elif words[0] == ".include":
            name = words[1].strip("'\"")
            included = os.path.join(os.path.dirname(path), name.replace("bench", bench) if bench else name)
            if os.path.exists(included):
                top += load(included, subckts, bench)[1]
        elif words[0] == ".subckt":
            body = subckts[words[1]] = {"ports": [word for word in words[2:] if "=" not in word], "cards": []}
        elif words[0] == ".ends":
            body = None
        else:
            (body["cards"] if body else top).append(card)
    return subckts, top


def instances(scope):
    """Each subcircuit instance of a list of cards: name, its nets and its subcircuit."""
    found = {}
    for card in scope:
        words = [word for word in card.split() if "=" not in word]
        if words[0].startswith("x"):
            found[words[0]] = (words[1:-1], words[-1])
    return found


def pairing(subckts, scope):
    """Problems in wiring each array of a scope to one periphery, line by line (the array's ports but its supplies)."""
    lines = subckts["array"]["ports"][:-2]
    problems, arrays, peripheries = [], {}, {}
    for name, (nets, subckt) in instances(scope).items():
        if subckt == "array":
            arrays[name] = nets[:len(lines)]
        elif subckt in PERIPHERIES:
            ports = subckts[subckt]["ports"]
            peripheries[name] = [nets[ports.index(line)] for line in lines]
    if not arrays:
        problems.append("no array")
    for name, nets in arrays.items():
        partners = [other for other, theirs in peripheries.items() if theirs == nets]
        if len(partners) != 1:
            problems.append(f"{name}: {len(partners)} peripheries wired line by line to it")
        if len(set(nets)) != len(lines):
            problems.append(f"{name}: two of its lines share a net")
    for name, nets in peripheries.items():
        if nets not in arrays.values():
            problems.append(f"{name}: no array wired line by line to it")
    return problems


def resolve(subckts, top, path):
    """Problems in reaching a node path from the top level; an array must be entered at the top level."""
    scope, nets = top, None
    parts = path.lower().split(".")
    for depth, part in enumerate(parts[:-1]):
        found = instances(scope).get(part)
        if found is None:
            return [f"{path}: no instance {part}"]
        if found[1] == "array" and depth > 0:
            return [f"{path}: reaches an array below the top level"]
        if found[1] not in subckts:
            return [f"{path}: no subcircuit {found[1]}"]
        nets = set(subckts[found[1]]["ports"])
        scope = subckts[found[1]]["cards"]
    nets = (nets or set()) | {word for card in scope for word in card.split()[1:]}
    return [] if parts[-1] in nets else [f"{path}: no net {parts[-1]}"]


def late_parameters(subckts, top):
    """Nodes named like a .param past the 99th node of an instance line, which ngspice 45 turns into the
    expression {name}, a node of its own. vdd is a .param of every bench that signoff runs."""
    scopes = {"top": top, **{name: body["cards"] for name, body in subckts.items()}}
    params = {"vdd"} | {word.split("=")[0] for scope in scopes.values() for card in scope
                        if card.startswith(".param") for word in card.split()[1:] if "=" in word}
    return [f"{scope}: {name}: node {node} is named like a .param past the 99th node"
            for scope, cards_of_scope in scopes.items() for name, (nets, _) in instances(cards_of_scope).items()
            for node in nets[99:] if node in params]


def deck_problems(path, bench=None):
    """Problems of a bench: its arrays' wiring, every node that it names, and a state for every cell of each
    top-level array."""
    subckts, top = load(path, bench=bench)
    problems = pairing(subckts, top) + late_parameters(subckts, top)
    named = {}
    names = [card.split()[1] for card in cards(path) if card.startswith(".include") and "stimulus/" in card]
    included = [os.path.join(os.path.dirname(path), name.replace("bench", bench) if bench else name) for name in names]
    for source in [path, *included]:
        for card in cards(source):
            if card.split()[0] in (".ic", ".nodeset", ".save", ".meas", ".measure", "save"):
                for node in NODE.findall(card):
                    named.setdefault(card.split()[0], set()).add(node.strip())
    for node in sorted(set().union(*named.values())):
        if "." in node:
            problems += resolve(subckts, top, node)
    states = named.get(".ic", set()) | named.get(".nodeset", set())
    for name, (_, subckt) in instances(top).items():
        if subckt == "array":
            missing = [(row, column) for row in range(16) for column in range(16)
                       if not {f"{name}.xcell_{row}_{column}.q", f"{name}.xcell_{row}_{column}.qb"} <= states]
            if missing:
                problems.append(f"{name}: {len(missing)} cells without a state")
    return problems


@pytest.mark.parametrize("deck,bench", [(deck, bench) for deck in DECKS for bench in BENCHES.get(deck, (None,))])
def test_bench_wires_its_arrays_at_the_top_level(deck, bench):
    assert deck_problems(os.path.join(ROOT, "tb", f"{deck}.sp"), bench) == []


@pytest.mark.parametrize("netlist,subckt", [("core.sp", "annpred_core"), ("annpred.sp", "annpred_rails")])
def test_core_and_macro_wire_their_array_line_by_line(netlist, subckt):
    subckts, top = load(os.path.join(ROOT, "cells", netlist))
    assert pairing(subckts, subckts[subckt]["cards"]) == []
    assert late_parameters(subckts, top) == []


@pytest.mark.parametrize("deck", sorted(name for name in os.listdir(os.path.join(ROOT, "tb")) if name.endswith(".sp")))
def test_no_bench_names_a_late_node_like_a_parameter(deck):
    assert late_parameters(*load(os.path.join(ROOT, "tb", deck))) == []


@pytest.mark.parametrize("nodes,problems", [(98, 0), (99, 1)])
def test_a_parameter_name_counts_from_the_100th_node(tmp_path, nodes, problems):
    # vdd in x1 and wide in x2, both .params, stand as node 99, then as node 100
    deck = tmp_path / "late.sp"
    names = " ".join(f"n{index}" for index in range(nodes))
    deck.write_text(f"* title\n.param vdd=0.9 wide=1\n.subckt wide {names} supply\n.ends\nx1 {names} vdd wide\n"
                    f"x2 {names} wide wide\n")
    found = late_parameters(*load(str(deck)))
    assert len(found) == 2 * problems
    if problems:
        assert found[0] == "top: x1: node vdd is named like a .param past the 99th node"


def test_faces_keep_their_ports():
    subckts, _ = load(os.path.join(ROOT, "cells", "annpred.sp"))
    inputs = ["a0", "a1", "a2", "a3", *(f"din{bit}" for bit in range(16))]
    douts = [f"dout{bit}" for bit in range(16)]
    preds = [f"pred{bit}" for bit in range(8)]
    assert subckts["annpred_core"]["ports"] == ["clk", "re", "we", *inputs, *(f"p{bit}" for bit in range(8)), *douts,
                                                "vdd", "vddc", "vss"]
    macro = ["clk", "rst_n", "re", "we", *inputs, "nsel0", "nsel1", "nsel2", *douts, *preds]
    assert subckts["annpred_rails"]["ports"] == [*macro, "vdd", "vddc", "vddp", "vss"]
    assert subckts["annpred"]["ports"] == [*macro, "vdd", "vss"]
    lines = subckts["array"]["ports"][:-2]
    assert len(lines) == 129 and lines[0] == "rwl0" and lines[-1] == "rblr"
    assert subckts["annpred_periphery"]["ports"] == [*subckts["annpred_core"]["ports"][:-3], "vdd", "vss", *lines]
    assert subckts["annpred_open"]["ports"] == [*macro, "vdd", "vddp", "vss", *lines]


def copy(tmp_path, old="", new="", occurrence=None):
    """The access bench with its includes, in a folder of its own, with one text replaced in the one file of the
    deck and its core include (tb/core_dut.inc) that holds it (its nth occurrence, counted from 0, or every one)."""
    texts = {}
    for name in ("access.sp", "core_dut.inc"):
        with open(os.path.join(ROOT, "tb", name)) as deck:
            texts[name] = deck.read().replace("../cells/", os.path.join(ROOT, "cells") + "/")
    if old:
        holders = [name for name, text in texts.items() if old in text]
        assert len(holders) == 1
        parts = texts[holders[0]].split(old)
        if occurrence is None:
            texts[holders[0]] = new.join(parts)
        else:
            texts[holders[0]] = old.join(parts[:occurrence + 1]) + new + old.join(parts[occurrence + 1:])
    (tmp_path / "stimulus").mkdir()
    for name in ("access.inc", "core_loads.inc"):
        with open(os.path.join(ROOT, "tb", "stimulus", name)) as source:
            (tmp_path / "stimulus" / name).write_text(source.read())
    for name, text in texts.items():
        (tmp_path / name).write_text(text)
    return str(tmp_path / "access.sp")


def test_copy_of_a_bench_passes(tmp_path):
    assert deck_problems(copy(tmp_path)) == []


@pytest.mark.parametrize("occurrence", [0, 1])
def test_lines_swapped_on_one_side_fail(tmp_path, occurrence):
    # the periphery's instance comes first, the array's second
    problems = deck_problems(copy(tmp_path, "+ BL0 BL1 BL2", "+ BL1 BL0 BL2", occurrence))
    assert "xarray: 0 peripheries wired line by line to it" in problems
    assert "xdut: no array wired line by line to it" in problems


def test_two_lines_on_one_net_fail(tmp_path):
    problems = deck_problems(copy(tmp_path, "+ BL0 BL1 BL2", "+ BL0 BL0 BL2"))
    assert problems == ["xarray: two of its lines share a net"]


def test_cell_state_below_the_top_level_fails(tmp_path):
    deck = tmp_path / "core.sp"
    deck.write_text(f"* title\n.include {ROOT}/cells/core.sp\n"
                    "xcore clk re we a0 a1 a2 a3 " + " ".join(f"din{bit}" for bit in range(16)) + " "
                    + " ".join(f"p{bit}" for bit in range(8)) + " " + " ".join(f"dout{bit}" for bit in range(16))
                    + " vdd vddc 0 annpred_core\n.ic v(xcore.xarray.xcell_0_0.q)=0\n.end\n")
    problems = deck_problems(str(deck))
    assert "no array" in problems
    assert "xcore.xarray.xcell_0_0.q: reaches an array below the top level" in problems


def test_unknown_node_and_missing_cell_state_fail(tmp_path):
    path = copy(tmp_path)
    include = tmp_path / "stimulus" / "access.inc"
    text = include.read_text()
    include.write_text(text.replace(".ic v(xarray.xcell_7_7.q)", ".ic v(xarray.xcell_7_7.qq)"))
    assert sorted(deck_problems(path)) == ["xarray.xcell_7_7.qq: no net qq", "xarray: 1 cells without a state"]


def test_missing_bench_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        deck_problems(str(tmp_path / "none.sp"))


def test_garbled_continuation_fails(tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text("+ xarray 0 array\n")
    with pytest.raises(ValueError):
        deck_problems(str(bad))
