module reset_synchronizer (
  input  logic clock,
  input  logic arstb,
  output logic rstb
);

  logic first;

  // asserts at once, releases on the second falling edge, as the div domain's registers move
  always_ff @(negedge clock or negedge arstb)
    if (!arstb) begin
      first <= 1'b0;
      rstb <= 1'b0;
    end else begin
      first <= 1'b1;
      rstb <= first;
    end

endmodule
