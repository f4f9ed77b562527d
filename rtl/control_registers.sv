module control_registers #(
  parameter logic [31:0] TRIM_DEFAULT = 32'h8776_6543,
  parameter logic [4:0]  N_DEFAULT = 5'd14
) (
  input  logic        clock,
  input  logic        rstb,
  input  logic        write,
  input  logic [1:0]  address,
  input  logic [31:0] write_data,
  output logic [31:0] read_data,
  output logic        run,
  output logic        dsm_en,
  output logic        dwa_en,
  output logic        swap_en,
  output logic        override_en,
  output logic [2:0]  override_band,
  output logic [4:0]  n_int,
  output logic [19:0] frac,
  output logic [31:0] trim_table,
  input  logic [2:0]  band,
  input  logic        lock,
  input  logic        loss_of_lock,
  input  logic        no_band,
  input  logic        searched
);

  localparam logic [1:0] CONTROL = 2'd0;
  localparam logic [1:0] RATIO = 2'd1;
  localparam logic [1:0] TRIM = 2'd2;
  localparam logic [1:0] STATUS = 2'd3;

  always_ff @(posedge clock or negedge rstb)
    if (!rstb) begin
      {override_band, override_en, swap_en, dwa_en, dsm_en, run} <= 8'b000_0_1110;
      {n_int, frac} <= {N_DEFAULT, 20'b0};
      trim_table <= TRIM_DEFAULT;
    end else if (write) begin
      case (address)
        CONTROL: {override_band, override_en, swap_en, dwa_en, dsm_en, run} <= write_data[7:0];
        RATIO:   {n_int, frac} <= write_data[24:0];
        TRIM:    trim_table <= write_data;
        default: ;
      endcase
    end

  always_comb
    case (address)
      CONTROL: read_data = {24'b0, override_band, override_en, swap_en, dwa_en, dsm_en, run};
      RATIO:   read_data = {7'b0, n_int, frac};
      TRIM:    read_data = trim_table;
      STATUS:  read_data = {25'b0, searched, no_band, loss_of_lock, lock, band};
    endcase

endmodule
