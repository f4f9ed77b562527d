module cpll_ctrl #(
  // band 0 in the lowest nibble, each code centring its band on 20 mhz over tt, ss and ff in the model
  parameter logic [31:0] TRIM_DEFAULT = 32'h8776_6543,
  parameter int          BIAS_CYCLES = 12,
  parameter int          SWITCH_CYCLES = 8,
  parameter int          SETTLE_CYCLES = 100
) (
  input  logic        ref_clock,
  input  logic        rstb,
  input  logic        reg_write,
  input  logic [1:0]  reg_address,
  input  logic [31:0] reg_write_data,
  output logic [31:0] reg_read_data,
  input  logic        vlow,
  input  logic        vhigh,
  input  logic        div1,
  output logic        bias_en,
  output logic        hold,
  output logic        preset,
  output logic [2:0]  band,
  output logic [3:0]  trim,
  output logic [4:0]  ratio,
  output logic [31:0] sel,
  output logic        swap,
  output logic        lock,
  output logic        loss_of_lock,
  output logic        no_band,
  output logic        search_done
);

  localparam int WIDTH = 9;

  logic              run, dsm_en, dwa_en, swap_en, override_en;
  logic [2:0]        override_band;
  logic [4:0]        n_int;
  logic [19:0]       frac;
  logic [31:0]       trim_table;
  logic              vlow_sync, vhigh_sync;
  logic [WIDTH-1:0]  gray, position;
  logic [2:0]        search_band;
  logic              search_start, search_finished;
  logic              track, detected, loss, rail_low, rail_high;
  logic              div_hold;
  logic              count_rstb, div_rstb;
  logic [4:0]        n_div;
  logic [19:0]       frac_div;
  logic              dsm_div, dwa_div, swap_div;

  control_registers #(.TRIM_DEFAULT(TRIM_DEFAULT)) registers (
    .clock(ref_clock), .rstb, .write(reg_write), .address(reg_address), .write_data(reg_write_data),
    .read_data(reg_read_data), .run, .dsm_en, .dwa_en, .swap_en, .override_en, .override_band,
    .n_int, .frac, .trim_table, .band, .lock, .loss_of_lock, .no_band, .searched(search_done)
  );

  // comparators
  synchronizer #(.WIDTH(2)) comparators (
    .clock(ref_clock), .rstb, .d({vlow, vhigh}), .q({vlow_sync, vhigh_sync})
  );

  // divider edges, counted in the div domain and read in the ref domain
  reset_synchronizer count_reset (.clock(div1), .arstb(rstb), .rstb(count_rstb));

  edge_counter #(.WIDTH(WIDTH)) edges (.clock(div1), .rstb(count_rstb), .gray);

  edge_position #(.WIDTH(WIDTH)) edge_sync (.clock(ref_clock), .rstb, .gray, .position);

  band_search #(.SWITCH_CYCLES(SWITCH_CYCLES), .WIDTH(WIDTH)) search (
    .clock(ref_clock), .rstb, .start(search_start), .abort(~run), .n_int, .frac, .position,
    .band(search_band), .done(search_finished)
  );

  lock_detector #(.WIDTH(WIDTH)) detector (
    .clock(ref_clock), .rstb, .enable(track), .position, .vlow(vlow_sync), .vhigh(vhigh_sync),
    .lock(detected), .loss, .rail_low, .rail_high
  );

  startup_sequencer #(
    .BIAS_CYCLES(BIAS_CYCLES), .SWITCH_CYCLES(SWITCH_CYCLES), .SETTLE_CYCLES(SETTLE_CYCLES)
  ) sequencer (
    .clock(ref_clock), .rstb, .run, .override_en, .override_band, .search_band,
    .search_done(search_finished), .lock(detected), .loss, .rail_low, .rail_high, .bias_en, .hold, .preset,
    .div_hold, .search_start, .track, .band, .searched(search_done), .no_band, .loss_of_lock
  );

  assign lock = detected;
  assign trim = trim_table[4*band +: 4];

  // configuration is copied only while the div domain is held in reset, so it never changes under div1
  always_ff @(posedge ref_clock or negedge rstb)
    if (!rstb)
      {n_div, frac_div, dsm_div, dwa_div, swap_div} <= {5'd14, 20'b0, 3'b111};
    else if (div_hold)
      {n_div, frac_div, dsm_div, dwa_div, swap_div} <= {n_int, frac, dsm_en, dwa_en, swap_en};

  reset_synchronizer div_reset (.clock(div1), .arstb(rstb & ~div_hold), .rstb(div_rstb));

  div_domain logic_div (
    .div1, .rstb(div_rstb), .n_int(n_div), .frac(frac_div), .dsm_en(dsm_div), .dwa_en(dwa_div),
    .swap_en(swap_div), .ratio, .sel, .swap
  );

endmodule
