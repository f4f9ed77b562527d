module delta_sigma (
  input  logic        clock,
  input  logic        rstb,
  input  logic        enable,
  input  logic [4:0]  integer_part,
  input  logic [19:0] fraction,
  output logic [19:0] lag,
  output logic [19:0] start_lag,
  output logic [4:0]  ratio
);

  logic        carry;
  logic        started;
  logic [19:0] held_lag;
  logic        held_carry;
  logic [19:0] present;
  logic        start_carry;
  logic [20:0] difference;
  (* keep *) logic [4:0] following;

  // until the first update the modulator stands as if it had just stepped from a lag of 0, so the first box
  // after the reset, which carries no units, has the lag of 0 that it acts on. fraction and enable are static
  // while the reset is asserted, so the start values need no timing of their own. the requantizer takes the
  // start lag by its own flag, which keeps this selection off its path
  assign start_lag = enable ? 20'(-fraction) : 20'd0;
  assign start_carry = |start_lag;
  assign lag = held_lag;
  assign present = started ? held_lag : start_lag;
  assign carry = started ? held_carry : start_carry;

  // the accumulator counts down, so it holds the lag of the divider edge behind the ideal one
  assign difference = {1'b0, present} - {1'b0, fraction};
  // the carry picks a sum formed ahead of it, so it reaches the ratio port through one gate level. written as
  // and-or, because synthesis folds a plain multiplexer back into an adder with the carry as its carry-in
  assign following = integer_part + 5'd1;
  assign ratio = ({5{carry}} & following) | ({5{!carry}} & integer_part);

  always_ff @(negedge clock or negedge rstb)
    if (!rstb) begin
      started <= 1'b0;
      held_lag <= '0;
      held_carry <= 1'b0;
    end else begin
      started <= 1'b1;
      if (enable) begin
        held_lag <= difference[19:0];
        held_carry <= difference[20];
      end else begin
        held_lag <= present;
        held_carry <= 1'b0;
      end
    end

endmodule
