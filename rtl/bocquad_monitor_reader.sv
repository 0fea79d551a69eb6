// One monitor reading by successive approximation, with swap low and then high.
module bocquad_monitor_reader (
  input  logic              clock,
  input  logic              reset_n,
  input  logic              start,
  input  logic              abort,
  input  logic [1:0]        select,
  input  logic              dec,
  output logic [1:0]        monitor_sel,
  output logic              monitor_swap,
  output logic [5:0]        monitor_dac,
  output logic              done,
  output logic signed [7:0] reading      // half ladder codes
);

  // The averagers need 22 ns at the least and 40 ns in the cell, so a change of
  // sel or swap waits ten of the slower time constants.
  localparam int unsigned SelectSettleCycles = 128;
  localparam int unsigned DecisionCycles = 3;  // two for the ladder, one for the comparator

  // The ladder's zero lies between codes 31 and 32. A conversion that ends on code c
  // puts the input between levels c and c + 1, whose middle is c - 31 codes.
  localparam logic signed [7:0] ZeroOfSum = 8'sd62;

  typedef enum logic [1:0] {
    StIdle,
    StSettle,
    StStep
  } state_e;

  state_e            state_q;
  logic [1:0]        sel_q;
  logic              swap_q;
  logic [5:0]        dac_q;
  logic [5:0]        mask_q;
  logic [5:0]        result_q;
  logic [5:0]        first_code_q;
  logic [6:0]        timer_q;
  logic              done_q;
  logic signed [7:0] reading_q;

  logic [5:0] result_next;
  logic [5:0] mask_next;

  assign result_next = dec ? (result_q | mask_q) : result_q;
  assign mask_next = mask_q >> 1;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state_q      <= StIdle;
      sel_q        <= '0;
      swap_q       <= 1'b0;
      dac_q        <= 6'd32;
      mask_q       <= 6'd32;
      result_q     <= '0;
      first_code_q <= '0;
      timer_q      <= '0;
      done_q       <= 1'b0;
      reading_q    <= '0;
    end else begin
      done_q <= 1'b0;
      if (abort) begin
        state_q <= StIdle;
      end else begin
        unique case (state_q)
          StIdle: begin
            if (start) begin
              state_q  <= StSettle;
              sel_q    <= select;
              swap_q   <= 1'b0;
              dac_q    <= 6'd32;
              mask_q   <= 6'd32;
              result_q <= '0;
              timer_q  <= 7'(SelectSettleCycles - 1);
            end
          end

          StSettle: begin
            timer_q <= timer_q - 7'd1;
            if (timer_q == '0) begin
              state_q <= StStep;
              timer_q <= 7'(DecisionCycles - 1);
            end
          end

          StStep: begin
            timer_q <= timer_q - 7'd1;
            if (timer_q == '0) begin
              if (mask_q[0]) begin
                if (!swap_q) begin
                  state_q      <= StSettle;
                  first_code_q <= result_next;
                  swap_q       <= 1'b1;
                  dac_q        <= 6'd32;
                  mask_q       <= 6'd32;
                  result_q     <= '0;
                  timer_q      <= 7'(SelectSettleCycles - 1);
                end else begin
                  state_q   <= StIdle;
                  done_q    <= 1'b1;
                  reading_q <= $signed({2'b00, first_code_q}) + $signed({2'b00, result_next}) -
                               ZeroOfSum;
                end
              end else begin
                result_q <= result_next;
                mask_q   <= mask_next;
                dac_q    <= result_next | mask_next;
                timer_q  <= 7'(DecisionCycles - 1);
              end
            end
          end

          default: state_q <= StIdle;
        endcase
      end
    end
  end

  assign monitor_sel  = sel_q;
  assign monitor_swap = swap_q;
  assign monitor_dac  = dac_q;
  assign done         = done_q;
  assign reading      = reading_q;

endmodule
