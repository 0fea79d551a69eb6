// Behavioural divider and monitor around bocquad_logic for quick checks of the sequence.
`timescale 1ps / 1fs

module logic_smoke_tb;

  localparam real ReferencePeriod = 3200.0;  // ps

  // DUT
  logic        clock = 1'b0;
  logic        reset_n;
  logic        register_write = 1'b0;
  logic [3:0]  register_address = '0;
  logic [15:0] register_write_data = '0;
  logic [15:0] register_read_data;
  logic        fb = 1'b0;
  logic        window_inside = 1'b0;
  logic        vlow = 1'b0;
  logic        vhigh = 1'b0;
  logic        dec = 1'b0;
  logic        pd, prop_en, hold, swallow, counter_rstb, monitor_swap, monitor_pd;
  logic        lock_clear, lock_pd, locked, lost, cal_fail, busy;
  logic [4:0]  band, trim_i, trim_q;
  logic [3:0]  prop_code, int_code, div_p;
  logic [1:0]  monitor_sel;
  logic [5:0]  monitor_dac;

  bocquad_logic dut (
    .clock,
    .reset_n,
    .register_write,
    .register_address,
    .register_write_data,
    .register_read_data,
    .fb,
    .\inside (window_inside),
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

  always #(ReferencePeriod / 2.0) clock = ~clock;

  // RING
  // With hold high the ring runs at the band's frequency at vmid. With the loop
  // closed it runs at N times f_ref unless the band cannot reach it.
  real band_ratio = 1.035;         // frequency ratio of adjacent bands
  real band_22_hz = 5.0e9;
  real fixed_hz = 0.0;             // nonzero: every band runs here (threshold sweep)
  real loop_error = 0.0;           // fractional error of the closed loop
  real parked_ratio = 1.0;         // ring with vint parked against the middle of its fine range
  bit  force_vhigh = 1'b0;
  integer divide_ratio;

  function automatic real band_hz(input integer code);
    band_hz = band_22_hz * (band_ratio ** (code - 22));
  endfunction

  assign divide_ratio = 2 * div_p + swallow;

  function automatic real ring_hz();
    if (fixed_hz > 0.0) ring_hz = fixed_hz;
    else if (hold !== 1'b0) ring_hz = band_hz(band) * parked_ratio;
    else ring_hz = divide_ratio * 1.0e12 / ReferencePeriod * (1.0 + loop_error);
  endfunction

  // DIVIDER
  // The prescaler runs freely and takes a random phase each time the counter is
  // held. The counter takes the release on a prescaler edge, gives its first fb
  // edge P - 2 edges later, and then one every N ring cycles.
  integer edges_left = 0;
  bit     running = 1'b0;
  bit     long_period = 1'b0;
  bit     phase_pending = 1'b0;

  always @(negedge counter_rstb) begin
    phase_pending = 1'b1;
    running = 1'b0;
    fb = 1'b0;
  end

  initial begin
    real ring_period;
    #(1234.5);
    forever begin
      ring_period = 1.0e12 / ring_hz();
      #((long_period ? 3.0 : 2.0) * ring_period);
      long_period = 1'b0;
      if (!counter_rstb) begin
        running = 1'b0;
        if (phase_pending) begin
          phase_pending = 1'b0;
          #($urandom_range(0, 999) / 1000.0 * 2.0 * ring_period);
        end
      end else if (!running) begin
        running = 1'b1;
        edges_left = div_p - 2;
      end else begin
        edges_left = edges_left - 1;
        if (edges_left == 0) begin
          fb = 1'b1;
          fb <= #(8.0 * ring_period) 1'b0;
          edges_left = div_p;
          long_period = swallow;
        end
      end
    end
  end

  // MONITOR
  real quad_deg = 0.4;
  real duty_i_pct = 52.1;          // untrimmed duty of I
  real duty_q_pct = 48.3;
  real offset_codes = 2.7;         // comparator offset, cancelled by swap
  real trim_step_pct = 0.4;
  real reading_codes;

  always @(posedge clock) begin
    real duty_i, duty_q;
    duty_i = duty_i_pct + trim_step_pct * (int'(trim_i) - 16);
    duty_q = duty_q_pct + trim_step_pct * (int'(trim_q) - 16);
    unique case (monitor_sel)
      2'b00: reading_codes = quad_deg * 480.0 / 90.0;
      2'b01: reading_codes = (duty_i - 50.0) * 9.6;
      2'b10: reading_codes = (duty_q - 50.0) * 9.6;
      default: reading_codes = (50.0 - duty_i) * 9.6;
    endcase
    reading_codes = reading_codes + (monitor_swap ? -offset_codes : offset_codes);
    dec <= !monitor_pd && (reading_codes > (monitor_dac - 31.5));
  end

  // LOCK DETECTOR
  // inside holds once the loop has run for a while, unless the loop misses its frequency.
  integer closed_cycles = 0;

  always @(posedge clock) begin
    if (hold || !counter_rstb) closed_cycles <= 0;
    else closed_cycles <= closed_cycles + 1;
  end

  always @* begin
    window_inside = (closed_cycles > 100) && (loop_error == 0.0) && (fixed_hz == 0.0);
    vhigh = !hold && !lock_pd &&
            (force_vhigh || (divide_ratio * 1.0e12 / ReferencePeriod > band_hz(band) * 1.09));
    vlow = !hold && !lock_pd && (divide_ratio * 1.0e12 / ReferencePeriod < band_hz(band) * 0.91);
  end

  // REGISTER ACCESS
  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge clock);
    register_write = 1'b1;
    register_address = address;
    register_write_data = data;
    @(negedge clock);
    register_write = 1'b0;
  endtask

  task automatic restart_dut();
    reset_n = 1'b0;
    repeat (4) @(negedge clock);
    reset_n = 1'b1;
    repeat (4) @(negedge clock);
  endtask

  integer failures = 0;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures = failures + 1;
      $display("FAIL %s", message);
    end
  endtask

  // CASES
  integer cycles;
  real target_hz;

  initial begin
    // Band search, lock, trim and self-test at every N
    for (integer n = 10; n <= 16; n++) begin
      restart_dut();
      write_register(4'd1, 16'(n));
      write_register(4'd0, 16'h0003);
      cycles = 0;
      while (!locked && !cal_fail && cycles < 4000) begin
        @(posedge clock);
        cycles = cycles + 1;
      end
      target_hz = n * 1.0e12 / ReferencePeriod;
      $display("N = %0d: band %0d, band/target %.4f, next band/target %.4f, lock after %0d cycles",
               n, band, band_hz(band) / target_hz, band_hz(band + 1) / target_hz, cycles + 2);
      check(locked && !cal_fail, "no lock");
      // The race's threshold lies within 1.2 % of N times f_ref.
      check(band_hz(band) < 1.012 * target_hz && band_hz(band + 1) > 0.988 * target_hz, "band");
      while (busy && cycles < 40000) begin
        @(posedge clock);
        cycles = cycles + 1;
      end
      $display("  trims %0d %0d, duty %.2f %.2f, pass %0d, status %h", trim_i, trim_q,
               duty_i_pct + trim_step_pct * (int'(trim_i) - 16.0),
               duty_q_pct + trim_step_pct * (int'(trim_q) - 16.0), dut.selftest_pass,
               dut.registers.register_read_data);
      check(trim_i == 11 && trim_q == 20, "trims");
      check(dut.selftest_pass && !dut.selftest_fail, "self-test");
    end

    // Self-test flags a quadrature error of 3.2 deg
    quad_deg = 3.2;
    write_register(4'd0, 16'h0021);
    repeat (20) @(posedge clock);
    while (busy) @(posedge clock);
    check(dut.selftest_fail, "self-test at 3.2 deg");
    quad_deg = 2.8;
    write_register(4'd0, 16'h0021);
    repeat (20) @(posedge clock);
    while (busy) @(posedge clock);
    check(dut.selftest_pass, "self-test at 2.8 deg");
    quad_deg = 0.4;

    // Loss of lock by count: the loop runs 4 % fast
    loop_error = 0.04;
    cycles = 0;
    while (!lost && cycles < 1000) begin
      @(posedge clock);
      cycles = cycles + 1;
    end
    $display("lost after %0d cycles, busy %0d, hold %0d", cycles, busy, hold);
    check(lost && !locked && busy, "loss of lock");
    loop_error = 0.0;
    cycles = 0;
    while (!locked && cycles < 4000) begin
      @(posedge clock);
      cycles = cycles + 1;
    end
    check(locked, "lock after loss");

    // vhigh held while locked ends lock, and the band holds until then
    force_vhigh = 1'b1;
    begin
      logic [4:0] band_locked;
      band_locked = band;
      cycles = 0;
      while (locked && cycles < 1000) begin
        @(posedge clock);
        if (locked) check(band == band_locked, "band held while locked");
        cycles = cycles + 1;
      end
      check(!locked && lost, "vhigh while locked ends lock");
    end
    force_vhigh = 1'b0;

    // A search that lands too low is mended by hops with the loop closed
    restart_dut();
    parked_ratio = 1.12;
    write_register(4'd1, 16'd14);
    write_register(4'd0, 16'h0003);
    @(posedge dut.search_done);
    @(negedge clock);
    begin
      logic [4:0] band_searched;
      band_searched = band;
      cycles = 0;
      while (!locked && !cal_fail && cycles < 4000) begin
        @(posedge clock);
        cycles = cycles + 1;
      end
      $display("hops: searched band %0d, locked in band %0d after %0d cycles", band_searched,
               band, cycles);
      check(locked && band > band_searched, "hop");
    end
    parked_ratio = 1.0;

    // Unreachable frequency ends in cal_fail
    restart_dut();
    band_22_hz = 3.0e9;
    write_register(4'd1, 16'd16);
    write_register(4'd0, 16'h0003);
    cycles = 0;
    while (!cal_fail && cycles < 4000) begin
      @(posedge clock);
      cycles = cycles + 1;
    end
    $display("unreachable: band %0d cal_fail %0d after %0d cycles busy %0d", band, cal_fail,
             cycles, busy);
    check(cal_fail && band == 31 && !busy, "cal_fail");
    band_22_hz = 5.0e9;

    // Refused divide ratio
    write_register(4'd1, 16'd17);
    register_address = 4'd1;
    #1;
    check(register_read_data == 16'd16, "DIV kept");
    register_address = 4'd6;
    #1;
    check(register_read_data[5], "err set");

    // Race threshold: every band runs at one frequency, so each of the five
    // trials leaves a one in the band code when it finds the ring slow.
    for (integer n = 10; n <= 16; n++) begin
      integer slow_trials;
      real offset;
      $write("N = %0d, fast trials from -1.2 %% to +1.2 %%:", n);
      for (integer step = -12; step <= 12; step++) begin
        offset = 0.001 * step;
        slow_trials = 0;
        for (integer run = 0; run < 4; run++) begin
          restart_dut();
          fixed_hz = n * 1.0e12 / ReferencePeriod * (1.0 + offset);
          write_register(4'd1, 16'(n));
          write_register(4'd0, 16'h0003);
          @(posedge dut.search_done);
          @(negedge clock);
          slow_trials = slow_trials + $countones(dut.search_band);
        end
        $write(" %0d", 20 - slow_trials);
      end
      $display("");
      fixed_hz = 0.0;
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
