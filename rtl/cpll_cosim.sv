module cpll_cosim (
  input  logic [31:0] div_in,
  input  logic [30:0] config_in,
  output logic [31:0] sel_out,
  output logic [16:0] code_out,
  output logic [19:0] pumptrim_out
);

  logic        div1, rstb, dsm_en, dwa_en, swap_en;
  logic [4:0]  n_int;
  logic [19:0] frac;
  logic [4:0]  ratio;
  logic        swap;
  logic [8:0]  block_config;
  logic        cal, kick;
  logic [9:0]  pumptrim_i, pumptrim_p;
  // the comparators' signs have no user in the div domain; they are carried so that the deck wires them
  /* verilator lint_off UNUSEDSIGNAL */
  logic        calsign_i, calsign_p;
  /* verilator lint_on UNUSEDSIGNAL */

  // d_cosim passes no vector wider than 32 bits correctly, so the ports are split
  assign {div1, rstb, n_int, frac, dsm_en, dwa_en, swap_en, calsign_i, calsign_p} = div_in;
  assign {block_config, cal, kick, pumptrim_i, pumptrim_p} = config_in;

  div_domain logic_div (
    .div1, .rstb, .n_int, .frac, .dsm_en, .dwa_en, .swap_en, .ratio, .sel(sel_out), .swap
  );

  assign code_out = {ratio, swap, block_config, cal, kick};
  assign pumptrim_out = {pumptrim_i, pumptrim_p};

endmodule
