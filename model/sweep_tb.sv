// Sweep point of the model with the generator's RTL: a read every cycle at a set correct-prediction rate.
`timescale 1ns / 1ps

module sweep_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        re = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  a = 4'd0;
  logic [15:0] din = 16'd0;
  logic [2:0]  nsel = 3'd0;
  logic [15:0] dout;
  logic [7:0]  pred;
  real         energy_pj, access_ns;
  int          reads, miss_columns, dout_transitions, flips;

  annpred_model model (.*);
  predictor generator (.clk, .rst_n, .re, .we, .nsel, .dout, .pred);

  // the point, from +p=0.5 +N=4 +reads=1000, optional +seed=1 +period_ns=10, and all seven of the model's values
  real p;                                 // correct-prediction rate
  int  n;                                 // NSEL
  int  read_count;
  int  seed = 1;
  real period_ns = 10.0;
  int  miss_bits;                         // round(16 (1 - p)), half up

  function automatic string plusarg_text(input string name, input bit required);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      if (required) $fatal(1, "sweep_tb: no +%s=", name);
      return "";
    end
    if (text.len() == 0) $fatal(1, "sweep_tb: +%s= has no value", name);
    return text;
  endfunction

  function automatic int plusarg_count(input string name, input bit required, input int fallback);
    string text = plusarg_text(name, required);
    int    value;
    if (text == "") return fallback;
    for (int i = 0; i < text.len(); i++)
      if (text[i] < "0" || text[i] > "9") $fatal(1, "sweep_tb: +%s=%s is not a whole number", name, text);
    void'($sscanf(text, "%d", value));
    return value;
  endfunction

  function automatic real plusarg_real(input string name, input bit required, input real fallback);
    string text = plusarg_text(name, required);
    real   value;
    if (text == "") return fallback;
    if (!model.plain_number(text) || $sscanf(text, "%f", value) != 1)
      $fatal(1, "sweep_tb: +%s=%s is not a number", name, text);
    return value;
  endfunction

  always #(period_ns / 2) clk = ~clk;

  // a word whose bits differ from the predictor word in exactly miss_bits places, chosen at random
  function automatic logic [15:0] word_with_misses(input logic [15:0] predictor_word);
    int positions [16];
    int pick, kept;
    logic [15:0] mask = 16'd0;
    for (int i = 0; i < 16; i++) positions[i] = i;
    for (int i = 0; i < miss_bits; i++) begin
      pick = i + int'({1'b0, $random(seed)} % (16 - i));
      kept = positions[i];
      positions[i] = positions[pick];
      positions[pick] = kept;
      mask[positions[i]] = 1'b1;
    end
    return predictor_word ^ mask;
  endfunction

  initial begin
    logic [15:0] word;
    p          = plusarg_real("p", 1'b1, 0.0);
    n          = plusarg_count("N", 1'b1, 0);
    read_count = plusarg_count("reads", 1'b1, 0);
    seed       = plusarg_count("seed", 1'b0, seed);
    period_ns  = plusarg_real("period_ns", 1'b0, period_ns);
    if (p < 0.0 || p > 1.0) $fatal(1, "sweep_tb: p = %g is not a rate from 0 to 1", p);
    if (n > 4) $fatal(1, "sweep_tb: N = %0d is not 0 to 4", n);
    if (read_count < 1) $fatal(1, "sweep_tb: no reads");
    #0;
    if (model.parameters_given != 7) $fatal(1, "sweep_tb: %0d of the model's 7 values given", model.parameters_given);
    // DOUT is held from one read to the next rising edge, where the generator adds it
    if (access_ns >= period_ns) $fatal(1, "sweep_tb: access %g ns is not shorter than the period", access_ns);
    miss_bits = $rtoi(16.0 * (1.0 - p) + 0.5);
    nsel      = 3'(n);

    // reset, rows and DOUT at 0; each read's row is preloaded just before its rising edge
    for (int row = 0; row < 16; row++) model.preload(row, 16'd0);
    model.preload_dout(16'd0);
    rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;

    // inputs set just after the falling edge, where PRED may have loaded, so the word meets the PRED of its read
    for (int count = 0; count < read_count; count++) begin
      @(negedge clk) #(period_ns / 10);
      word = word_with_misses({pred, pred});
      model.preload(count % 16, word);
      re = 1'b1;
      a  = 4'(count % 16);
    end
    @(negedge clk) re = 1'b0;
    @(negedge clk);

    if (reads != read_count || miss_columns != read_count * miss_bits)
      $fatal(1, "sweep_tb: %0d reads and %0d miss columns, against %0d and %0d",
             reads, miss_columns, read_count, read_count * miss_bits);
    model.print_parameters();
    $display("sweep_p = %.6g", p);
    $display("sweep_n = %0d", n);
    $display("sweep_reads = %0d", read_count);
    $display("sweep_miss_bits = %0d", miss_bits);
    $display("mean_read_energy_pj = %.9g", energy_pj / reads);
    $display("mean_miss_columns = %.9g", real'(miss_columns) / reads);
    $display("mean_dout_transitions = %.9g", real'(dout_transitions) / reads);
    $display("mean_flips = %.9g", real'(flips) / reads);
    $display("access_ns = %.6g", access_ns);
    $finish;
  end

endmodule
