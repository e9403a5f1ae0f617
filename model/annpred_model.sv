// Real-number model of the annpred core (array and periphery): read energy and access time at its pins.
`timescale 1ns / 1ps

module annpred_model #(
  // energy defaults: the architecture's budget at 1.2 V, tt
  parameter real E_FIXED_PJ    = 0.20,   // a read's fixed part: clock, input latches, control, decoder, one wordline
  parameter real E_COLUMN_PJ   = 0.040,  // a mispredicted column: its read bitline and sense stage (0.32 pJ over 8)
  parameter real E_DOUT_PJ     = 0.025,  // a DOUT bit that changes, into its load (0.20 pJ, taken as 8 toggles)
  parameter real E_FLIP_PJ     = 0.039,  // a column's pred buffer and line pair flipping (78 fJ a PRED bit over 2)
  // delay defaults: the architecture's access budget at 0.9 V, ss
  parameter real T_WORDLINE_NS = 2.0,    // clock pin through the latched address to the far end of the read wordline
  parameter real T_BITLINE_NS  = 2.0,    // read bitline from VDD to the sense trip through one cell
  parameter real T_SENSE_NS    = 1.5     // skewed inverter, miss gate, XOR and output latch to DOUT
) (
  input  logic        clk,
  input  logic        re,
  input  logic        we,
  input  logic [3:0]  a,
  input  logic [15:0] din,
  input  logic [7:0]  pred,
  output logic [15:0] dout,
  output real         energy_pj,         // read energy so far, flips included
  output real         access_ns,         // clock edge to DOUT of a read
  output int          reads,
  output int          miss_columns,
  output int          dout_transitions,
  output int          flips
);

  // Values in use. The model measures nothing: its defaults are placeholders, and the benches set every value
  // from the block decks at their corner by plusargs (+E_FIXED_PJ=0.188 and so on). Icarus takes -P on a real
  // parameter too, but only on the top module; plusargs reach the model inside any bench without a new compile.
  real e_fixed_pj, e_column_pj, e_dout_pj, e_flip_pj;
  real t_wordline_ns, t_bitline_ns, t_sense_ns;
  int  parameters_given;                  // plusargs that set a value, of the seven

  // A plusarg's value must be a plain non-negative number: Icarus's %f alone reads "abc" as 0 and "1.2x" as 1.2,
  // with a warning only, and an empty value as 0.
  function automatic bit plain_number(input string text);
    int i = 0;
    int mantissa_digits = 0;
    int exponent_digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; mantissa_digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; mantissa_digits++; end
    end
    if (mantissa_digits == 0) return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; exponent_digits++; end
      if (exponent_digits == 0) return 1'b0;
    end
    return i == text.len();
  endfunction

  function automatic real plusarg_value(input string name, input real fallback);
    string text;
    real   value;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if (text.len() == 0) $fatal(1, "annpred_model: +%s= has no value", name);
    if (!plain_number(text) || $sscanf(text, "%f", value) != 1)
      $fatal(1, "annpred_model: +%s=%s is not a number", name, text);
    if (value < 0.0) $fatal(1, "annpred_model: +%s=%s is negative", name, text);
    parameters_given++;
    return value;
  endfunction

  initial begin
    parameters_given = 0;
    e_fixed_pj    = plusarg_value("E_FIXED_PJ",    E_FIXED_PJ);
    e_column_pj   = plusarg_value("E_COLUMN_PJ",   E_COLUMN_PJ);
    e_dout_pj     = plusarg_value("E_DOUT_PJ",     E_DOUT_PJ);
    e_flip_pj     = plusarg_value("E_FLIP_PJ",     E_FLIP_PJ);
    t_wordline_ns = plusarg_value("T_WORDLINE_NS", T_WORDLINE_NS);
    t_bitline_ns  = plusarg_value("T_BITLINE_NS",  T_BITLINE_NS);
    t_sense_ns    = plusarg_value("T_SENSE_NS",    T_SENSE_NS);
    access_ns     = t_wordline_ns + t_bitline_ns + t_sense_ns;
  end

  // Bits that are 1; an unknown bit counts as none.
  function automatic int popcount(input logic [15:0] bits);
    popcount = 0;
    for (int i = 0; i < 16; i++) popcount += (bits[i] === 1'b1);
  endfunction

  // array and output latches, unknown at power-up
  logic [15:0] rows [16];
  logic [15:0] dout_word;                 // the last read's word, which DOUT shows once its access time is over
  int          unknown_inputs;            // rising edges with RE, WE or a used address unknown
  logic [7:0]  pred_last = 'x;            // PRED as the flip counter last saw it

  initial begin
    for (int row = 0; row < 16; row++) rows[row] = 'x;
    dout             = 'x;
    dout_word        = 'x;
    energy_pj        = 0.0;
    reads            = 0;
    miss_columns     = 0;
    dout_transitions = 0;
    flips            = 0;
    unknown_inputs   = 0;
  end

  // The model is of read energy: writes and idle cycles add nothing.
  //   read energy = E_fixed + n_miss x E_column + n_dout x E_dout   at each read
  //               + n_flip x E_flip                                at each PRED change
  //   access time = t_wordline + t_bitline + t_sense
  real read_energy_pj;                    // the last read's, flips left out
  int  n_miss;                            // columns whose stored bit differs from its predictor bit
  int  n_dout;                            // DOUT bits that change
  int  n_flip;                            // columns whose predictor bit changes

  // inputs caught at the rising edge; WE wins over RE
  always @(posedge clk) begin
    logic [15:0] word;
    // a PRED set before the flip counter below first waits sends it no event, so its value is taken here
    if ((^pred_last) === 1'bx) pred_last = pred;
    // Icarus's $isunknown of a concatenation reads known bits as unknown, so the reduction XOR tells.
    if ((^{re, we}) === 1'bx || ((re || we) && (^a) === 1'bx)) begin
      unknown_inputs++;
      if (unknown_inputs <= 4) $display("annpred_model: unknown RE, WE or A at %0t", $time);
      dout_word = 'x;
      dout <= #(access_ns) dout_word;
    end else if (we) begin
      rows[a] = din;
    end else if (re) begin
      word   = rows[a];
      // predictor bit b serves columns b and b+8
      n_miss = popcount(word ^ {pred, pred});
      n_dout = popcount(dout_word ^ word);
      read_energy_pj = e_fixed_pj + n_miss * e_column_pj + n_dout * e_dout_pj;
      energy_pj        += read_energy_pj;
      reads            += 1;
      miss_columns     += n_miss;
      dout_transitions += n_dout;
      dout_word = word;
      dout <= #(access_ns) word;
    end
  end

  // PRED changes: each column has its own pred buffer and line pair, so a flipped PRED bit is two flips.
  // A bit that was or becomes unknown counts none.
  always @(pred) begin
    n_flip = 2 * popcount({8'd0, pred_last ^ pred});
    energy_pj += n_flip * e_flip_pj;
    flips     += n_flip;
    pred_last  = pred;
  end

  // Preloads for benches, in place of written cycles.
  task automatic preload(input int row, input logic [15:0] word);
    rows[row] = word;
  endtask

  task automatic preload_dout(input logic [15:0] word);
    dout_word = word;
    dout      = word;
  endtask

  // Parameters and counters as "name = number" lines.
  task automatic print_parameters();
    $display("model_e_fixed_pj = %.6g", e_fixed_pj);
    $display("model_e_column_pj = %.6g", e_column_pj);
    $display("model_e_dout_pj = %.6g", e_dout_pj);
    $display("model_e_flip_pj = %.6g", e_flip_pj);
    $display("model_t_wordline_ns = %.6g", t_wordline_ns);
    $display("model_t_bitline_ns = %.6g", t_bitline_ns);
    $display("model_t_sense_ns = %.6g", t_sense_ns);
  endtask

  task automatic print_counters();
    $display("model_reads = %0d", reads);
    $display("model_miss_columns = %0d", miss_columns);
    $display("model_dout_transitions = %0d", dout_transitions);
    $display("model_flips = %0d", flips);
    $display("model_unknown_inputs = %0d", unknown_inputs);
    $display("model_energy_pj = %.9f", energy_pj);
    $display("model_access_ns = %.6f", access_ns);
  endtask

endmodule
