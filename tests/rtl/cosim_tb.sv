`timescale 1ns / 1ps

module cosim_tb;

  logic        div1;
  logic        rstb;
  logic [4:0]  n_int;
  logic [19:0] frac;
  logic        dsm_en, dwa_en, swap_en;
  logic [2:0]  band;
  logic [3:0]  trim;
  logic        preset, hold, cal, kick, calsign_i, calsign_p;
  logic [9:0]  pumptrim_i, pumptrim_p;
  logic [31:0] sel_out;
  logic [16:0] code_out;
  logic [19:0] pumptrim_out;

  cpll_cosim dut (
    .div_in({div1, rstb, n_int, frac, dsm_en, dwa_en, swap_en, calsign_i, calsign_p}),
    .config_in({band, trim, preset, hold, cal, kick, pumptrim_i, pumptrim_p}),
    .sel_out,
    .code_out,
    .pumptrim_out
  );

  `include "stimulus_files.svh"

  int fields, unknowns;
  bit done;
  /* verilator lint_off UNUSEDSIGNAL */
  int v_rstb, v_n_int, v_frac, v_dsm, v_dwa, v_swap, v_band, v_trim, v_preset, v_hold, v_cal, v_kick, v_pumptrim_i,
      v_pumptrim_p, v_calsign_i, v_calsign_p;
  /* verilator lint_on UNUSEDSIGNAL */

  // one stimulus line is one divider edge: outputs are read while div1 is low, then div1 pulses
  initial begin
    open_files();
    unknowns = 0;
    div1 = 1'b0;
    rstb = 1'b0;

    // release 5.046 of Verilator loses the counts when a loop with delays is left by break, so a flag ends it
    done = 1'b0;
    while (!done) begin
      fields = $fscanf(stimulus, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d\n", v_rstb, v_n_int, v_frac,
                       v_dsm, v_dwa, v_swap, v_band, v_trim, v_preset, v_hold, v_cal, v_kick, v_pumptrim_i,
                       v_pumptrim_p, v_calsign_i, v_calsign_p);
      if (fields != 16) begin
        done = 1'b1;
      end else begin
        rstb = 1'(v_rstb);
        n_int = 5'(v_n_int);
        frac = 20'(v_frac);
        {dsm_en, dwa_en, swap_en} = {1'(v_dsm), 1'(v_dwa), 1'(v_swap)};
        {band, trim, preset, hold} = {3'(v_band), 4'(v_trim), 1'(v_preset), 1'(v_hold)};
        {cal, kick, pumptrim_i, pumptrim_p} = {1'(v_cal), 1'(v_kick), 10'(v_pumptrim_i), 10'(v_pumptrim_p)};
        {calsign_i, calsign_p} = {1'(v_calsign_i), 1'(v_calsign_p)};

        #1;
        // Icarus 13 gives $isunknown of a concatenation as 1, so the reduction is used instead
        if ((^{sel_out, code_out, pumptrim_out}) === 1'bx)
          unknowns++;
        write_response($sformatf("%h %h %h", sel_out, code_out, pumptrim_out));

        #1 div1 = 1'b1;
        #2 div1 = 1'b0;
        #1;
      end
    end

    close_files($sformatf(" unknowns %0d", unknowns));
  end

endmodule
