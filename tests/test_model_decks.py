"""The model's delay decks and its DOUT deck (tb/model/): their measures on made-up waveforms, their includes and
their loads' nodes."""

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import column_loads  # noqa: E402
import run_slice  # noqa: E402

MODEL = ("model_wordline", "model_bitline", "model_sense")


def deck_text(bench):
    return run_slice.deck_file(bench, run_slice.deck_folder(bench)).read_text()


def edge(rises, falls=()):
    """A 0-to-1 waveform with 50 ps edges starting at the given times (ns): its half-supply crossings lie 25 ps on."""
    points, level = ["0 0"], 0
    for start, new in sorted([(time, 1) for time in rises] + [(time, 0) for time in falls]):
        points += [f"{start}n {level}", f"{start + 0.05}n {new}"]
        level = new
    return f"pwl({' '.join(points)})"


def measure(tmp_path, bench, waves):
    """The deck's own .meas cards on made-up node waveforms, run by ngspice and read by run_slice.judge."""
    cards = [line for line in deck_text(bench).split("\n") if line.lower().startswith(".meas")]
    sources = [f"v{node} {node} 0 {wave}" for node, wave in waves.items()]
    deck = "\n".join([f"* {bench} measures", ".param vdd=1", *sources, ".tran 1p 10n", *cards, ".end", ""])
    path = tmp_path / f"{bench}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "HOME": str(tmp_path), "SPICE_USERINIT_DIR": str(tmp_path)})
    return {name: float(value) for name, value in run_slice.judge(deck, done.stdout + done.stderr).items()}


def test_wordline(tmp_path):
    # clock pin up at 1 ns, RWL15 up at 1.9 ns; both fall later, so a swapped edge reads 2.0 ns or -0.6 ns
    values = measure(tmp_path, "model_wordline", {"clk": edge([1], [2.5]), "rwl15": edge([1.9], [3.0])})
    assert values["t_wordline"] == pytest.approx(0.9e-9, abs=1e-12)


def test_bitline(tmp_path):
    values = measure(tmp_path, "model_bitline", {"rwl15": edge([1], [5]), "lat_en": edge([3.5], [4.5])})
    assert values["t_bitline"] == pytest.approx(2.5e-9, abs=1e-12)


@pytest.mark.parametrize("rise, fall, slower", [(1.3, 1.5, 0.5), (1.6, 1.2, 0.6)])
def test_sense_takes_the_slower_miss(tmp_path, rise, fall, slower):
    # LAT_EN up at 1 ns; DOUT of the RBL0 miss rises, that of the RBL1 miss falls, each moving back later
    values = measure(tmp_path, "model_sense", {"lat_en": edge([1], [4]), "dout_rise": edge([rise], [3]),
                                                "dout_fall": f"pwl(0 1 {fall}n 1 {fall + 0.05}n 0 3.5n 0 3.55n 1)"})
    assert values["t_sense_rise"] == pytest.approx((rise - 1) * 1e-9, abs=1e-12)
    assert values["t_sense_fall"] == pytest.approx((fall - 1) * 1e-9, abs=1e-12)
    assert values["t_sense"] == pytest.approx(slower * 1e-9, abs=1e-12)


def test_sense_without_a_dout_edge(tmp_path):
    with pytest.raises(run_slice.SliceError, match="t_sense_fall"):
        measure(tmp_path, "model_sense", {"lat_en": edge([1]), "dout_rise": edge([1.3]), "dout_fall": "0"})


def test_wordline_without_a_clock_edge(tmp_path):
    with pytest.raises(run_slice.SliceError, match="t_wordline"):
        measure(tmp_path, "model_wordline", {"clk": "0", "rwl15": edge([1.9])})


