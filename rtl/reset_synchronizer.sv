module reset_synchronizer #(
  parameter bit FALLING = 1'b1
) (
  input  logic clock,
  input  logic arstb,
  output logic rstb
);

  logic first;

  // asserts at once and releases on the second clock edge, falling in the div domain as its registers move
  if (FALLING) begin : falling
    always_ff @(negedge clock or negedge arstb)
      if (!arstb) begin
        first <= 1'b0;
        rstb <= 1'b0;
      end else begin
        first <= 1'b1;
        rstb <= first;
      end
  end else begin : rising
    always_ff @(posedge clock or negedge arstb)
      if (!arstb) begin
        first <= 1'b0;
        rstb <= 1'b0;
      end else begin
        first <= 1'b1;
        rstb <= first;
      end
  end

endmodule
