// Phase step of the real-number model alone, from a preset band, vint and pump codes.
`timescale 1ps / 1fs

module bocquad_step_tb;

  localparam real REF_PERIOD_PS = 3200.0;

  // SETTINGS
  // The first reference edge after the release leads the first fb edge by
  // +step_ps, so the first detector event reads fb minus ref = step_ps.

  int  band = -1;
  int  prop = -1;
  int  integral = -1;
  int  n = 16;
  int  cycles = 0;
  real vint_v = -1.0;
  real step_ps = 20.0;
  real release_ps = 10000.0;

  logic       ref_clock = 1'b0;
  logic       counter_rstb = 1'b0;
  logic [4:0] band_code = '0;
  logic [3:0] prop_code = '0;
  logic [3:0] int_code = '0;
  logic [3:0] div_p = '0;
  logic       swallow = 1'b0;

  logic fb, inside_flag, vlow, vhigh, dec;
  real  phase_error_s, vint, ring_freq_hz, duty_i_pct, duty_q_pct, quadrature_error_deg;
  int   detector_events;

  // Noiseless, as the transistors are in transient.
  bocquad_analog #(.RING_JITTER_S(0.0), .REF_JITTER_S(0.0)) dut (
    .ref_clock,
    .pd(1'b0),
    .band(band_code),
    .prop_code,
    .prop_en(1'b1),
    .int_code,
    .hold(1'b0),
    .div_p,
    .swallow,
    .counter_rstb,
    .trim_i(5'd16),
    .trim_q(5'd16),
    .monitor_sel(2'd0),
    .monitor_swap(1'b0),
    .monitor_dac(6'd0),
    .monitor_pd(1'b1),
    .lock_clear(1'b0),
    .lock_pd(1'b1),
    .vdd_ripple_v(0.0),
    .fb,
    .\inside (inside_flag),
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

  // START

  initial begin
    real first_fb_ps;
    if (!$value$plusargs("band=%d", band) || !$value$plusargs("prop=%d", prop)
        || !$value$plusargs("int=%d", integral) || !$value$plusargs("vint=%f", vint_v)
        || !$value$plusargs("cycles=%d", cycles))
      $fatal(1, "bocquad_step_tb: +band, +prop, +int, +vint and +cycles are all needed");
    void'($value$plusargs("n=%d", n));
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("release_ps=%f", release_ps));
    if (band < 0 || band > 31 || prop < 0 || prop > 15 || integral < 0 || integral > 15
        || n < 10 || n > 16 || cycles < 1 || vint_v <= 0.0)
      $fatal(1, "bocquad_step_tb: setting out of range");
    band_code = band[4:0];
    prop_code = prop[3:0];
    int_code = integral[3:0];
    div_p = 4'(n / 2);
    swallow = n % 2;

    // vint is preset on Cint, and the replica starts settled on it.
    #1;
    dut.vint = vint_v;
    dut.vreplica = vint_v;

    #(release_ps - 1.0);
    counter_rstb = 1'b1;

    // The model is noiseless and the ring runs at a constant rate until the first
    // event, so the first fb edge is known once the counter has taken the release.
    wait (dut.counting);
    first_fb_ps = $realtime + (dut.next_fb_theta - dut.theta) / dut.ring_freq_hz * 1e12;
    if (first_fb_ps - step_ps <= $realtime)
      $fatal(1, "bocquad_step_tb: the first fb edge comes too soon for a leading reference edge");
    #(first_fb_ps - step_ps - $realtime);
    forever begin
      ref_clock = 1'b1;
      #(REF_PERIOD_PS / 2.0) ref_clock = 1'b0;
      #(REF_PERIOD_PS / 2.0);
    end
  end

  // OUTPUT
  // One line per detector event, then an end marker.

  int printed = 0;

  always @(detector_events) begin
    if (detector_events > printed && printed < cycles) begin
      $display("step_error %0d %.6e", printed, phase_error_s);
      printed++;
      if (printed == cycles) begin
        $display("step_vint %.6e", vint);
        $display("step_end");
        $finish;
      end
    end
  end

endmodule
