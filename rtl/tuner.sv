// Rebtune tuner and sequencer

`timescale 1ns/1ps

module tuner (
  input  logic       clk,
  input  logic       pd,
  input  logic       por_n,
  input  logic       force_en,
  input  logic       chop_en,
  input  logic [4:0] fw,
  input  logic       cmp,
  output logic [4:0] bank,
  output logic       word_valid,
  output logic       ready,
  output logic       bs,
  output logic       tune,
  output logic       rst1,
  output logic       rst2,
  output logic       frz,
  output logic       phase,
  output logic       sin_open,
  output logic       dac_hold,
  output logic       sleep,
  output logic       cmp_en,
  output logic       chop
);

  typedef enum logic [2:0] {SETTLE, SEARCH, DECIDE, RELEASE, READY} state_t;

  logic       power_down;
  logic       armed;
  logic       pd_meta;
  logic       pd_sync;
  logic       idle;
  logic       forced;
  logic       chopping;
  logic [3:0] chop_count;
  logic [4:0] fw_held;
  state_t     state;
  state_t     state_next;
  logic [2:0] step;
  logic [2:0] step_next;
  logic [2:0] position;
  logic [2:0] position_next;
  logic       searching;
  logic       window;
  logic       freeze;
  logic       quiet;
  logic       freeze_tail;
  logic       hold1;
  logic       hold2;
  logic       converting;
  logic       store;
  logic       stored;
  logic [4:0] trial;
  logic [4:0] word;

  // Combine pd and por
  assign power_down = pd | ~por_n;

  // Arm on pd, disarm on por
  // A latch, because pd held high until after por releases must still arm the chip,
  // and the kit has no flop with both set and clear.
  always_latch
    if (!por_n)
      armed <= 1'b0;
    else if (pd)
      armed <= 1'b1;

  // Synchronise pd release
  always_ff @(posedge clk or posedge power_down)
    if (power_down)
      {pd_meta, pd_sync} <= 2'b11;
    else
      {pd_meta, pd_sync} <= {1'b0, pd_meta};

  assign idle = pd_sync | ~armed;

  // Sample force and chop while idle
  always_ff @(posedge clk or posedge power_down)
    if (power_down) begin
      forced   <= 1'b0;
      chopping <= 1'b0;
      fw_held  <= 5'd0;
    end else if (idle) begin
      forced   <= force_en;
      chopping <= chop_en;
      fw_held  <= fw;
    end

  // Step the sequencer
  always_comb begin
    state_next    = state;
    step_next     = 3'd0;
    position_next = position;

    case (state)
      SETTLE:
        if (step != 3'd1)
          step_next = step + 3'd1;
        else if (forced || word_valid)
          state_next = RELEASE;
        else
          state_next = SEARCH;

      SEARCH:
        if (step == 3'd5) begin
          if (position == 3'd0)
            state_next = DECIDE;
          else
            position_next = position - 3'd1;
        end else
          step_next = step + 3'd1;

      DECIDE:
        state_next = RELEASE;

      default:
        state_next = READY;
    endcase

    if (idle) begin
      state_next    = state;
      step_next     = step;
      position_next = position;
    end
  end

  // Register state and controls
  // Controls come from the next state so that every one leaves a flop without decoding glitches.
  always_ff @(posedge clk or posedge power_down)
    if (power_down) begin
      state      <= SETTLE;
      step       <= 3'd0;
      position   <= 3'd4;
      searching  <= 1'b0;
      window     <= 1'b0;
      freeze     <= 1'b0;
      quiet      <= 1'b0;
      hold1      <= 1'b1;
      hold2      <= 1'b1;
      converting <= 1'b0;
      ready      <= 1'b0;
      store      <= 1'b0;
      stored     <= 1'b0;
    end else begin
      state      <= state_next;
      step       <= step_next;
      position   <= position_next;
      searching  <= state_next == SEARCH || state_next == DECIDE;
      window     <= state_next == SEARCH && step_next >= 3'd1 && step_next <= 3'd4;
      freeze     <= state_next == SEARCH && step_next == 3'd5;
      quiet      <= state_next == DECIDE
                    || (state_next == SEARCH && (step_next == 3'd0 || step_next == 3'd5));
      hold1      <= state_next == SETTLE || state_next == DECIDE
                    || (state_next == SEARCH && step_next == 3'd0);
      hold2      <= state_next == SETTLE || state_next == DECIDE
                    || (state_next == SEARCH && step_next != 3'd5);
      converting <= state_next == RELEASE || state_next == READY;
      ready      <= state_next == READY;
      store      <= state_next == DECIDE;
      stored     <= store;
    end

  // Decide bits on falling edges
  // The strobe at the start of a reset clock judged the previous trial bit.
  always_ff @(negedge clk or posedge power_down)
    if (power_down)
      trial <= 5'd0;
    else if (state == SEARCH && step == 3'd0) begin
      if (position != 3'd4)
        trial[position + 3'd1] <= cmp;
      trial[position] <= 1'b1;
    end else if (state == DECIDE)
      trial[0] <= cmp;

  // Toggle phase and stretch freeze
  always_ff @(negedge clk or posedge power_down)
    if (power_down) begin
      phase       <= 1'b0;
      freeze_tail <= 1'b0;
    end else begin
      if (window)
        phase <= ~phase;
      freeze_tail <= freeze;
    end

  // Divide clk to the chopping frequency
  // chop toggles every 16 falling edges from the release, so f_ch is fs/32 and each edge
  // comes half a clock after a DAC edge, settled before the next strobe.
  always_ff @(negedge clk or posedge power_down)
    if (power_down) begin
      chop_count <= 4'd0;
      chop       <= 1'b0;
    end else if (chopping && converting) begin
      chop_count <= chop_count + 4'd1;
      if (chop_count == 4'd15)
        chop <= ~chop;
    end

  // Register the bitstream
  always_ff @(negedge clk or posedge power_down)
    if (power_down)
      bs <= 1'b0;
    else
      bs <= converting & cmp;

  // Store word, then flag
  // The enable is a flop, so a pd near this edge either blocks the write or lets the whole
  // word through, and the flag follows one edge later.
  always_ff @(posedge clk or negedge por_n)
    if (!por_n) begin
      word       <= 5'd0;
      word_valid <= 1'b0;
    end else begin
      if (store)
        word <= trial;
      if (stored)
        word_valid <= 1'b1;
    end

  // Select bank word
  assign bank = searching ? trial : forced ? fw_held : word;

  // Drive analog controls
  // rst2 stays low from the freeze clock until the falling edge after the strobe.
  assign tune     = searching;
  // frz also covers the reset clock, so the reference current into the first integrator starts
  // and stops on a DAC edge: the delay of the DAC resistors' own capacitance then cancels.
  assign frz      = quiet;
  assign rst1     = power_down | hold1;
  assign rst2     = power_down | (hold2 & ~freeze_tail);
  assign sin_open = power_down | ~converting;
  assign dac_hold = power_down | idle;
  assign cmp_en   = ~(power_down | idle);
  assign sleep    = power_down | ~armed;

endmodule
