module swap_lfsr #(
  parameter logic [19:0] SEED = 20'h5A5A5
) (
  input  logic clock,
  input  logic rstb,
  input  logic enable,
  output logic swap
);

  logic [19:0] state;
  logic [19:0] following;

  // x^20 + x^17 + 1, maximal length
  assign following = {state[18:0], state[19] ^ state[16]};

  always_ff @(negedge clock or negedge rstb)
    if (!rstb) begin
      state <= SEED;
      swap <= 1'b0;
    end else if (enable) begin
      state <= following;
      swap <= following[19];
    end else begin
      swap <= 1'b0;
    end

endmodule
