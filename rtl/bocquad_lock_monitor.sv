// Lock windows, band trips, and loss of lock from the window and the fb count.
module bocquad_lock_monitor (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       enable,
  input  logic       restart,
  input  logic       locked,
  input  logic       window_inside,
  input  logic       vlow,
  input  logic       vhigh,
  input  logic [6:0] fb_count,
  output logic       lock_clear,
  output logic       lock_found,
  output logic       trip_low,
  output logic       trip_high,
  output logic       lock_lost
);

  localparam int unsigned WindowCycles = 64;
  localparam int unsigned CountCycles = 32;
  localparam int unsigned LockWindows = 2;
  localparam int unsigned LossWindows = 4;
  localparam int unsigned TripSamples = 4;  // vlow or vhigh held this long before a window ends

  // WINDOW TIMING
  // inside is taken on the edge that starts the next window, before lock_clear rises.
  logic [5:0] window_cycle_q;
  logic       window_started_q;
  logic       window_end;
  logic       lock_clear_q;

  assign window_end = enable && !restart && window_started_q &&
                      (window_cycle_q == 6'(WindowCycles - 1));

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      window_cycle_q   <= '0;
      window_started_q <= 1'b0;
      lock_clear_q     <= 1'b0;
    end else if (!enable) begin
      window_cycle_q   <= '0;
      window_started_q <= 1'b0;
      lock_clear_q     <= 1'b0;
    end else if (restart) begin
      window_cycle_q   <= '0;
      window_started_q <= 1'b1;
      lock_clear_q     <= 1'b1;
    end else begin
      window_cycle_q <= window_cycle_q + 6'd1;
      lock_clear_q   <= window_end;
    end
  end

  assign lock_clear = lock_clear_q;

  // VINT COMPARATORS
  logic [1:0] vlow_sync_q, vhigh_sync_q;
  logic [TripSamples-1:0] vlow_history_q, vhigh_history_q;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      vlow_sync_q     <= '0;
      vhigh_sync_q    <= '0;
      vlow_history_q  <= '0;
      vhigh_history_q <= '0;
    end else begin
      vlow_sync_q     <= {vlow_sync_q[0], vlow};
      vhigh_sync_q    <= {vhigh_sync_q[0], vhigh};
      vlow_history_q  <= {vlow_history_q[TripSamples-2:0], vlow_sync_q[1]};
      vhigh_history_q <= {vhigh_history_q[TripSamples-2:0], vhigh_sync_q[1]};
    end
  end

  // ACQUISITION
  // Trips act only before lock, so the band never moves under a locked loop.
  logic trip_low_d, trip_high_d;
  logic [1:0] inside_streak_q;
  logic lock_found_q, trip_low_q, trip_high_q;

  assign trip_low_d  = window_end && !locked && (&vlow_history_q);
  assign trip_high_d = window_end && !locked && (&vhigh_history_q) && !trip_low_d;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      inside_streak_q <= '0;
      lock_found_q    <= 1'b0;
      trip_low_q      <= 1'b0;
      trip_high_q     <= 1'b0;
    end else begin
      lock_found_q <= 1'b0;
      trip_low_q   <= trip_low_d;
      trip_high_q  <= trip_high_d;
      if (!enable || restart || locked) begin
        inside_streak_q <= '0;
      end else if (window_end) begin
        if (trip_low_d || trip_high_d || !window_inside) begin
          inside_streak_q <= '0;
        end else if (inside_streak_q == 2'(LockWindows - 1)) begin
          inside_streak_q <= '0;
          lock_found_q    <= 1'b1;
        end else begin
          inside_streak_q <= inside_streak_q + 2'd1;
        end
      end
    end
  end

  assign lock_found = lock_found_q;
  assign trip_low   = trip_low_q;
  assign trip_high  = trip_high_q;

  // LOSS OF LOCK
  // A sample of the count can be one off when an fb edge meets the sampling edge,
  // so only a difference of two or more from 32 counts as a lost cycle.
  logic [2:0] outside_windows_q;
  logic [4:0] count_cycle_q;
  logic [6:0] count_previous_q;
  logic       count_previous_valid_q;
  logic [6:0] count_difference;
  logic       count_wrong;
  logic       window_loss, count_loss, range_loss;
  logic       lock_lost_q;

  // vint beyond either comparator also ends lock. The band cannot hop under a locked
  // loop, and the comparators sit inside the usable range, so this restarts the search
  // before vint leaves it.
  assign range_loss = (&vlow_history_q) || (&vhigh_history_q);

  assign count_difference = fb_count - count_previous_q;
  assign count_wrong = (count_difference < 7'(CountCycles - 1)) ||
                       (count_difference > 7'(CountCycles + 1));
  assign count_loss = count_previous_valid_q && (count_cycle_q == 5'(CountCycles - 1)) &&
                      count_wrong;
  assign window_loss = window_end && !window_inside &&
                       (outside_windows_q == 3'(LossWindows - 1));

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      outside_windows_q      <= '0;
      count_cycle_q          <= '0;
      count_previous_q       <= '0;
      count_previous_valid_q <= 1'b0;
      lock_lost_q            <= 1'b0;
    end else if (!enable || !locked) begin
      outside_windows_q      <= '0;
      count_cycle_q          <= '0;
      count_previous_valid_q <= 1'b0;
      lock_lost_q            <= 1'b0;
    end else begin
      lock_lost_q   <= window_loss || count_loss || range_loss;
      count_cycle_q <= count_cycle_q + 5'd1;
      if (count_cycle_q == 5'(CountCycles - 1)) begin
        count_previous_q       <= fb_count;
        count_previous_valid_q <= 1'b1;
      end
      if (window_end) begin
        outside_windows_q <= window_inside ? '0 : outside_windows_q + 3'd1;
      end
    end
  end

  assign lock_lost = lock_lost_q;

endmodule
