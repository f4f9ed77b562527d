module delta_sigma (
  input  logic        clock,
  input  logic        rstb,
  input  logic        enable,
  input  logic [4:0]  integer_part,
  input  logic [19:0] fraction,
  output logic [19:0] lag,
  output logic [4:0]  ratio
);

  logic        carry;
  logic [20:0] difference;
  (* keep *) logic [4:0] following;

  // the accumulator counts down, so it holds the lag of the divider edge behind the ideal one
  assign difference = {1'b0, lag} - {1'b0, fraction};
  // the carry picks a sum formed ahead of it, so it reaches the ratio port through one gate level. written as
  // and-or, because synthesis folds a plain multiplexer back into an adder with the carry as its carry-in
  assign following = integer_part + 5'd1;
  assign ratio = ({5{carry}} & following) | ({5{!carry}} & integer_part);

  always_ff @(negedge clock or negedge rstb)
    if (!rstb) begin
      lag <= '0;
      carry <= 1'b0;
    end else if (enable) begin
      lag <= difference[19:0];
      carry <= difference[20];
    end else begin
      carry <= 1'b0;
    end

endmodule
