// Reset test of bocquad_logic: random inputs after reset, and a count of unknown output bits.
`timescale 1ps / 1ps

module logic_reset_tb #(
  parameter int Cycles = 20000,
  parameter int Seed = 7
);

  localparam int ClockPeriod = 3200;
  localparam int ResetCycles = 8;
  localparam int OutputBits = 64;

  logic        clock = 1'b0;
  logic        reset_n;
  logic        register_write = 1'b0;
  logic [3:0]  register_address = '0;
  logic [15:0] register_write_data = '0;
  logic        fb = 1'b0;
  logic        window_inside = 1'b0;
  logic        vlow = 1'b0;
  logic        vhigh = 1'b0;
  logic        dec = 1'b0;

  logic [15:0] register_read_data;
  logic        pd, prop_en, hold, swallow, counter_rstb, monitor_swap, monitor_pd;
  logic        lock_clear, lock_pd, locked, lost, cal_fail, busy;
  logic [4:0]  band, trim_i, trim_q;
  logic [3:0]  prop_code, int_code, div_p;
  logic [1:0]  monitor_sel;
  logic [5:0]  monitor_dac;

  bocquad_logic dut (
    .clock,
    .reset_n,
    .register_write,
    .register_address,
    .register_write_data,
    .register_read_data,
    .fb,
    .\inside (window_inside),
    .vlow,
    .vhigh,
    .dec,
    .pd,
    .band,
    .prop_code,
    .int_code,
    .prop_en,
    .hold,
    .div_p,
    .swallow,
    .counter_rstb,
    .trim_i,
    .trim_q,
    .monitor_sel,
    .monitor_swap,
    .monitor_dac,
    .monitor_pd,
    .lock_clear,
    .lock_pd,
    .locked,
    .lost,
    .cal_fail,
    .busy
  );

  always #(ClockPeriod / 2) clock = ~clock;

  logic [OutputBits-1:0] outputs;

  assign outputs = {register_read_data, pd, band, prop_code, int_code, prop_en, hold, div_p,
                    swallow, counter_rstb, trim_i, trim_q, monitor_sel, monitor_swap, monitor_dac,
                    monitor_pd, lock_clear, lock_pd, locked, lost, cal_fail, busy};

  // STIMULUS
  // Writes are rare and mostly enable and start a calibration, inside is mostly
  // high, dec mostly reads a trimmed part, and fb mostly runs at the reference
  // rate, so that the sequence reaches lock, trim, self-test, loss of lock and
  // calibration failure.
  integer seed = Seed;

  function automatic logic chance(input integer per_mille);
    chance = ($unsigned($random(seed)) % 1000) < per_mille;
  endfunction

  task automatic drive_inputs();
    register_write = chance(2);
    register_address = chance(400) ? 4'd0 : 4'($unsigned($random(seed)) % 11);
    register_write_data = 16'($random(seed));
    if (register_address == 4'd0 && chance(900)) begin
      register_write_data[2:0] = {chance(300), 2'b11};
    end
    if (register_address == 4'd1 && chance(700)) begin
      register_write_data = 16'(10 + $unsigned($random(seed)) % 7);
    end
    window_inside = chance(950);
    vlow = vlow ? chance(950) : chance(2);
    vhigh = vhigh ? chance(950) : chance(2);
    dec = chance(900) ? ((monitor_dac < 6'd32) === 1'b1) : chance(500);
  endtask

  // fb runs at the reference rate a quarter period late and drops a pulse now and then.
  always @(posedge clock) begin
    #(ClockPeriod / 4);
    if (reset_n === 1'b1) fb = !chance(10);
  end

  always @(negedge clock) begin
    #(ClockPeriod / 4);
    fb = 1'b0;
  end

  // CHECK
  logic [OutputBits-1:0] unknown = '0;
  integer unknown_outputs;

  initial begin
    #(ClockPeriod / 8);
    reset_n = 1'b0;
    repeat (ResetCycles) @(negedge clock);
    reset_n = 1'b1;

    for (int cycle = 0; cycle < Cycles; cycle++) begin
      @(negedge clock);
      for (int i = 0; i < OutputBits; i++) begin
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
      end
      drive_inputs();
    end

    unknown_outputs = 0;
    for (int i = 0; i < OutputBits; i++) begin
      if (unknown[i]) unknown_outputs = unknown_outputs + 1;
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
