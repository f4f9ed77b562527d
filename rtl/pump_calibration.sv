module pump_calibration #(
  parameter int ZERO_CYCLES = 2,
  parameter int MEASURE_CYCLES = 6
) (
  input  logic       clock,
  input  logic       rstb,
  input  logic       start,
  input  logic       abort,
  input  logic [9:0] code_i,
  input  logic [9:0] code_p,
  input  logic       calsign_i,
  input  logic       calsign_p,
  output logic       busy,
  output logic       cal,
  output logic       load,
  output logic [9:0] load_i,
  output logic [9:0] load_p,
  output logic       fail_i,
  output logic       fail_p
);

  localparam int STEP_CYCLES = ZERO_CYCLES + MEASURE_CYCLES;
  localparam int PHASE_BITS = $clog2(STEP_CYCLES);
  localparam logic [9:0] FIRST_LEG = 10'h200;

  logic                  running;
  logic [3:0]            leg;
  logic [PHASE_BITS-1:0] phase;
  logic                  decide;
  logic [9:0]            leg_bit;
  logic [9:0]            next_leg;

  assign busy = running | start;
  assign decide = running && phase == PHASE_BITS'(STEP_CYCLES - 1);
  assign leg_bit = 10'b1 << leg;
  assign next_leg = leg == 4'd0 ? 10'b0 : leg_bit >> 1;

  // successive approximation, both pumps at once: a leg stays unless its comparator reads r above 1
  assign load = !abort && (start || decide);
  assign load_i = start ? FIRST_LEG : (code_i & ~(calsign_i ? leg_bit : 10'b0)) | next_leg;
  assign load_p = start ? FIRST_LEG : (code_p & ~(calsign_p ? leg_bit : 10'b0)) | next_leg;

  // cal low while the comparators auto-zero, then high while the box integrates; the synchronised sign
  // read in the last high cycle was taken two cycles earlier
  always_ff @(posedge clock)
    if (!rstb) begin
      running <= 1'b0;
      leg <= '0;
      phase <= '0;
      cal <= 1'b0;
      fail_i <= 1'b0;
      fail_p <= 1'b0;
    end else if (abort) begin
      running <= 1'b0;
      cal <= 1'b0;
      fail_i <= 1'b0;
      fail_p <= 1'b0;
    end else if (start) begin
      running <= 1'b1;
      leg <= 4'd9;
      phase <= '0;
      cal <= 1'b0;
      fail_i <= 1'b0;
      fail_p <= 1'b0;
    end else if (running) begin
      if (decide) begin
        phase <= '0;
        cal <= 1'b0;
        if (leg == 4'd0) begin
          running <= 1'b0;
          fail_i <= load_i == 10'd0 || load_i == 10'h3FF;
          fail_p <= load_p == 10'd0 || load_p == 10'h3FF;
        end else begin
          leg <= leg - 1'b1;
        end
      end else begin
        phase <= phase + 1'b1;
        cal <= phase + 1'b1 >= PHASE_BITS'(ZERO_CYCLES);
      end
    end

endmodule
