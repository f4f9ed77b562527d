module dwa_pointer #(
  parameter logic [14:0] SEED = 15'h2D2D
) (
  input  logic        clock,
  input  logic        rstb,
  input  logic        enable,
  input  logic [4:0]  code,
  input  logic        carry,
  output logic [31:0] sel
);

  logic [4:0]  pointer;
  logic [4:0]  base;
  logic [4:0]  following;
  logic [14:0] state;
  logic [14:0] shifted;
  logic [4:0]  start;
  logic [5:0]  units;
  logic [31:0] thermometer;
  logic [31:0] rotated;

  assign units = {1'b0, code} + {5'b0, carry};
  assign start = enable ? pointer : 5'd0;
  assign following = pointer + units[4:0];
  // x^15 + x^14 + 1, maximal length
  assign shifted = {state[13:0], state[14] ^ state[13]};

  always_comb
    for (int i = 0; i < 32; i++)
      thermometer[i] = 6'(i) < units;

  // rotate left by start, so the run of units begins at the pointer and wraps past unit 31
  assign rotated = (thermometer << start) | (thermometer >> (6'd32 - {1'b0, start}));

  // base is the unit where the present turn began. when the pointer comes back to it, the units taken since
  // then are whole turns of the array, each unit used alike, so the run may begin anywhere without breaking
  // the first-order shaping; it begins at a unit from the LFSR, so no ratio keeps the units on a short
  // repeating pattern whose mismatch would be a tone
  always_ff @(negedge clock or negedge rstb)
    if (!rstb) begin
      pointer <= '0;
      base <= '0;
      state <= SEED;
      sel <= '0;
    end else begin
      sel <= rotated;
      if (enable) begin
        state <= shifted;
        if (following == base) begin
          pointer <= shifted[4:0];
          base <= shifted[4:0];
        end else begin
          pointer <= following;
        end
      end
    end

endmodule
