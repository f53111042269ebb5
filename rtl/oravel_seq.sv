// Reset sequencer for the floating-gate core.
`timescale 1ns / 1ps

module oravel_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic fg_reset,
  input  logic pd,
  input  logic range,
  input  logic div,
  output logic en,
  output logic mute,
  output logic clamp,
  output logic rst_fg,
  output logic rst_line,
  output logic hold,
  output logic nulling,   // the null pin, as null is a keyword
  output logic inject_x,  // test current in the x receiver
  output logic inject_y,  // test current in the y receiver
  output logic chop,      // test current sign, high for +Ib/2
  output logic blank,     // servo input shorted while vout settles after a flip
  output logic drive_y,   // servo output on the y trim
  output logic tie_y,     // y trim output midpoint held
  output logic drive_x,   // servo output on the x trim
  output logic tie_x,     // x trim output midpoint held
  output logic range_q,
  output logic div_q,
  output logic ready
);

  // Phase lengths in cycles
  localparam int WARMUP_CYCLES = 17;
  localparam int RESET_CYCLES  = 32;
  localparam int NULL_CYCLES   = 32;
  localparam int SETTLE_CYCLES = 4;

  // States
  localparam logic [3:0] WARMUP   = 4'd0;
  localparam logic [3:0] RESET    = 4'd1;
  localparam logic [3:0] FREEZE   = 4'd2;
  localparam logic [3:0] ISOLATE  = 4'd3;
  localparam logic [3:0] HOLD     = 4'd4;
  localparam logic [3:0] NULL_Y   = 4'd5;
  localparam logic [3:0] FREEZE_Y = 4'd6;
  localparam logic [3:0] NULL_X   = 4'd7;
  localparam logic [3:0] FREEZE_X = 4'd8;
  localparam logic [3:0] SETTLE   = 4'd9;
  localparam logic [3:0] READY    = 4'd10;
  localparam logic [3:0] REENTER  = 4'd11;

  // CLEAR AND ENABLE
  logic power_clear;
  logic core_clear;
  logic awake_meta;
  logic awake;

  assign power_clear = !rst_n || pd;

  always_ff @(posedge clk or posedge power_clear)
    if (power_clear) begin
      awake_meta <= 1'b0;
      awake      <= 1'b0;
    end else begin
      awake_meta <= 1'b1;
      awake      <= awake_meta;
    end

  // power_clear is kept in the core clear, so the reset acts even when awake was
  // already low.
  assign core_clear = power_clear || !awake;
  assign en = awake;

  // INPUT SYNCHRONISERS
  logic [1:0] range_stage;
  logic [1:0] div_stage;
  logic [2:0] request_stage;
  logic       changed;
  logic       request_edge;

  // The request chain clears to ones, so a request held high through a clear is no edge.
  always_ff @(posedge clk or posedge core_clear)
    if (core_clear) begin
      range_stage   <= '0;
      div_stage     <= '0;
      request_stage <= '1;
    end else begin
      range_stage   <= {range_stage[0], range};
      div_stage     <= {div_stage[0], div};
      request_stage <= {request_stage[1:0], fg_reset};
    end

  // Change and request detection
  assign changed      = (range_stage[1] != range_q) || (div_stage[1] != div_q);
  assign request_edge = request_stage[1] && !request_stage[2];

  // NEXT STATE
  logic [3:0] state;
  logic [3:0] state_next;
  logic [4:0] count;
  logic [4:0] count_next;
  logic       pending;
  logic       restart;

  assign restart = (state != WARMUP) && (changed || request_edge);

  always_comb begin
    state_next = state;
    count_next = '0;
    if (restart) begin
      // With hold closed, the first step opens it and the reset switches close a cycle later.
      if (hold) state_next = REENTER;
      else if (pending) state_next = WARMUP;
      else state_next = RESET;
    end else
      case (state)
        WARMUP:
          if (count == 5'(WARMUP_CYCLES - 1)) state_next = RESET;
          else count_next = count + 5'd1;
        RESET:
          if (count == 5'(RESET_CYCLES - 1)) state_next = FREEZE;
          else count_next = count + 5'd1;
        FREEZE:  state_next = ISOLATE;
        ISOLATE: state_next = HOLD;
        HOLD:    state_next = NULL_Y;
        NULL_Y:
          if (count == 5'(NULL_CYCLES - 1)) state_next = FREEZE_Y;
          else count_next = count + 5'd1;
        FREEZE_Y: state_next = NULL_X;
        NULL_X:
          if (count == 5'(NULL_CYCLES - 1)) state_next = FREEZE_X;
          else count_next = count + 5'd1;
        FREEZE_X: state_next = SETTLE;
        SETTLE:
          if (count == 5'(SETTLE_CYCLES - 1)) state_next = READY;
          else count_next = count + 5'd1;
        READY:   state_next = READY;
        REENTER:
          if (pending) state_next = WARMUP;
          else state_next = RESET;
        default: state_next = REENTER;
      endcase
  end

  // SEQUENCE REGISTERS
  // Range and div are followed through the warm-up and latched when the reset count starts.
  always_ff @(posedge clk or posedge core_clear)
    if (core_clear) begin
      state   <= WARMUP;
      count   <= '0;
      pending <= 1'b1;
      range_q <= 1'b0;
      div_q   <= 1'b0;
    end else begin
      state <= state_next;
      count <= count_next;
      if (state_next == READY) pending <= 1'b0;
      if (state == WARMUP || restart) begin
        range_q <= range_stage[1];
        div_q   <= div_stage[1];
      end
    end

  // OUTPUT REGISTERS
  logic switch_set;
  logic ready_q;
  logic released;
  logic nulls;
  logic chop_next;
  logic chop_phase;
  logic flip_cycle;

  assign released = state_next == SETTLE || state_next == READY;
  assign nulls    = state_next == NULL_Y || state_next == FREEZE_Y
                 || state_next == NULL_X || state_next == FREEZE_X;

  // The test current flips every two cycles from the start of each null and keeps its last
  // sign through the freeze, so no output step coincides with the servo switch opening. vout
  // takes about 30 us to settle after a flip, so the servo integrates only in the second cycle.
  assign chop_phase = count_next[1];
  assign flip_cycle = !count_next[0];

  always_comb
    if (state_next == NULL_Y || state_next == NULL_X) chop_next = !chop_phase;
    else if (state_next == FREEZE_Y || state_next == FREEZE_X) chop_next = chop;
    else chop_next = 1'b0;

  always_ff @(posedge clk or posedge core_clear)
    if (core_clear) begin
      mute     <= 1'b1;
      clamp    <= 1'b1;
      hold     <= 1'b0;
      inject_x <= 1'b0;
      inject_y <= 1'b0;
      chop     <= 1'b0;
      blank    <= 1'b0;
      drive_y  <= 1'b0;
      tie_y    <= 1'b0;
      drive_x  <= 1'b0;
      tie_x    <= 1'b0;
      ready_q  <= 1'b0;
    end else begin
      mute     <= !released;
      clamp    <= !released && !nulls;
      hold     <= state_next == HOLD || nulls || released;
      inject_x <= state_next == NULL_Y || state_next == FREEZE_Y;
      inject_y <= state_next == NULL_X || state_next == FREEZE_X;
      chop     <= chop_next;
      blank    <= (state_next == NULL_Y || state_next == NULL_X) && flip_cycle;
      drive_y  <= state_next == NULL_Y;
      tie_y    <= state_next == NULL_X || state_next == FREEZE_X || released;
      drive_x  <= state_next == NULL_X;
      tie_x    <= state_next == HOLD || state_next == NULL_Y || released;
      ready_q  <= state_next == READY;
    end

  // Reset switches and the servo's drive of M5's line
  // A clear sets them only once hold has opened, to break before make without a clock.
  assign switch_set = core_clear && !hold;

  always_ff @(posedge clk or posedge switch_set)
    if (switch_set) begin
      rst_fg   <= 1'b1;
      rst_line <= 1'b1;
      nulling  <= 1'b1;
    end else begin
      rst_fg   <= state_next == WARMUP || state_next == RESET;
      rst_line <= state_next == WARMUP || state_next == RESET || state_next == FREEZE;
      nulling  <= state_next == WARMUP || state_next == RESET;
    end

  // READY
  assign ready = ready_q && range == range_q && div == div_q;

endmodule