@pytest.mark.parametrize("bench", (*MODEL, "model_dout"))
def test_includes(tmp_path, bench):
    """Two folders below the project's root, the decks still reach the cells and the shared slice parts in tb/, and
    the loads file is theirs."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt array A VSS\nCw0 A VSS 1f\n.ends array\n")
    deck = run_slice.deck_file(bench, run_slice.deck_folder(bench))
    assert deck.parent.name == "model"
    loads = tmp_path / f"{bench}_loads.inc"
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    text = run_slice.assemble(bench, deck, tmp_path / "header.spice", netlist, loads)
    includes = [line.split('"')[1] for line in text.split("\n") if line.startswith(".include")]
    assert includes[:2] == [str(tmp_path / "header.spice"), str(netlist)] and str(loads) in includes
    cells = [path for path in includes if path not in (str(tmp_path / "header.spice"), str(netlist), str(loads))]
    assert os.path.join(ROOT, "cells", "control.sp") in cells
    folders = (os.path.join(ROOT, "cells"), os.path.join(ROOT, "tb"))
    assert all(os.path.isfile(path) and os.path.dirname(path) in folders for path in cells)


@pytest.mark.parametrize("bench", MODEL)
def test_slice_nodes_are_nets_of_the_deck(bench):
    """Each node that a slice's loads file loads is a net of its deck, not a node of the capacitor alone."""
    text = "\n".join(line for line in deck_text(bench).split("\n") if not line.lstrip().startswith("*"))
    words = set(re.split(r"[\s()=,']+", re.sub(r"\s\$.*", "", text)))
    for node in column_loads.SLICES[bench]:
        assert node in words, (bench, node)


def dout_measures(tmp_path, charges_fc, dout):
    """The DOUT deck's own .param and .meas cards at 1.2 V on made-up waveforms: a charge (fC) drawn from vcore in
    each of its windows, as a current pulse of 1 ns (10 ps edges) in the window's middle, and DOUT as given."""
    joined = []
    for line in deck_text("model_dout").split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    cards = [card for card in joined if card.lower().startswith((".param", ".meas"))]
    tclk, twindow = 10.0, 2.5  # ns, the deck's at 1.2 V
    points = ["0 0"]
    for window, charge in sorted(charges_fc.items()):
        start = (window + 1) * tclk + twindow + tclk / 2 - 0.5
        amps = charge * 1e-6  # fC over 1 ns
        points += [f"{start}n 0", f"{start + 0.01}n {amps}", f"{start + 1}n {amps}", f"{start + 1.01}n 0"]
    deck = "\n".join(["* model_dout measures", ".param vdd=1.2", *cards, "vcore vdd 0 {vdd}",
                      f"idraw vdd 0 pwl({' '.join(points)})", f"vdout dout 0 {dout}",
                      ".tran 10p {9*tclk+twindow}", ".end", ""])
    path = tmp_path / "model_dout.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "HOME": str(tmp_path), "SPICE_USERINIT_DIR": str(tmp_path)})
    return {name: float(value) for name, value in run_slice.judge(deck, done.stdout + done.stderr).items()}


# windows 1 to 7 of the DOUT deck: DOUT up, held at 1, down, held at 0, PRED up alone, PRED down alone, still
DOUT_CHARGES = {1: 20.0, 2: 1.0, 3: 10.0, 4: 1.0, 5: 3.0, 6: 2.0, 7: 0.5}
# DOUT rising in window 1 and falling in window 3, at 1.2 V
DOUT_WAVE = "pwl(0 0 28n 0 28.05n 1.2 48n 1.2 48.05n 0)"


def test_dout_energy_known_answer(tmp_path):
    values = dout_measures(tmp_path, DOUT_CHARGES, DOUT_WAVE)
    # the select's own swing: the mean of the two PRED-only windows over the still one, (2.5 - 0.5) fC at 1.2 V
    assert values["e_select_fj"] == pytest.approx(2.4, rel=1e-3)
    # a DOUT transition: the mean of the two moving windows over the held ones, (15 - 1) fC at 1.2 V, less the select
    assert values["e_dout_fj"] == pytest.approx(16.8 - 2.4, rel=1e-3)
    assert values["dout_errors"] == 0


def test_dout_that_does_not_follow_counts(tmp_path):
    # DOUT never rises: wrong after the up strobe and after the held one
    values = dout_measures(tmp_path, DOUT_CHARGES, "0")
    assert values["dout_errors"] == 2
