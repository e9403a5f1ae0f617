"""Tests of the routed predictor's SPICE writer (rtl/routed_to_spice.py), on a netlist and extraction made here."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))
import routed_to_spice  # noqa: E402
import spef  # noqa: E402
from routed_to_spice import NetlistError  # noqa: E402

# Six cells, as the flow writes them (pins out of the kit's order): a clock buffer clk to clknet, a clock gate on
# clknet (GATE on enable, GCLK to clk_gated), the PRED flop on clk_gated, a sum flop on clknet, a nand with B on
# dout[0] and A on sum[0], and an inverter from _05_ to enable.
VERILOG = r"""module predictor (clk,
    re,
    rst_n,
    we,
    dout,
    nsel,
    pred);
 input clk;
 input re;
 input rst_n;
 input we;
 input [15:0] dout;
 input [2:0] nsel;
 output [7:0] pred;

 wire clknet;
 wire clk_gated;
 wire enable;
 wire _05_;
 wire \sum[0] ;

 sg13g2_buf_1 clkbuf_0_clk (.A(clk),
    .X(clknet));
 sg13g2_lgcp_1 \pred_gate.icg  (.GATE(enable),
    .CLK(clknet),
    .GCLK(clk_gated));
 sg13g2_dfrbpq_1 \pred[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(_05_),
    .Q(pred[0]),
    .CLK(clk_gated));
 sg13g2_dfrbpq_1 \sum[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(_05_),
    .Q(\sum[0] ),
    .CLK(clknet));
 sg13g2_nand2_1 _10_ (.B(dout[0]),
    .A(\sum[0] ),
    .Y(_05_));
 sg13g2_inv_1 _11_ (.A(_05_),
    .Y(enable));
endmodule
"""

# the kit's port orders (libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice)
KIT = """.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""

