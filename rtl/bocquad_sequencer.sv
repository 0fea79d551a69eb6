// Start-up sequencer that owns the loop's codes and power-downs.
module bocquad_sequencer (
  input  logic       clock,
  input  logic       reset_n,

  // registers
  input  logic       enable,
  input  logic       start,
  input  logic       selftest_start,
  input  logic       band_override,
  input  logic       trim_override,
  input  logic       pump_override,
  input  logic [4:0] divide_ratio,
  input  logic [4:0] band_forced,
  input  logic [3:0] prop_forced,
  input  logic [3:0] int_forced,

  // band search
  output logic       search_start,
  output logic       search_abort,
  input  logic       search_done,
  input  logic [4:0] search_band,

  // lock monitor
  output logic       loop_closed,
  output logic       loop_restart,
  input  logic       lock_found,
  input  logic       trip_low,
  input  logic       trip_high,
  input  logic       lock_lost,

  // trim and self-test
  output logic       calibration_load,
  output logic       check_start,
  output logic       check_trim,
  output logic       check_abort,
  input  logic       check_done,

  // analog controls
  output logic       pd,
  output logic       lock_pd,
  output logic       hold,
  output logic       prop_en,
  output logic       loop_release,
  output logic [4:0] band,
  output logic [3:0] prop_code,
  output logic [3:0] int_code,
  output logic [3:0] div_p,
  output logic       swallow,

  // status
  output logic       locked,
  output logic       lost_event,
  output logic       cal_fail,
  output logic       busy
);

  localparam int unsigned BiasSettleCycles = 128;  // 410 ns, bias and lock detector from power-up
  localparam int unsigned HandoverCycles = 8;      // ring on its final band, counter and detector held

  typedef enum logic [2:0] {
    StIdle,
    StBiasSettle,
    StSearch,
    StHandover,
    StAcquire,
    StCalibrate,
    StRun,
    StFail
  } state_e;

  state_e     state_q, state_d;
  logic [6:0] timer_q;
  logic       timer_done;

  // CODES IN USE
  // Register values are taken when a calibration starts, so a write while
  // locked changes nothing until the next start.
  logic [4:0] divide_ratio_q;
  logic       band_override_q, trim_override_q, pump_override_q;
  logic [4:0] band_forced_q;
  logic [3:0] prop_forced_q, int_forced_q;
  logic [4:0] band_q, band_d;
  logic       band_at_top, band_at_bottom;

  assign band_at_top    = band_override_q || (band_q == 5'd31);
  assign band_at_bottom = band_override_q || (band_q == 5'd0);

  // NEXT STATE
  logic   restart_search;
  state_e restart_state;
  logic take_start;
  logic fail_d;

  assign take_start = enable && start;
  assign timer_done = (timer_q == '0);
  assign restart_search = ((state_q == StCalibrate) || (state_q == StRun)) && lock_lost;

  always_comb begin
    if (band_override_q) restart_state = StHandover;
    else restart_state = StSearch;
  end

  always_comb begin
    state_d = state_q;
    band_d  = band_q;
    fail_d  = 1'b0;

    if (!enable) begin
      state_d = StIdle;
    end else if (take_start) begin
      state_d = StBiasSettle;
    end else begin
      unique case (state_q)
        StIdle: state_d = StIdle;

        StBiasSettle: begin
          if (timer_done) begin
            if (band_override_q) begin
              state_d = StHandover;
              band_d  = band_forced_q;
            end else begin
              state_d = StSearch;
            end
          end
        end

        StSearch: begin
          band_d = search_band;
          if (search_done) state_d = StHandover;
        end

        StHandover: begin
          if (timer_done) state_d = StAcquire;
        end

        // An end band that still trips cannot reach N times f_ref.
        StAcquire: begin
          if (trip_high) begin
            if (band_at_top) fail_d = 1'b1;
            else band_d = band_q + 5'd1;
          end else if (trip_low) begin
            if (band_at_bottom) fail_d = 1'b1;
            else band_d = band_q - 5'd1;
          end else if (lock_found) begin
            state_d = StCalibrate;
          end
          if (fail_d) state_d = StFail;
        end

        StCalibrate: begin
          if (restart_search) state_d = restart_state;
          else if (check_done) state_d = StRun;
        end

        StRun: begin
          if (restart_search) state_d = restart_state;
          else if (selftest_start) state_d = StCalibrate;
        end

        StFail: state_d = StFail;

        default: state_d = StIdle;
      endcase
    end
  end

  // STATE AND CODES
  logic       locked_q, cal_fail_q, busy_q;
  logic       pd_q, lock_pd_q, hold_q, prop_en_q, loop_release_q, loop_closed_q, loop_restart_q;
  logic [3:0] prop_code_q, int_code_q;
  logic [3:0] table_prop_code, table_int_code;

  bocquad_pump_table pump_table (
    .n         (divide_ratio_q),
    .band      (band_d),
    .prop_code (table_prop_code),
    .int_code  (table_int_code)
  );

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state_q         <= StIdle;
      timer_q         <= '0;
      divide_ratio_q  <= 5'd16;
      band_override_q <= 1'b0;
      trim_override_q <= 1'b0;
      pump_override_q <= 1'b0;
      band_forced_q   <= 5'd16;
      prop_forced_q   <= 4'd13;
      int_forced_q    <= 4'd3;
      band_q          <= 5'd16;
      prop_code_q     <= 4'd13;
      int_code_q      <= 4'd3;
      locked_q        <= 1'b0;
      cal_fail_q      <= 1'b0;
      busy_q          <= 1'b0;
      pd_q            <= 1'b1;
      lock_pd_q       <= 1'b1;
      hold_q          <= 1'b1;
      prop_en_q       <= 1'b0;
      loop_release_q  <= 1'b0;
      loop_closed_q   <= 1'b0;
      loop_restart_q  <= 1'b0;
    end else begin
      state_q <= state_d;
      band_q  <= band_d;

      if (take_start) begin
        divide_ratio_q  <= divide_ratio;
        band_override_q <= band_override;
        trim_override_q <= trim_override;
        pump_override_q <= pump_override;
        band_forced_q   <= band_forced;
        prop_forced_q   <= prop_forced;
        int_forced_q    <= int_forced;
        cal_fail_q      <= 1'b0;
      end else if (fail_d) begin
        cal_fail_q <= 1'b1;
      end

      if (state_d != state_q || take_start) begin
        unique case (state_d)
          StBiasSettle: timer_q <= 7'(BiasSettleCycles - 1);
          StHandover:   timer_q <= 7'(HandoverCycles - 1);
          default:      timer_q <= '0;
        endcase
      end else if (!timer_done) begin
        timer_q <= timer_q - 7'd1;
      end

      if (pump_override_q) begin
        prop_code_q <= prop_forced_q;
        int_code_q  <= int_forced_q;
      end else begin
        prop_code_q <= table_prop_code;
        int_code_q  <= table_int_code;
      end

      locked_q       <= (state_d == StCalibrate) || (state_d == StRun);
      busy_q         <= !((state_d == StIdle) || (state_d == StRun) || (state_d == StFail));
      pd_q           <= (state_d == StIdle);
      lock_pd_q      <= (state_d == StIdle);
      hold_q         <= (state_d == StIdle) || (state_d == StBiasSettle) ||
                        (state_d == StSearch) || (state_d == StHandover);
      prop_en_q      <= (state_d == StAcquire) || (state_d == StCalibrate) ||
                        (state_d == StRun) || (state_d == StFail);
      loop_release_q <= (state_d == StAcquire) || (state_d == StCalibrate) ||
                        (state_d == StRun) || (state_d == StFail);
      loop_closed_q  <= (state_d == StAcquire) || (state_d == StCalibrate) || (state_d == StRun);
      loop_restart_q <= (state_d == StAcquire) && (state_q != StAcquire);
    end
  end

  // HANDSHAKES
  assign search_start     = (state_d == StSearch) && (state_q != StSearch);
  assign search_abort     = (state_d != StSearch);
  assign calibration_load = take_start;
  assign check_start      = (state_d == StCalibrate) && (state_q != StCalibrate);
  assign check_trim       = !trim_override_q && (state_q == StAcquire);
  assign check_abort      = (state_d != StCalibrate);
  assign lost_event       = enable && !take_start && restart_search;

  // OUTPUTS
  assign pd           = pd_q;
  assign lock_pd      = lock_pd_q;
  assign hold         = hold_q;
  assign prop_en      = prop_en_q;
  assign loop_release = loop_release_q;
  assign loop_closed  = loop_closed_q;
  assign loop_restart = loop_restart_q;
  assign band         = band_q;
  assign prop_code    = prop_code_q;
  assign int_code     = int_code_q;
  assign div_p        = divide_ratio_q[4:1];
  assign swallow      = divide_ratio_q[0];
  assign locked       = locked_q;
  assign cal_fail     = cal_fail_q;
  assign busy         = busy_q;

endmodule
