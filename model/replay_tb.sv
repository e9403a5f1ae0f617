// Replays a read stream through the model and prints its energy over the counted part: replay_tb +STREAM=FILE
// The file holds one operation a line, in the cycle order of the macro's case files:
//   preload ROW WORD    the row's content at the start (hex word, takes no cycle)
//   dout WORD           DOUT at the start, as the last read left it (takes no cycle)
//   pred WORD           PRED from now on (hex byte): before the first cycle, or in the low phase of the last one
//   read ROW            one read cycle
//   idle                one cycle with no access
//   count               the energy and counters are summed from the next cycle on
// Anything else, a missing file or no counted read stops the run with an error.
`timescale 1ns / 1ps

module replay_tb;

  localparam real PERIOD_NS = 10.0;

  logic        clk = 1'b0;
  logic        re = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  a = 4'd0;
  logic [15:0] din = 16'd0;
  logic [7:0]  pred = 'x;                 // set by the file's first pred, so that the model starts from it
  logic [15:0] dout;
  real         energy_pj, access_ns;
  int          reads, miss_columns, dout_transitions, flips;

  annpred_model model (.*);

  // counted part
  real energy_start;
  int  reads_start, miss_start, dout_start, flips_start;
  bit  counting = 1'b0;

  task automatic start_count();
    energy_start = energy_pj;
    reads_start  = reads;
    miss_start   = miss_columns;
    dout_start   = dout_transitions;
    flips_start  = flips;
    counting     = 1'b1;
  endtask

  // one cycle: inputs set in the low phase, the access on the rising edge, back to the low phase
  task automatic cycle(input logic read, input int row);
    re = read;
    a  = 4'(row);
    #(PERIOD_NS / 2) clk = 1'b1;
    #(PERIOD_NS / 2) clk = 1'b0;
  endtask

  initial begin
    string path, op;
    int    file, line_number, row, word, fields, cycles;
    string text;
    if (!$value$plusargs("STREAM=%s", path)) $fatal(1, "replay_tb: no +STREAM=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "replay_tb: cannot open %s", path);
    line_number = 0;
    cycles = 0;
    while (!$feof(file)) begin
      if ($fgets(text, file) == 0) break;
      line_number++;
      fields = $sscanf(text, "%s", op);
      if (fields <= 0) continue;
      if (op == "preload") begin
        if ($sscanf(text, "%s %d %h", op, row, word) != 3 || row < 0 || row > 15)
          $fatal(1, "replay_tb: %s:%0d: preload ROW WORD", path, line_number);
        model.preload(row, 16'(word));
      end else if (op == "dout") begin
        if ($sscanf(text, "%s %h", op, word) != 2) $fatal(1, "replay_tb: %s:%0d: dout WORD", path, line_number);
        model.preload_dout(16'(word));
      end else if (op == "pred") begin
        if ($sscanf(text, "%s %h", op, word) != 2 || word > 255)
          $fatal(1, "replay_tb: %s:%0d: pred BYTE", path, line_number);
        pred = 8'(word);
        #0;
      end else if (op == "read") begin
        if ($sscanf(text, "%s %d", op, row) != 2 || row < 0 || row > 15)
          $fatal(1, "replay_tb: %s:%0d: read ROW", path, line_number);
        cycle(1'b1, row);
        cycles++;
      end else if (op == "idle") begin
        cycle(1'b0, 0);
        cycles++;
      end else if (op == "count") begin
        start_count();
      end else begin
        $fatal(1, "replay_tb: %s:%0d: unknown operation %s", path, line_number, op);
      end
    end
    $fclose(file);
    if (!counting || reads == reads_start) $fatal(1, "replay_tb: %s counts no read", path);
    #(PERIOD_NS);
    model.print_parameters();
    $display("stream_cycles = %0d", cycles);
    $display("counted_reads = %0d", reads - reads_start);
    $display("counted_miss_columns = %0d", miss_columns - miss_start);
    $display("counted_dout_transitions = %0d", dout_transitions - dout_start);
    $display("counted_flips = %0d", flips - flips_start);
    $display("counted_energy_pj = %.9f", energy_pj - energy_start);
    $display("access_ns = %.6f", access_ns);
    $finish;
  end

endmodule
