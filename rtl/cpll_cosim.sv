module cpll_cosim (
  input  logic [29:0] div_in,
  input  logic [8:0]  config_in,
  output logic [31:0] sel_out,
  output logic [14:0] code_out
);

  logic        div1, rstb, dsm_en, dwa_en, swap_en;
  logic [4:0]  n_int;
  logic [19:0] frac;
  logic [4:0]  ratio;
  logic        swap;

  // d_cosim passes no vector wider than 32 bits correctly, so the ports are split in two pairs
  assign {div1, rstb, n_int, frac, dsm_en, dwa_en, swap_en} = div_in;

  div_domain logic_div (
    .div1, .rstb, .n_int, .frac, .dsm_en, .dwa_en, .swap_en, .ratio, .sel(sel_out), .swap
  );

  assign code_out = {ratio, swap, config_in};

endmodule
