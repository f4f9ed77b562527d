module lock_detector #(
  parameter int WIDTH = 9
) (
  input  logic             clock,
  input  logic             rstb,
  input  logic             enable,
  input  logic [WIDTH-1:0] position,
  input  logic             vlow,
  input  logic             vhigh,
  output logic             lock,
  output logic             loss,
  output logic             rail_low,
  output logic             rail_high
);

  localparam logic [WIDTH-1:0] EXPECTED = WIDTH'(64);

  logic             busy;
  logic             done;
  logic             start;
  logic [WIDTH-1:0] count;
  logic [1:0]       agreed;
  logic             any_rail;
  logic             all_low;
  logic             all_high;
  logic             near;
  logic             far;

  assign start = enable & ~busy;

  window_counter #(.WIDTH(WIDTH)) window (
    .clock, .rstb, .clear(~enable), .start, .long_window(1'b1), .position, .busy, .done, .count
  );

  // in lock the divider runs at the reference, so a 64-cycle window counts 64 edges give or take one
  assign near = count >= EXPECTED - 1'b1 && count <= EXPECTED + 1'b1;
  assign far = !near;

  always_ff @(posedge clock)
    if (!rstb) begin
      agreed <= '0;
      any_rail <= 1'b0;
      all_low <= 1'b0;
      all_high <= 1'b0;
      lock <= 1'b0;
      loss <= 1'b0;
      rail_low <= 1'b0;
      rail_high <= 1'b0;
    end else begin
      loss <= 1'b0;
      rail_low <= 1'b0;
      rail_high <= 1'b0;

      // comparators over the window
      if (start) begin
        any_rail <= vlow | vhigh;
        all_low <= vlow;
        all_high <= vhigh;
      end else if (busy) begin
        any_rail <= any_rail | vlow | vhigh;
        all_low <= all_low & vlow;
        all_high <= all_high & vhigh;
      end

      // verdict at the end of each window
      if (!enable) begin
        agreed <= '0;
        lock <= 1'b0;
      end else if (done) begin
        rail_low <= all_low;
        rail_high <= all_high;
        if (near && !any_rail) begin
          if (agreed == 2'd3)
            lock <= 1'b1;
          else
            agreed <= agreed + 1'b1;
        end else begin
          agreed <= '0;
        end
        if (lock && (far || all_low || all_high)) begin
          lock <= 1'b0;
          loss <= 1'b1;
        end
      end
    end

endmodule
