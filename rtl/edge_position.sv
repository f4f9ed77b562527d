module edge_position #(
  parameter int WIDTH = 9
) (
  input  logic             clock,
  input  logic             rstb,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] position
);

  logic [WIDTH-1:0] gray_sync;

  synchronizer #(.WIDTH(WIDTH)) sync (.clock, .rstb, .d(gray), .q(gray_sync));

  for (genvar i = 0; i < WIDTH; i++) begin : binary
    assign position[i] = ^(gray_sync >> i);
  end

endmodule
