// ======================================================================
// anctri_seq.sv  3-level pulse sequencer with break-before-make
// ======================================================================
`timescale 1ns / 1ps

module anctri_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       en,
  input  logic [3:0] burst,
  input  logic [1:0] dwell,
  output logic       pu_cmd,
  output logic       swn_cmd,
  output logic       swp_cmd,
  output logic       pd_cmd_n,
  output logic       busy
);

  // Gray order around the cycle
  typedef enum logic [1:0] {
    ZERO     = 2'b00,
    MID_UP   = 2'b01,
    HIGH     = 2'b11,
    MID_DOWN = 2'b10
  } level_t;

  localparam logic [3:0] LAST_PHASE = 4'd11;
  localparam logic [3:0] HALF_CYCLE = 4'd6;

  function automatic logic [3:0] dwell_length(input logic [1:0] code);
    case (code)
      2'd0:    return 4'd0;
      2'd1:    return 4'd2;
      2'd2:    return 4'd3;
      default: return 4'd4;
    endcase
  endfunction

  function automatic level_t level_at(input logic [3:0] phase_index, input logic [3:0] mid_phases);
    if (phase_index < HALF_CYCLE) begin
      if (phase_index < mid_phases)
        return MID_UP;
      return HIGH;
    end
    if (phase_index - HALF_CYCLE < mid_phases)
      return MID_DOWN;
    return ZERO;
  endfunction

  // ======================================================================
  // Burst control
  // ======================================================================
  logic       start_prev;
  logic       running,      running_next;
  logic [3:0] phase,        phase_next;
  logic [3:0] cycles,       cycles_next;
  logic [3:0] burst_held,   burst_held_next;
  logic [3:0] mid_phases,   mid_phases_next;
  logic       start_lost,   start_lost_next;
  logic       last_cycle;
  level_t     level,        level_next;
  level_t     level_fall;

  assign last_cycle = (burst_held == 4'd0) ? (start_lost || !start)
                                           : (cycles == burst_held - 4'd1);

  always_comb begin
    running_next    = running;
    phase_next      = phase;
    cycles_next     = cycles;
    burst_held_next = burst_held;
    mid_phases_next = mid_phases;
    start_lost_next = start_lost;

    if (running) begin
      // EN low ends the burst on this edge. A VDDH level then goes
      // straight to 0 through the pull-down, not through VMID, and BUSY
      // falls with it.
      if (!en) begin
        running_next = 1'b0;
      end else if (phase == LAST_PHASE) begin
        phase_next  = 4'd0;
        cycles_next = cycles + 4'd1;
        if (last_cycle)
          running_next = 1'b0;
      end else begin
        phase_next = phase + 4'd1;
      end

      if (!start)
        start_lost_next = 1'b1;
      if (phase == LAST_PHASE)
        start_lost_next = 1'b0;
    end else if (start && !start_prev && en) begin
      running_next    = 1'b1;
      phase_next      = 4'd0;
      cycles_next     = 4'd0;
      burst_held_next = burst;
      mid_phases_next = dwell_length(dwell);
      start_lost_next = 1'b0;
    end

    level_next = ZERO;
    if (running_next)
      level_next = level_at(phase_next, mid_phases_next);
  end

  // START is taken as high out of reset, so a START held high through
  // reset needs a fresh rising edge to start a burst.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_prev <= 1'b1;
      running    <= 1'b0;
      phase      <= 4'd0;
      cycles     <= 4'd0;
      burst_held <= 4'd0;
      mid_phases <= 4'd0;
      start_lost <= 1'b0;
      level      <= ZERO;
    end else begin
      start_prev <= start;
      running    <= running_next;
      phase      <= phase_next;
      cycles     <= cycles_next;
      burst_held <= burst_held_next;
      mid_phases <= mid_phases_next;
      start_lost <= start_lost_next;
      level      <= level_next;
    end
  end

  // ======================================================================
  // Break-before-make
  // ======================================================================
  // A command is withdrawn on the rising edge and asserted on the next
  // falling edge, when the falling-edge copy of the level agrees. Reset
  // clears both copies, so the pull-down is commanded on for as long as
  // RST_N is low, with or without a clock. The channel's driver interlock
  // keeps it from overlapping the device that reset withdraws.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      level_fall <= ZERO;
    else
      level_fall <= level;
  end

  assign pu_cmd   = (level == HIGH)     && (level_fall == HIGH);
  assign swn_cmd  = (level == MID_UP)   && (level_fall == MID_UP);
  assign swp_cmd  = (level == MID_DOWN) && (level_fall == MID_DOWN);
  assign pd_cmd_n = !((level == ZERO)   && (level_fall == ZERO));
  assign busy     = running;

endmodule
