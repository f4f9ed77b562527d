module reset_synchronizer #(
  parameter bit FALLING = 1'b1
) (
  input  logic clock,
  input  logic arstb,
  output logic rstb
);

  logic sample_clock;
  logic first;

  // the inversion folds into the flops as a falling-edge clock, so no inverter is left on the clock
  assign sample_clock = FALLING ? ~clock : clock;

  // asserts at once and releases on the second clock edge, falling in the div domain as its registers move
  always_ff @(posedge sample_clock or negedge arstb)
    if (!arstb) begin
      first <= 1'b0;
      rstb <= 1'b0;
    end else begin
      first <= 1'b1;
      rstb <= first;
    end

endmodule
