`timescale 1ns / 1ps

module oravel_seq_tb;

  localparam realtime PERIOD = 30517.578;
  localparam realtime HALF_PERIOD = PERIOD / 2;
  localparam int WARMUP_CYCLES = 17;
  localparam int RESET_CYCLES = 32;
  localparam int NULL_CYCLES = 32;
  localparam int SETTLE_CYCLES = 4;
  localparam int SYNC_CYCLES = 3;   // input change to the edge that restarts

  // {mute, clamp, null, rst_fg, rst_line, hold, inject_x, inject_y, drive_y, tie_y, drive_x,
  // tie_x, ready}
  localparam logic [12:0] RESET_STATE = 13'b111110_000000_0;
  localparam logic [12:0] FROZEN      = 13'b110010_000000_0;
  localparam logic [12:0] ISOLATED    = 13'b110000_000000_0;
  localparam logic [12:0] HELD        = 13'b110001_000001_0;
  localparam logic [12:0] NULLING_Y   = 13'b100001_101001_0;
  localparam logic [12:0] FROZEN_Y    = 13'b100001_100000_0;
  localparam logic [12:0] NULLING_X   = 13'b100001_010110_0;
  localparam logic [12:0] FROZEN_X    = 13'b100001_010100_0;
  localparam logic [12:0] SETTLING    = 13'b000001_000101_0;
  localparam logic [12:0] READY_STATE = 13'b000001_000101_1;
  localparam logic [12:0] REENTERED   = 13'b110000_000000_0;
  localparam logic [12:0] HOLD_BIT    = 13'b000001_000000_0;

  // Edges from the one that opens hold for a restart to each phase's first edge
  localparam int FROZEN_EDGE   = RESET_CYCLES + 1;
  localparam int NULL_Y_EDGE   = RESET_CYCLES + 4;
  localparam int FROZEN_Y_EDGE = NULL_Y_EDGE + NULL_CYCLES;
  localparam int NULL_X_EDGE   = FROZEN_Y_EDGE + 1;
  localparam int FROZEN_X_EDGE = NULL_X_EDGE + NULL_CYCLES;
  localparam int SETTLE_EDGE   = FROZEN_X_EDGE + 1;
  localparam int READY_EDGE    = SETTLE_EDGE + SETTLE_CYCLES;

  logic clk = 1'b0;
  logic clock_run = 1'b1;
  logic rst_n = 1'b1;
  logic fg_reset = 1'b0;
  logic pd = 1'b0;
  logic range = 1'b0;
  logic div = 1'b0;
  logic en, mute, clamp, rst_fg, rst_line, hold, nulling, range_q, div_q, ready;
  logic inject_x, inject_y, chop, blank, drive_y, tie_y, drive_x, tie_x;

  int failures = 0;
  int checks = 0;
  int restart_edges[] = '{RESET_CYCLES, RESET_CYCLES + 1, RESET_CYCLES + 2, RESET_CYCLES + 3,
                          RESET_CYCLES + 4, RESET_CYCLES + 5, RESET_CYCLES + 6, RESET_CYCLES + 7,
                          RESET_CYCLES + 20, RESET_CYCLES + 35, RESET_CYCLES + 36,
                          RESET_CYCLES + 37, RESET_CYCLES + 50, RESET_CYCLES + 68,
                          RESET_CYCLES + 69, RESET_CYCLES + 70, RESET_CYCLES + 72,
                          RESET_CYCLES + 73};
  bit armed = 1'b0;

  oravel_seq dut (.*);

  // The clock stops low.
  initial forever begin
    #(HALF_PERIOD);
    if (clock_run || clk) clk = !clk;
  end

  // CHECK HELPERS
  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  function automatic logic [12:0] switches();
    return {mute, clamp, nulling, rst_fg, rst_line, hold, inject_x, inject_y, drive_y, tie_y,
            drive_x, tie_x, ready};
  endfunction

  task automatic expect_state(input logic [12:0] expected, input string phase);
    logic [12:0] seen;
    seen = switches();
    check(seen === expected,
          $sformatf("%s: mute clamp null rst_fg rst_line hold inject_x inject_y drive_y tie_y drive_x tie_x ready = %b, expected %b",
                    phase, seen, expected));
    if (expected != NULLING_Y && expected != NULLING_X && expected != FROZEN_Y
        && expected != FROZEN_X)
      check(chop === 1'b0, {phase, ": chop low outside the nulls"});
    if (expected != NULLING_Y && expected != NULLING_X)
      check(blank === 1'b0, {phase, ": blank low outside the nulls"});
  endtask

  task automatic expect_cleared(input string phase);
    expect_state(RESET_STATE, phase);
    check(en === 1'b0, {phase, ": en low"});
  endtask

  task automatic next_edge();
    @(posedge clk);
    #1;
  endtask

  task automatic mid_cycle();
    #(HALF_PERIOD);
  endtask

  task automatic stop_clock();
    clock_run = 1'b0;
    @(negedge clk);
  endtask

  task automatic start_clock();
    clock_run = 1'b1;
  endtask

  // SEQUENCE EXPECTATIONS
  task automatic expect_held(input int cycles, input string phase);
    repeat (cycles) begin
      next_edge();
      expect_state(RESET_STATE, phase);
      check(en === 1'b1, {phase, ": en high"});
    end
  endtask

  // One null of NULL_CYCLES edges and its freeze. The test current's sign is + + - - from the
  // first edge and stays at its last value through the freeze. The servo input is blanked in
  // the first cycle after each flip.
  task automatic expect_null(input logic [12:0] nulling_state, input logic [12:0] frozen_state,
                             input string name);
    int cycles;
    cycles = 0;
    for (int cycle = 0; cycle < NULL_CYCLES; cycle++) begin
      next_edge();
      expect_state(nulling_state, name);
      check(chop === !cycle[1], $sformatf("%s: chop %b in cycle %0d", name, chop, cycle));
      check(blank === !cycle[0], $sformatf("%s: blank %b in cycle %0d", name, blank, cycle));
      cycles++;
    end
    next_edge();
    expect_state(frozen_state, {name, ": servo output opens first"});
    check(chop === 1'b0, {name, ": chop keeps its last sign through the freeze"});
    check(cycles == NULL_CYCLES, $sformatf("%s: %0d cycles", name, cycles));
  endtask

  task automatic expect_release(input string name);
    next_edge();
    expect_state(FROZEN, {name, ": rst_fg opens with null off"});
    next_edge();
    expect_state(ISOLATED, {name, ": rst_line opens one cycle later"});
    next_edge();
    expect_state(HELD, {name, ": hold closes after rst_line has opened"});
    expect_null(NULLING_Y, FROZEN_Y, {name, ": null y"});
    expect_null(NULLING_X, FROZEN_X, {name, ": null x"});
    next_edge();
    expect_state(SETTLING, {name, ": test current off, mute released"});
    repeat (SETTLE_CYCLES - 1) begin
      next_edge();
      expect_state(SETTLING, {name, ": ready waits"});
    end
    next_edge();
    expect_state(READY_STATE, {name, ": ready"});
    check(range_q === range && div_q === div, {name, ": range and div latched"});
  endtask

  // Called between edges, just after rst_n or pd is released.
  task automatic expect_warm_start(input string name);
    next_edge();
    expect_cleared({name, ": first edge after release"});
    next_edge();
    check(en === 1'b1, {name, ": en rises on the second edge"});
    expect_state(RESET_STATE, {name, ": reset state as en rises"});
    expect_held(WARMUP_CYCLES + RESET_CYCLES - 1, {name, ": warm-up and reset"});
    expect_release(name);
  endtask

  // Called between edges, just after a request or a change of range or div.
  task automatic expect_restart(input string name, input logic [12:0] waiting);
    repeat (SYNC_CYCLES - 1) begin
      next_edge();
      expect_state(waiting, {name, ": synchroniser"});
    end
    next_edge();
    expect_state(REENTERED, {name, ": hold opens first"});
    expect_held(RESET_CYCLES, {name, ": reset"});
    expect_release(name);
  endtask

  // Outputs on each edge after the one that opens hold for a restart
  function automatic logic [12:0] unrestarted(input int edge_count);
    if (edge_count < FROZEN_EDGE) return RESET_STATE;
    if (edge_count == FROZEN_EDGE) return FROZEN;
    if (edge_count == FROZEN_EDGE + 1) return ISOLATED;
    if (edge_count == FROZEN_EDGE + 2) return HELD;
    if (edge_count < FROZEN_Y_EDGE) return NULLING_Y;
    if (edge_count == FROZEN_Y_EDGE) return FROZEN_Y;
    if (edge_count < FROZEN_X_EDGE) return NULLING_X;
    if (edge_count == FROZEN_X_EDGE) return FROZEN_X;
    if (edge_count < READY_EDGE) return SETTLING;
    return READY_STATE;
  endfunction

  task automatic expect_idle(input int cycles, input string name);
    repeat (cycles) begin
      next_edge();
      expect_state(READY_STATE, name);
    end
  endtask

  // RULE MONITORS
  realtime en_rise_at = 0.0;
  realtime rst_fg_close_at = 0.0;
  realtime rst_line_fall_at = 0.0;
  realtime hold_fall_at = 0.0;
  realtime rst_fg_change_at = -1.0;
  realtime rst_line_change_at = -2.0;
  realtime hold_change_at = -3.0;
  bit fresh = 1'b1;

  always @(posedge en) begin
    en_rise_at = $realtime;
    fresh = 1'b1;
  end

  always @(posedge ready) fresh = 1'b0;

  always @(posedge rst_fg) rst_fg_close_at = $realtime;
  always @(negedge rst_line) rst_line_fall_at = $realtime;
  always @(negedge hold) hold_fall_at = $realtime;
  always @(rst_fg) rst_fg_change_at = $realtime;
  always @(rst_line) rst_line_change_at = $realtime;
  always @(hold) hold_change_at = $realtime;

  always @(negedge rst_fg) if (armed) begin
    check($realtime - rst_fg_close_at >= RESET_CYCLES * PERIOD - 1.0,
          "rst_fg stays closed for the whole reset count");
    if (fresh)
      check($realtime - en_rise_at >= (WARMUP_CYCLES + RESET_CYCLES) * PERIOD - 1.0,
            "reset count starts after the warm-up that follows en");
    #1 check(nulling === 1'b0, "null ends as rst_fg opens");
  end

  // Each check waits 1 ns so that every change on the same edge has been recorded.
  always @(posedge hold) if (armed) begin
    realtime rise_at;
    rise_at = $realtime;
    #1 check(rst_line === 1'b0 && rst_line_fall_at < rise_at,
             "hold closes only on an edge after rst_line has opened");
  end

  always @(posedge rst_line) if (armed) begin
    realtime rise_at;
    bit cleared;
    rise_at = $realtime;
    cleared = pd || !rst_n;
    #1 check(hold === 1'b0 && (hold_fall_at < rise_at || cleared),
             "rst_line closes only after hold has opened");
  end

  always @(rst_fg or rst_line or hold) if (armed) begin
    #0.5;
    check(!(hold === 1'b1 && rst_line === 1'b1), "hold and rst_line never closed together");
    if (!pd && rst_n)
      check(!(rst_fg_change_at == rst_line_change_at && rst_line_change_at == hold_change_at),
            "rst_fg, rst_line and hold never change on the same edge");
  end

  // SERVO OUTPUTS AND TEST CURRENT
  // Each destination breaks before make: its drive opens on an edge before its midpoint tie
  // closes, and the tie opens on an edge before the drive closes again. The M5 line's tie is hold.
  realtime nulling_fall_at = 0.0;
  realtime drive_y_fall_at = 0.0;
  realtime drive_x_fall_at = 0.0;
  realtime tie_y_fall_at = 0.0;
  realtime tie_x_fall_at = 0.0;
  int drive_y_cycles = 0;
  int drive_x_cycles = 0;
  int freezes_checked = 0;

  always @(negedge nulling) nulling_fall_at = $realtime;
  always @(negedge drive_y) drive_y_fall_at = $realtime;
  always @(negedge drive_x) drive_x_fall_at = $realtime;
  always @(negedge tie_y) tie_y_fall_at = $realtime;
  always @(negedge tie_x) tie_x_fall_at = $realtime;

  // Cycles are counted as edges, so a null that waits for a stopped clock still counts 32.
  always @(posedge clk) begin
    #1;
    if (drive_y === 1'b1) drive_y_cycles++;
    else if (drive_y === 1'b0 && hold === 1'b0) drive_y_cycles = 0;
    if (drive_x === 1'b1) drive_x_cycles++;
    else if (drive_x === 1'b0 && hold === 1'b0) drive_x_cycles = 0;
  end

  always @(posedge hold) if (armed) begin
    realtime rise_at;
    rise_at = $realtime;
    #1 check(nulling === 1'b0 && nulling_fall_at < rise_at,
             "M5 line: hold closes only on an edge after null has opened");
  end

  always @(posedge tie_y) if (armed) begin
    realtime rise_at;
    rise_at = $realtime;
    #1 check(drive_y === 1'b0 && drive_y_fall_at < rise_at,
             "y trim: tie closes only on an edge after the drive has opened");
  end

  always @(posedge tie_x) if (armed) begin
    realtime rise_at;
    rise_at = $realtime;
    #1 check(drive_x === 1'b0 && drive_x_fall_at < rise_at,
             "x trim: tie closes only on an edge after the drive has opened");
  end

  always @(posedge drive_y) if (armed) begin
    realtime rise_at;
    rise_at = $realtime;
    #1 check(tie_y === 1'b0 && tie_y_fall_at < rise_at,
             "y trim: drive closes only on an edge after the tie has opened");
  end

  always @(posedge drive_x) if (armed) begin
    realtime rise_at;
    rise_at = $realtime;
    #1 check(tie_x === 1'b0 && tie_x_fall_at < rise_at,
             "x trim: drive closes only on an edge after the tie has opened");
  end

  // A drive that opens with hold still closed is a freeze, and must have run the whole null.
  always @(negedge drive_y) if (armed) begin
    #1 if (hold === 1'b1) begin
      freezes_checked++;
      check(drive_y_cycles == NULL_CYCLES,
            $sformatf("null y lasts %0d cycles, expected %0d", drive_y_cycles, NULL_CYCLES));
    end
    drive_y_cycles = 0;
  end

  always @(negedge drive_x) if (armed) begin
    #1 if (hold === 1'b1) begin
      freezes_checked++;
      check(drive_x_cycles == NULL_CYCLES,
            $sformatf("null x lasts %0d cycles, expected %0d", drive_x_cycles, NULL_CYCLES));
    end
    drive_x_cycles = 0;
  end

  always @(nulling or hold or drive_y or tie_y or drive_x or tie_x or inject_x or inject_y
           or chop or blank or mute or clamp or ready)
    if (armed) begin
      #0.5;
      check(!(nulling === 1'b1 && hold === 1'b1), "null and hold never closed together");
      check(!(drive_y === 1'b1 && tie_y === 1'b1), "y trim drive and tie never closed together");
      check(!(drive_x === 1'b1 && tie_x === 1'b1), "x trim drive and tie never closed together");
      check(nulling + drive_y + drive_x <= 1, "the servo drives one destination at a time");
      check(!(inject_x === 1'b1 && inject_y === 1'b1), "one test current at a time");
      check(!(drive_y === 1'b1 && inject_x !== 1'b1), "the y trim is driven only with the x test current");
      check(!(drive_x === 1'b1 && inject_y !== 1'b1), "the x trim is driven only with the y test current");
      check(!((inject_x === 1'b1 || inject_y === 1'b1) && (mute !== 1'b1 || clamp !== 1'b0)),
            "a test current flows only with the inputs muted and the clamps open");
      check(!(chop === 1'b1 && inject_x !== 1'b1 && inject_y !== 1'b1), "chop only with a test current");
      check(!(blank === 1'b1 && drive_x !== 1'b1 && drive_y !== 1'b1), "blank only while a trim is driven");
      check(!(ready === 1'b1 && (inject_x === 1'b1 || inject_y === 1'b1 || mute === 1'b1)),
            "ready only with the test current off and the inputs released");
    end

  always @(ready or range or div or range_q or div_q) if (armed) begin
    #0.5;
    if (ready === 1'b1)
      check(range === range_q && div === div_q, "ready only while range and div match");
  end

  always @(pd or en or ready or mute or clamp or nulling or rst_fg or rst_line or hold or inject_x
           or inject_y or chop or blank or drive_y or tie_y or drive_x or tie_x)
    if (armed && pd) begin
      #0.5;
      if (pd) expect_cleared("pd high");
    end

  // Icarus misreads $isunknown of a concatenation, so the outputs are gathered first.
  logic [17:0] outputs;
  assign outputs = {en, mute, clamp, rst_fg, rst_line, hold, nulling, inject_x, inject_y, chop,
                    blank, drive_y, tie_y, drive_x, tie_x, range_q, div_q, ready};

  always @(outputs) if (armed) begin
    #0.5;
    check(!$isunknown(outputs), $sformatf("no unknown output, got %b", outputs));
  end

  // SCENARIOS
  initial begin
    // POWER-ON
    #(3 * PERIOD + 1000.0);
    rst_n = 1'b0;
    #1;
    armed = 1'b1;
    expect_cleared("rst_n asserted");
    repeat (5) next_edge();
    expect_cleared("rst_n held with the clock running");
    mid_cycle();
    rst_n = 1'b1;
    expect_warm_start("power-on");
    expect_idle(20, "idle after power-on");

    // FG_RESET EDGE
    mid_cycle();
    fg_reset = 1'b1;
    expect_restart("fg_reset edge", READY_STATE);
    expect_idle(40, "fg_reset held high starts nothing more");
    mid_cycle();
    fg_reset = 1'b0;
    expect_idle(5, "fg_reset low");
    mid_cycle();
    fg_reset = 1'b1;
    fork
      begin
        repeat (2) @(posedge clk);
        #(HALF_PERIOD) fg_reset = 1'b0;
      end
    join_none
    expect_restart("fg_reset pulse", READY_STATE);
    expect_idle(5, "idle after fg_reset pulse");

    // RANGE AND DIV CHANGES
    mid_cycle();
    range = 1'b1;
    #1 check(ready === 1'b0, "ready drops at once when range changes");
    expect_restart("range change", SETTLING);
    check(range_q === 1'b1, "range_q follows range");
    mid_cycle();
    div = 1'b1;
    #1 check(ready === 1'b0, "ready drops at once when div changes");
    expect_restart("div change", SETTLING);
    check(div_q === 1'b1, "div_q follows div");
    mid_cycle();
    range = 1'b0;
    div = 1'b0;
    expect_restart("range and div change", SETTLING);

    // MISMATCH WITH THE CLOCK STOPPED
    stop_clock();
    #(3 * PERIOD);
    range = 1'b1;
    #1 check(ready === 1'b0, "ready drops on a range change with the clock stopped");
    #(2 * PERIOD) check(ready === 1'b0, "ready stays low while range differs");
    range = 1'b0;
    #1 check(ready === 1'b1, "ready returns when range matches again");
    div = 1'b1;
    #1 check(ready === 1'b0, "ready drops on a div change with the clock stopped");
    div = 1'b0;
    #1 check(ready === 1'b1, "ready returns when div matches again");
    expect_state(READY_STATE, "clock stopped, inputs restored");
    start_clock();
    expect_idle(5, "clock restarted");

    // PD WITH THE CLOCK RUNNING
    mid_cycle();
    pd = 1'b1;
    #1 expect_cleared("pd raised");
    repeat (6) next_edge();
    expect_cleared("pd held");
    mid_cycle();
    pd = 1'b0;
    expect_warm_start("leaving pd");

    // PD WITH THE CLOCK STOPPED
    stop_clock();
    #(2 * PERIOD);
    pd = 1'b1;
    #1 expect_cleared("pd raised with the clock stopped");
    #(2 * PERIOD);
    pd = 1'b0;
    #1 expect_cleared("pd lowered with the clock stopped");
    #(10 * PERIOD) expect_cleared("pd released, clock still stopped");
    start_clock();
    expect_warm_start("pd pulse while the clock was stopped");

    // RESTART WHILE PENDING
    mid_cycle();
    pd = 1'b1;
    #(2 * PERIOD);
    pd = 1'b0;
    next_edge();
    next_edge();
    check(en === 1'b1, "en back after pd");
    expect_held(WARMUP_CYCLES + 10, "warm-up before a pending restart");
    mid_cycle();
    div = 1'b1;
    expect_held(SYNC_CYCLES + WARMUP_CYCLES + RESET_CYCLES - 1,
                "a restart before the first sequence has ended warms up again");
    expect_release("pending restart");

    // CHANGE DURING THE WARM-UP
    mid_cycle();
    pd = 1'b1;
    #(2 * PERIOD);
    pd = 1'b0;
    next_edge();
    next_edge();
    expect_held(5, "warm-up");
    mid_cycle();
    range = 1'b1;
    expect_held(WARMUP_CYCLES + RESET_CYCLES - 1 - 5, "range followed during the warm-up");
    expect_release("range changed during the warm-up");

    // RESTART WITHOUT WARM-UP
    mid_cycle();
    fg_reset = 1'b0;
    expect_idle(2, "idle");
    mid_cycle();
    fg_reset = 1'b1;
    repeat (SYNC_CYCLES - 1) begin
      next_edge();
      expect_state(READY_STATE, "request synchroniser");
    end
    next_edge();
    expect_state(REENTERED, "request opens hold");
    expect_held(10, "reset before a second request");
    mid_cycle();
    range = 1'b0;
    expect_held(SYNC_CYCLES + RESET_CYCLES - 1, "a restart with en on needs no warm-up");
    expect_release("restart during reset");
    fg_reset = 1'b0;

    // RESTARTS INSIDE THE RELEASE AND THE NULLS
    // Each restart takes effect on the given edge after the one that opened hold.
    foreach (restart_edges[index]) begin
      int at;
      at = restart_edges[index];
      expect_idle(2, "idle");
      mid_cycle();
      fg_reset = 1'b1;
      repeat (SYNC_CYCLES) next_edge();
      expect_state(REENTERED, "request opens hold");
      fg_reset = 1'b0;
      for (int edge_count = 1; edge_count <= at; edge_count++) begin
        next_edge();
        expect_state(unrestarted(edge_count), "release before the restart");
        if (edge_count == at - 2) begin
          mid_cycle();
          div = !div;
        end
      end
      next_edge();
      if (unrestarted(at) & HOLD_BIT) begin
        expect_state(REENTERED, "a restart with hold closed opens hold first");
        expect_held(RESET_CYCLES, "restart with hold closed");
      end else begin
        expect_state(RESET_STATE, "a restart with hold open closes the reset switches");
        expect_held(RESET_CYCLES - 1, "restart with hold open");
      end
      expect_release($sformatf("restart on edge %0d of the release", at));
    end

    // CLOCK STOPPED DURING A NULL
    // The sequence simply waits; nothing moves until the clock returns.
    mid_cycle();
    fg_reset = 1'b1;
    repeat (SYNC_CYCLES) next_edge();
    fg_reset = 1'b0;
    repeat (NULL_Y_EDGE + 5) next_edge();
    expect_state(NULLING_Y, "null y before the clock stops");
    stop_clock();
    #(20 * PERIOD) expect_state(NULLING_Y, "null y waits with the clock stopped");
    start_clock();
    repeat (READY_EDGE - NULL_Y_EDGE - 5) next_edge();
    expect_state(READY_STATE, "ready after the paused null");

    // RST_N DURING A SEQUENCE
    mid_cycle();
    fg_reset = 1'b1;
    repeat (SYNC_CYCLES + 10) next_edge();
    mid_cycle();
    rst_n = 1'b0;
    #1 expect_cleared("rst_n during a sequence");
    check(ready === 1'b0, "ready low in reset");
    repeat (3) next_edge();
    expect_cleared("rst_n held");
    fg_reset = 1'b0;
    mid_cycle();
    rst_n = 1'b1;
    expect_warm_start("rst_n released again");
    expect_idle(10, "idle at the end");

    check(freezes_checked > 0, "at least one freeze was timed");
    $display("freezes = %0d", freezes_checked);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(2.0e9);
    failures++;
    $display("FAIL: watchdog");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
