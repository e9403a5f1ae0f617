// Self-checking testbench of the predictor generator: random read and write streams at every NSEL, PRED checked
// against the rounded average of each window, and no unknown output after reset.
`timescale 1ns / 1ps

module predictor_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        reset_seen = 1'b0;
  logic        re = 1'b0;
  logic        we = 1'b0;
  logic [2:0]  nsel = 3'd0;
  logic [15:0] dout = 16'd0;
  logic [7:0]  pred;

  predictor dut (.*);

  always #5 clk = ~clk;

  int failures = 0;
  int unknown_outputs = 0;
  int windows = 0;

  // reference model
  int unsigned model_sum;
  int          model_count;
  int          model_n;
  logic [7:0]  model_pred;
  logic        model_start;
  logic        model_read;

  function automatic int clamp(input logic [2:0] value);
    return (value > 3'd4) ? 4 : int'(value);
  endfunction

  task automatic reset_model();
    model_pred  = 8'd128;
    model_start = 1'b1;
    model_read  = 1'b0;
    model_count = 0;
  endtask

  // the model takes the same edges as the design: DOUT of a read is added on the next rising edge
  logic model_done;
  initial model_done = 1'b0;
  always @(posedge clk) begin
    if (rst_n) begin
      if (model_start || model_done) begin
        model_n     = clamp(nsel);
        model_sum   = 1 << model_n;
        model_count = 0;
        model_start = 1'b0;
      end
      model_done = 1'b0;
      if (model_read) begin
        model_sum   += dout[7:0] + dout[15:8];
        model_count += 1;
        if (model_count == (1 << model_n)) model_done = 1'b1;
      end
      model_read = re & ~we;
    end
  end

  always @(negedge clk)
    if (rst_n && model_done) begin
      model_pred = 8'(model_sum >> (model_n + 1));
      windows += 1;
    end

  // compare in the middle of each phase
  always @(posedge clk) begin
    #2.5;
    if (reset_seen && ^pred === 1'bx) unknown_outputs += 1;
    else if (rst_n && pred !== model_pred) begin
      failures += 1;
      if (failures <= 10) $display("mismatch at %0t: pred %0d, expected %0d (nsel %0d)", $time, pred, model_pred, nsel);
    end
  end

  initial begin
    static int seed = 7;
    reset_model();
    #1 rst_n = 1'b0;
    reset_seen = 1'b1;
    #11;
    if (^pred === 1'bx || pred !== 8'd128) begin
      unknown_outputs += (^pred === 1'bx);
      failures += (pred !== 8'd128);
    end
    @(negedge clk) rst_n = 1'b1;

    for (int setting = 0; setting < 8; setting++) begin
      nsel = 3'(setting);
      for (int cycle = 0; cycle < 400; cycle++) begin
        @(negedge clk);
        re   = ($urandom(seed) % 4) != 0;
        we   = ($urandom % 8) == 0;
        // DOUT changes in the high phase of a read and is held otherwise
        if (model_read) dout = 16'($urandom);
      end
      // reset in the middle of the stream
      if (setting == 3) begin
        @(negedge clk) rst_n = 1'b0;
        #1 reset_model();
        if (pred !== 8'd128) failures += 1;
        @(negedge clk) rst_n = 1'b1;
      end
    end
    $display("windows = %0d", windows);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
