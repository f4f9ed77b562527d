module delta_sigma (
  input  logic        clock,
  input  logic        rstb,
  input  logic        enable,
  input  logic [4:0]  integer_part,
  input  logic [19:0] fraction,
  output logic [19:0] lag,
  output logic [4:0]  ratio
);

  logic        carry;
  logic [20:0] difference;

  // the accumulator counts down, so it holds the lag of the divider edge behind the ideal one
  assign difference = {1'b0, lag} - {1'b0, fraction};
  assign ratio = integer_part + {4'b0, carry};

  always_ff @(negedge clock or negedge rstb)
    if (!rstb) begin
      lag <= '0;
      carry <= 1'b0;
    end else if (enable) begin
      lag <= difference[19:0];
      carry <= difference[20];
    end else begin
      carry <= 1'b0;
    end

endmodule
