"""The datasheet plots' readers of the model's sweep, signoff's values and the run folders."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_plots as plots  # noqa: E402

SWEEP = """# Model sweep

Typed out by model/sweep_table.py. The parameters come from the model's block decks at tt and each supply
(make sweep on commit abc1234, 2026-01-02).

### 0.9 V: mean read energy (pJ) against the correct-prediction rate and N

| Rate | N = 0 | N = 1 | N = 2 | N = 3 | N = 4 |
|---|---|---|---|---|---|
| 0% | 1.000 | 0.900 | 0.800 | 0.700 | 0.600 |
| 25% | 0.850 | 0.750 | 0.650 | 0.550 | 0.450 |
| 50% | 0.700 | 0.600 | 0.500 | 0.400 | 0.300 |
| 75% | 0.550 | 0.450 | 0.350 | 0.250 | 0.150 |
| 100% | 0.200 | 0.200 | 0.200 | 0.200 | 0.200 |

Access time 4.03 ns. Parameters: E_FIXED_PJ = 0.2.

### 1.2 V: mean read energy (pJ) against the correct-prediction rate and N

| Rate | N = 0 | N = 1 | N = 2 | N = 3 | N = 4 |
|---|---|---|---|---|---|
| 0% | 2.000 | 1.900 | 1.800 | 1.700 | 1.600 |
| 25% | 1.500 | 1.400 | 1.300 | 1.200 | 1.100 |
| 50% | 1.300 | 1.100 | 1.000 | 0.950 | 0.900 |
| 75% | 1.100 | 0.900 | 0.800 | 0.700 | 0.600 |
| 100% | 0.300 | 0.300 | 0.300 | 0.300 | 0.300 |

Access time 1.96 ns. Parameters: E_FIXED_PJ = 0.3.
"""

VALUES = """row,where,value,unit,netlist
power,tt,300.5,uW,schematic
power_n0,tt,250.25,uW,schematic
read_access,tt vdd=0.9,3.99,ns,schematic
read_access,ss vdd=0.9,5.98,ns,schematic
read_access,ff vdd=0.9,2.84,ns,schematic
read_access,sf vdd=0.9,4.21,ns,schematic
read_access,fs vdd=0.9,3.83,ns,schematic
predictor_power_alone,tt,200.25,uW,schematic
predictor_power_alone_n0,tt,150,uW,schematic
"""

ENERGY_LOG = """Circuit: energy
  Measurements for Transient Analysis

q_core_100          =   -4.18279e-13 from=  2.00000e-08 to=  6.00000e-08
energy_100_pj       =  1.88285e-01
energy_0_pj         =  6.53346e-01
ratio               =  2.88186e-01

ngspice-45 done
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# model sweep

def test_model_energy_per_n_and_rate(tmp_path):
    sweep = write(tmp_path / "sweep.md", SWEEP)
    energy = plots.model_energy(sweep, 0.9)
    assert energy[0] == [1.0, 0.85, 0.7, 0.55, 0.2]
    assert energy[4] == [0.6, 0.45, 0.3, 0.15, 0.2]
    assert plots.model_energy(sweep, 1.2)[0][0] == 2.0


def test_model_access_run_and_supplies(tmp_path):
    sweep = write(tmp_path / "sweep.md", SWEEP)
    assert plots.model_access(sweep, 0.9) == 4.03
    assert plots.model_access(sweep, 1.2) == 1.96
    assert plots.model_supplies(sweep) == [0.9, 1.2]
    assert plots.model_run(sweep) == "make sweep on commit abc1234, 2026-01-02"


def test_model_core_power_at_50_percent(tmp_path):
    # pJ a read, a read every cycle at 100 MHz: uW
    power = plots.model_core_power(write(tmp_path / "sweep.md", SWEEP))
    assert power == pytest.approx([130, 110, 100, 95, 90])


@pytest.mark.parametrize("text, vdd", [
    (None, 0.9),                                                  # no file
    (SWEEP, 1.08),                                                # no heading
    (SWEEP.replace("| 50% | 0.700", "| 51% | 0.700"), 0.9),       # no 50% row
    (SWEEP.replace("| 0.800 | 0.700 | 0.600 |", "| 0.800 | 0.7x0 | 0.600 |"), 0.9),  # garbled cell
    (SWEEP.replace("| 0.800 | 0.700 | 0.600 |", "| 0.800 | 0.700 |"), 0.9),          # a cell missing
    (SWEEP.replace("| N = 3 | N = 4 |", "| N = 4 | N = 3 |", 1), 0.9),              # columns swapped
])
def test_model_energy_fails(tmp_path, text, vdd):
    sweep = tmp_path / "sweep.md"
    if text is not None:
        write(sweep, text)
    with pytest.raises(plots.PlotError):
        plots.model_energy(sweep, vdd)


