module div_domain (
  input  logic        div1,
  input  logic        rstb,
  input  logic [4:0]  n_int,
  input  logic [19:0] frac,
  input  logic        dsm_en,
  input  logic        dwa_en,
  input  logic        swap_en,
  output logic [4:0]  ratio,
  output logic [31:0] sel,
  output logic        swap
);

  logic [19:0] lag;
  logic [19:0] start_lag;
  logic [4:0]  code;
  logic        carry;

  // every register moves on the falling edge of div1, when the box has closed
  delta_sigma modulator (
    .clock(div1), .rstb, .enable(dsm_en), .integer_part(n_int), .fraction(frac),
    .lag, .start_lag, .ratio
  );

  requantizer requantizer (
    .clock(div1), .rstb, .lag, .start_lag, .code, .carry
  );

  dwa_pointer dwa (
    .clock(div1), .rstb, .enable(dwa_en), .code, .carry, .sel
  );

  swap_lfsr lfsr (
    .clock(div1), .rstb, .enable(swap_en), .swap
  );

endmodule
