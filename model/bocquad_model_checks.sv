// Assertions on the logic and the model together, with a count of failures.
`timescale 1ps / 1fs

module bocquad_model_checks #(
  parameter real LOCK_ERROR_LIMIT_S = 5e-12
) (
  input logic       clock,
  input logic       reset_n,
  input logic       locked,
  input logic       pd,
  input logic [4:0] band,
  input logic [3:0] prop_code,
  input logic       prop_en,
  input logic [3:0] int_code,
  input logic       hold,
  input logic [3:0] div_p,
  input logic       swallow,
  input logic       counter_rstb,
  input logic [4:0] trim_i,
  input logic [4:0] trim_q,
  input logic [1:0] monitor_sel,
  input logic       monitor_swap,
  input logic [5:0] monitor_dac,
  input logic       monitor_pd,
  input logic       lock_clear,
  input logic       lock_pd,
  input real        phase_error_s,
  input real        vint
);
  import bocquad_model_params::*;

  int errors = 0;
  logic       locked_q = 1'b0;
  logic [4:0] band_q = '0;
  logic       out_of_reset = 1'b0;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // A failing check is printed once per clock at most.
  always @(posedge clock) begin
    if (reset_n !== 1'b1) out_of_reset <= 1'b0;
    else out_of_reset <= 1'b1;

    if (out_of_reset) begin
      // Icarus 13 reads $isunknown of a concatenation as 1 inside a process,
      // so the reduction XOR stands in for it.
      no_unknown_code: assert ((^{pd, band, prop_code, prop_en, int_code, hold, div_p, swallow,
                                  counter_rstb, trim_i, trim_q, monitor_sel, monitor_swap,
                                  monitor_dac, monitor_pd, lock_clear, lock_pd}) !== 1'bx)
        else begin
          errors++;
          $display("%0t ps: check failed, a code input is unknown after reset", $realtime);
        end

      lock_flag_error: assert (!(locked === 1'b1 && locked_q !== 1'b1)
                               || magnitude(phase_error_s) < LOCK_ERROR_LIMIT_S)
        else begin
          errors++;
          $display("%0t ps: check failed, lock flag rose at %0.2f ps of phase error",
                   $realtime, phase_error_s * 1e12);
        end

      band_steady: assert (!(locked === 1'b1 && locked_q === 1'b1) || band === band_q)
        else begin
          errors++;
          $display("%0t ps: check failed, band moved from %0d to %0d while locked",
                   $realtime, band_q, band);
        end

      vint_usable: assert (locked !== 1'b1 || (vint >= vint_v[0] && vint <= vint_v[2]))
        else begin
          errors++;
          $display("%0t ps: check failed, vint %0.4f V outside its usable range while locked",
                   $realtime, vint);
        end
    end
    locked_q <= locked;
    band_q <= band;
  end

endmodule
