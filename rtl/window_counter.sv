module window_counter #(
  parameter int WIDTH = 9
) (
  input  logic             clock,
  input  logic             rstb,
  input  logic             clear,
  input  logic             start,
  input  logic             long_window,
  input  logic [WIDTH-1:0] position,
  output logic             busy,
  output logic             done,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] snapshot;
  logic [5:0]       remaining;

  // count is valid while done is high, 24 or 64 reference cycles after start
  always_ff @(posedge clock)
    if (!rstb) begin
      snapshot <= '0;
      remaining <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      count <= '0;
    end else begin
      done <= 1'b0;
      if (clear) begin
        busy <= 1'b0;
      end else if (start) begin
        snapshot <= position;
        remaining <= long_window ? 6'd63 : 6'd23;
        busy <= 1'b1;
      end else if (busy) begin
        if (remaining == '0) begin
          busy <= 1'b0;
          done <= 1'b1;
          count <= position - snapshot;
        end else begin
          remaining <= remaining - 1'b1;
        end
      end
    end

endmodule
