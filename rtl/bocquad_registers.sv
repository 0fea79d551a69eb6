// Register block of bocquad.
module bocquad_registers (
  input  logic              clock,
  input  logic              reset_n,
  input  logic              register_write,
  input  logic [3:0]        register_address,
  input  logic [15:0]       register_write_data,
  output logic [15:0]       register_read_data,

  // control
  output logic              enable,
  output logic              start,
  output logic              band_override,
  output logic              trim_override,
  output logic              pump_override,
  output logic              selftest_start,
  output logic [4:0]        divide_ratio,
  output logic [4:0]        band_forced,
  output logic [3:0]        prop_forced,
  output logic [3:0]        int_forced,
  output logic [4:0]        trim_i_forced,
  output logic [4:0]        trim_q_forced,

  // status
  input  logic              locked,
  input  logic              lost_event,
  input  logic              cal_fail,
  input  logic              selftest_pass,
  input  logic              selftest_fail,
  input  logic              busy,
  input  logic [4:0]        band,
  input  logic [3:0]        prop_code,
  input  logic [3:0]        int_code,
  input  logic [4:0]        trim_i,
  input  logic [4:0]        trim_q,
  input  logic signed [7:0] quad_reading,
  input  logic signed [7:0] duty_i_reading,
  input  logic signed [7:0] duty_q_reading,
  input  logic signed [7:0] duty_ib_reading,
  output logic              lost
);

  localparam logic [3:0] AddressCtrl = 4'd0;
  localparam logic [3:0] AddressDiv = 4'd1;
  localparam logic [3:0] AddressBand = 4'd2;
  localparam logic [3:0] AddressPump = 4'd3;
  localparam logic [3:0] AddressTrimI = 4'd4;
  localparam logic [3:0] AddressTrimQ = 4'd5;
  localparam logic [3:0] AddressStatus = 4'd6;
  localparam logic [3:0] AddressMonQuad = 4'd7;
  localparam logic [3:0] AddressMonDutyI = 4'd8;
  localparam logic [3:0] AddressMonDutyQ = 4'd9;

  // WRITE DECODE
  logic write_ctrl, write_div, write_band, write_pump, write_trim_i, write_trim_q, write_status;
  logic divide_ratio_valid;

  assign write_ctrl   = register_write && (register_address == AddressCtrl);
  assign write_div    = register_write && (register_address == AddressDiv);
  assign write_band   = register_write && (register_address == AddressBand);
  assign write_pump   = register_write && (register_address == AddressPump);
  assign write_trim_i = register_write && (register_address == AddressTrimI);
  assign write_trim_q = register_write && (register_address == AddressTrimQ);
  assign write_status = register_write && (register_address == AddressStatus);

  assign divide_ratio_valid = (register_write_data[4:0] >= 5'd10) &&
                              (register_write_data[4:0] <= 5'd16) &&
                              (register_write_data[15:5] == '0);

  // REGISTERS
  logic       enable_q, band_override_q, trim_override_q, pump_override_q;
  logic       start_q, selftest_start_q;
  logic [4:0] divide_ratio_q, band_forced_q, trim_i_forced_q, trim_q_forced_q;
  logic [3:0] prop_forced_q, int_forced_q;
  logic       lost_q, err_q;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      enable_q         <= 1'b0;
      band_override_q  <= 1'b0;
      trim_override_q  <= 1'b0;
      pump_override_q  <= 1'b0;
      start_q          <= 1'b0;
      selftest_start_q <= 1'b0;
      divide_ratio_q   <= 5'd16;
      band_forced_q    <= 5'd16;
      prop_forced_q    <= 4'd13;
      int_forced_q     <= 4'd3;
      trim_i_forced_q  <= 5'd16;
      trim_q_forced_q  <= 5'd16;
      lost_q           <= 1'b0;
      err_q            <= 1'b0;
    end else begin
      start_q          <= write_ctrl && register_write_data[1];
      selftest_start_q <= write_ctrl && register_write_data[5];

      if (write_ctrl) begin
        enable_q        <= register_write_data[0];
        band_override_q <= register_write_data[2];
        trim_override_q <= register_write_data[3];
        pump_override_q <= register_write_data[4];
      end

      if (write_div && divide_ratio_valid) divide_ratio_q <= register_write_data[4:0];
      if (write_band) band_forced_q <= register_write_data[4:0];
      if (write_pump) begin
        prop_forced_q <= register_write_data[3:0];
        int_forced_q  <= register_write_data[7:4];
      end
      if (write_trim_i) trim_i_forced_q <= register_write_data[4:0];
      if (write_trim_q) trim_q_forced_q <= register_write_data[4:0];

      // Sticky bits clear on a written one. A new event in the same cycle wins.
      if (lost_event) lost_q <= 1'b1;
      else if (write_status && register_write_data[1]) lost_q <= 1'b0;

      if (write_div && !divide_ratio_valid) err_q <= 1'b1;
      else if (write_status && register_write_data[5]) err_q <= 1'b0;
    end
  end

  // READ MUX
  logic [15:0] quad_extended, duty_q_extended;

  assign quad_extended   = 16'(quad_reading);
  assign duty_q_extended = 16'(duty_q_reading);

  always_comb begin
    unique case (register_address)
      AddressCtrl: begin
        register_read_data = {11'd0, pump_override_q, trim_override_q, band_override_q, 1'b0,
                              enable_q};
      end
      AddressDiv:      register_read_data = {11'd0, divide_ratio_q};
      AddressBand:     register_read_data = {3'd0, band, 3'd0, band_forced_q};
      AddressPump:     register_read_data = {int_code, prop_code, int_forced_q, prop_forced_q};
      AddressTrimI:    register_read_data = {3'd0, trim_i, 3'd0, trim_i_forced_q};
      AddressTrimQ:    register_read_data = {3'd0, trim_q, 3'd0, trim_q_forced_q};
      AddressStatus: begin
        register_read_data = {9'd0, busy, err_q, selftest_fail, selftest_pass, cal_fail, lost_q,
                              locked};
      end
      AddressMonQuad:  register_read_data = quad_extended;
      AddressMonDutyI: register_read_data = {duty_ib_reading, duty_i_reading};
      AddressMonDutyQ: register_read_data = duty_q_extended;
      default:         register_read_data = '0;
    endcase
  end

  assign enable         = enable_q;
  assign start          = start_q;
  assign band_override  = band_override_q;
  assign trim_override  = trim_override_q;
  assign pump_override  = pump_override_q;
  assign selftest_start = selftest_start_q;
  assign divide_ratio   = divide_ratio_q;
  assign band_forced    = band_forced_q;
  assign prop_forced    = prop_forced_q;
  assign int_forced     = int_forced_q;
  assign trim_i_forced  = trim_i_forced_q;
  assign trim_q_forced  = trim_q_forced_q;
  assign lost           = lost_q;

endmodule