@pytest.mark.parametrize("text", [
    SWEEP.replace("Access time 4.03 ns.", "Access 4.03 ns."),
    SWEEP.replace("Access time 4.03 ns.", "Access time 4.O3 ns."),
])
def test_model_access_fails(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.model_access(write(tmp_path / "sweep.md", text), 0.9)


def test_model_run_unnamed_fails(tmp_path):
    sweep = write(tmp_path / "sweep.md", SWEEP.replace("make sweep on commit abc1234, 2026-01-02",
                                                      "the run is not named"))
    with pytest.raises(plots.PlotError):
        plots.model_run(sweep)


# values.csv

def test_read_access_and_power(tmp_path):
    values = write(tmp_path / "values.csv", VALUES)
    assert plots.read_access_corners(values) == {"tt": 3.99, "ss": 5.98, "ff": 2.84, "sf": 4.21, "fs": 3.83}
    # the core is the whole less the generator, at each N
    assert plots.power_points(values) == {0: (100.25, 150), 4: (100.25, 200.25)}


@pytest.mark.parametrize("text", [
    None,                                                                  # no file
    VALUES.replace("read_access,ss vdd=0.9,5.98,ns,schematic\n", ""),      # a corner missing
    VALUES.replace("5.98,ns", "5,98,ns"),                                  # garbled number
    VALUES.replace("5.98,ns", "nan,ns"),
    VALUES.replace("ss vdd=0.9", "ss vdd=1.2"),                            # another supply
    VALUES.replace("3.99,ns", "3990,ps"),                                  # another unit
    VALUES.replace("row,where", "name,where"),                             # another header
    VALUES.replace("read_access", "read_time"),                            # no row
])
def test_read_access_fails(tmp_path, text):
    values = tmp_path / "values.csv"
    if text is not None:
        write(values, text)
    with pytest.raises(plots.PlotError):
        plots.read_access_corners(values)


@pytest.mark.parametrize("text", [
    VALUES.replace("power_n0,tt,250.25,uW,schematic\n", ""),               # no row
    VALUES.replace("predictor_power_alone,", "predictor_power,"),
    VALUES.replace("300.5", "3OO.5"),                                      # garbled number
    VALUES.replace("300.5,uW", "0.3005,mW"),                               # another unit
    VALUES.replace("power,tt,", "power,tt vdd=0.9,"),                      # another supply
    VALUES.replace("power,tt,300.5", "power,tt,100.5"),                    # generator above the whole
])
def test_power_fails(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.power_points(write(tmp_path / "values.csv", text))


def test_crossing_points(tmp_path):
    write(tmp_path / "access" / "ff-1.32V-0C" / "spec" / "values.csv",
          "row,where,value,unit,netlist\nread_access,ff temp=0 vdd=1.32,1.25,ns,schematic\n")
    write(tmp_path / "access" / "ss-0.9V-85C" / "spec" / "values.csv",
          "row,where,value,unit,netlist\nread_access,ss temp=85 vdd=0.9,6.5,ns,schematic\n")
    assert plots.crossing_points(tmp_path) == [("ff 1.32 V 0 C", 1.32, 1.25), ("ss 0.9 V 85 C", 0.9, 6.5)]


@pytest.mark.parametrize("text", [
    None,                                                                          # a run without values
    "row,where,value,unit,netlist\nmodel_access,ss temp=85 vdd=0.9,6.5,ns,schematic\n",  # no row
    "row,where,value,unit,netlist\nread_access,ss temp=85,6.5,ns,schematic\n",          # no supply
])
def test_crossing_points_fail(tmp_path, text):
    write(tmp_path / "access" / "ff-1.32V-0C" / "spec" / "values.csv",
          "row,where,value,unit,netlist\nread_access,ff temp=0 vdd=1.32,1.25,ns,schematic\n")
    (tmp_path / "access" / "ss-0.9V-85C" / "spec").mkdir(parents=True)
    if text is not None:
        write(tmp_path / "access" / "ss-0.9V-85C" / "spec" / "values.csv", text)
    with pytest.raises(plots.PlotError):
        plots.crossing_points(tmp_path)


def test_crossing_points_no_runs_fail(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.crossing_points(tmp_path)


# run folders

def test_energy_run(tmp_path):
    write(tmp_path / "spec" / "energy" / "tt_vdd_0.9" / "run.log", ENERGY_LOG)
    assert plots.energy_run(tmp_path) == (0.188285, 0.653346)


@pytest.mark.parametrize("text", [
    None,                                                          # no log
    ENERGY_LOG.replace("energy_0_pj ", "energy_zero_pj "),         # no measurement
    ENERGY_LOG.replace("6.53346e-01", "failed"),                   # not a number
    ENERGY_LOG.replace("Measurements for Transient Analysis", ""),  # not finished
])
def test_energy_run_fails(tmp_path, text):
    (tmp_path / "spec" / "energy" / "tt_vdd_0.9").mkdir(parents=True)
    if text is not None:
        write(tmp_path / "spec" / "energy" / "tt_vdd_0.9" / "run.log", text)
    with pytest.raises(plots.PlotError):
        plots.energy_run(tmp_path)


EXTRACTED = "* The cells of bench access\n* array, extracted by Magic\n.subckt array RWL0 VSS\n.ends array\n"
SCHEMATIC = "* The cells of bench access\n.subckt bitcell q qb\n.ends\n.SUBCKT array RWL0 VSS\n.ends array\n"


def test_array_netlist(tmp_path):
    write(tmp_path / "access" / "tt_vdd_0.9" / "cells.spice", EXTRACTED)
    write(tmp_path / "access" / "ss_vdd_0.9" / "cells.spice", EXTRACTED)
    write(tmp_path / "power" / "tt" / "cells.spice", SCHEMATIC)
    assert plots.array_netlist(tmp_path / "access") == "extracted"
    assert plots.array_netlist(tmp_path / "power") == "schematic"
    with pytest.raises(plots.PlotError):
        plots.array_netlist(tmp_path / "access", tmp_path / "power")


@pytest.mark.parametrize("text", [None, "* The cells of bench access\n.subckt bitcell q qb\n.ends\n"])
def test_array_netlist_fails(tmp_path, text):
    (tmp_path / "access" / "tt_vdd_0.9").mkdir(parents=True)
    if text is not None:
        write(tmp_path / "access" / "tt_vdd_0.9" / "cells.spice", text)
    with pytest.raises(plots.PlotError):
        plots.array_netlist(tmp_path / "access")
    with pytest.raises(plots.PlotError):
        plots.array_netlist(tmp_path / "none")


def butterfly_text(rows=1602, columns=4, bad=None):
    lines = []
    for index in range(rows):
        sweep = -1 + 0.0025 * (index % 801)
        # q rises with the row and qb falls; the second half 1 V above, to tell the curves apart
        row = [sweep, index * 1e-4 + (index >= 801), sweep, 0.9 - index * 1e-4][:columns]
        lines.append(" ".join(f"{value: .10e}" for value in row))
    if bad is not None:
        lines[bad] = lines[bad].replace("e", "x", 1)
    return "\n".join(lines) + "\n"


def test_butterfly_curves(tmp_path):
    (q_forced, qb_forced) = plots.butterfly(write(tmp_path / "snm_curves.dat", butterfly_text()))
    assert len(q_forced[0]) == len(qb_forced[0]) == 801
    # q from the second column, qb from the fourth; the second curve from row 802
    assert q_forced[0][1] == pytest.approx(1e-4) and q_forced[1][1] == pytest.approx(0.8999)
    assert qb_forced[0][0] == pytest.approx(1.0801) and qb_forced[1][0] == pytest.approx(0.9 - 0.0801)


@pytest.mark.parametrize("text", [None, butterfly_text(rows=1601), butterfly_text(columns=3),
                                  butterfly_text(bad=900)])
def test_butterfly_fails(tmp_path, text):
    path = tmp_path / "snm_curves.dat"
    if text is not None:
        write(path, text)
    with pytest.raises(plots.PlotError):
        plots.butterfly(path)


def test_hold_snm(tmp_path):
    assert plots.hold_snm(write(tmp_path / "run.log", "Circuit: snm\nhold_snm_mv = 380.05\n")) == 380.05
    for text in ("hold_snm_mv = 380,05\n", "Circuit: snm\n", "hold_snm_mv = 380\nhold_snm_mv = 381\n"):
        with pytest.raises(plots.PlotError):
            plots.hold_snm(write(tmp_path / "run.log", text))
    with pytest.raises(plots.PlotError):
        plots.hold_snm(tmp_path / "none.log")


def test_butterfly_runs_need_every_corner(tmp_path):
    run = tmp_path / "spec" / "snm_curves" / "tt_vdd_0.9"
    write(run / "snm_curves.dat", butterfly_text())
    write(run / "run.log", "hold_snm_mv = 380.05\n")
    assert plots.butterfly_runs(tmp_path, ["tt"])["tt"][1] == 380.05
    with pytest.raises(plots.PlotError):
        plots.butterfly_runs(tmp_path, ["tt", "ss"])


# command line

def test_unnamed_run_fails_before_any_plot(tmp_path):
    sweep = write(tmp_path / "sweep.md", SWEEP)
    values = write(tmp_path / "spec" / "values.csv", VALUES)
    code = plots.main([str(tmp_path / "out"), "--model", str(sweep), "--values", str(values), "--ci-run", " ",
                       "--energy", str(tmp_path), "--energy-run", "energy", "--snm", str(tmp_path),
                       "--snm-run", "snm"])
    assert code == 1
    assert not (tmp_path / "out").exists()


def test_imports_without_matplotlib():
    code = ("import sys; sys.path.insert(0, 'doc'); import datasheet_plots; "
            "sys.exit('matplotlib' in sys.modules)")
    assert subprocess.run([sys.executable, "-c", code], cwd=ROOT).returncode == 0
