"""Tests of the SPEF reader (rtl/spef.py), on small extractions written here with known totals."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "rtl"))
import spef  # noqa: E402

# Three nets in 1 PF: clk (1.5 = 0.5 + 0.25 to ground and 0.75 to count[0]), count[0] (0.95 = 0.2 to ground and
# the same 0.75 to clk) and _05_ (0.3, ground only). Ground 1.25, coupling 0.75 once, totals 2.75.
TEXT = r"""*SPEF "IEEE 1481-1998"
*DESIGN "predictor"
*DATE "Mon Jan  1 00:00:00 2024"
*VENDOR "The OpenROAD Project"
*PROGRAM "OpenROAD"
*VERSION "2.0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 clk
*2 count\[0\]
*3 _05_
*4 _12_

*PORTS
clk I
count\[0\] O

*D_NET *1 1.5
*CONN
*P clk I
*I *4:CLK I *L 0.001 *D sg13g2_dfrbp_1
*CAP
1 *1 0.5
2 *1:1 0.25
3 *1:1 *2:1 0.75
*RES
1 *1 *1:1 0.1
2 *1:1 *4:CLK 0.2
*END

*D_NET *2 0.95
*CONN
*P count\[0\] O
*I *4:Q O *D sg13g2_dfrbp_1
*CAP
4 *2:1 0.2
5 *2:1 *1:1 0.75
*RES
3 *4:Q *2:1 0.3
*END

