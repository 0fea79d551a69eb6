// Real-number model of the bocquad analog side: ring, bias, pumps, detector and divider.
`timescale 1ps / 1fs

module bocquad_analog #(
  parameter int unsigned SEED = 1,
  parameter real STEP_PS = 10.0,            // integration step
  parameter real RING_JITTER_S = 100e-15,   // rms per ring period
  parameter real REF_JITTER_S = 200e-15,    // rms per reference edge at the detector
  parameter real VDD_V = 0.7
) (
  input  logic       ref_clock,
  input  logic       pd,
  input  logic [4:0] band,
  input  logic [3:0] prop_code,
  input  logic       prop_en,
  input  logic [3:0] int_code,
  input  logic       hold,
  input  logic [3:0] div_p,
  input  logic       swallow,
  input  logic       counter_rstb,
  input  logic [4:0] trim_i,
  input  logic [4:0] trim_q,
  input  logic [1:0] monitor_sel,
  input  logic       monitor_swap,
  input  logic [5:0] monitor_dac,
  input  logic       monitor_pd,
  input  logic       lock_clear,
  input  logic       lock_pd,
  input  real        vdd_ripple_v,

  output logic       fb,
  output logic       \inside ,
  output logic       vlow,
  output logic       vhigh,
  output logic       dec,

  output real        phase_error_s,         // fb minus ref at the last detector event
  output int         detector_events,
  output real        vint,
  output real        ring_freq_hz,
  output real        duty_i_pct,
  output real        duty_q_pct,
  output real        quadrature_error_deg
);
  import bocquad_model_params::*;

  localparam real TWO_PI = 6.283185307179586;
  localparam int QUEUE = 8;

  // PARAMETERS AND KNOBS
  // +ring_scale scales every ring frequency, for cases that move the bands.

  real ring_scale = 1.0;

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "bocquad_analog: no +params=<file>");
    if (load(path) != 0) $fatal(1, "bocquad_analog: bad parameter file %s", path);
    void'($value$plusargs("ring_scale=%g", ring_scale));
    $display("bocquad_analog: corner %s from %s, ring scale %g", corner, path, ring_scale);
  end

  // NOISE
  // Own xorshift generator, so that Icarus and Verilator draw the same numbers.

  logic [63:0] noise_state = 64'h9e37_79b9_7f4a_7c15 ^ {32'd0, SEED};

  function automatic real uniform();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 7;
    noise_state ^= noise_state << 17;
    return (real'(noise_state[63:11]) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(TWO_PI * uniform());
  endfunction

  // STATE

  real theta = 0.0;              // ring phase, cycles
  real vreplica = 0.0;           // vint seen by the tail through the replica pole
  real prop_pending = 0.0;       // proportional phase still to pass the vring pole, cycles
  real last_s = 0.0;
  real next_fb_theta = 0.0;
  bit  counting = 0;
  real ref_queue [0:QUEUE-1];
  int  ref_count = 0;
  real fb_queue [0:QUEUE-1];
  int  fb_count = 0;

  bit  up_on = 0;
  bit  dn_on = 0;
  real up_start_s = 0.0;
  real dn_start_s = 0.0;

  initial begin
    fb = 1'b0;
    vint = 0.0;
    phase_error_s = 0.0;
    detector_events = 0;
    ring_freq_hz = 0.0;
  end

  function automatic real now_s();
    return $realtime * 1e-12;
  endfunction

  // DETECTOR AND PUMPS
  // Each event acts once, when its second edge arrives. The integral pump sees
  // both pulses with the reset overlap, the proportional pump the net width.

  function automatic void detector_event(input real error_s);
    real up_width, dn_width, charge, width, move;
    phase_error_s = error_s;
    detector_events++;

    up_width = (error_s > 0.0 ? error_s : 0.0) + reset_width_s;
    dn_width = (error_s < 0.0 ? -error_s : 0.0) + reset_width_s;
    if (!hold) begin
      charge = int_code * (integral_current(1'b1, vint) * up_width
                           - integral_current(1'b0, vint) * dn_width);
      vint = clip(vint + charge / cint_f, 0.0, VDD_V);
    end

    width = error_s < 0.0 ? -error_s : error_s;
    if (prop_en && width > 0.0) begin
      move = prop_gain(error_s > 0.0, width, vint) * prop_scale_at(2 * div_p + swallow)
             * width * prop_code / prop_code_measured;
      prop_pending += (error_s > 0.0 ? move : -move) * ring_freq_hz;
    end
  endfunction

  function automatic void ref_edge(input real at_s);
    if (dn_on) begin
      detector_event(dn_start_s - at_s);
      dn_on = 0;
    end else if (!up_on) begin
      up_on = 1;
      up_start_s = at_s;
    end
  endfunction

  function automatic void fb_edge(input real at_s);
    if (up_on) begin
      detector_event(at_s - up_start_s);
      up_on = 0;
    end else if (!dn_on) begin
      dn_on = 1;
      dn_start_s = at_s;
    end
  endfunction

  // The detector is held clear with the counter, so the reference edge that
  // releases counter_rstb is never seen.
  always @(posedge ref_clock) begin
    if (counter_rstb === 1'b1 && pd === 1'b0 && ref_count < QUEUE) begin
      ref_queue[ref_count] = now_s() + REF_JITTER_S * gaussian();
      ref_count++;
    end
  end

  always @(negedge counter_rstb) begin
    up_on = 0;
    dn_on = 0;
    ref_count = 0;
    fb_count = 0;
  end

  // Both queues are in time order, so a merge plays the edges in order.
  function automatic void play_edges();
    int r, f;
    r = 0;
    f = 0;
    while (r < ref_count || f < fb_count) begin
      if (f >= fb_count || (r < ref_count && ref_queue[r] <= fb_queue[f])) begin
        ref_edge(ref_queue[r]);
        r++;
      end else begin
        fb_edge(fb_queue[f]);
        f++;
      end
    end
    ref_count = 0;
    fb_count = 0;
  endfunction

  // RING, BIAS AND DIVIDER

  function automatic real crossing_s(input real target, input real theta_start, input real theta_end,
                                     input real start_s, input real step_s);
    return start_s + step_s * (target - theta_start) / (theta_end - theta_start);
  endfunction

  task automatic advance();
    real t, step_s, replica_before, frequency, drained, theta_end, cycles, fb_s, half_s;
    int n;
    t = now_s();
    step_s = t - last_s;
    last_s = t;
    if (!loaded || step_s <= 0.0) return;

    if (pd !== 1'b0) begin
      ring_freq_hz = 0.0;
      counting = 0;
      fb = 1'b0;
      return;
    end

    if (hold) vint = vmid_v;
    replica_before = vreplica;
    vreplica += (vint - vreplica) * (1.0 - $exp(-TWO_PI * replica_pole_hz * step_s));
    frequency = ring_scale * ring_frequency(band, 0.5 * (replica_before + vreplica))
                * (1.0 + kvdd_per_v * vdd_ripple_v);
    if (frequency < 0.0) frequency = 0.0;
    ring_freq_hz = frequency;

    drained = prop_pending * (1.0 - $exp(-TWO_PI * vring_pole_hz * step_s));
    prop_pending -= drained;
    cycles = frequency * step_s;
    theta_end = theta + cycles + drained - frequency * RING_JITTER_S * $sqrt(cycles) * gaussian();
    if (theta_end < theta) theta_end = theta;

    // The counter samples rstb on the next prescaler edge (every two ring
    // cycles) and gives its first fb edge P - 2 prescaler edges later.
    if (counter_rstb === 1'b1 && !counting) begin
      counting = 1;
      next_fb_theta = 2.0 * $ceil(theta / 2.0) + 2.0 * (div_p - 2);
    end else if (counter_rstb !== 1'b1) begin
      counting = 0;
      fb = 1'b0;
    end

    n = 2 * div_p + swallow;
    while (counting && theta_end >= next_fb_theta && theta_end > theta) begin
      fb_s = crossing_s(next_fb_theta, theta, theta_end, t - step_s, step_s);
      if (fb_count < QUEUE) begin
        fb_queue[fb_count] = fb_s;
        fb_count++;
      end
      half_s = frequency > 0.0 ? 0.5 * n / frequency : 1e-9;
      fb = 1'b1;
      fb <= #(half_s * 1e12) 1'b0;
      next_fb_theta += n;
    end
    theta = theta_end;

    if (counting) play_edges();
    else begin
      ref_count = 0;
      fb_count = 0;
    end
  endtask

  always #(STEP_PS) advance();

  // LOCK DETECTOR AND MONITOR

  bocquad_model_lock_detect lock_detect (
    .ref_clock,
    .lock_clear,
    .lock_pd,
    .phase_error_s,
    .detector_events,
    .vint,
    .lock_inside (\inside ),
    .vlow,
    .vhigh
  );

  bocquad_model_monitor monitor (
    .ref_clock,
    .trim_i,
    .trim_q,
    .monitor_sel,
    .monitor_swap,
    .monitor_dac,
    .monitor_pd,
    .dec,
    .duty_i_pct,
    .duty_q_pct,
    .quadrature_error_deg
  );

endmodule
