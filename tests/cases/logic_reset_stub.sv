// Stand-in for bocquad_logic with eleven unknown output bits, for the reset test's own test.
module bocquad_logic (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        register_write,
  input  logic [3:0]  register_address,
  input  logic [15:0] register_write_data,
  output logic [15:0] register_read_data,
  input  logic        fb,
  input  logic        \inside ,
  input  logic        vlow,
  input  logic        vhigh,
  input  logic        dec,
  output logic        pd,
  output logic [4:0]  band,
  output logic [3:0]  prop_code,
  output logic [3:0]  int_code,
  output logic        prop_en,
  output logic        hold,
  output logic [3:0]  div_p,
  output logic        swallow,
  output logic        counter_rstb,
  output logic [4:0]  trim_i,
  output logic [4:0]  trim_q,
  output logic [1:0]  monitor_sel,
  output logic        monitor_swap,
  output logic [5:0]  monitor_dac,
  output logic        monitor_pd,
  output logic        lock_clear,
  output logic        lock_pd,
  output logic        locked,
  output logic        lost,
  output logic        cal_fail,
  output logic        busy
);

  // band has no reset and holds its unknown start, and monitor_dac floats.
  logic [4:0] band_q;

  always_ff @(posedge clock) begin
    if (register_write && register_address == 4'd15) band_q <= register_write_data[4:0];
  end

  assign band = band_q;
  assign monitor_dac = 'z;

  assign register_read_data = {15'd0, reset_n ^ fb ^ \inside ^ vlow ^ vhigh ^ dec};
  assign pd = 1'b1;
  assign prop_code = '0;
  assign int_code = '0;
  assign prop_en = 1'b0;
  assign hold = 1'b1;
  assign div_p = 4'd8;
  assign swallow = 1'b0;
  assign counter_rstb = 1'b0;
  assign trim_i = 5'd16;
  assign trim_q = 5'd16;
  assign monitor_sel = '0;
  assign monitor_swap = 1'b0;
  assign monitor_pd = 1'b1;
  assign lock_clear = 1'b0;
  assign lock_pd = 1'b1;
  assign locked = 1'b0;
  assign lost = 1'b0;
  assign cal_fail = 1'b0;
  assign busy = 1'b0;

endmodule
