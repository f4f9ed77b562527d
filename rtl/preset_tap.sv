module preset_tap #(
  parameter int WIDTH = 9,
  parameter int COUNT_RATIO = 10
) (
  input  logic [WIDTH-1:0] count,
  input  logic [4:0]       n_int,
  input  logic [19:0]      frac,
  output logic [2:0]       tap
);

  localparam logic [2:0] MIDDLE = 3'd2;

  logic [13:0]        product;
  logic [24:0]        ratio_word;
  logic signed [35:0] error;
  logic [35:0]        distance;
  logic               far;
  logic               farther;

  // the error of a 64-cycle count against 64 N.f / COUNT_RATIO, scaled by COUNT_RATIO * 2^20, as in the search.
  // taps lie about 1/24 of f apart, so the count moves one tap beyond 1/48 of the target and two beyond 3/48
  assign product = 14'(count) * 14'(COUNT_RATIO);
  assign ratio_word = {n_int, frac};
  assign error = $signed({2'b0, product, 20'b0}) - $signed({5'b0, ratio_word, 6'b0});
  assign distance = error[35] ? 36'(-error) : 36'(error);
  assign far = 38'(distance) * 38'd3 > 38'(ratio_word) << 2;
  assign farther = distance > 36'(ratio_word) << 2;

  // a ring that counts fast at the middle tap is preset lower
  always_comb
    if (error[35])
      tap = MIDDLE + 3'(far) + 3'(farther);
    else
      tap = MIDDLE - 3'(far) - 3'(farther);

endmodule
