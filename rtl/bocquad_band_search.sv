// Binary band search that races the 32nd fb edge against the 32nd reference edge.
module bocquad_band_search (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       start,
  input  logic       abort,
  input  logic [4:0] divide_ratio,
  input  logic [6:0] fb_count,
  output logic [4:0] band,
  output logic       counter_release,
  output logic       done
);

  localparam int unsigned SettleCycles = 8;  // ring after a band change, counter held
  localparam int unsigned RaceEdges = 32;

  // The count sampled on reference edge 32 leaves the synchroniser one edge later.
  localparam logic [5:0] DecideCycle = 6'(RaceEdges + 1);

  typedef enum logic [1:0] {
    StIdle,
    StSettle,
    StRace
  } state_e;

  state_e     state_q;
  logic [4:0] mask_q;      // band bit on trial
  logic [4:0] result_q;    // bits decided so far
  logic [5:0] cycle_q;
  logic       release_q;
  logic       done_q;

  // RELEASE EDGE
  // The first fb edge comes about 2(P - 2) ring cycles after the counter samples
  // the release, N - S - 4 instead of N. Releasing on the falling reference edge
  // ends the race half a period sooner, which leaves the smaller error at these N.
  logic falling_release;

  always_comb begin
    unique case (divide_ratio)
      5'd10, 5'd11, 5'd13, 5'd15: falling_release = 1'b1;
      default:                    falling_release = 1'b0;
    endcase
  end

  logic release_falling_q;

  always_ff @(negedge clock or negedge reset_n) begin
    if (!reset_n) begin
      release_falling_q <= 1'b0;
    end else begin
      release_falling_q <= release_q & falling_release;
    end
  end

  // divide_ratio is static during a search, so the OR cannot glitch.
  assign counter_release = (release_q & ~falling_release) | release_falling_q;

  // TRIALS
  logic fb_fast;
  logic [4:0] result_next;

  assign fb_fast = fb_count >= 7'(RaceEdges);
  assign result_next = fb_fast ? result_q : (result_q | mask_q);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state_q   <= StIdle;
      mask_q    <= '0;
      result_q  <= '0;
      cycle_q   <= '0;
      release_q <= 1'b0;
      done_q    <= 1'b0;
    end else begin
      done_q <= 1'b0;
      if (abort) begin
        state_q   <= StIdle;
        release_q <= 1'b0;
      end else begin
        unique case (state_q)
          StIdle: begin
            if (start) begin
              state_q  <= StSettle;
              mask_q   <= 5'b10000;
              result_q <= '0;
              cycle_q  <= '0;
            end
          end

          StSettle: begin
            cycle_q <= cycle_q + 6'd1;
            if (cycle_q == 6'(SettleCycles - 1)) begin
              state_q   <= StRace;
              cycle_q   <= '0;
              release_q <= 1'b1;
            end
          end

          StRace: begin
            cycle_q <= cycle_q + 6'd1;
            if (cycle_q == DecideCycle) begin
              release_q <= 1'b0;
              result_q  <= result_next;
              mask_q    <= mask_q >> 1;
              cycle_q   <= '0;
              if (mask_q[0]) begin
                state_q <= StIdle;
                done_q  <= 1'b1;
              end else begin
                state_q <= StSettle;
              end
            end
          end

          default: state_q <= StIdle;
        endcase
      end
    end
  end

  assign band = result_q | mask_q;
  assign done = done_q;

endmodule
