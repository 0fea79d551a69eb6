// Counts fb edges in their own domain and hands the count to the reference clock in Gray code.
module bocquad_fb_counter (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       fb,
  input  logic       fb_reset_n,
  output logic [6:0] count
);

  // FB DOMAIN
  // fb_reset_n is counter_rstb. Its release needs no synchroniser, because the
  // divider holds fb low for P - 2 prescaler edges after it samples the release.
  logic [6:0] fb_binary_q, fb_binary_d;
  logic [6:0] fb_gray_q;

  assign fb_binary_d = fb_binary_q + 7'd1;

  always_ff @(posedge fb or negedge fb_reset_n) begin
    if (!fb_reset_n) begin
      fb_binary_q <= '0;
      fb_gray_q   <= '0;
    end else begin
      fb_binary_q <= fb_binary_d;
      fb_gray_q   <= fb_binary_d ^ (fb_binary_d >> 1);
    end
  end

  // SYNCHRONISER
  logic [6:0] sync_first_q, sync_second_q;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      sync_first_q  <= '0;
      sync_second_q <= '0;
    end else begin
      sync_first_q  <= fb_gray_q;
      sync_second_q <= sync_first_q;
    end
  end

  // GRAY TO BINARY
  always_comb begin
    for (int i = 0; i < 7; i++) begin
      count[i] = ^(sync_second_q >> i);
    end
  end

endmodule
