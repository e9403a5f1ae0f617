"""Tests of the core's real-number model, its sweep bench and the reset test's register list."""

import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import predictor_registers  # noqa: E402
import sweep  # noqa: E402

MODEL = os.path.join(ROOT, "model", "annpred_model.sv")
PREDICTOR = os.path.join(ROOT, "rtl", "predictor.sv")

# Two reads, a write with RE high and an idle cycle between them, and one PRED change:
#   read row 3 = 8001 with PRED 00 and DOUT 0xffff before: 2 miss columns, 14 DOUT bits change
#   PRED 00 -> 03: two bits, 4 column flips
#   write row 5 = 0307 with RE high too (WE wins), then idle
#   read row 5 with PRED 03 (predictor word 0303): 1 miss column (bit 2), 5 DOUT bits change (8001 -> 0307)
STREAM = r"""
`timescale 1ns / 1ps
module stream_tb;
  logic clk = 0, re = 0, we = 0;
  logic [3:0] a = 0;
  logic [15:0] din = 0, dout;
  logic [7:0] pred = 8'h00;
  real energy_pj, access_ns;
  int reads, miss_columns, dout_transitions, flips;
  annpred_model model (.*);
  // 20 ns, so that the default access time, 5.5 ns, also ends in the high phase
  always #10 clk = ~clk;
  initial begin
    model.preload(3, 16'h8001);
    model.preload_dout(16'hffff);
    re = 1; a = 3;
    @(posedge clk) #(access_ns - 0.01) $display("dout_before = %0d", dout);
    #0.02 $display("dout_after = %0d", dout);
    @(negedge clk);
    pred = 8'h03;
    re = 1; we = 1; a = 5; din = 16'h0307;
    @(negedge clk);
    re = 0; we = 0;
    @(negedge clk);
    $display("dout_held = %0d", dout);
    re = 1; a = 5;
    @(negedge clk);
    re = 0;
    @(negedge clk) $display("dout_last = %0d", dout);
    model.print_counters();
    $display("given = %0d", model.parameters_given);
    $finish;
  end
endmodule
"""

KNOWN = {"E_FIXED_PJ": "1", "E_COLUMN_PJ": "0.01", "E_DOUT_PJ": "1e-4", "E_FLIP_PJ": "0.000001",
         "T_WORDLINE_NS": "1", "T_BITLINE_NS": "0.2", "T_SENSE_NS": "0.03"}


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = float(value)
    return found


@pytest.fixture(scope="module")
def stream_binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    (folder / "stream_tb.sv").write_text(STREAM)
    binary = folder / "stream_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(folder / "stream_tb.sv"), MODEL], check=True)
    return binary


def run_stream(binary, plusargs):
    return subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True)


def test_two_reads_give_the_known_energy_counts_and_timing(stream_binary):
    done = run_stream(stream_binary, [f"+{name}={value}" for name, value in KNOWN.items()])
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures(done.stdout)
    assert found["model_reads"] == 2
    assert found["model_miss_columns"] == 3
    assert found["model_dout_transitions"] == 19
    assert found["model_flips"] == 4
    assert found["model_unknown_inputs"] == 0
    # 2 x 1 + 3 x 0.01 + 19 x 1e-4 + 4 x 1e-6: each term in its own decimal places
    assert found["model_energy_pj"] == pytest.approx(2.031904, abs=1e-9)
    assert found["model_access_ns"] == pytest.approx(1.23, abs=1e-9)
    # DOUT moves at the access time after the edge and holds through the write and the idle cycle
    assert found["dout_before"] == 0xFFFF
    assert found["dout_after"] == 0x8001
    assert found["dout_held"] == 0x8001
    assert found["dout_last"] == 0x0307
    assert found["given"] == 7


def test_defaults_stand_without_plusargs(stream_binary):
    done = run_stream(stream_binary, [])
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures(done.stdout)
    assert found["given"] == 0
    # 2 x 0.20 + 3 x 0.040 + 19 x 0.025 + 4 x 0.039, and 2.0 + 2.0 + 1.5 ns
    assert found["model_energy_pj"] == pytest.approx(1.151, abs=1e-9)
    assert found["model_access_ns"] == pytest.approx(5.5, abs=1e-9)


@pytest.mark.parametrize("value", ["", "abc", "1.2x", "0.0.1", "1e", "-0.5", "."])
def test_an_empty_garbled_or_negative_value_stops_the_run(stream_binary, value):
    plusargs = [f"+{name}={known}" for name, known in KNOWN.items() if name != "E_DOUT_PJ"]
    done = run_stream(stream_binary, [*plusargs, f"+E_DOUT_PJ={value}"])
    assert done.returncode != 0
    assert "E_DOUT_PJ" in done.stdout + done.stderr
    assert "model_energy_pj" not in done.stdout


# the sweep bench

PARAMETER_TEXT = "\n".join(f"{name} = {value}" for name, value in KNOWN.items()) + "\n"


