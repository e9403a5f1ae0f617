// Self-checking bench of the predictor generator around the core's real-number model.
`timescale 1ns / 1ps

module predictor_tb;

  localparam int CYCLES = 400;            // a stream for each NSEL setting

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        re = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  a = 4'd0;
  logic [15:0] din = 16'd0;
  logic [2:0]  nsel = 3'd0;
  logic [15:0] dout;
  logic [7:0]  pred;

  // 100 MHz; the high phase is the access
  always #5 clk = ~clk;

  // the core's model makes DOUT, the generator's RTL makes PRED from it
  real energy_pj, access_ns;
  int  model_reads, miss_columns, dout_transitions, flips;

  annpred_model core (
    .clk, .re, .we, .a, .din, .pred, .dout,
    .energy_pj, .access_ns, .reads(model_reads), .miss_columns, .dout_transitions, .flips
  );

  predictor generator (.clk, .rst_n, .re, .we, .nsel, .dout, .pred);

  // Reference: the bench's own copy of the rows, and each window's pixels averaged by integer division.
  logic [15:0] shadow [16];
  logic [7:0]  expected = 8'd128;
  bit          window_starts = 1'b1;      // the next rising edge starts a window
  int          window_n;                  // N of the window being summed
  int          window_nsel;               // NSEL as taken at its start
  int          window_pixels;
  int          window_sum;
  bit          read_pending = 1'b0;       // a read at the last rising edge, added at this one
  logic [15:0] read_word;
  bit          load_pending = 1'b0;       // PRED loads at the next falling edge
  logic [7:0]  load_value;

  // DOUT check: the word of the last read, and whether one was made
  bit          dout_known = 1'b0;
  logic [15:0] dout_expected;

  int failures = 0;
  int pred_errors = 0;
  int dout_errors = 0;
  int windows = 0;
  int windows_by_nsel [8];
  int resets_mid_window = 0;
  int resets_before_load = 0;
  int nsel_changes_mid_window = 0;

  // rounded half up: the average of the window's pixels plus one half, by plain integer division
  function automatic int rounded_average(input int sum, input int pixels);
    return (2 * sum + pixels) / (2 * pixels);
  endfunction

  always @(posedge clk) begin
    // DOUT shows the last read's word from its access time on
    if (dout_known && dout !== dout_expected) begin
      dout_errors++;
      if (dout_errors <= 10) $display("DOUT %h at %0t, expected %h", dout, $time, dout_expected);
    end
    if (rst_n) begin
      if (window_starts) begin
        window_nsel   = nsel;
        window_n      = (nsel > 3'd4) ? 4 : int'(nsel);
        window_pixels = 0;
        window_sum    = 0;
        window_starts = 1'b0;
      end
      if (read_pending) begin
        window_sum    += read_word[7:0] + read_word[15:8];
        window_pixels += 2;
        if (window_pixels == 2 * (1 << window_n)) begin
          load_value    = 8'(rounded_average(window_sum, window_pixels));
          load_pending  = 1'b1;
          window_starts = 1'b1;
          windows_by_nsel[window_nsel]++;
        end
      end
      read_pending = re && !we;
      read_word    = shadow[a];
    end
    // the core reads and writes whatever the reset does; WE wins
    if (we) shadow[a] = din;
    else if (re) begin
      dout_known    = 1'b1;
      dout_expected = shadow[a];
    end
  end

  always @(negedge clk)
    if (rst_n && load_pending) begin
      expected     = load_value;
      load_pending = 1'b0;
      windows++;
    end

  always @(negedge rst_n) begin
    if (window_pixels > 0 && !window_starts) resets_mid_window++;
    if (load_pending) resets_before_load++;
    expected      = 8'd128;
    window_starts = 1'b1;
    window_pixels = 0;
    read_pending  = 1'b0;
    load_pending  = 1'b0;
  end

  always @(nsel)
    if (rst_n && !window_starts && window_pixels > 0 && nsel != window_nsel) nsel_changes_mid_window++;

  // PRED checked in the middle of each phase
  always @(clk) begin
    #2.5;
    if (pred !== expected) begin
      pred_errors++;
      if (pred_errors <= 10)
        $display("PRED %0d at %0t, expected %0d (NSEL %0d)", pred, $time, expected, nsel);
    end
  end

  // stimulus
  int seed = 20260101;

  function automatic int draw(input int below);
    return int'({1'b0, $random(seed)} % below);
  endfunction

  // a pixel near a level, or any pixel
  function automatic logic [7:0] pixel(input int level);
    int value;
    if (draw(2) == 0) return 8'(draw(256));
    value = level + draw(33) - 16;
    return 8'((value < 0) ? 0 : (value > 255) ? 255 : value);
  endfunction

  // one cycle's inputs, set at the falling edge
  task automatic cycle(input int level);
    int op;
    @(negedge clk);
    op  = draw(20);
    re  = (op < 13) || (op == 19);        // a read in 13 of 20 cycles; op 19 is a write with RE high
    we  = (op >= 16);
    a   = 4'(draw(16));
    din = {pixel(level), pixel(level)};
  endtask

  real reset_offsets [4] = '{1.0, 3.0, 6.0, 9.0};

  // reset asserted off the clock edges, for two cycles
  task automatic reset_pulse(input real offset);
    #(offset) rst_n = 1'b0;
    @(negedge clk);
    @(negedge clk);
    #1 rst_n = 1'b1;
  endtask

  // a bench that hangs fails
  initial begin
    #200us;
    $fatal(1, "predictor_tb: no end after 200 us");
  end

  initial begin
    int level;
    // reset, then every row written
    #1 rst_n = 1'b0;
    for (int row = 0; row < 16; row++) begin
      @(negedge clk);
      re  = 1'b0;
      we  = 1'b1;
      a   = 4'(row);
      din = 16'($random(seed));
    end
    @(negedge clk);
    we = 1'b0;
    #1 rst_n = 1'b1;

    for (int setting = 0; setting < 8; setting++) begin
      nsel  = 3'(setting);
      level = draw(256);
      for (int count = 0; count < CYCLES; count++) begin
        cycle(level);
        // NSEL moved for a few cycles mid-window, then back
        if (draw(40) == 0) begin
          nsel = 3'(draw(8));
          repeat (1 + draw(4)) cycle(level);
          nsel = 3'(setting);
        end
        // reset away from the edges and the checks, which are 0, 2.5, 5 and 7.5 ns after a falling edge
        if (draw(100) == 0) reset_pulse(reset_offsets[draw(4)]);
        // a reset between a window's last add and PRED's load
        if (count == CYCLES / 2) begin
          @(posedge clk) #1;
          while (!load_pending) begin
            cycle(level);
            @(posedge clk) #1;
          end
          reset_pulse(1);
        end
      end
    end
    repeat (3) cycle(level);

    // every setting must have closed windows, and every case must have come up
    for (int setting = 0; setting < 8; setting++)
      if (windows_by_nsel[setting] < 2) begin
        $display("too few windows at NSEL %0d: %0d", setting, windows_by_nsel[setting]);
        failures++;
      end
    if (resets_mid_window < 3 || resets_before_load < 1 || nsel_changes_mid_window < 3) begin
      $display("too few cases: resets mid-window %0d, before a load %0d, NSEL changes mid-window %0d",
               resets_mid_window, resets_before_load, nsel_changes_mid_window);
      failures++;
    end
    if (core.unknown_inputs != 0) failures++;
    failures += pred_errors + dout_errors;

    $write("windows at NSEL 0 to 7:");
    for (int setting = 0; setting < 8; setting++) $write(" %0d", windows_by_nsel[setting]);
    $write("\n");
    $display("pred_errors = %0d", pred_errors);
    $display("dout_errors = %0d", dout_errors);
    $display("resets_mid_window = %0d", resets_mid_window);
    $display("resets_before_load = %0d", resets_before_load);
    $display("nsel_changes_mid_window = %0d", nsel_changes_mid_window);
    $display("windows = %0d", windows);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
