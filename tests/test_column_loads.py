"""Tests of the in-array load reader (tb/column_loads.py) on small netlists made here with known answers."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import column_loads  # noqa: E402

# A: 1f to VSS, 2f to B, 4f to VDDC = 7f. B: 2f to A, 0.5p to C = 502f. C: 500f. A capacitor in another
# subcircuit, and one from a net to itself, load nothing.
SMALL = """* made-up extraction
.subckt other A B
C9 A B 1n
.ends other
.subckt array A B C
+ VDDC VSS
X1 A B VSS VSS sg13_lv_nmos w=0.2u l=0.13u
Cw0 A VSS 1e-15
Cw1 A B 2f
Cw2 B C 0.5p
Cw3 A VDDC 4fF
Cw4 C C 3f
Rfloat0 C 0 1e15
.ends array
"""


def write(folder, text, name="array.spice"):
    path = folder / name
    path.write_text(text)
    return path


def test_known_answer(tmp_path):
    total, ports = column_loads.capacitance(write(tmp_path, SMALL))
    assert ports == ["A", "B", "C", "VDDC", "VSS"]
    assert total["A"] == pytest.approx(7e-15)
    assert total["B"] == pytest.approx(502e-15)
    assert total["C"] == pytest.approx(500e-15)


def test_merged_node_takes_the_sum(tmp_path):
    # coupling between two merged nets counts on both, as to ground: 7f + 502f
    values = column_loads.loads(write(tmp_path, SMALL), {"M": ["A", "B"], "N": ["C"]})
    assert values["M"] == pytest.approx(509e-15)
    assert values["N"] == pytest.approx(500e-15)


def test_include_and_figures(tmp_path):
    netlist = write(tmp_path, SMALL)
    out = tmp_path / "loads.inc"
    slices = {"small": {"BL": ["A"], "RWLU": ["A", "B"]}}
    values = column_loads.loads(netlist, slices["small"])
    text = column_loads.include("small", slices["small"], values, netlist)
    out.write_text(text)
    lines = [line for line in text.split("\n") if line and not line.startswith("*")]
    assert lines == ["cwire_bl BL 0 7.0000f $ A", "cwire_rwlu RWLU 0 509.0000f $ A to B, 2 nets summed"]
    assert column_loads.figures(values) == ["cap_bl_ff = 7.0000", "cap_rwlu_ff = 509.0000"]


@pytest.mark.parametrize("text, farads", [
    ("2", 2.0), ("2f", 2e-15), ("2F", 2e-15), ("2fF", 2e-15), ("2a", 2e-18), ("2p", 2e-12), ("2pF", 2e-12),
    ("2n", 2e-9), ("2u", 2e-6), ("2m", 2e-3), ("2M", 2e-3), ("2k", 2e3), ("2meg", 2e6), ("2MEG", 2e6),
    ("2g", 2e9), ("2t", 2e12), ("2mil", 50.8e-6), ("4.4838e-16", 4.4838e-16), ("1.5e-3p", 1.5e-15), (".5f", 0.5e-15),
])
def test_suffixes(text, farads):
    assert column_loads.farads(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["", "f", "2x", "2 f", "2ff5", "two", "1e-15e"])
def test_garbled_value(text):
    with pytest.raises(column_loads.LoadError):
        column_loads.farads(text)


@pytest.mark.parametrize("line", ["Cw5 A 1f", "Cw5 A B onef", "Cw5 A B 1f m=2", "Cw5 A B -1f"])
def test_garbled_line(tmp_path, line):
    netlist = write(tmp_path, SMALL.replace(".ends array", line + "\n.ends array"))
    with pytest.raises(column_loads.LoadError, match=r"array\.spice:14: "):
        column_loads.capacitance(netlist)


def test_net_without_capacitor(tmp_path):
    netlist = write(tmp_path, SMALL.replace("+ VDDC VSS", "+ VDDC VSS D"))
    with pytest.raises(column_loads.LoadError, match="no capacitor on D"):
        column_loads.loads(netlist, {"BL": ["A"], "X": ["D"]})


def test_net_not_a_port(tmp_path):
    with pytest.raises(column_loads.LoadError, match="BL15 is not a port"):
        column_loads.loads(write(tmp_path, SMALL), {"BL": ["BL15"]})


def test_schematic_has_no_capacitor(tmp_path):
    schematic = ".subckt array A B VSS\nxcell_0 A B VSS bitcell\n.ends array\n"
    with pytest.raises(column_loads.LoadError, match="holds no capacitor"):
        column_loads.loads(write(tmp_path, schematic), {"BL": ["A"]})


def test_no_array(tmp_path):
    with pytest.raises(column_loads.LoadError, match="no .subckt array"):
        column_loads.loads(write(tmp_path, SMALL.replace("array", "arrays")), {"BL": ["A"]})


def test_missing_file(tmp_path):
    with pytest.raises(column_loads.LoadError):
        column_loads.loads(tmp_path / "absent.spice", {"BL": ["A"]})


def test_every_slice_names_ports_of_the_array(tmp_path):
    """The slices' nets are ports of the schematic's array, so a drawn array with the same ports serves them."""
    with open(os.path.join(ROOT, "cells", "array.sp")) as schematic:
        text = schematic.read()
    start = text.index(".subckt array")
    header = text[start:text.index("\n\n", start)]
    _, ports = column_loads.capacitance(write(tmp_path, header + "\nCw0 VSS VDDC 1f\n.ends array\n"))
    assert len(ports) == 131
    for name, nodes in column_loads.SLICES.items():
        for node, nets in nodes.items():
            assert set(nets) <= set(ports), (name, node)
    assert column_loads.SLICES["column_mc"]["RWLU"] == [f"RWL{row}" for row in range(15)]


def test_command_line(tmp_path):
    netlist = write(tmp_path, SMALL)
    script = os.path.join(ROOT, "tb", "column_loads.py")
    done = subprocess.run([sys.executable, script, str(netlist), "column_mc", str(tmp_path / "out.inc")],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "not a port" in done.stderr and not done.stdout
    done = subprocess.run([sys.executable, script, str(netlist), "nokit_slice", str(tmp_path / "out.inc")],
                          capture_output=True, text=True)
    assert done.returncode == 2
