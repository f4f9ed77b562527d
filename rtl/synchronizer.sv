module synchronizer #(
  parameter int              WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             clock,
  input  logic             rstb,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] first;

  always_ff @(posedge clock)
    if (!rstb) begin
      first <= RESET;
      q <= RESET;
    end else begin
      first <= d;
      q <= first;
    end

endmodule
