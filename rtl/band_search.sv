module band_search #(
  parameter int SWITCH_CYCLES = 8,
  parameter int WIDTH = 9,
  parameter int COUNT_RATIO = 10
) (
  input  logic             clock,
  input  logic             rstb,
  input  logic             start,
  input  logic             abort,
  input  logic [4:0]       n_int,
  input  logic [19:0]      frac,
  input  logic [WIDTH-1:0] position,
  output logic [2:0]       band,
  output logic [WIDTH-1:0] kept_count,
  output logic             busy,
  output logic             done
);

  // a snapshot holds the edge count of two cycles before, and the band reaches its output through the
  // sequencer one cycle after the wait starts, so each window opens SWITCH_CYCLES after the band changes
  localparam int SETTLE_WAIT = SWITCH_CYCLES + 2;

  typedef enum logic [1:0] {IDLE, SWITCH, COUNT} state_t;

  state_t                 state;
  logic [2:0]             step;
  logic [2:0]             result;
  logic [2:0]             pair;
  logic [35:0]            lower_distance;
  logic [WIDTH-1:0]       lower_count;

  logic                   window_start;
  logic                   window_done;
  logic                   long_window;
  logic [WIDTH-1:0]       count;
  logic [13:0]            product;
  logic [30:0]            target;
  logic signed [35:0]     error;
  logic [35:0]            distance;
  logic                   below;
  logic [2:0]             kept;

  // steps 0 to 2 are the binary search on 24-cycle counts, 3 and 4 the 64-cycle counts on the bracketing pair
  assign long_window = step[2] | (step[1] & step[0]);
  assign busy = start || state != IDLE;

  settle_timer #(.CYCLES(SETTLE_WAIT)) settle (.clock, .rstb, .settling(state == SWITCH), .settled(window_start));

  /* verilator lint_off PINCONNECTEMPTY */
  window_counter #(.WIDTH(WIDTH)) window (
    .clock, .rstb, .clear(abort), .start(window_start), .long_window, .position,
    .busy(), .done(window_done), .count
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // count - L * N.f / COUNT_RATIO, scaled by COUNT_RATIO * 2^20, so a count below the fractional target is
  // negative whatever N, because the divider counts at COUNT_RATIO
  assign product = 14'(count) * 14'(COUNT_RATIO);
  assign target = long_window ? {n_int, frac, 6'b0} : 31'({n_int, frac, 4'b0}) + 31'({n_int, frac, 3'b0});
  assign error = $signed({2'b0, product, 20'b0}) - $signed({5'b0, target});
  assign distance = error[35] ? 36'(-error) : 36'(error);
  assign below = error[35];
  assign kept = below ? band : result;

  always_ff @(posedge clock)
    if (!rstb) begin
      state <= IDLE;
      step <= '0;
      result <= '0;
      pair <= '0;
      lower_distance <= '0;
      lower_count <= '0;
      kept_count <= '0;
      band <= '0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE:
            if (start) begin
              state <= SWITCH;
              step <= '0;
              result <= '0;
              band <= 3'd4;
            end

          SWITCH:
            if (window_start)
              state <= COUNT;

          COUNT:
            if (window_done) begin
              state <= SWITCH;
              step <= step + 1'b1;
              case (step)
                3'd0: begin
                  result <= kept;
                  band <= kept | 3'd2;
                end
                3'd1: begin
                  result <= kept;
                  band <= kept | 3'd1;
                end
                3'd2: begin
                  // the highest band that counts below the target, or band 6 when that is band 7
                  result <= kept;
                  pair <= kept == 3'd7 ? 3'd6 : kept;
                  band <= kept == 3'd7 ? 3'd6 : kept;
                end
                3'd3: begin
                  lower_distance <= distance;
                  lower_count <= count;
                  band <= pair + 1'b1;
                end
                // the kept band's long count is the bandwidth calibration's n0
                default: begin
                  state <= IDLE;
                  band <= lower_distance <= distance ? pair : pair + 1'b1;
                  kept_count <= lower_distance <= distance ? lower_count : count;
                  done <= 1'b1;
                end
              endcase
            end

          default:
            state <= IDLE;
        endcase
      end
    end

endmodule
