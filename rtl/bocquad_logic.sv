// Digital logic of the bocquad PLL.
module bocquad_logic (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        register_write,
  input  logic [3:0]  register_address,
  input  logic [15:0] register_write_data,
  output logic [15:0] register_read_data,
  input  logic        fb,
  // inside is a SystemVerilog keyword, so the port name is escaped.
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

  // RESET SYNCHRONISER
  logic [1:0] reset_sync_q;
  logic       reset_internal_n;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      reset_sync_q <= '0;
    end else begin
      reset_sync_q <= {reset_sync_q[0], 1'b1};
    end
  end

  assign reset_internal_n = reset_sync_q[1];

  // REGISTERS
  logic              enable, start, selftest_start;
  logic              band_override, trim_override, pump_override;
  logic [4:0]        divide_ratio, band_forced, trim_i_forced, trim_q_forced;
  logic [3:0]        prop_forced, int_forced;
  logic              lost_event, selftest_pass, selftest_fail;
  logic signed [7:0] quad_reading, duty_i_reading, duty_q_reading, duty_ib_reading;

  bocquad_registers registers (
    .clock,
    .reset_n          (reset_internal_n),
    .register_write,
    .register_address,
    .register_write_data,
    .register_read_data,
    .enable,
    .start,
    .band_override,
    .trim_override,
    .pump_override,
    .selftest_start,
    .divide_ratio,
    .band_forced,
    .prop_forced,
    .int_forced,
    .trim_i_forced,
    .trim_q_forced,
    .locked,
    .lost_event,
    .cal_fail,
    .selftest_pass,
    .selftest_fail,
    .busy,
    .band,
    .prop_code,
    .int_code,
    .trim_i,
    .trim_q,
    .quad_reading,
    .duty_i_reading,
    .duty_q_reading,
    .duty_ib_reading,
    .lost
  );

  // SEQUENCER
  logic       search_start, search_abort, search_done;
  logic [4:0] search_band;
  logic       loop_closed, loop_restart, loop_release;
  logic       lock_found, trip_low, trip_high, lock_lost;
  logic       calibration_load, check_start, check_trim, check_abort, check_done;

  bocquad_sequencer sequencer (
    .clock,
    .reset_n          (reset_internal_n),
    .enable,
    .start,
    .selftest_start,
    .band_override,
    .trim_override,
    .pump_override,
    .divide_ratio,
    .band_forced,
    .prop_forced,
    .int_forced,
    .search_start,
    .search_abort,
    .search_done,
    .search_band,
    .loop_closed,
    .loop_restart,
    .lock_found,
    .trip_low,
    .trip_high,
    .lock_lost,
    .calibration_load,
    .check_start,
    .check_trim,
    .check_abort,
    .check_done,
    .pd,
    .lock_pd,
    .hold,
    .prop_en,
    .loop_release,
    .band,
    .prop_code,
    .int_code,
    .div_p,
    .swallow,
    .locked,
    .lost_event,
    .cal_fail,
    .busy
  );

  // FEEDBACK COUNT
  logic [6:0] fb_count;
  logic       search_release;

  // The search releases the counter for each trial and the sequencer for the
  // closed loop. Both are flop outputs and never move in the same cycle.
  assign counter_rstb = search_release | loop_release;

  bocquad_fb_counter fb_counter (
    .clock,
    .reset_n    (reset_internal_n),
    .fb,
    .fb_reset_n (counter_rstb),
    .count      (fb_count)
  );

  // BAND SEARCH
  bocquad_band_search band_search (
    .clock,
    .reset_n         (reset_internal_n),
    .start           (search_start),
    .abort           (search_abort),
    .divide_ratio    ({div_p, swallow}),
    .fb_count,
    .band            (search_band),
    .counter_release (search_release),
    .done            (search_done)
  );

  // LOCK MONITOR
  bocquad_lock_monitor lock_monitor (
    .clock,
    .reset_n    (reset_internal_n),
    .enable     (loop_closed),
    .restart    (loop_restart),
    .locked,
    .window_inside (\inside ),
    .vlow,
    .vhigh,
    .fb_count,
    .lock_clear,
    .lock_found,
    .trip_low,
    .trip_high,
    .lock_lost
  );

  // TRIM AND SELF-TEST
  logic [4:0] trim_i_start, trim_q_start;

  assign trim_i_start = trim_override ? trim_i_forced : 5'd16;
  assign trim_q_start = trim_override ? trim_q_forced : 5'd16;

  bocquad_trim_test trim_test (
    .clock,
    .reset_n         (reset_internal_n),
    .load            (calibration_load),
    .trim_i_start,
    .trim_q_start,
    .start           (check_start),
    .trim_enable     (check_trim),
    .abort           (check_abort),
    .dec,
    .trim_i,
    .trim_q,
    .monitor_sel,
    .monitor_swap,
    .monitor_dac,
    .monitor_pd,
    .quad_reading,
    .duty_i_reading,
    .duty_q_reading,
    .duty_ib_reading,
    .selftest_pass,
    .selftest_fail,
    .done            (check_done)
  );

endmodule
