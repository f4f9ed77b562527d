module edge_counter #(
  parameter int WIDTH = 9
) (
  input  logic             clock,
  input  logic             rstb,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] following;

  assign following = count + 1'b1;

  // gray code, so the ref domain's sample is off by at most one edge
  always_ff @(negedge clock or negedge rstb)
    if (!rstb) begin
      count <= '0;
      gray <= '0;
    end else begin
      count <= following;
      gray <= following ^ (following >> 1);
    end

endmodule
