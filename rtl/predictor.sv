// Predictor generator of annpred.
// It averages the pixels read in a window of 2^N reads (both pixels of each word, so 2^(N+1) pixels) and holds the
// rounded average on PRED for the next window. Each read's DOUT is added on the rising edge after the read, when it
// has been held since the strobe; the window's sum starts at 2^N, so that the shift right by N+1 rounds. PRED loads
// on the falling edge after the window's last add, when no read wordline is high. Every register group has its own
// clock gate, opened only on an edge where the group's next value can differ from its present one, so that at
// N = 0, where every read ends a window, the upper sum, the upper count and the held N stay unclocked.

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
  // The upper sum bits and the upper count bits take a clock only on a carry into them, or at a window start when
  // they are not already zero; start and the held N only after reset or when NSEL has changed at a window start.
  logic [12:0] base;
  logic [8:0]  pixels;
  logic [9:0]  low_next;
  logic [3:0]  high_next;
  logic [4:0]  count_next;
  assign base       = first ? (13'd1 << n_now) : sum;
  assign pixels     = read_flag ? ({1'b0, dout[7:0]} + {1'b0, dout[15:8]}) : 9'd0;
  assign low_next   = {1'b0, base[8:0]} + {1'b0, pixels};
  assign high_next  = base[12:9] + {3'd0, low_next[9]};
  assign count_next = (first ? 5'd0 : count) + {4'd0, read_flag};

  // At a window start base[12:9] is zero (base is at most 16), so high_next is low_next[9], and count_next is at
  // most 1.
  logic carry_sum, carry_count, new_n;
  assign carry_sum   = low_next[9] | (first & (|sum[12:9]));
  assign carry_count = first ? (|count[4:1]) : (read_flag & count[0]);
  assign new_n       = start | (done & (n_pin != n_held));

  // clock gates
  logic clk_window, clk_high, clk_count, clk_start, clk_pred;
  clock_gate window_gate (.clk(clk),  .enable(read_flag | first), .gated(clk_window));
  clock_gate high_gate   (.clk(clk),  .enable(carry_sum),         .gated(clk_high));
  clock_gate count_gate  (.clk(clk),  .enable(carry_count),       .gated(clk_count));
  clock_gate start_gate  (.clk(clk),  .enable(new_n),             .gated(clk_start));
  clock_gate pred_gate   (.clk(~clk), .enable(done),              .gated(clk_pred));

  // read flag, every cycle
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) read_flag <= 1'b0;
    else        read_flag <= re & ~we;

  always_ff @(posedge clk_window or negedge rst_n)
    if (!rst_n) begin
      done     <= 1'b0;
      count[0] <= 1'b0;
      sum[8:0] <= 9'd0;
    end else begin
      done     <= read_flag && (count_next == (5'd1 << n_now));
      count[0] <= count_next[0];
      sum[8:0] <= low_next[8:0];
    end

  always_ff @(posedge clk_high or negedge rst_n)
    if (!rst_n) sum[12:9] <= 4'd0;
    else        sum[12:9] <= high_next;

  always_ff @(posedge clk_count or negedge rst_n)
    if (!rst_n) count[4:1] <= 4'd0;
    else        count[4:1] <= count_next[4:1];

  always_ff @(posedge clk_start or negedge rst_n)
    if (!rst_n) begin
      start  <= 1'b1;
      n_held <= 3'd0;
    end else begin
      start  <= 1'b0;
      n_held <= n_pin;
    end

  // PRED, on the falling edge after the window's last add
  // The shifter sees the sum only while done is high, so that it does not follow every add of the window.
  logic [12:0] sum_done;
  assign sum_done = sum & {13{done}};

  always_ff @(posedge clk_pred or negedge rst_n)
    if (!rst_n) pred <= 8'd128;
    else        pred <= 8'(sum_done >> (n_held + 3'd1));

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
