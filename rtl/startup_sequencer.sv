module startup_sequencer #(
  parameter int BIAS_CYCLES = 12,
  parameter int SWITCH_CYCLES = 8,
  parameter int SETTLE_CYCLES = 100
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
  output logic        latch,
  output logic        bias_en,
  output logic        hold,
  output logic        preset,
  output logic        div_hold,
  output logic        search_start,
  output logic        pump_start,
  output logic        bandwidth_start,
  output logic        track,
  output logic [2:0]  band,
  output logic        searched,
  output logic        no_band,
  output logic        loss_of_lock
);

  localparam int TIMER_BITS = $clog2(SETTLE_CYCLES + BIAS_CYCLES + SWITCH_CYCLES + 1);

  typedef enum logic [2:0] {IDLE, BIAS, SEARCH, BANDWIDTH, PRESET, SETTLE, TRACK, STOPPED} state_t;
  typedef enum logic [1:0] {NONE, UP, DOWN} step_t;

  state_t                state;
  step_t                 last_step;
  logic [TIMER_BITS-1:0] timer;
  logic                  found;

  // the top takes the configuration on this cycle's edge and keeps it for the whole sequence
  assign latch = state == IDLE && run;
  assign track = state == TRACK;
  assign found = (searched || search_done) && timer == '0 && !pump_busy;
  // the bandwidth count starts on the edge that ends the search, together with the kept band
  assign bandwidth_start = run && state == SEARCH && found && !trim_override;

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
                state <= SETTLE;
                timer <= TIMER_BITS'(SETTLE_CYCLES - 1);
                hold <= 1'b0;
                preset <= 1'b0;
                div_hold <= 1'b0;
              end else begin
                state <= BANDWIDTH;
              end
            end
          end

          // hold, preset and the div domain's reset are released together
          BANDWIDTH:
            if (!bandwidth_busy) begin
              state <= SETTLE;
              timer <= TIMER_BITS'(SETTLE_CYCLES - 1);
              hold <= 1'b0;
              preset <= 1'b0;
              div_hold <= 1'b0;
            end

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
                state <= PRESET;
                timer <= TIMER_BITS'(SWITCH_CYCLES - 1);
                hold <= 1'b1;
                preset <= 1'b1;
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