*D_NET *3 0.3
*CONN
*I *3:A I
*CAP
6 *3:1 0.1
7 *3:2 0.2
*END
"""


def line_of(start):
    """The line number of the line that starts with start in TEXT."""
    return TEXT[:TEXT.index(start)].count("\n") + 1


def edited(old, new, text=TEXT):
    """The extraction with one piece of text replaced (which must be there once)."""
    assert text.count(old) == 1
    return text.replace(old, new)


def test_totals_known_answer():
    extraction = spef.parse(TEXT)
    assert extraction.design == "predictor"
    totals = extraction.totals()
    assert totals["clk"] == pytest.approx(1.5e-12, rel=1e-9)
    assert totals["count[0]"] == pytest.approx(0.95e-12, rel=1e-9)
    assert totals["_05_"] == pytest.approx(0.3e-12, rel=1e-9)
    # ground alone, without the coupling capacitor
    assert extraction.nets["clk"].ground == pytest.approx(0.75e-12, rel=1e-9)
    assert extraction.nets["_05_"].ground == pytest.approx(0.3e-12, rel=1e-9)


@pytest.mark.parametrize("unit, farads", [("1 PF", 1.5e-12), ("1 FF", 1.5e-15), ("0.5 PF", 0.75e-12),
                                          ("10 ff", 15e-15)])
def test_unit_from_the_header(unit, farads):
    extraction = spef.parse(edited("*C_UNIT 1 PF", f"*C_UNIT {unit}"))
    assert extraction.totals()["clk"] == pytest.approx(farads, rel=1e-9)


def test_same_file_in_ff_and_pf_is_a_thousand_apart():
    picofarads = spef.parse(TEXT).totals()
    femtofarads = spef.parse(edited("*C_UNIT 1 PF", "*C_UNIT 1 FF")).totals()
    assert femtofarads.keys() == picofarads.keys()
    for name in picofarads:
        assert picofarads[name] == pytest.approx(1000 * femtofarads[name], rel=1e-9)


@pytest.mark.parametrize("unit, message", [("1 NF", "unknown capacitance unit 'NF'"), ("0 PF", "multiplier"),
                                           ("PF", "garbled")])
def test_bad_unit_fails(unit, message):
    with pytest.raises(spef.SpefError, match=message):
        spef.parse(edited("*C_UNIT 1 PF", f"*C_UNIT {unit}"))


def test_coupling_counted_once():
    extraction = spef.parse(TEXT)
    couplings = extraction.couplings()
    assert len(couplings) == 1
    assert couplings[0].nodes == {"clk:1", "count[0]:1"}
    assert couplings[0].nets == {"clk", "count[0]"}
    assert couplings[0].farads == pytest.approx(0.75e-12, rel=1e-9)
    # each net's total holds the coupling once, so the totals are the ground plus twice the coupling
    ground = sum(net.ground for net in extraction.nets.values())
    assert ground == pytest.approx(1.25e-12, rel=1e-9)
    assert sum(extraction.totals().values()) == pytest.approx(ground + 2 * couplings[0].farads, rel=1e-9)


def test_coupling_with_two_values_fails():
    text = edited("*D_NET *2 0.95", "*D_NET *2 0.9", edited("5 *2:1 *1:1 0.75", "5 *2:1 *1:1 0.7"))
    extraction = spef.parse(text)
    with pytest.raises(spef.SpefError, match=r"clk:1 and count\[0\]:1 has the values"):
        extraction.couplings()


def test_coupling_listed_twice_under_one_net_fails():
    text = edited("3 *1:1 *2:1 0.75\n", "3 *1:1 *2:1 0.75\n8 *2:1 *1:1 0.75\n")
    text = edited("*D_NET *1 1.5", "*D_NET *1 2.25", text)
    with pytest.raises(spef.SpefError, match="listed 3 times"):
        spef.parse(text).couplings()


@pytest.mark.parametrize("total", ["1.6", "3.0", "0.75"])
def test_total_other_than_its_capacitors_fails(total):
    # 3.0 counts the coupling twice, 0.75 leaves it out
    with pytest.raises(spef.SpefError, match=rf"<spef>:{line_of('*D_NET *1')}: net clk: total"):
        spef.parse(edited("*D_NET *1 1.5", f"*D_NET *1 {total}"))


@pytest.mark.parametrize("old, new", [
    ("2 *1:1 0.25", "2 *1:1"),                 # a capacitor without a value
    ("2 *1:1 0.25", "2 *1:1 0.25x"),           # a value that is no number
    ("2 *1:1 0.25", "x *1:1 0.25"),            # a capacitor without an index
    ("*P clk I", "*P clk X"),                  # a pin without a direction
    ("*T_UNIT 1 NS", "*T_UNITS 1 NS"),         # an unknown header keyword
    ("*1 clk\n", "*1 clk extra\n"),            # a name-map entry of three words
    ("\nclk I\n", "\nclk\n"),                  # a port without a direction
    ("1 *1 *1:1 0.1", "1 *1 *1:1"),            # a resistor without a value
    ("*END\n\n*D_NET *2", "*END\nstray\n*D_NET *2"),  # a line between nets
])
def test_garbled_line_fails(old, new):
    with pytest.raises(spef.SpefError, match="garbled"):
        spef.parse(edited(old, new))


def test_negative_capacitor_fails():
    with pytest.raises(spef.SpefError, match="negative capacitance"):
        spef.parse(edited("2 *1:1 0.25", "2 *1:1 -0.25"))


def test_truncated_file_fails():
    cut = TEXT[:TEXT.rindex("*END")]
    where = line_of("*D_NET *3")
    with pytest.raises(spef.SpefError, match=rf"<spef>:{where}: \*D_NET _05_ has no \*END: the file is truncated"):
        spef.parse(cut)


def test_net_without_end_before_the_next_fails():
    with pytest.raises(spef.SpefError, match=r"\*D_NET clk has no \*END"):
        spef.parse(edited("*RES\n1 *1 *1:1 0.1\n2 *1:1 *4:CLK 0.2\n*END\n", ""))


def test_file_with_no_net_fails():
    with pytest.raises(spef.SpefError, match="no net"):
        spef.parse(TEXT[:TEXT.index("*D_NET")])


def test_file_without_c_unit_fails():
    with pytest.raises(spef.SpefError, match=r"no \*C_UNIT"):
        spef.parse(edited("*C_UNIT 1 PF\n", ""))
    with pytest.raises(spef.SpefError, match=r"no \*C_UNIT"):
        spef.parse(edited("*C_UNIT 1 PF\n", "", TEXT[:TEXT.index("*D_NET")]))


def test_net_listed_twice_fails():
    again = TEXT[TEXT.index("*D_NET *3"):]
    with pytest.raises(spef.SpefError, match="net _05_ is listed twice"):
        spef.parse(TEXT + "\n" + again)


def test_reduced_net_fails():
    with pytest.raises(spef.SpefError, match="R_NET"):
        spef.parse(edited("*D_NET *3 0.3", "*R_NET *3 0.3"))


def test_names_resolve_and_lose_their_escapes():
    extraction = spef.parse(TEXT)
    assert sorted(extraction.nets) == ["_05_", "clk", "count[0]"]
    assert extraction.nets["clk"].pins == ["clk", "_12_:CLK"]
    assert extraction.nets["count[0]"].pins == ["count[0]", "_12_:Q"]
    assert extraction.nets["_05_"].pins == ["_05_:A"]
    # a name written out instead of through the map
    extraction = spef.parse(edited("*D_NET *3 0.3", r"*D_NET count\[1\] 0.3"))
    assert "count[1]" in extraction.nets and "_05_" not in extraction.nets
    assert spef.unescape(r"count\[0\]") == "count[0]"


def test_index_missing_from_the_name_map_fails():
    with pytest.raises(spef.SpefError, match=r"\*9 is not in the \*NAME_MAP"):
        spef.parse(edited("*D_NET *3 0.3", "*D_NET *9 0.3"))


def test_other_bus_delimiter_gives_verilog_names():
    text = edited("*BUS_DELIMITER [ ]", "*BUS_DELIMITER < >", edited(r"*2 count\[0\]", "*2 count<0>"))
    assert "count[0]" in spef.parse(text).nets


def test_command_line(tmp_path, capsys):
    path = tmp_path / "predictor.spef"
    path.write_text(TEXT)
    assert spef.main([str(path), "--net", "count[0]"]) == 0
    out = capsys.readouterr().out.split("\n")
    assert out[:5] == ["design predictor", "nets 3", "ground_ff 1250.000", "coupling_ff 750.000",
                       "totals_ff 2750.000"]
    assert out[5] == "net count[0] 950 fF"


def test_command_line_fails_on_a_missing_file_or_net(tmp_path, capsys):
    assert spef.main([str(tmp_path / "none.spef")]) == 1
    assert "none.spef" in capsys.readouterr().err
    path = tmp_path / "predictor.spef"
    path.write_text(TEXT)
    assert spef.main([str(path), "--net", "count[1]"]) == 1
    assert "no net count[1]" in capsys.readouterr().err
    path.write_text(edited("*C_UNIT 1 PF", "*C_UNIT 1 NF"))
    assert spef.main([str(path)]) == 1
    assert "unknown capacitance unit" in capsys.readouterr().err
