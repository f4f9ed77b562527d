module startup_sequencer #(
  parameter int BIAS_CYCLES = 12,
  parameter int SWITCH_CYCLES = 8,
  parameter int SETTLE_CYCLES = 100,
  parameter int PRESET_CYCLES = 16
) (
  input  logic        clock,
  input  logic        rstb,
  input  logic        run,
  input  logic        override_en,
  input  logic [2:0]  override_band,
  input  logic        pump_override,
  input  logic        trim_override,
  input  logic [2:0]  search_band,
  input  logic        search_done,
  input  logic        pump_busy,
  input  logic        bandwidth_busy,
  input  logic        lock,
  input  logic        loss,
  input  logic        rail_low,
  input  logic        rail_high,
  input  logic [2:0]  tap_choice,
  output logic        latch,
  output logic        bias_en,
  output logic        hold,
  output logic        preset,
  output logic        div_hold,
  output logic        search_start,
  output logic        pump_start,
  output logic        bandwidth_start,
  output logic        stepping,
  output logic        track,
  output logic [2:0]  band,
  output logic [2:0]  tap,
  output logic        searched,
  output logic        no_band,
  output logic        loss_of_lock
);

  localparam int TIMER_BITS = $clog2(SETTLE_CYCLES + BIAS_CYCLES + SWITCH_CYCLES + PRESET_CYCLES + 1);
  localparam logic [2:0] MIDDLE = 3'd2;

  typedef enum logic [3:0] {IDLE, BIAS, SEARCH, BANDWIDTH, PRESET, SETTLE, TRACK, STEP, STOPPED} state_t;
  typedef enum logic [1:0] {NONE, UP, DOWN} step_t;

  state_t                state;
  step_t                 last_step;
  logic [TIMER_BITS-1:0] timer;
  logic                  found;

  // the top takes the configuration on this cycle's edge and keeps it for the whole sequence
  assign latch = state == IDLE && run;
  assign track = state == TRACK;
  assign found = (searched || search_done) && timer == '0 && !pump_busy;
  assign stepping = state == STEP;
  // the bandwidth count starts on the edge that ends the search, together with the kept band, and after a
  // band step in track once the preset has pulled vci back from the rail
  assign bandwidth_start = run && !trim_override &&
                           ((state == SEARCH && found) || (state == STEP && timer == '0));

  always_ff @(posedge clock)
    if (!rstb) begin
      state <= IDLE;
      last_step <= NONE;
      timer <= '0;
      bias_en <= 1'b0;
      hold <= 1'b1;
      preset <= 1'b1;
      div_hold <= 1'b1;
      search_start <= 1'b0;
      pump_start <= 1'b0;
      band <= '0;
      tap <= MIDDLE;
      searched <= 1'b0;
      no_band <= 1'b0;
      loss_of_lock <= 1'b0;
    end else begin
      search_start <= 1'b0;
      pump_start <= 1'b0;
      if (track && loss)
        loss_of_lock <= 1'b1;
      if (track && lock)
        last_step <= NONE;

      if (!run) begin
        state <= IDLE;
        last_step <= NONE;
        bias_en <= 1'b0;
        hold <= 1'b1;
        preset <= 1'b1;
        div_hold <= 1'b1;
        tap <= MIDDLE;
        searched <= 1'b0;
        no_band <= 1'b0;
        loss_of_lock <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            state <= BIAS;
            timer <= TIMER_BITS'(BIAS_CYCLES - 1);
            bias_en <= 1'b1;
          end

          // the pump calibration runs beside the search, or beside the preset's wait with the band given
          BIAS:
            if (timer != '0) begin
              timer <= timer - 1'b1;
            end else begin
              state <= SEARCH;
              pump_start <= !pump_override;
              if (override_en) begin
                timer <= TIMER_BITS'(SWITCH_CYCLES - 1);
                band <= override_band;
                searched <= 1'b1;
              end else begin
                search_start <= 1'b1;
              end
            end

          SEARCH: begin
            if (!override_en)
              band <= search_band;
            if (search_done)
              searched <= 1'b1;
            if (timer != '0)
              timer <= timer - 1'b1;
            if (found) begin
              if (trim_override) begin
                // without a bandwidth count the search's long count of the kept band picks the tap
                state <= PRESET;
                timer <= TIMER_BITS'(PRESET_CYCLES - 1);
                if (!override_en)
                  tap <= tap_choice;
              end else begin
                state <= BANDWIDTH;
              end
            end
          end

          // every count is taken at the middle tap, and the tap for the band's own count follows the last
          BANDWIDTH:
            if (!bandwidth_busy) begin
              state <= PRESET;
              timer <= TIMER_BITS'(PRESET_CYCLES - 1);
              tap <= tap_choice;
            end

          STEP:
            if (timer != '0) begin
              timer <= timer - 1'b1;
            end else if (trim_override) begin
              state <= PRESET;
              timer <= TIMER_BITS'(PRESET_CYCLES - 1);
            end else begin
              state <= BANDWIDTH;
            end

          // hold, preset and the div domain's reset are released together
          PRESET:
            if (timer != '0) begin
              timer <= timer - 1'b1;
            end else begin
              state <= SETTLE;
              timer <= TIMER_BITS'(SETTLE_CYCLES - 1);
              hold <= 1'b0;
              preset <= 1'b0;
              div_hold <= 1'b0;
            end

          SETTLE:
            if (timer != '0)
              timer <= timer - 1'b1;
            else
              state <= TRACK;

          TRACK:
            // a rail steps the band once toward its side, unless that reverses the last step
            if (!override_en && (rail_high || rail_low)) begin
              if ((rail_high && (band == 3'd7 || last_step == DOWN)) ||
                  (rail_low && (band == 3'd0 || last_step == UP))) begin
                state <= STOPPED;
                no_band <= 1'b1;
              end else begin
                // the new band is counted again from the middle tap, for its trim and its own tap
                state <= STEP;
                timer <= TIMER_BITS'(PRESET_CYCLES - 1);
                hold <= 1'b1;
                preset <= 1'b1;
                div_hold <= 1'b1;
                tap <= MIDDLE;
                if (rail_high) begin
                  band <= band + 1'b1;
                  last_step <= UP;
                end else begin
                  band <= band - 1'b1;
                  last_step <= DOWN;
                end
              end
            end

          default: ;
        endcase
      end
    end

endmodule
