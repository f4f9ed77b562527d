module bandwidth_calibration #(
  parameter int SWITCH_CYCLES = 8,
  parameter int WIDTH = 9
) (
  input  logic             clock,
  input  logic             rstb,
  input  logic             start,
  input  logic             abort,
  input  logic             use_search,
  input  logic [WIDTH-1:0] search_count,
  input  logic [WIDTH-1:0] position,
  input  logic [9:0]       kp_target,
  input  logic [3:0]       present,
  output logic             busy,
  output logic             counting,
  output logic             kick,
  output logic             write,
  output logic [3:0]       code,
  output logic             fail,
  output logic [WIDTH-1:0] count_low,
  output logic [WIDTH-1:0] count_high
);

  // the wait starts on the edge that changes the kick, the ratio or the band, and a snapshot holds the
  // edge count of two cycles before, so each window opens SWITCH_CYCLES after its change
  localparam int SETTLE_WAIT = SWITCH_CYCLES + 1;
  localparam int CODES = 16;
  localparam logic [3:0] MIDDLE = 4'd8;
  // least response, in edges over a window, that is taken as a ring that follows the kick
  localparam logic [WIDTH-1:0] LEAST_SHIFT = WIDTH'(4);

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT, FINISH} state_t;

  state_t               state;
  logic                 active;
  logic [3:0]           best;

  logic                 window_start;
  logic                 window_done;
  logic [WIDTH-1:0]     count;
  logic [WIDTH-1:0]     response;
  logic [CODES-2:0]     higher;
  logic [3:0]           nearest;
  logic [WIDTH-1:0]     shift;
  logic                 no_response;
  logic [27:0]          predicted;
  logic [27:0]          target;
  logic [27:0]          error;
  logic                 failed;

  assign busy = start || (state != IDLE && state != FINISH);
  assign counting = start || active;
  assign write = state == FINISH && !abort;

  settle_timer #(.CYCLES(SETTLE_WAIT)) settle (.clock, .rstb, .settling(state == SETTLE), .settled(window_start));

  /* verilator lint_off PINCONNECTEMPTY */
  window_counter #(.WIDTH(WIDTH)) window (
    .clock, .rstb, .clear(abort), .start(window_start), .long_window(1'b1), .position,
    .busy(), .done(window_done), .count
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // kp_target n0 (30 + 2 c0), with kp_target's 8 fraction bits carried as a factor 256
  assign target = 28'(kp_target) * 28'(count_low) * (28'd30 + 28'(present) * 28'd2);

  // d (30 + 2c) rises with c, so code c + 1 beats c exactly where d (31 + 2c) lies below the target, and the
  // number of such codes is the nearest code, the lower one on a tie (for d above 0)
  assign response = count - count_low;
  for (genvar c = 0; c < CODES - 1; c++) begin : step
    assign higher[c] = target > (28'(response) << 8) * 28'(31 + 2 * c);
  end

  always_comb begin
    nearest = '0;
    for (int c = 0; c < CODES - 1; c++)
      nearest = nearest + 4'(higher[c]);
  end

  // |d (30 + 2c) - kp_target n0 (30 + 2 c0)| at the nearest code
  assign shift = count_high - count_low;
  assign no_response = {1'b0, count_high} < {1'b0, count_low} + {1'b0, LEAST_SHIFT};
  assign predicted = (28'(shift) << 8) * (28'd30 + 28'(best) * 28'd2);
  assign error = predicted > target ? predicted - target : target - predicted;
  // more than 12.5% off the target at the best code
  assign failed = no_response || error > target >> 3;
  assign code = failed ? MIDDLE : best;

  always_ff @(posedge clock)
    if (!rstb) begin
      state <= IDLE;
      active <= 1'b0;
      best <= '0;
      kick <= 1'b0;
      fail <= 1'b0;
      count_low <= '0;
      count_high <= '0;
    end else if (abort) begin
      state <= IDLE;
      active <= 1'b0;
      kick <= 1'b0;
      fail <= 1'b0;
    end else begin
      case (state)
        // with n0 from the search's count of this band only the kick window is counted
        IDLE:
          if (start) begin
            state <= SETTLE;
            active <= 1'b1;
            kick <= use_search;
            fail <= 1'b0;
            if (use_search)
              count_low <= search_count;
          end

        SETTLE:
          if (window_start)
            state <= COUNT;

        COUNT:
          if (window_done) begin
            if (!kick) begin
              state <= SETTLE;
              count_low <= count;
              kick <= 1'b1;
            end else begin
              state <= FINISH;
              count_high <= count;
              best <= nearest;
              kick <= 1'b0;
              active <= 1'b0;
            end
          end

        FINISH: begin
          state <= IDLE;
          fail <= failed;
        end

        default:
          state <= IDLE;
      endcase
    end

endmodule
