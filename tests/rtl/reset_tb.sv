`timescale 1ns / 1ps

module reset_tb;

  logic        ref_clock, rstb, div1, vlow, vhigh, calsign_i, calsign_p, reg_write;
  logic [2:0]  reg_address;
  logic [31:0] reg_write_data;
  logic [31:0] reg_read_data;
  logic        bias_en, hold, preset, cal, kick, swap, lock, loss_of_lock, no_band, search_done;
  logic [2:0]  band;
  logic [3:0]  trim;
  logic [4:0]  preset_tap;
  logic [9:0]  pumptrim_i, pumptrim_p;
  logic [4:0]  ratio;
  logic [31:0] sel;

  cpll_ctrl dut (.*);

  localparam int ADDRESSES = 8;
  localparam int READ_BITS = 32 * ADDRESSES;
  localparam int BITS = READ_BITS + 1 + 1 + 1 + 5 + 1 + 1 + 3 + 4 + 10 + 10 + 5 + 32 + 1 + 1 + 1 + 1 + 1;

  logic [BITS-1:0] unknown;
  logic [32:0]     div_outputs;
  int              checks;

  // every output, with the register read port at each address
  task automatic look;
    logic [BITS-1:0] word;
    for (int a = 0; a < ADDRESSES; a++) begin
      reg_address = 3'(a);
      #0.1;
      word[32*a +: 32] = reg_read_data;
    end
    word[BITS-1:READ_BITS] = {bias_en, hold, preset, preset_tap, cal, kick, band, trim, pumptrim_i, pumptrim_p, ratio, sel, swap,
                              lock, loss_of_lock, no_band, search_done};
    for (int i = 0; i < BITS; i++)
      if (word[i] === 1'bx || word[i] === 1'bz)
        unknown[i] = 1'b1;
    checks++;
  endtask

  initial begin
    unknown = '0;
    checks = 0;
    {ref_clock, div1, vlow, vhigh, calsign_i, calsign_p, reg_write} = '0;
    reg_write_data = '0;
    reg_address = '0;
    rstb = 1'b1;
    #5 rstb = 1'b0;

    // the div domain resets at once, the ref domain on the first rising edge of ref_clock
    #1 div_outputs = {sel, swap};
    for (int i = 0; i < 33; i++)
      if (div_outputs[i] === 1'bx || div_outputs[i] === 1'bz)
        unknown[READ_BITS + 4 + i] = 1'b1;

    // clocks run while reset is held, then after it is released
    repeat (4) begin
      #2 ref_clock = 1'b1;
      div1 = 1'b1;
      #2 ref_clock = 1'b0;
      div1 = 1'b0;
      look();
    end
    rstb = 1'b1;
    repeat (20) begin
      #2 ref_clock = 1'b1;
      div1 = 1'b1;
      #2 ref_clock = 1'b0;
      div1 = 1'b0;
      look();
    end

    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
