module control_registers #(
  parameter logic [31:0] TRIM_DEFAULT = 32'h8776_6543,
  parameter logic [9:0]  KP_TARGET_DEFAULT = 10'd125,
  parameter logic [4:0]  N_DEFAULT = 5'd14,
  parameter int          WIDTH = 9
) (
  input  logic             clock,
  input  logic             rstb,
  input  logic             write,
  input  logic [2:0]       address,
  input  logic [31:0]      write_data,
  output logic [31:0]      read_data,
  output logic             run,
  output logic             dsm_en,
  output logic             dwa_en,
  output logic             swap_en,
  output logic             override_en,
  output logic [2:0]       override_band,
  output logic             pump_override,
  output logic             trim_override,
  output logic [4:0]       n_int,
  output logic [19:0]      frac,
  output logic [31:0]      trim_table,
  output logic [9:0]       pumptrim_i,
  output logic [9:0]       pumptrim_p,
  output logic [9:0]       kp_target,
  input  logic             pump_load,
  input  logic [9:0]       pump_load_i,
  input  logic [9:0]       pump_load_p,
  input  logic             trim_write,
  input  logic [3:0]       trim_code,
  input  logic [2:0]       band,
  input  logic             lock,
  input  logic             loss_of_lock,
  input  logic             no_band,
  input  logic             searched,
  input  logic             pumpcal_fail_i,
  input  logic             pumpcal_fail_p,
  input  logic             bwcal_fail,
  input  logic [WIDTH-1:0] count_low,
  input  logic [WIDTH-1:0] count_high
);

  localparam logic [2:0] CONTROL = 3'd0;
  localparam logic [2:0] RATIO = 3'd1;
  localparam logic [2:0] TRIM = 3'd2;
  localparam logic [2:0] STATUS = 3'd3;
  localparam logic [2:0] PUMP_TRIM = 3'd4;
  localparam logic [2:0] KP_TARGET = 3'd5;
  localparam logic [2:0] KICK_COUNTS = 3'd6;

  // a calibration's write lands after the port's, so it wins on the same edge
  always_ff @(posedge clock)
    if (!rstb) begin
      {trim_override, pump_override, override_band, override_en, swap_en, dwa_en, dsm_en, run} <= 10'b00_000_0_1110;
      {n_int, frac} <= {N_DEFAULT, 20'b0};
      trim_table <= TRIM_DEFAULT;
      {pumptrim_p, pumptrim_i} <= '0;
      kp_target <= KP_TARGET_DEFAULT;
    end else begin
      if (write)
        case (address)
          CONTROL:   {trim_override, pump_override, override_band, override_en, swap_en, dwa_en, dsm_en, run} <=
                       write_data[9:0];
          RATIO:     {n_int, frac} <= write_data[24:0];
          TRIM:      trim_table <= write_data;
          PUMP_TRIM: {pumptrim_p, pumptrim_i} <= {write_data[25:16], write_data[9:0]};
          KP_TARGET: kp_target <= write_data[9:0];
          default: ;
        endcase
      if (trim_write)
        trim_table[4*band +: 4] <= trim_code;
      if (pump_load)
        {pumptrim_p, pumptrim_i} <= {pump_load_p, pump_load_i};
    end

  always_comb
    case (address)
      CONTROL:     read_data = {22'b0, trim_override, pump_override, override_band, override_en, swap_en, dwa_en,
                                dsm_en, run};
      RATIO:       read_data = {7'b0, n_int, frac};
      TRIM:        read_data = trim_table;
      STATUS:      read_data = {22'b0, bwcal_fail, pumpcal_fail_p, pumpcal_fail_i, searched, no_band, loss_of_lock,
                                lock, band};
      PUMP_TRIM:   read_data = {6'b0, pumptrim_p, 6'b0, pumptrim_i};
      KP_TARGET:   read_data = {22'b0, kp_target};
      KICK_COUNTS: read_data = {16'(count_high), 16'(count_low)};
      default:     read_data = '0;
    endcase

endmodule
