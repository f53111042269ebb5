`timescale 1ns / 1ps

module oravel_seq_reset_tb;

  localparam realtime PERIOD = 30517.578;
  localparam realtime HALF_PERIOD = PERIOD / 2;
  localparam int TRIALS = 64;
  localparam int RUN_CYCLES = 180;

  logic clk = 1'b0;
  logic clock_run = 1'b1;
  logic rst_n = 1'b1;
  logic fg_reset = 1'b0;
  logic pd = 1'b0;
  logic range = 1'b0;
  logic div = 1'b0;
  logic en, mute, clamp, rst_fg, rst_line, hold, nulling, range_q, div_q, ready;
  logic inject_x, inject_y, chop, blank, drive_y, tie_y, drive_x, tie_x;
  logic [17:0] outputs;

  int unknowns = 0;
  int samples = 0;
  int seed = 1;

  oravel_seq dut (.*);

  assign outputs = {en, mute, clamp, rst_fg, rst_line, hold, nulling, inject_x, inject_y, chop,
                    blank, drive_y, tie_y, drive_x, tie_x, range_q, div_q, ready};

  initial forever begin
    #(HALF_PERIOD);
    if (clock_run || clk) clk = !clk;
  end

  task automatic sample(input string when);
    samples++;
    if ($isunknown(outputs)) begin
      unknowns++;
      $display("UNKNOWN at %0.3f us, %s: %b", $realtime / 1000.0, when, outputs);
    end
  endtask

  // Every register of the sequencer is set to unknowns or to random values.
  task automatic scramble(input bit unknown);
    if (unknown) begin
      dut.awake_meta = 'x;
      dut.awake = 'x;
      dut.range_stage = 'x;
      dut.div_stage = 'x;
      dut.request_stage = 'x;
      dut.state = 'x;
      dut.count = 'x;
      dut.pending = 'x;
      dut.range_q = 'x;
      dut.div_q = 'x;
      dut.mute = 'x;
      dut.clamp = 'x;
      dut.nulling = 'x;
      dut.hold = 'x;
      dut.inject_x = 'x;
      dut.inject_y = 'x;
      dut.chop = 'x;
      dut.blank = 'x;
      dut.drive_y = 'x;
      dut.tie_y = 'x;
      dut.drive_x = 'x;
      dut.tie_x = 'x;
      dut.ready_q = 'x;
      dut.rst_fg = 'x;
      dut.rst_line = 'x;
    end else begin
      dut.awake_meta = $urandom;
      dut.awake = $urandom;
      dut.range_stage = $urandom;
      dut.div_stage = $urandom;
      dut.request_stage = $urandom;
      dut.state = $urandom;
      dut.count = $urandom;
      dut.pending = $urandom;
      dut.range_q = $urandom;
      dut.div_q = $urandom;
      dut.mute = $urandom;
      dut.clamp = $urandom;
      dut.nulling = $urandom;
      dut.hold = $urandom;
      dut.inject_x = $urandom;
      dut.inject_y = $urandom;
      dut.chop = $urandom;
      dut.blank = $urandom;
      dut.drive_y = $urandom;
      dut.tie_y = $urandom;
      dut.drive_x = $urandom;
      dut.tie_x = $urandom;
      dut.ready_q = $urandom;
      dut.rst_fg = $urandom;
      dut.rst_line = $urandom;
    end
  endtask

  task automatic random_inputs();
    fg_reset = $urandom;
    range = $urandom;
    div = $urandom;
    pd = ($urandom % 8) == 0;
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($urandom(seed));

    for (int trial = 0; trial < TRIALS; trial++) begin
      // UNKNOWN OR RANDOM START
      // A scramble under a clear already active would be undone at once in silicon.
      pd = 1'b0;
      if (trial > 0) scramble(trial % 2 == 1);
      #1 random_inputs();
      clock_run = (trial % 4) < 2;
      #($urandom % 1000 * PERIOD / 1000.0 + 1.0);

      // RESET
      rst_n = 1'b0;
      #1 sample("rst_n asserted");
      #(HALF_PERIOD) sample("rst_n held");
      clock_run = 1'b1;
      repeat (3) begin
        @(posedge clk);
        #1 sample("rst_n held with the clock running");
      end
      #($urandom % 1000 * PERIOD / 1000.0 + 1.0);
      rst_n = 1'b1;
      #1 sample("rst_n released");

      // RUN WITH RANDOM INPUTS
      for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
        @(posedge clk);
        #1 sample("after reset");
        if ($urandom % 10 == 0) begin
          #($urandom % 1000 * PERIOD / 2000.0);
          random_inputs();
          #1 sample("input change");
        end
      end
    end

    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #(1.0e9);
    $display("FAIL: watchdog");
    $finish;
  end

endmodule
