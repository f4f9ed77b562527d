module requantizer (
  input  logic        clock,
  input  logic        rstb,
  input  logic [19:0] lag,
  input  logic [19:0] start_lag,
  output logic [4:0]  code,
  output logic        carry
);

  logic [14:0] residue;
  logic [15:0] total;
  logic        started;

  // the first update reads the modulator's start lag, and with the residue at 0 its lower bits give no carry
  assign code = started ? lag[19:15] : start_lag[19:15];
  assign total = {1'b0, residue} + {1'b0, lag[14:0]};
  assign carry = started & total[15];

  always_ff @(negedge clock or negedge rstb)
    if (!rstb) begin
      started <= 1'b0;
      residue <= '0;
    end else begin
      started <= 1'b1;
      residue <= started ? total[14:0] : start_lag[14:0];
    end

endmodule