def test_sweep_at_full_prediction_gives_the_known_point(tmp_path):
    # every word equals the predictor word {128, 128}, so PRED stays 128: no miss, no flip, and DOUT moves only
    # on the first read (0 -> 8080, 2 bits)
    found = sweep.run_point("1", "4", "32", sweep.read_parameters(PARAMETER_TEXT), tmp_path)
    assert found["mean_miss_columns"] == 0
    assert found["mean_flips"] == 0
    assert found["mean_dout_transitions"] == pytest.approx(2 / 32, abs=1e-12)
    assert found["mean_read_energy_pj"] == pytest.approx(1 + 2 / 32 * 1e-4, abs=1e-9)
    assert found["access_ns"] == pytest.approx(1.23, abs=1e-9)


def test_sweep_misses_exactly_the_set_bits_and_sums_its_terms(tmp_path):
    found = sweep.run_point("0.75", "0", "64", sweep.read_parameters(PARAMETER_TEXT), tmp_path)
    assert found["sweep_miss_bits"] == 4
    assert found["mean_miss_columns"] == 4
    assert found["mean_flips"] > 0
    expected = 1 + 4 * 0.01 + found["mean_dout_transitions"] * 1e-4 + found["mean_flips"] * 1e-6
    assert found["mean_read_energy_pj"] == pytest.approx(expected, abs=1e-8)


def test_sweep_without_one_model_value_fails(tmp_path):
    parameters = sweep.read_parameters(PARAMETER_TEXT)
    del parameters["T_SENSE_NS"]
    with pytest.raises(sweep.SweepError, match="6 of the model's 7"):
        sweep.run_point("0.5", "4", "16", parameters, tmp_path)


@pytest.mark.parametrize("p, n, reads", [("1.5", "4", "16"), ("0.5", "5", "16"), ("0.5", "4", "0"), ("half", "4", "16")])
def test_sweep_point_out_of_range_fails(tmp_path, p, n, reads):
    with pytest.raises(sweep.SweepError):
        sweep.run_point(p, n, reads, sweep.read_parameters(PARAMETER_TEXT), tmp_path)


@pytest.mark.parametrize("text, message", [
    (PARAMETER_TEXT.replace("T_SENSE_NS = 0.03\n", ""), "no value for T_SENSE_NS"),
    (PARAMETER_TEXT.replace("0.03", "0.0x3"), "not NAME = VALUE"),
    (PARAMETER_TEXT + "E_LEAK_PJ = 1\n", "not NAME = VALUE"),
    (PARAMETER_TEXT + "E_DOUT_PJ = 1\n", "given twice"),
])
def test_sweep_parameter_file_missing_garbled_unknown_or_repeated_fails(text, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.read_parameters(text)


def test_sweep_output_without_a_figure_fails():
    with pytest.raises(sweep.SweepError, match="mean_flips"):
        sweep.figures_of("\n".join(f"{name} = 1" for name in sweep.FIGURES if name != "mean_flips"))


# the reset test's register list

def netlist(cells, nets):
    return {"modules": {"predictor": {"cells": cells, "netnames": nets}}}


def register(bits, kind="$adff"):
    return {"type": kind, "connections": {"CLK": [1], "D": [2], "Q": bits}}


def test_register_named_by_the_generators_variable_in_either_order():
    nets_one = {"done": {"hide_name": 0, "bits": [7]}, "pred_gate.enable": {"hide_name": 0, "bits": [7]}}
    nets_two = dict(reversed(list(nets_one.items())))
    for nets in (nets_one, nets_two):
        assert predictor_registers.register_names(netlist({"$1": register([7])}, nets)) == ["done"]


def test_register_lists_latches_and_hidden_names_and_skips_gates():
    cells = {"$1": register([3, 4]), "$2": register([5], "$dlatch"), "$3": register([6], "$aldff"),
             "$4": {"type": "$and", "connections": {"A": [3], "B": [5], "Y": [8]}}}
    nets = {"sum": {"hide_name": 0, "bits": [3, 4]}, "gate.enable_latched": {"hide_name": 0, "bits": [5]},
            "$driver$spare": {"hide_name": 1, "bits": [6]}, "both": {"hide_name": 0, "bits": [8]}}
    assert predictor_registers.register_names(netlist(cells, nets)) == ["$driver$spare", "gate.enable_latched", "sum"]


@pytest.mark.parametrize("design, message", [
    ({"modules": {"other": {"cells": {}, "netnames": {}}}}, "no module predictor"),
    ({}, "no module predictor"),
    (netlist({"$1": {"type": "$and", "connections": {"Y": [3]}}}, {}), "no register"),
    (netlist({"$1": {"type": "$mem_v2", "connections": {}}}, {}), "memory"),
    (netlist({"$1": register([9])}, {}), "drives no named net"),
])
def test_register_list_of_a_garbled_netlist_fails(design, message):
    with pytest.raises(ValueError, match=message):
        predictor_registers.register_names(design)


def test_register_list_of_the_generator(tmp_path):
    json_path = tmp_path / "predictor.json"
    subprocess.run(["yosys", "-q", "-p", f"read_slang -U SYNTHESIS {PREDICTOR} --top predictor; hierarchy -top "
                    f"predictor; proc; flatten; write_json {json_path}"], check=True, env={**os.environ, "TMPDIR": "/tmp"})
    names = predictor_registers.register_names(json.loads(json_path.read_text()))
    assert names == sorted(["read_flag", "start", "done", "n_held", "count", "sum", "pred"]
                           + [f"{gate}_gate.enable_latched" for gate in ("window", "high", "count", "start", "pred")])
