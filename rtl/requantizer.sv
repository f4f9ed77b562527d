module requantizer (
  input  logic        clock,
  input  logic        rstb,
  input  logic [19:0] lag,
  output logic [4:0]  code,
  output logic        carry
);

  logic [14:0] residue;
  logic [15:0] total;

  assign code = lag[19:15];
  assign total = {1'b0, residue} + {1'b0, lag[14:0]};
  assign carry = total[15];

  always_ff @(negedge clock or negedge rstb)
    if (!rstb)
      residue <= '0;
    else
      residue <= total[14:0];

endmodule
