module dwa_pointer (
  input  logic        clock,
  input  logic        rstb,
  input  logic        enable,
  input  logic [4:0]  code,
  input  logic        carry,
  output logic [31:0] sel
);

  logic [4:0]  pointer;
  logic [4:0]  start;
  logic [5:0]  units;
  logic [31:0] thermometer;
  logic [31:0] rotated;

  assign units = {1'b0, code} + {5'b0, carry};
  assign start = enable ? pointer : 5'd0;

  always_comb
    for (int i = 0; i < 32; i++)
      thermometer[i] = 6'(i) < units;

  // rotate left by start, so the run of units begins at the pointer and wraps past unit 31
  assign rotated = (thermometer << start) | (thermometer >> (6'd32 - {1'b0, start}));

  always_ff @(negedge clock or negedge rstb)
    if (!rstb) begin
      pointer <= '0;
      sel <= '0;
    end else begin
      sel <= rotated;
      if (enable)
        pointer <= pointer + units[4:0];
    end

endmodule
