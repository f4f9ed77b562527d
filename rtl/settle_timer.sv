module settle_timer #(
  parameter int CYCLES = 9
) (
  input  logic clock,
  input  logic rstb,
  input  logic settling,
  output logic settled
);

  localparam int BITS = $clog2(CYCLES + 1);

  logic [BITS-1:0] remaining;

  assign settled = settling && remaining == '0;

  // reloaded in every cycle outside the settle state, so each entry waits the full CYCLES
  always_ff @(posedge clock)
    if (!rstb)
      remaining <= '0;
    else if (!settling)
      remaining <= BITS'(CYCLES);
    else if (remaining != '0)
      remaining <= remaining - 1'b1;

endmodule
