// Predictor generator of annpred.
// It averages the pixels read in a window of 2^N reads (both pixels of each word, so 2^(N+1) pixels) and holds the
// rounded average on PRED for the next window. Each read's DOUT is added on the rising edge after the read, when it
// has been held since the strobe; the window's sum starts at 2^N, so that the shift right by N+1 rounds. PRED loads
// on the falling edge after the window's last add, when no read wordline is high.

module predictor (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        re,
  input  logic        we,
  input  logic [2:0]  nsel,
  input  logic [15:0] dout,
  output logic [7:0]  pred
);

  logic        read_flag;
  logic        start;
  logic        done;
  logic [2:0]  n_held;
  logic [4:0]  count;
  logic [12:0] sum;

  // window exponent, 5 to 7 acting as 4
  logic [2:0] n_pin;
  assign n_pin = (nsel > 3'd4) ? 3'd4 : nsel;

  // a window starts after reset and after each window's last add
  logic first;
  assign first = start | done;

  logic [2:0] n_now;
  assign n_now = first ? n_pin : n_held;

  // sum and count
  logic [12:0] base;
  logic [8:0]  pixels;
  logic [12:0] sum_next;
  logic [4:0]  count_next;
  assign base       = first ? (13'd1 << n_now) : sum;
  assign pixels     = read_flag ? ({1'b0, dout[7:0]} + {1'b0, dout[15:8]}) : 9'd0;
  assign sum_next   = base + {4'd0, pixels};
  assign count_next = (first ? 5'd0 : count) + {4'd0, read_flag};

  // clock gates
  logic clk_window, clk_start, clk_pred;
  clock_gate window_gate (.clk(clk),  .enable(read_flag | first), .gated(clk_window));
  clock_gate start_gate  (.clk(clk),  .enable(first),             .gated(clk_start));
  clock_gate pred_gate   (.clk(~clk), .enable(done),              .gated(clk_pred));

  // read flag, every cycle
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) read_flag <= 1'b0;
    else        read_flag <= re & ~we;

  always_ff @(posedge clk_window or negedge rst_n)
    if (!rst_n) begin
      start <= 1'b1;
      done  <= 1'b0;
      count <= 5'd0;
      sum   <= 13'd0;
    end else begin
      start <= 1'b0;
      done  <= read_flag && (count_next == (5'd1 << n_now));
      count <= count_next;
      sum   <= sum_next;
    end

  always_ff @(posedge clk_start or negedge rst_n)
    if (!rst_n) n_held <= 3'd0;
    else        n_held <= n_pin;

  // PRED, on the falling edge after the window's last add
  always_ff @(posedge clk_pred or negedge rst_n)
    if (!rst_n) pred <= 8'd128;
    else        pred <= 8'(sum >> (n_held + 3'd1));

endmodule

// Latch-based clock gate, mapped to the kit's sg13g2_lgcp_1 in synthesis.
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);
`ifdef SYNTHESIS
  sg13g2_lgcp_1 icg (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
  logic enable_latched;
  always_latch
    if (!clk) enable_latched = enable;
  assign gated = clk & enable_latched;
`endif
endmodule
