`timescale 1ps / 1fs

module model_checks_tb;
  import bocquad_model_params::*;

  logic       clock = 1'b0;
  logic       reset_n = 1'b0;
  logic       locked = 1'b0;
  logic [4:0] band = 5'd22;
  logic [3:0] prop_code = 4'd13;
  logic [5:0] monitor_dac = 6'd32;
  real        phase_error_s = 0.0;
  real        vint = 0.33;

  always #1600 clock = ~clock;

  bocquad_model_checks checks (
    .clock,
    .reset_n,
    .locked,
    .pd           (1'b0),
    .band,
    .prop_code,
    .prop_en      (1'b1),
    .int_code     (4'd3),
    .hold         (1'b0),
    .div_p        (4'd8),
    .swallow      (1'b0),
    .counter_rstb (1'b1),
    .trim_i       (5'd16),
    .trim_q       (5'd16),
    .monitor_sel  (2'd0),
    .monitor_swap (1'b0),
    .monitor_dac,
    .monitor_pd   (1'b1),
    .lock_clear   (1'b0),
    .lock_pd      (1'b0),
    .phase_error_s,
    .vint
  );

  int counted = 0;

  task automatic step(input int cycles);
    repeat (cycles) @(negedge clock);
  endtask

  task automatic count(input string name);
    $display("observed %s = %0d", name, checks.errors - counted);
    counted = checks.errors;
  endtask

  initial begin
    vint_v[0] = 0.20;
    vint_v[2] = 0.45;
    loaded = 1'b1;
    prop_code = 4'bx;
    step(4);
    count("unknown_in_reset");
    prop_code = 4'd13;
    reset_n = 1'b1;
    step(4);
    count("known_after_reset");

    phase_error_s = -4.9e-12;
    locked = 1'b1;
    step(4);
    count("flag_at_4p9ps");

    locked = 1'b0;
    step(2);
    phase_error_s = 5.0e-12;
    locked = 1'b1;
    step(4);
    count("flag_at_5ps");

    locked = 1'b0;
    step(2);
    phase_error_s = -6.0e-12;
    locked = 1'b1;
    step(4);
    count("flag_at_minus_6ps");

    band = 5'd23;
    step(4);
    count("band_moved_in_lock");

    locked = 1'b0;
    band = 5'd22;
    step(4);
    count("band_moved_out_of_lock");

    vint = 0.46;
    step(4);
    count("vint_high_out_of_lock");
    locked = 1'b1;
    step(3);
    count("vint_high_in_lock");
    vint = 0.19;
    step(2);
    count("vint_low_in_lock");
    vint = 0.33;

    monitor_dac = 6'b00z000;
    step(1);
    count("unknown_after_reset");
    $display("observed end");
    $finish;
  end

endmodule
