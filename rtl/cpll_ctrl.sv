module cpll_ctrl #(
  // band 0 in the lowest nibble, each code centring its band on 20 mhz over tt, ss and ff in the model
  parameter logic [31:0] TRIM_DEFAULT = 32'h8776_6543,
  // wanted d/n0 of the kick count, 8 fraction bits (0.49)
  parameter logic [9:0]  KP_TARGET_DEFAULT = 10'd125,
  parameter int          BIAS_CYCLES = 12,
  parameter int          SWITCH_CYCLES = 8,
  parameter int          SETTLE_CYCLES = 100,
  parameter int          PRESET_CYCLES = 16
) (
  input  logic        ref_clock,
  input  logic        rstb,
  input  logic        reg_write,
  input  logic [2:0]  reg_address,
  input  logic [31:0] reg_write_data,
  output logic [31:0] reg_read_data,
  input  logic        vlow,
  input  logic        vhigh,
  input  logic        calsign_i,
  input  logic        calsign_p,
  input  logic        div1,
  output logic        bias_en,
  output logic        hold,
  output logic        preset,
  output logic [4:0]  preset_tap,
  output logic        cal,
  output logic        kick,
  output logic [2:0]  band,
  output logic [3:0]  trim,
  output logic [9:0]  pumptrim_i,
  output logic [9:0]  pumptrim_p,
  output logic [4:0]  ratio,
  output logic [31:0] sel,
  output logic        swap,
  output logic        lock,
  output logic        loss_of_lock,
  output logic        no_band,
  output logic        search_done
);

  localparam int WIDTH = 9;
  // divide ratio of the search's and the kick's counts
  localparam int COUNT_RATIO = 10;

  logic              ref_rstb;
  logic              run, dsm_en, dwa_en, swap_en, override_en, pump_override, trim_override;
  logic [2:0]        override_band;
  logic [4:0]        n_int;
  logic [19:0]       frac;
  logic [31:0]       trim_table;
  logic [9:0]        kp_target;
  logic              latch;
  logic [4:0]        n_run;
  logic [19:0]       frac_run;
  logic              dsm_run, dwa_run, swap_run, override_run, pump_override_run, trim_override_run;
  logic [2:0]        override_band_run;
  logic              vlow_sync, vhigh_sync, calsign_i_sync, calsign_p_sync;
  logic [WIDTH-1:0]  gray, position;
  logic [2:0]        search_band;
  logic [WIDTH-1:0]  search_count;
  logic              search_start, search_busy, search_finished;
  logic              pump_start, pump_busy, pump_load, pumpcal_fail_i, pumpcal_fail_p;
  logic [9:0]        pump_load_i, pump_load_p;
  logic              bandwidth_start, bandwidth_busy, counting, trim_write, bwcal_fail;
  logic [3:0]        trim_code;
  logic [WIDTH-1:0]  count_low, count_high;
  logic              track, detected, loss, rail_low, rail_high;
  logic              stepping;
  logic [2:0]        tap, tap_choice;
  logic [WIDTH-1:0]  tap_count;
  logic              div_hold;
  logic              count_rstb, div_rstb;
  logic [4:0]        n_div;
  logic [19:0]       frac_div;
  logic              dsm_div, dwa_div, swap_div;

  reset_synchronizer #(.FALLING(1'b0)) ref_reset (.clock(ref_clock), .arstb(rstb), .rstb(ref_rstb));

  control_registers #(.TRIM_DEFAULT(TRIM_DEFAULT), .KP_TARGET_DEFAULT(KP_TARGET_DEFAULT), .WIDTH(WIDTH)) registers (
    .clock(ref_clock), .rstb(ref_rstb), .write(reg_write), .address(reg_address), .write_data(reg_write_data),
    .read_data(reg_read_data), .run, .dsm_en, .dwa_en, .swap_en, .override_en, .override_band, .pump_override,
    .trim_override, .n_int, .frac, .trim_table, .pumptrim_i, .pumptrim_p, .kp_target, .pump_load, .pump_load_i,
    .pump_load_p, .trim_write, .trim_code, .band, .lock, .loss_of_lock, .no_band, .searched(search_done),
    .pumpcal_fail_i, .pumpcal_fail_p, .bwcal_fail, .count_low, .count_high
  );

  // configuration of one sequence, taken when it starts
  always_ff @(posedge ref_clock)
    if (!ref_rstb) begin
      {n_run, frac_run} <= {5'd14, 20'b0};
      {dsm_run, dwa_run, swap_run} <= 3'b111;
      {override_run, override_band_run, pump_override_run, trim_override_run} <= '0;
    end else if (latch) begin
      {n_run, frac_run} <= {n_int, frac};
      {dsm_run, dwa_run, swap_run} <= {dsm_en, dwa_en, swap_en};
      {override_run, override_band_run, pump_override_run, trim_override_run} <=
        {override_en, override_band, pump_override, trim_override};
    end

  // comparators
  synchronizer #(.WIDTH(2)) comparators (
    .clock(ref_clock), .rstb(ref_rstb), .d({vlow, vhigh}), .q({vlow_sync, vhigh_sync})
  );

  synchronizer #(.WIDTH(2)) calsigns (
    .clock(ref_clock), .rstb(ref_rstb), .d({calsign_i, calsign_p}), .q({calsign_i_sync, calsign_p_sync})
  );

  // divider edges, counted in the div domain and read in the ref domain
  reset_synchronizer count_reset (.clock(div1), .arstb(rstb), .rstb(count_rstb));

  edge_counter #(.WIDTH(WIDTH)) edges (.clock(div1), .rstb(count_rstb), .gray);

  edge_position #(.WIDTH(WIDTH)) edge_sync (.clock(ref_clock), .rstb(ref_rstb), .gray, .position);

  band_search #(.SWITCH_CYCLES(SWITCH_CYCLES), .WIDTH(WIDTH), .COUNT_RATIO(COUNT_RATIO)) search (
    .clock(ref_clock), .rstb(ref_rstb), .start(search_start), .abort(~run), .n_int(n_run), .frac(frac_run),
    .position, .band(search_band), .kept_count(search_count), .busy(search_busy), .done(search_finished)
  );

  pump_calibration pumps (
    .clock(ref_clock), .rstb(ref_rstb), .start(pump_start), .abort(~run), .code_i(pumptrim_i),
    .code_p(pumptrim_p), .calsign_i(calsign_i_sync), .calsign_p(calsign_p_sync), .busy(pump_busy), .cal,
    .load(pump_load), .load_i(pump_load_i), .load_p(pump_load_p), .fail_i(pumpcal_fail_i),
    .fail_p(pumpcal_fail_p)
  );

  bandwidth_calibration #(.SWITCH_CYCLES(SWITCH_CYCLES), .WIDTH(WIDTH)) bandwidth (
    .clock(ref_clock), .rstb(ref_rstb), .start(bandwidth_start), .abort(~run), .use_search(!override_run && !stepping),
    .search_count, .position, .kp_target, .present(trim), .busy(bandwidth_busy), .counting, .kick, .write(trim_write), .code(trim_code),
    .fail(bwcal_fail), .count_low, .count_high
  );

  lock_detector #(.WIDTH(WIDTH)) detector (
    .clock(ref_clock), .rstb(ref_rstb), .enable(track), .position, .vlow(vlow_sync), .vhigh(vhigh_sync),
    .lock(detected), .loss, .rail_low, .rail_high
  );

  // preset tap from the band's 64-cycle count without kick, the search's where no bandwidth count follows
  assign tap_count = trim_override_run ? search_count : count_low;

  preset_tap #(.WIDTH(WIDTH), .COUNT_RATIO(COUNT_RATIO)) tap_select (
    .count(tap_count), .n_int(n_run), .frac(frac_run), .tap(tap_choice)
  );

  startup_sequencer #(
    .BIAS_CYCLES(BIAS_CYCLES), .SWITCH_CYCLES(SWITCH_CYCLES), .SETTLE_CYCLES(SETTLE_CYCLES),
    .PRESET_CYCLES(PRESET_CYCLES)
  ) sequencer (
    .clock(ref_clock), .rstb(ref_rstb), .run, .override_en(override_run), .override_band(override_band_run),
    .pump_override(pump_override_run), .trim_override(trim_override_run), .search_band,
    .search_done(search_finished), .pump_busy, .bandwidth_busy, .lock(detected), .loss, .rail_low, .rail_high,
    .tap_choice, .latch, .bias_en, .hold, .preset, .div_hold, .search_start, .pump_start, .bandwidth_start,
    .stepping, .track, .band, .tap, .searched(search_done), .no_band, .loss_of_lock
  );

  assign lock = detected;
  assign trim = trim_table[4*band +: 4];
  // one tap switch at a time, and none without preset
  assign preset_tap = preset ? 5'(1) << tap : 5'd0;

  // configuration is copied only while the div domain is held in reset, so it never changes under div1, and
  // the ratio stays at COUNT_RATIO from the search's first count to the end of the kick window. the fraction
  // is cleared for the counts, because the held modulator adds its first carry to the ratio
  always_ff @(posedge ref_clock)
    if (!ref_rstb)
      {n_div, frac_div, dsm_div, dwa_div, swap_div} <= {5'd14, 20'b0, 3'b111};
    else if (div_hold)
      {n_div, frac_div, dsm_div, dwa_div, swap_div} <=
        {search_busy || counting ? {5'(COUNT_RATIO), 20'b0} : {n_run, frac_run}, dsm_run, dwa_run, swap_run};

  reset_synchronizer div_reset (.clock(div1), .arstb(rstb & ~div_hold), .rstb(div_rstb));

  div_domain logic_div (
    .div1, .rstb(div_rstb), .n_int(n_div), .frac(frac_div), .dsm_en(dsm_div), .dwa_en(dwa_div),
    .swap_en(swap_div), .ratio, .sel, .swap
  );

endmodule
