`timescale 1ns / 1ps

module bandwidth_tb;

  logic       clock, rstb, start, use_search;
  logic [8:0] position = '0;
  logic [8:0] search_count;
  logic [9:0] kp_target;
  logic [3:0] present;
  logic       busy, counting, kick, write, fail;
  logic [3:0] code;
  logic [8:0] count_low, count_high;

  bandwidth_calibration dut (
    .clock, .rstb, .start, .abort(1'b0), .use_search, .search_count, .position, .kp_target, .present, .busy,
    .counting, .kick, .write, .code, .fail, .count_low, .count_high
  );

  `include "stimulus_files.svh"

  int fields;
  int low_rate, high_rate, v_present, v_kp, v_search;
  int accumulated = 0;
  bit done;
  logic [3:0] written;

  always #2 clock = ~clock;

  // the edge position rises by the rate in 64ths of an edge a cycle, so every 64-cycle window counts it exactly
  always_ff @(posedge clock) begin
    accumulated <= accumulated + (kick ? high_rate : low_rate);
    position <= 9'(accumulated / 64);
  end

  always_ff @(posedge clock)
    if (write)
      written <= code;

  initial begin
    open_files();
    clock = 1'b0;
    rstb = 1'b0;
    start = 1'b0;
    use_search = 1'b0;
    search_count = '0;
    done = 1'b0;
    #5 rstb = 1'b1;

    while (!done) begin
      // with n0 given as the search's count only the kick window runs
      fields = $fscanf(stimulus, "%d %d %d %d %d\n", low_rate, high_rate, v_present, v_kp, v_search);
      if (fields != 5) begin
        done = 1'b1;
      end else begin
        present = 4'(v_present);
        kp_target = 10'(v_kp);
        use_search = v_search != 0;
        search_count = 9'(low_rate);
        // the position stands without kick, so a window counted without kick in this mode shows
        if (use_search)
          low_rate = 0;
        written = 4'hx;
        @(negedge clock) start = 1'b1;
        @(negedge clock) start = 1'b0;
        while (busy)
          @(negedge clock);
        @(negedge clock);
        write_response($sformatf("%0d %0d %0d %0d", written, fail, count_low, count_high));
      end
    end

    close_files();
  end

endmodule