PINS = {"sg13g2_buf_1": {"A": "input", "X": "output"},
        "sg13g2_inv_1": {"A": "input", "Y": "output"},
        "sg13g2_lgcp_1": {"CLK": "input", "GATE": "input", "GCLK": "output"},
        "sg13g2_nand2_1": {"A": "input", "B": "input", "Y": "output"},
        "sg13g2_dfrbpq_1": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"}}
# laid out as the kit's Liberty file is, one statement a line
LIBERTY = "library (test) {\n" + "".join(
    f"  cell ({cell}) {{\n    area : 7.2576;\n    pg_pin (VDD) {{\n      pg_type : primary_power;\n    }}\n"
    + "".join(f"    pin ({pin}) {{\n      direction : {way};\n      capacitance : 0.003;\n    }}\n"
              for pin, way in pins.items())
    + "  }\n" for cell, pins in PINS.items()) + "}\n"

PORT_BITS = (["clk", "rst_n", "re", "we"] + [f"nsel[{bit}]" for bit in range(3)]
             + [f"dout[{bit}]" for bit in range(16)] + [f"pred[{bit}]" for bit in range(8)])
INTERNAL = ["clknet", "clk_gated", "enable", "_05_", "sum[0]"]
# every net 1 fF to ground but these; one 0.5 fF capacitor between clknet and _05_, so _05_ totals 2.5 fF and clknet
# 3.5 fF. Ground 33 x 1 + 3 + 2 + 1.5 = 39.5 fF, between 0.5 fF once, totals 39.5 + 2 x 0.5 = 40.5 fF.
GROUND = {"clknet": 3.0, "_05_": 2.0, "dout[0]": 1.5}
COUPLING = ("clknet", "_05_", 0.5)


def spef_text(nets=None, unit="FF", extra=()):
    """An extraction of nets (all of the netlist's by default, and extra), values in fF written in unit."""
    nets = list(nets if nets is not None else PORT_BITS + INTERNAL) + list(extra)
    scale = {"FF": 1.0, "PF": 1e-3}[unit]
    index = {net: number for number, net in enumerate(nets, 1)}
    escaped = {net: net if net in PORT_BITS else re.sub(r"([\[\]$])", r"\\\1", net) for net in nets}
    lines = ['*SPEF "ieee 1481-1999"', '*DESIGN "predictor"', '*VENDOR "The OpenROAD Project"',
             '*PROGRAM "OpenROAD"', '*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"', "*DIVIDER /",
             "*DELIMITER :", "*BUS_DELIMITER []", "*T_UNIT 1 NS", f"*C_UNIT 1 {unit}", "*R_UNIT 1 OHM",
             "*L_UNIT 1 HENRY", "", "*NAME_MAP"]
    lines += [f"*{index[net]} {escaped[net]}" for net in nets]
    lines += ["", "*PORTS"] + [f"{net} {'O' if net.startswith('pred') else 'I'}" for net in nets if net in PORT_BITS]
    first, second, between = COUPLING
    for net in nets:
        ground = GROUND.get(net, 1.0)
        caps = [f"1 *{index[net]}:1 {ground * scale:.6g}"]
        for this, other in ((first, second), (second, first)):
            if net == this and other in index:
                caps.append(f"2 *{index[net]}:1 *{index[other]}:1 {between * scale:.6g}")
                ground += between
        lines += ["", f"*D_NET *{index[net]} {ground * scale:.6g}", "*CONN", "*CAP"] + caps + ["*END"]
    return "\n".join(lines) + "\n"


def write_inputs(folder, verilog=VERILOG, extraction=None):
    """The four input files in folder; their paths in main()'s order."""
    texts = {"6_final.v": verilog, "6_final.spef": extraction if extraction is not None else spef_text(),
             "cells.spice": KIT, "cells.lib": LIBERTY}
    for name, text in texts.items():
        (folder / name).write_text(text)
    return [str(folder / name) for name in texts]


def netlist(tmp_path, verilog=VERILOG, extraction=None):
    verilog_path, spef_path, kit, liberty = write_inputs(tmp_path, verilog, extraction)
    return routed_to_spice.Netlist(Path(verilog_path).read_text(), spef.read(spef_path),
                                   routed_to_spice.kit_ports(kit), routed_to_spice.liberty_directions(liberty))


def subckt(text, name):
    """The lines of one subcircuit of a SPICE text, .subckt to .ends."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = lines.index(f".ends {name}", start)
    return lines[start:end + 1]


def instances(lines):
    """Instance lines by name: their nodes then cell."""
    return {line.split()[0]: line.split()[1:] for line in lines if line.startswith("x")}


def capacitors(lines):
    """Capacitor values by node, in fF (pytest.approx would take any two values in farads as equal)."""
    found = {}
    for line in lines:
        if line.startswith("cw"):
            name, node, ground, value = line.split()
            assert ground == "VSS" and node not in found
            found[node] = float(value) * 1e15
    return found


SIGNALS = (["CLK", "RST_N", "RE", "WE", "NSEL0", "NSEL1", "NSEL2"] + [f"DOUT{bit}" for bit in range(16)]
           + [f"PRED{bit}" for bit in range(8)])
# each instance's nodes in the kit's order, then its cell
NODES = {"xclkbuf_0_clk": ["n_clknet", "CLK", "sg13g2_buf_1"],
         "xpred_gate_icg": ["n_clk_gated", "n_clknet", "n_enable", "sg13g2_lgcp_1"],
         "xpred_0___DFF_PN0_": ["PRED0", "n_clk_gated", "n__05_", "RST_N", "sg13g2_dfrbpq_1"],
         "xsum_0___DFF_PN0_": ["n_sum_0_", "n_clknet", "n__05_", "RST_N", "sg13g2_dfrbpq_1"],
         "x_10_": ["n__05_", "n_sum_0_", "DOUT0", "sg13g2_nand2_1"],
         "x_11_": ["n_enable", "n__05_", "sg13g2_inv_1"]}
GROUPS = {"clkbuf_0_clk": "clock", "pred_gate.icg": "clock", "pred[0]$_DFF_PN0_": "reg",
          "sum[0]$_DFF_PN0_": "flop", "_10_": "input", "_11_": "arith"}


@pytest.mark.parametrize("unit", ["FF", "PF"])
def test_predictor_ports_nodes_and_caps(tmp_path, unit):
    """predictor.sp: the macro's port order, each instance's nodes in the kit's order, each net's total in farads."""
    text = netlist(tmp_path, extraction=spef_text(unit=unit)).spice("6_final.v")["predictor.sp"]
    lines = subckt(text, "predictor")
    assert lines[0].split()[2:] == SIGNALS + ["VDD", "VSS"]
    found = instances(lines)
    assert found == {name: nodes[:-1] + ["VDD", "VSS", nodes[-1]] for name, nodes in NODES.items()}
    caps = capacitors(lines)
    assert len(caps) == 36
    assert caps["n__05_"] == pytest.approx(2.5, rel=1e-6)
    assert caps["n_clknet"] == pytest.approx(3.5, rel=1e-6)
    assert caps["DOUT0"] == pytest.approx(1.5, rel=1e-6)
    assert caps["WE"] == pytest.approx(1.0, rel=1e-6)


def test_net_missing_from_extraction_fails(tmp_path):
    """A net of the netlist that the extraction lacks fails."""
    nets = [net for net in PORT_BITS + INTERNAL if net != "enable"]
    with pytest.raises(NetlistError, match="missing from the extraction"):
        netlist(tmp_path, extraction=spef_text(nets))


def test_net_only_in_extraction_fails(tmp_path):
    """A net of the extraction that the netlist lacks fails."""
    with pytest.raises(NetlistError, match="not in the netlist"):
        netlist(tmp_path, extraction=spef_text(extra=["stray"]))


@pytest.mark.parametrize("broken", [
    lambda text: text.replace("*CAP\n1 *1:1 1", "*CAP\n1 *1:1 one", 1),
    lambda text: text[:text.rindex("*END")],
], ids=["garbled", "truncated"])
def test_bad_extraction_fails_in_main(tmp_path, capsys, broken):
    """A garbled or truncated extraction makes main() return 1 with the reader's message, and writes nothing."""
    args = write_inputs(tmp_path, extraction=broken(spef_text()))
    assert routed_to_spice.main(["routed_to_spice.py"] + args + [str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("routed_to_spice: ") and "6_final.spef" in error
    assert not (tmp_path / "out").exists()


def test_groups(tmp_path):
    """Each cell's group, and each instance on its group's rail; the bare subcircuit holds no capacitor."""
    design = netlist(tmp_path)
    assert design.groups == GROUPS
    assert design.clock_nets == {"clk", "clknet", "clk_gated"}
    text = design.spice("6_final.v")["predictor_groups.sp"]
    rails = ["VDD_CLOCK", "VDD_FLOP", "VDD_ARITH", "VDD_INPUT", "VDD_REG"]
    for name in ("predictor_groups", "predictor_groups_bare"):
        lines = subckt(text, name)
        assert lines[0].split()[2:] == SIGNALS + rails + ["VSS"]
        found = instances(lines)
        expected = {"x" + re.sub(r"\W", "_", instance): group for instance, group in GROUPS.items()}
        assert {name: nodes[-3] for name, nodes in found.items()} == {
            name: f"VDD_{group.upper()}" for name, group in expected.items()}
        assert {name: nodes[:-3] + [nodes[-1]] for name, nodes in found.items()} == NODES
    assert len(capacitors(subckt(text, "predictor_groups"))) == 36
    assert not any(line.startswith("c") for line in subckt(text, "predictor_groups_bare"))


@pytest.mark.parametrize("net, group", [("pred[0]", "arith"), ("rst_n", "input"), ("nsel[2]", "input")])
def test_input_group_ports(tmp_path, net, group):
    """An input on PRED, the generator's own output, leaves a cell in arith; one on RST_N or NSEL makes it input."""
    design = netlist(tmp_path, edited("_11_ (.A(_05_)", f"_11_ (.A({net})"))
    assert design.groups["_11_"] == group


def test_dout_load(tmp_path):
    """predictor_dout_load: DOUT's ports, the nand alone with B on DOUT0, A on VSS, Y open, and DOUT's wire."""
    text = netlist(tmp_path).spice("6_final.v")["predictor_dout_load.sp"]
    lines = subckt(text, "predictor_dout_load")
    assert lines[0].split()[2:] == [f"DOUT{bit}" for bit in range(16)] + ["VDD", "VSS"]
    assert instances(lines) == {"x_10_": ["open__10__Y", "VSS", "DOUT0", "VDD", "VSS", "sg13g2_nand2_1"]}
    caps = capacitors(lines)
    assert set(caps) == {f"DOUT{bit}" for bit in range(16)}
    assert caps["DOUT0"] == pytest.approx(1.5, rel=1e-6)
    assert caps["DOUT15"] == pytest.approx(1.0, rel=1e-6)


def test_stats(tmp_path):
    """The figures: cells by kind and group, the coupling capacitor counted once, typed wire the sum of totals."""
    figures = dict(line.split(" = ") for line in netlist(tmp_path).stats().splitlines())
    assert figures["cells"] == "6"
    assert figures["cells_sg13g2_dfrbpq_1"] == "2"
    assert figures["cells_sg13g2_nand2_1"] == "1"
    assert [figures[f"group_{group}_cells"] for group in ("clock", "flop", "arith", "input", "reg")] == [
        "2", "1", "1", "1", "1"]
    assert figures["clock_cells_sg13g2_buf_1"] == "1" and figures["clock_cells_sg13g2_lgcp_1"] == "1"
    assert "clock_cells_sg13g2_inv_1" not in figures
    # clock nets clk, clknet, clk_gated: 1 + 3 + 1 fF to ground, and clknet's 0.5 fF to _05_
    assert (figures["nets_clock"], figures["wire_clock_ground_ff"], figures["wire_clock_between_ff"],
            figures["wire_clock_typed_ff"]) == ("3", "5.000", "0.500", "5.500")
    assert (figures["nets_all"], figures["wire_all_ground_ff"], figures["wire_all_between_ff"],
            figures["wire_all_typed_ff"]) == ("36", "39.500", "0.500", "40.500")


def edited(old, new, text=VERILOG):
    """The netlist with one piece of text replaced (which must be there once)."""
    assert text.count(old) == 1
    return text.replace(old, new)


@pytest.mark.parametrize("verilog, message", [
    (edited(" wire enable;\n", " wire enable;\n assign enable = _05_;\n"), "assign statements are not read"),
    (edited("sg13g2_inv_1 _11_", "sg13g2_inv_8 _11_"), "which the kit's SPICE does not define"),
    (edited("output [7:0] pred;", "output [6:0] pred;"), "are not the generator's"),
    (edited(" input we;\n", ""), "are not the generator's"),
    (edited(".GATE(enable)", ".GATE(1'b0)"), "not a net"),
    (edited("module predictor (", "module generator ("), "not predictor"),
], ids=["assign", "unknown cell", "narrow bus", "missing port", "constant", "module name"])
def test_verilog_errors(tmp_path, verilog, message):
    """What the Verilog reader refuses."""
    with pytest.raises(NetlistError, match=message):
        netlist(tmp_path, verilog)


def test_main_missing_file(tmp_path, capsys):
    """A missing input makes main() return 1 with its message."""
    args = write_inputs(tmp_path)
    args[2] = str(tmp_path / "absent.spice")
    assert routed_to_spice.main(["routed_to_spice.py"] + args + [str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err.startswith("routed_to_spice:")


def test_main_writes_four_files(tmp_path):
    """main() on good inputs writes the four files into the output folder, each subcircuit in its own file."""
    args = write_inputs(tmp_path)
    out = tmp_path / "out" / "predictor"
    assert routed_to_spice.main(["routed_to_spice.py"] + args + [str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == [
        "netlist_stats.txt", "predictor.sp", "predictor_dout_load.sp", "predictor_groups.sp"]
    assert len(subckt((out / "predictor.sp").read_text(), "predictor")) == 1 + 6 + 1 + 36 + 1
    assert (out / "netlist_stats.txt").read_text().startswith("cells = 6\n")
