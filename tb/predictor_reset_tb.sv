// Reset test of the predictor generator: no unknown PRED, and no unknown register, once reset has been applied.
`timescale 1ns / 1ps

module predictor_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        re = 1'bx;
  logic        we = 1'bx;
  logic [3:0]  a = 'x;
  logic [15:0] din = 'x;
  logic [2:0]  nsel = 'x;
  logic [15:0] dout;
  logic [7:0]  pred;

  always #5 clk = ~clk;

  // the core's model, its rows and output latches unknown at power-up
  real energy_pj, access_ns;
  int  model_reads, miss_columns, dout_transitions, flips;

  annpred_model core (
    .clk, .re, .we, .a, .din, .pred, .dout,
    .energy_pj, .access_ns, .reads(model_reads), .miss_columns, .dout_transitions, .flips
  );

  predictor generator (.clk, .rst_n, .re, .we, .nsel, .dout, .pred);

  // Every register of the generator by hierarchical name. The list must equal Yosys's list of the RTL's flip-flops
  // and latches (the file named by +registers=, from tb/predictor_registers.py), so a register added to the RTL
  // and left out here fails the test.
  localparam int REGISTERS = 12;
  string names [REGISTERS] = '{
    "read_flag", "start", "done", "n_held", "count", "sum", "pred",
    "window_gate.enable_latched", "high_gate.enable_latched", "count_gate.enable_latched",
    "start_gate.enable_latched", "pred_gate.enable_latched"
  };

  // The reduction XOR is x for any unknown or floating bit (Icarus's $isunknown misreads concatenations).
  function automatic bit register_unknown(input int index);
    case (index)
      0:  return (^generator.read_flag) === 1'bx;
      1:  return (^generator.start) === 1'bx;
      2:  return (^generator.done) === 1'bx;
      3:  return (^generator.n_held) === 1'bx;
      4:  return (^generator.count) === 1'bx;
      5:  return (^generator.sum) === 1'bx;
      6:  return (^generator.pred) === 1'bx;
      7:  return (^generator.window_gate.enable_latched) === 1'bx;
      8:  return (^generator.high_gate.enable_latched) === 1'bx;
      9:  return (^generator.count_gate.enable_latched) === 1'bx;
      10: return (^generator.start_gate.enable_latched) === 1'bx;
      11: return (^generator.pred_gate.enable_latched) === 1'bx;
      default: return 1'b1;
    endcase
  endfunction

  int unknown_outputs = 0;
  int unknown_registers = 0;
  int register_list_mismatches = 0;
  bit register_seen_unknown [REGISTERS];
  bit reset_seen = 1'b0;
  bit registers_settled = 1'b0;           // a whole clock period after reset was first applied

  task automatic compare_register_lists();
    string path, name;
    string found [$];
    int    file;
    bit    listed;
    if (!$value$plusargs("registers=%s", path) || path.len() == 0)
      $fatal(1, "predictor_reset_tb: no +registers= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "predictor_reset_tb: cannot read %s", path);
    while ($fscanf(file, "%s", name) == 1) begin
      listed = 1'b0;
      foreach (found[i]) if (found[i] == name) listed = 1'b1;
      if (!listed) found.push_back(name);
    end
    $fclose(file);
    foreach (found[i]) begin
      listed = 1'b0;
      for (int index = 0; index < REGISTERS; index++) if (names[index] == found[i]) listed = 1'b1;
      if (!listed) begin
        register_list_mismatches++;
        $display("register %s of the RTL is not on the test's list", found[i]);
      end
    end
    for (int index = 0; index < REGISTERS; index++) begin
      listed = 1'b0;
      foreach (found[i]) if (names[index] == found[i]) listed = 1'b1;
      if (!listed) begin
        register_list_mismatches++;
        $display("register %s of the test's list is not a register of the RTL", names[index]);
      end
    end
  endtask

  // PRED on every change, and every register and PRED in the middle of each phase
  always @(pred)
    if (reset_seen && (^pred) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 10) $display("PRED %b at %0t", pred, $time);
    end

  always @(clk) begin
    #2.5;
    if (reset_seen && (^pred) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 10) $display("PRED %b at %0t", pred, $time);
    end
    if (registers_settled)
      for (int index = 0; index < REGISTERS; index++)
        if (!register_seen_unknown[index] && register_unknown(index)) begin
          register_seen_unknown[index] = 1'b1;
          $display("register %s unknown at %0t", names[index], $time);
        end
  end

  // stimulus
  int seed = 20260102;

  function automatic int draw(input int below);
    return int'({1'b0, $random(seed)} % below);
  endfunction

  task automatic cycle();
    int op;
    @(negedge clk);
    op   = draw(20);
    re   = (op < 13) || (op == 19);
    we   = (op >= 16);
    a    = 4'(draw(16));
    din  = 16'($random(seed));
    if (draw(30) == 0) nsel = 3'(draw(8));
  endtask

  // reset at any point of the cycle, edges included, for one to three cycles
  task automatic reset_pulse();
    #(draw(11)) rst_n = 1'b0;
    repeat (1 + draw(3)) @(negedge clk);
    #(draw(11)) rst_n = 1'b1;
  endtask

  initial begin
    #200us;
    $fatal(1, "predictor_reset_tb: no end after 200 us");
  end

  initial begin
    compare_register_lists();
    // power-up: every input unknown for three cycles, then reset with the inputs still unknown for a cycle
    repeat (3) @(negedge clk);
    #3 rst_n = 1'b0;
    reset_seen = 1'b1;
    fork
      begin #10 registers_settled = 1'b1; end
    join_none
    @(negedge clk);
    re   = 1'b0;
    we   = 1'b0;
    nsel = 3'd4;
    // every row written, reset released in the middle
    for (int row = 0; row < 16; row++) begin
      @(negedge clk);
      we  = 1'b1;
      a   = 4'(row);
      din = 16'($random(seed));
      if (row == 8) #2 rst_n = 1'b1;
    end
    @(negedge clk);
    we = 1'b0;
    for (int count = 0; count < 1500; count++) begin
      cycle();
      if (draw(50) == 0) reset_pulse();
    end
    repeat (3) cycle();

    for (int index = 0; index < REGISTERS; index++) unknown_registers += register_seen_unknown[index];
    // a register the list lacks cannot be shown known, so it counts as unknown
    unknown_registers += register_list_mismatches;
    $display("register_list_mismatches = %0d", register_list_mismatches);
    $display("unknown_registers = %0d", unknown_registers);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
