`timescale 1ps / 1fs

module logic_bench_tb;
  import bocquad_model_params::*;

  // REGISTER MAP
  localparam logic [3:0] AddressCtrl = 4'd0;
  localparam logic [3:0] AddressDiv = 4'd1;
  localparam logic [3:0] AddressStatus = 4'd6;
  localparam int CtrlEnable = 0;
  localparam int CtrlStart = 1;
  localparam int CtrlTrimOverride = 3;
  localparam int CtrlSelftestStart = 5;
  localparam int StatusSelftestPass = 3;
  localparam int StatusSelftestFail = 4;
  localparam int StatusErr = 5;

  localparam real PERIOD_PS = 3200.0;
  localparam int WINDOW = 64;
  localparam int LOCK_CYCLES = 1200;        // 3.8 us from start to the lock flag
  localparam int CHECK_CYCLES = 30000;      // trim and self-test after lock
  localparam real SUPPLY_STEP_PS = 100.0;

  // KNOBS
  string scenario = "cold";
  int    n = 16;
  int    bad_n = 9;
  int    new_n = 12;
  int    trim_hold = 0;
  real   hit_ps = 0.0;
  real   step_pct = 0.0;
  real   supply_mv = 0.0;
  real   supply_mhz = 1.0;

  initial begin
    void'($value$plusargs("scenario=%s", scenario));
    void'($value$plusargs("n=%d", n));
    void'($value$plusargs("bad_n=%d", bad_n));
    void'($value$plusargs("new_n=%d", new_n));
    void'($value$plusargs("trim_hold=%d", trim_hold));
    void'($value$plusargs("hit_ps=%g", hit_ps));
    void'($value$plusargs("step_pct=%g", step_pct));
    void'($value$plusargs("supply_mv=%g", supply_mv));
    void'($value$plusargs("supply_mhz=%g", supply_mhz));
  end

  // REFERENCE AND SUPPLY
  // The reference is the logic's clock as well. A phase hit stretches one low
  // phase, a frequency step changes every half period after it.

  real  half_period_ps = PERIOD_PS / 2.0;
  real  stretch_ps = 0.0;
  logic clock = 1'b0;

  always begin
    #(half_period_ps + (clock ? 0.0 : stretch_ps));
    if (!clock) stretch_ps = 0.0;
    clock = ~clock;
  end

  real vdd_ripple_v = 0.0;

  initial begin
    #1;
    if (supply_mv != 0.0)
      forever begin
        #(SUPPLY_STEP_PS);
        vdd_ripple_v = supply_mv * 1e-3 * $sin(6.283185307179586 * supply_mhz * 1e6 * $realtime * 1e-12);
      end
  end

  // LOGIC, MODEL AND CHECKS
  logic        reset_n = 1'b0;
  logic        register_write = 1'b0;
  logic [3:0]  register_address = AddressStatus;
  logic [15:0] register_write_data = '0;
  logic [15:0] register_read_data;
  logic        fb, lock_inside, vlow, vhigh, dec;
  logic        pd, prop_en, hold, swallow, counter_rstb, monitor_swap, monitor_pd;
  logic        lock_clear, lock_pd, locked, lost, cal_fail, busy;
  logic [4:0]  band, trim_i, trim_q;
  logic [3:0]  prop_code, int_code, div_p;
  logic [1:0]  monitor_sel;
  logic [5:0]  monitor_dac;
  real         phase_error_s, vint, ring_freq_hz, duty_i_pct, duty_q_pct, quadrature_error_deg;
  int          detector_events;

  bocquad_logic logic_dut (
    .clock,
    .reset_n,
    .register_write,
    .register_address,
    .register_write_data,
    .register_read_data,
    .fb,
    .\inside (lock_inside),
    .vlow,
    .vhigh,
    .dec,
    .pd,
    .band,
    .prop_code,
    .int_code,
    .prop_en,
    .hold,
    .div_p,
    .swallow,
    .counter_rstb,
    .trim_i,
    .trim_q,
    .monitor_sel,
    .monitor_swap,
    .monitor_dac,
    .monitor_pd,
    .lock_clear,
    .lock_pd,
    .locked,
    .lost,
    .cal_fail,
    .busy
  );

  bocquad_analog analog (
    .ref_clock (clock),
    .pd,
    .band,
    .prop_code,
    .prop_en,
    .int_code,
    .hold,
    .div_p,
    .swallow,
    .counter_rstb,
    .trim_i,
    .trim_q,
    .monitor_sel,
    .monitor_swap,
    .monitor_dac,
    .monitor_pd,
    .lock_clear,
    .lock_pd,
    .vdd_ripple_v,
    .fb,
    .\inside (lock_inside),
    .vlow,
    .vhigh,
    .dec,
    .phase_error_s,
    .detector_events,
    .vint,
    .ring_freq_hz,
    .duty_i_pct,
    .duty_q_pct,
    .quadrature_error_deg
  );

  bocquad_model_checks checks (
    .clock,
    .reset_n,
    .locked,
    .pd,
    .band,
    .prop_code,
    .prop_en,
    .int_code,
    .hold,
    .div_p,
    .swallow,
    .counter_rstb,
    .trim_i,
    .trim_q,
    .monitor_sel,
    .monitor_swap,
    .monitor_dac,
    .monitor_pd,
    .lock_clear,
    .lock_pd,
    .phase_error_s,
    .vint
  );

  // RECORDS
  // The band search starts with the first counter release while vint is parked.

  real search_start_ps = -1.0;
  real lock_ps = -1.0;
  real lock_error_s = 0.0;
  real event_ps = -1.0;
  real relock_ps = -1.0;
  int  lock_rises = 0;
  int  lock_falls = 0;
  int  falls_after_event = 0;

  always @(posedge counter_rstb)
    if (hold === 1'b1 && search_start_ps < 0.0) search_start_ps = $realtime;

  always @(posedge locked) begin
    lock_rises++;
    if (lock_ps < 0.0) begin
      lock_ps = $realtime;
      lock_error_s = phase_error_s;
    end
    if (event_ps >= 0.0 && relock_ps < 0.0) relock_ps = $realtime;
  end

  always @(negedge locked) begin
    if (reset_n === 1'b1) lock_falls++;
    if (event_ps >= 0.0) falls_after_event++;
  end

  // Windows outside the lock window in a row, and the peak error, after the event.
  int  windows_outside = 0;
  int  most_windows_outside = 0;
  real peak_error_s = 0.0;

  always @(posedge lock_clear) begin
    windows_outside = lock_inside === 1'b1 ? 0 : windows_outside + 1;
    if (event_ps >= 0.0 && windows_outside > most_windows_outside)
      most_windows_outside = windows_outside;
  end

  always @(detector_events)
    if (event_ps >= 0.0 && (phase_error_s > peak_error_s || -phase_error_s > peak_error_s))
      peak_error_s = phase_error_s < 0.0 ? -phase_error_s : phase_error_s;

  // Windows since the event, and the last of them that ended outside.
  int  windows_after_event = 0;
  int  last_window_outside = 0;

  always @(posedge lock_clear)
    if (event_ps >= 0.0) begin
      windows_after_event++;
      if (lock_inside !== 1'b1) last_window_outside = windows_after_event;
    end

  // Slipped cycles: fb edges less reference edges since the event, read on the
  // falling reference edge, where no fb edge of a loop in lock can fall.
  int  reference_edges = 0;
  int  fb_edges = 0;
  int  edge_offset = 0;
  bit  edge_offset_taken = 1'b0;
  int  slipped = 0;
  int  most_slipped = 0;

  always @(posedge clock) reference_edges++;
  always @(posedge fb) fb_edges++;

  always @(negedge clock)
    if (event_ps >= 0.0) begin
      if (!edge_offset_taken) begin
        edge_offset = fb_edges - reference_edges;
        edge_offset_taken = 1'b1;
      end
      slipped = fb_edges - reference_edges - edge_offset;
      if (slipped < 0) slipped = -slipped;
      if (slipped > most_slipped) most_slipped = slipped;
    end

  // REGISTER ACCESS

  // The testbench drives on the falling edge, clear of the logic's sampling edge.
  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge clock);
    register_address = address;
    register_write_data = data;
    register_write = 1'b1;
    @(negedge clock);
    register_write = 1'b0;
    register_address = AddressStatus;
  endtask

  function automatic logic [15:0] control(input bit start, input bit selftest);
    logic [15:0] value;
    value = '0;
    value[CtrlEnable] = 1'b1;
    value[CtrlStart] = start;
    value[CtrlTrimOverride] = trim_hold != 0;
    value[CtrlSelftestStart] = selftest;
    return value;
  endfunction

  task automatic start_calibration();
    write_register(AddressCtrl, control(1'b1, 1'b0));
  endtask

  task automatic run_cycles(input int cycles);
    repeat (cycles) @(posedge clock);
  endtask

  task automatic wait_for_lock(input int cycles);
    for (int k = 0; k < cycles && locked !== 1'b1 && cal_fail !== 1'b1; k++) @(posedge clock);
  endtask

  task automatic wait_for_idle(input int cycles);
    for (int k = 0; k < cycles && busy !== 1'b0; k++) @(posedge clock);
  endtask

  task automatic mark_event();
    event_ps = $realtime;
    relock_ps = -1.0;
    falls_after_event = 0;
    windows_outside = 0;
    most_windows_outside = 0;
    peak_error_s = 0.0;
    windows_after_event = 0;
    last_window_outside = 0;
    edge_offset_taken = 1'b0;
    most_slipped = 0;
  endtask

  // RESULTS

  function automatic real seconds(input real at_ps, input real from_ps);
    return at_ps < 0.0 || from_ps < 0.0 ? -1.0 : (at_ps - from_ps) * 1e-12;
  endfunction

  task automatic observe(input string name, input real value);
    $display("observed %s = %0.9g", name, value);
  endtask

  task automatic report();
    register_address = AddressStatus;
    #1;
    observe("model_errors", checks.errors);
    observe("lock_rises", lock_rises);
    observe("lock_falls", lock_falls);
    observe("falls_after_event", falls_after_event);
    observe("lock_time_s", seconds(lock_ps, search_start_ps));
    observe("lock_error_s", lock_error_s);
    observe("relock_time_s", seconds(relock_ps, event_ps));
    observe("windows_outside_after_event", most_windows_outside);
    observe("peak_error_after_event_s", peak_error_s);
    observe("last_window_outside_after_event", last_window_outside);
    observe("windows_after_event", windows_after_event);
    observe("slipped_cycles_after_event", most_slipped);
    observe("locked", locked);
    observe("lost", lost);
    observe("cal_fail", cal_fail);
    observe("busy", busy);
    observe("err", register_read_data[StatusErr]);
    observe("selftest_pass", register_read_data[StatusSelftestPass]);
    observe("selftest_fail", register_read_data[StatusSelftestFail]);
    observe("band", band);
    observe("div_p", div_p);
    observe("swallow", swallow);
    observe("reference_hz", 1e12 / (2.0 * half_period_ps));
    observe("ring_freq_hz", ring_freq_hz);
    observe("vint_v", vint);
    observe("duty_i_pct", duty_i_pct);
    observe("duty_q_pct", duty_q_pct);
    $display("observed end");
  endtask

  // SCENARIOS

  initial begin
    int div_p_before, swallow_before, falls_before;
    run_cycles(8);
    @(negedge clock);
    reset_n = 1'b1;
    run_cycles(4);
    write_register(AddressDiv, 16'(n));
    start_calibration();

    if (scenario == "cold") begin
      wait_for_lock(LOCK_CYCLES);
      run_cycles(8 * WINDOW);
    end else if (scenario == "unreachable") begin
      for (int k = 0; k < LOCK_CYCLES && cal_fail !== 1'b1; k++) @(posedge clock);
      run_cycles(4 * WINDOW);
    end else if (scenario == "phase_hit") begin
      wait_for_lock(LOCK_CYCLES);
      run_cycles(4 * WINDOW);
      mark_event();
      stretch_ps = hit_ps;
      run_cycles(16 * WINDOW);
    end else if (scenario == "frequency_step") begin
      wait_for_lock(LOCK_CYCLES);
      run_cycles(4 * WINDOW);
      mark_event();
      half_period_ps = PERIOD_PS / 2.0 / (1.0 + step_pct / 100.0);
      for (int k = 0; k < 3 * LOCK_CYCLES && relock_ps < 0.0; k++) @(posedge clock);
      run_cycles(4 * WINDOW);
    end else if (scenario == "bad_divide") begin
      wait_for_lock(LOCK_CYCLES);
      run_cycles(2 * WINDOW);
      mark_event();
      write_register(AddressDiv, 16'(bad_n));
      run_cycles(8 * WINDOW);
    end else if (scenario == "write_locked") begin
      wait_for_lock(LOCK_CYCLES);
      wait_for_idle(CHECK_CYCLES);
      run_cycles(2 * WINDOW);
      write_register(AddressDiv, 16'(new_n));
      run_cycles(8 * WINDOW);
      div_p_before = div_p;
      swallow_before = swallow;
      falls_before = lock_falls;
      mark_event();
      start_calibration();
      for (int k = 0; k < WINDOW && locked === 1'b1; k++) @(posedge clock);
      wait_for_lock(2 * LOCK_CYCLES);
      run_cycles(4 * WINDOW);
      observe("div_p_before_start", div_p_before);
      observe("swallow_before_start", swallow_before);
      observe("falls_before_start", falls_before);
    end else if (scenario == "trim" || scenario == "selftest") begin
      wait_for_lock(LOCK_CYCLES);
      wait_for_idle(CHECK_CYCLES);
      run_cycles(WINDOW);
    end else begin
      $fatal(1, "logic_bench_tb: unknown scenario %s", scenario);
    end

    report();
    $finish;
  end

endmodule
