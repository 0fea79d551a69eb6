// Duty trim and self-test, both read through the monitor.
module bocquad_trim_test (
  input  logic              clock,
  input  logic              reset_n,
  input  logic              load,            // trims to their start codes
  input  logic [4:0]        trim_i_start,
  input  logic [4:0]        trim_q_start,
  input  logic              start,
  input  logic              trim_enable,
  input  logic              abort,
  input  logic              dec,
  output logic [4:0]        trim_i,
  output logic [4:0]        trim_q,
  output logic [1:0]        monitor_sel,
  output logic              monitor_swap,
  output logic [5:0]        monitor_dac,
  output logic              monitor_pd,
  output logic signed [7:0] quad_reading,
  output logic signed [7:0] duty_i_reading,
  output logic signed [7:0] duty_q_reading,
  output logic signed [7:0] duty_ib_reading,
  output logic              selftest_pass,
  output logic              selftest_fail,
  output logic              done
);

  // FLAG LIMITS
  // Readings are in half ladder codes. A code is vdd/480 and the readings scale
  // with vdd too, so 3 deg is 16 codes exactly and 1.5 % is 14.4 codes, rounded
  // inwards to 14. A part beyond 4 deg or 2 % then reads at or past the flag even
  // with the monitor's own error of 1 deg or 0.5 % against it.
  localparam logic [7:0] QuadFlag = 8'd32;
  localparam logic [7:0] DutyFlag = 8'd28;

  localparam logic [1:0] SelQuad = 2'b00;
  localparam logic [1:0] SelDutyI = 2'b01;
  localparam logic [1:0] SelDutyQ = 2'b10;
  localparam logic [1:0] SelDutyIb = 2'b11;

  typedef enum logic [1:0] {
    StIdle,
    StTrim,
    StTest
  } state_e;

  state_e            state_q;
  logic [1:0]        select_q;
  logic              read_start_q;
  logic              first_q;         // first reading of this trim channel
  logic              step_down_q;
  logic signed [7:0] previous_q;
  logic [4:0]        trim_i_q, trim_q_q;
  logic              flagged_q;
  logic              pass_q, fail_q;
  logic              monitor_pd_q;
  logic              done_q;
  logic signed [7:0] quad_q, duty_i_q, duty_q_q, duty_ib_q;

  // READER
  logic              read_done;
  logic signed [7:0] reading;

  bocquad_monitor_reader reader (
    .clock,
    .reset_n,
    .start       (read_start_q),
    .abort,
    .select      (select_q),
    .dec,
    .monitor_sel,
    .monitor_swap,
    .monitor_dac,
    .done        (read_done),
    .reading
  );

  // READING ARITHMETIC
  logic       trim_on_q;   // channel being trimmed is Q
  logic [4:0] trim_now;
  logic [7:0] reading_size, previous_size;
  logic       crossed;
  logic       at_end;
  logic       flag;

  assign trim_now      = trim_on_q ? trim_q_q : trim_i_q;
  assign reading_size  = reading[7] ? 8'(-reading) : 8'(reading);
  assign previous_size = previous_q[7] ? 8'(-previous_q) : 8'(previous_q);
  assign crossed       = step_down_q ? (reading <= 8'sd0) : (reading >= 8'sd0);
  assign at_end        = step_down_q ? (trim_now == 5'd0) : (trim_now == 5'd31);
  assign flag          = reading_size >= ((select_q == SelQuad) ? QuadFlag : DutyFlag);

  // TRIM DECISION
  // A code up lengthens the high time, so a positive duty reading steps the trim
  // down. The trim stops where the reading changes sign and keeps the better of
  // the last two codes.
  logic trim_step, trim_step_down, channel_done;
  logic first_down, first_at_end;

  assign first_down   = !reading[7];
  assign first_at_end = first_down ? (trim_now == 5'd0) : (trim_now == 5'd31);

  always_comb begin
    trim_step      = 1'b0;
    trim_step_down = step_down_q;
    channel_done   = 1'b1;
    if (first_q) begin
      if (reading != 8'sd0 && !first_at_end) begin
        trim_step      = 1'b1;
        trim_step_down = first_down;
        channel_done   = 1'b0;
      end
    end else if (crossed) begin
      if (reading_size > previous_size) begin
        trim_step      = 1'b1;
        trim_step_down = !step_down_q;
      end
    end else if (!at_end) begin
      trim_step    = 1'b1;
      channel_done = 1'b0;
    end
  end

  // SEQUENCE
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state_q      <= StIdle;
      select_q     <= SelQuad;
      read_start_q <= 1'b0;
      first_q      <= 1'b1;
      step_down_q  <= 1'b0;
      previous_q   <= '0;
      trim_on_q    <= 1'b0;
      trim_i_q     <= 5'd16;
      trim_q_q     <= 5'd16;
      flagged_q    <= 1'b0;
      pass_q       <= 1'b0;
      fail_q       <= 1'b0;
      monitor_pd_q <= 1'b1;
      done_q       <= 1'b0;
      quad_q       <= '0;
      duty_i_q     <= '0;
      duty_q_q     <= '0;
      duty_ib_q    <= '0;
    end else begin
      read_start_q <= 1'b0;
      done_q       <= 1'b0;

      if (load) begin
        trim_i_q <= trim_i_start;
        trim_q_q <= trim_q_start;
        pass_q   <= 1'b0;
        fail_q   <= 1'b0;
      end

      if (abort || load) begin
        state_q      <= StIdle;
        monitor_pd_q <= 1'b1;
      end else begin
        unique case (state_q)
          StIdle: begin
            if (start) begin
              monitor_pd_q <= 1'b0;
              read_start_q <= 1'b1;
              first_q      <= 1'b1;
              trim_on_q    <= 1'b0;
              flagged_q    <= 1'b0;
              pass_q       <= 1'b0;
              fail_q       <= 1'b0;
              if (trim_enable) begin
                state_q  <= StTrim;
                select_q <= SelDutyI;
              end else begin
                state_q  <= StTest;
                select_q <= SelQuad;
              end
            end
          end

          StTrim: begin
            if (read_done) begin
              if (trim_on_q) duty_q_q <= reading;
              else duty_i_q <= reading;

              first_q    <= 1'b0;
              previous_q <= reading;
              if (first_q) step_down_q <= !reading[7];

              if (trim_step) begin
                if (trim_on_q) trim_q_q <= trim_step_down ? trim_q_q - 5'd1 : trim_q_q + 5'd1;
                else trim_i_q <= trim_step_down ? trim_i_q - 5'd1 : trim_i_q + 5'd1;
              end

              if (!channel_done) begin
                read_start_q <= 1'b1;
              end else if (!trim_on_q) begin
                trim_on_q    <= 1'b1;
                first_q      <= 1'b1;
                select_q     <= SelDutyQ;
                read_start_q <= 1'b1;
              end else begin
                state_q      <= StTest;
                select_q     <= SelQuad;
                read_start_q <= 1'b1;
              end
            end
          end

          StTest: begin
            if (read_done) begin
              unique case (select_q)
                SelQuad:   quad_q <= reading;
                SelDutyI:  duty_i_q <= reading;
                SelDutyQ:  duty_q_q <= reading;
                default:   duty_ib_q <= reading;
              endcase
              if (select_q == SelDutyIb) begin
                state_q      <= StIdle;
                monitor_pd_q <= 1'b1;
                done_q       <= 1'b1;
                pass_q       <= !(flagged_q || flag);
                fail_q       <= flagged_q || flag;
              end else begin
                flagged_q    <= flagged_q || flag;
                select_q     <= select_q + 2'd1;
                read_start_q <= 1'b1;
              end
            end
          end

          default: state_q <= StIdle;
        endcase
      end
    end
  end

  assign trim_i          = trim_i_q;
  assign trim_q          = trim_q_q;
  assign monitor_pd      = monitor_pd_q;
  assign quad_reading    = quad_q;
  assign duty_i_reading  = duty_i_q;
  assign duty_q_reading  = duty_q_q;
  assign duty_ib_reading = duty_ib_q;
  assign selftest_pass   = pass_q;
  assign selftest_fail   = fail_q;
  assign done            = done_q;

endmodule
