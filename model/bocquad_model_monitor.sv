// Duty corrector and monitor model: trimmed duty and quadrature truth, averagers, ladder and comparator.
`timescale 1ps / 1fs

module bocquad_model_monitor #(
  parameter real VDD_V = 0.7,
  parameter real AVERAGER_TAU_S = 22e-9,
  parameter real COMPARATOR_OFFSET_V = 4e-3,    // cancelled by the swap
  parameter real INPUT_SKEW_V = 1e-3,           // cancelled by the swap
  parameter real QUADRATURE_V_PER_DEG = 7.8e-3,
  parameter real DUTY_V_PER_PCT = 14e-3
) (
  input  logic       ref_clock,
  input  logic [4:0] trim_i,
  input  logic [4:0] trim_q,
  input  logic [1:0] monitor_sel,
  input  logic       monitor_swap,
  input  logic [5:0] monitor_dac,
  input  logic       monitor_pd,
  output logic       dec,
  output real        duty_i_pct,
  output real        duty_q_pct,
  output real        quadrature_error_deg
);
  import bocquad_model_params::*;

  // The ladder pair steps by two codes of each ladder, so its zero lies
  // between codes 31 and 32.
  localparam real LADDER_LSB_V = VDD_V / 480.0;

  // TRUTH AT THE RING TAPS
  // Set by plusargs. The monitor's own residual error after the swap
  // defaults to the parameter file's figure.

  real duty_i_in_pct = 50.0;
  real duty_q_in_pct = 50.0;
  real quadrature_in_deg = 0.0;
  real error_deg = 0.0;
  real error_pct = 0.0;
  real period_s = 3.2e-9;
  real averaged_v = 0.0;

  initial begin
    dec = 1'b0;
    duty_i_pct = 50.0;
    duty_q_pct = 50.0;
    quadrature_error_deg = 0.0;
    void'($value$plusargs("duty_i_in_pct=%g", duty_i_in_pct));
    void'($value$plusargs("duty_q_in_pct=%g", duty_q_in_pct));
    void'($value$plusargs("quadrature_in_deg=%g", quadrature_in_deg));
    wait (loaded);
    error_deg = monitor_offset_deg;
    error_pct = monitor_offset_pct;
    void'($value$plusargs("monitor_error_deg=%g", error_deg));
    void'($value$plusargs("monitor_error_pct=%g", error_pct));
    period_s = 1.0 / f_ref_hz;
  end

  // DCC

  function automatic real trimmed(input real duty_in, input int trim);
    real shift;
    shift = (trim - 16) * dcc_step_pct;
    if (shift > dcc_range_pct) shift = dcc_range_pct;
    if (shift < -dcc_range_pct) shift = -dcc_range_pct;
    return duty_in + shift;
  endfunction

  always @* begin
    duty_i_pct = trimmed(duty_i_in_pct, trim_i);
    duty_q_pct = trimmed(duty_q_in_pct, trim_q);
    quadrature_error_deg = quadrature_in_deg;
  end

  // READING
  // Swap inverts what the averagers hold (XOR against XNOR, or the clock
  // against its inversion) and crosses the comparator inputs, so the averagers
  // must settle again after every change of swap.

  // A positive monitor error reads a larger magnitude than the truth.
  function automatic real with_error(input real truth, input real error);
    return truth + (truth < 0.0 ? -error : error);
  endfunction

  function automatic real reading_v();
    case (monitor_sel)
      2'b00: return QUADRATURE_V_PER_DEG * with_error(quadrature_error_deg, error_deg);
      2'b01: return DUTY_V_PER_PCT * with_error(duty_i_pct - 50.0, error_pct);
      2'b10: return DUTY_V_PER_PCT * with_error(duty_q_pct - 50.0, error_pct);
      default: return DUTY_V_PER_PCT * with_error(50.0 - duty_i_pct, error_pct);
    endcase
  endfunction

  always @(negedge ref_clock) begin
    real target, seen, ladder;
    if (monitor_pd !== 1'b0 || !loaded) begin
      averaged_v = 0.0;
      dec <= 1'b0;
    end else begin
      target = monitor_swap ? -(reading_v() - INPUT_SKEW_V) : reading_v() + INPUT_SKEW_V;
      averaged_v += (target - averaged_v) * (1.0 - $exp(-period_s / AVERAGER_TAU_S));
      seen = monitor_swap ? -averaged_v : averaged_v;
      ladder = (monitor_dac - 31.5) * LADDER_LSB_V;
      dec <= seen - ladder + (monitor_swap ? -COMPARATOR_OFFSET_V : COMPARATOR_OFFSET_V) > 0.0;
    end
  end

endmodule
