// Lock detector model: mean phase error over a cleared window, and the vint comparators.
`timescale 1ps / 1fs

module bocquad_model_lock_detect #(
  parameter int WINDOW_CYCLES = 64
) (
  input  logic ref_clock,
  input  logic lock_clear,
  input  logic lock_pd,
  input  real  phase_error_s,
  input  int   detector_events,
  input  real  vint,
  output logic lock_inside,
  output logic vlow,
  output logic vhigh
);
  import bocquad_model_params::*;

  real window_sum_s = 0.0;

  initial begin
    lock_inside = 1'b0;
    vlow = 1'b0;
    vhigh = 1'b0;
  end

  // INTEGRATOR
  // The cell integrates the signed pulse width, so the sum is divided by the
  // window length in cycles, not by the number of events that arrived.

  always @(detector_events)
    if (lock_clear !== 1'b1 && lock_pd === 1'b0) window_sum_s += phase_error_s;

  always @(posedge lock_clear) window_sum_s = 0.0;

  // COMPARATORS
  // Clocked on the falling edge, so the event at the last rising edge of the
  // window is in before the logic samples lock_inside at the next rising edge.

  always @(negedge ref_clock) begin
    if (lock_pd !== 1'b0 || !loaded) begin
      lock_inside <= 1'b0;
      vlow <= 1'b0;
      vhigh <= 1'b0;
      window_sum_s = 0.0;
    end else begin
      if (lock_clear === 1'b1) window_sum_s = 0.0;
      lock_inside <= (window_sum_s < 0.0 ? -window_sum_s : window_sum_s) / WINDOW_CYCLES < lock_window_s;
      vlow <= vint < vlow_threshold_v;
      vhigh <= vint > vhigh_threshold_v;
    end
  end

endmodule
