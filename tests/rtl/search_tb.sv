`timescale 1ns / 1ps

module search_tb;

  logic        clock, rstb, start;
  logic [4:0]  n_int;
  logic [19:0] frac;
  logic [8:0]  position = '0;
  logic [2:0]  band;
  logic [8:0]  kept_count;
  logic        busy, done;

  band_search dut (
    .clock, .rstb, .start, .abort(1'b0), .n_int, .frac, .position, .band, .kept_count, .busy, .done
  );

  `include "stimulus_files.svh"

  int fields;
  int v_n, v_frac;
  int rates [8];
  int accumulated = 0;
  bit finished;
  string trials;

  always #2 clock = ~clock;

  // the edge position rises by the band's rate in 64ths of an edge a cycle, from the reset's first edge on
  always_ff @(posedge clock)
    if (rstb) begin
      accumulated <= accumulated + rates[band];
      position <= 9'(accumulated / 64);
    end

  // band and count of every window, in order
  always @(posedge clock)
    if (dut.window_done)
      trials = $sformatf("%s %0d %0d", trials, band, dut.count);

  initial begin
    open_files();
    clock = 1'b0;
    rstb = 1'b0;
    start = 1'b0;
    n_int = '0;
    frac = '0;
    foreach (rates[b])
      rates[b] = 0;
    finished = 1'b0;
    #5 rstb = 1'b1;

    while (!finished) begin
      fields = $fscanf(stimulus, "%d %d %d %d %d %d %d %d %d %d\n", v_n, v_frac, rates[0], rates[1], rates[2],
                       rates[3], rates[4], rates[5], rates[6], rates[7]);
      if (fields != 10) begin
        finished = 1'b1;
      end else begin
        n_int = 5'(v_n);
        frac = 20'(v_frac);
        trials = "";
        @(negedge clock) start = 1'b1;
        @(negedge clock) start = 1'b0;
        while (!done)
          @(negedge clock);
        write_response($sformatf("%0d %0d%s", band, kept_count, trials));
      end
    end

    close_files();
  end

endmodule
