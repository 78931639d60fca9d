// ======================================================================
// anctri_seq_tb.sv  self-checking sequencer testbench with reset test
// ======================================================================
`timescale 1ns / 1ps

module anctri_seq_tb;

  localparam realtime HALF_PERIOD = 5.0;
  localparam realtime PERIOD      = 10.0;
  localparam realtime MID_PHASE   = 7.5;
  localparam realtime SETTLE      = 0.001;
  localparam int      CYCLE       = 12;
  localparam int      CLOCK_LIMIT = 8000;

  // Level indices, one per command
  localparam int NONE     = -1;
  localparam int ZERO     = 0;
  localparam int MID_UP   = 1;
  localparam int HIGH     = 2;
  localparam int MID_DOWN = 3;

  // Stimulus starts undriven on purpose
  logic       clk;
  logic       rst_n;
  logic       start;
  logic       en;
  logic [3:0] burst;
  logic [1:0] dwell;

  wire        pu_cmd;
  wire        swn_cmd;
  wire        swp_cmd;
  wire        pd_cmd_n;
  wire        busy;

  int         failures;
  int         unknown_outputs;
  bit         checking;

  anctri_seq dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (start),
    .en       (en),
    .burst    (burst),
    .dwell    (dwell),
    .pu_cmd   (pu_cmd),
    .swn_cmd  (swn_cmd),
    .swp_cmd  (swp_cmd),
    .pd_cmd_n (pd_cmd_n),
    .busy     (busy)
  );

  // ======================================================================
  // Helpers
  // ======================================================================
  function automatic string level_name(input int level);
    case (level)
      ZERO:     return "0";
      MID_UP:   return "VMID up";
      HIGH:     return "VDDH";
      MID_DOWN: return "VMID down";
      default:  return "no single command";
    endcase
  endfunction

  function automatic int dwell_phases(input int code);
    case (code)
      0:       return 0;
      1:       return 2;
      2:       return 3;
      default: return 4;
    endcase
  endfunction

  function automatic int expected_level(input int phase, input int code);
    int mid = dwell_phases(code);
    if (phase < CYCLE / 2)
      return (phase < mid) ? MID_UP : HIGH;
    return (phase - CYCLE / 2 < mid) ? MID_DOWN : ZERO;
  endfunction

  // Bit i is set while the command of level i is asserted
  function automatic logic [3:0] commands();
    return {swp_cmd === 1'b1, pu_cmd === 1'b1, swn_cmd === 1'b1, pd_cmd_n === 1'b0};
  endfunction

  function automatic int observed_level();
    case (commands())
      4'b0001: return ZERO;
      4'b0010: return MID_UP;
      4'b0100: return HIGH;
      4'b1000: return MID_DOWN;
      default: return NONE;
    endcase
  endfunction

  function automatic bit same_time(input realtime first, input realtime second);
    return (first - second < SETTLE / 2) && (second - first < SETTLE / 2);
  endfunction

  task automatic report(input string text);
    failures++;
    $display("FAIL %10.3f ns  %s", $realtime, text);
  endtask

  task automatic expect_state(input int level, input logic busy_expected, input string what);
    int seen = observed_level();
    if (seen != level)
      report($sformatf("%s: level %s, expected %s", what, level_name(seen), level_name(level)));
    if (busy !== busy_expected)
      report($sformatf("%s: busy %b, expected %b", what, busy, busy_expected));
  endtask

  // Stimulus changes and level checks happen 7.5 ns after a rising edge,
  // where the command of the phase has been asserted for 2.5 ns.
  task automatic phase_point();
    @(posedge clk);
    #(MID_PHASE);
  endtask

  task automatic idle_for(input int phases, input string what);
    repeat (phases) begin
      phase_point();
      expect_state(ZERO, 1'b0, what);
    end
  endtask

  // ======================================================================
  // Clock
  // ======================================================================
  realtime rise_time;
  realtime fall_time;

  bit clock_running;

  initial begin
    clk = 1'b0;
    wait (clock_running);
    repeat (2 * CLOCK_LIMIT) #(HALF_PERIOD) clk = ~clk;
    report($sformatf("run did not finish within %0d clock cycles", CLOCK_LIMIT));
    finish_run();
  end

  always @(posedge clk) rise_time = $realtime;
  always @(negedge clk) fall_time = $realtime;

  // ======================================================================
  // Command checker
  // ======================================================================
  logic [3:0] settled;
  realtime    reset_time;
  realtime    withdraw_time;
  realtime    pd_on_time;
  realtime    busy_rise_time;
  realtime    busy_fall_time;
  bit         withdraw_pending;
  bit         withdraw_by_reset;

  always @(negedge rst_n)    reset_time     = $realtime;
  always @(negedge pd_cmd_n) pd_on_time     = $realtime;
  always @(posedge busy)     busy_rise_time = $realtime;
  always @(negedge busy)     busy_fall_time = $realtime;

  // Each change is judged 1 ps later, after the zero-time updates of the
  // same edge have settled, so delta ordering is not taken for an overlap.
  always @(pu_cmd or swn_cmd or swp_cmd or pd_cmd_n) begin
    #(SETTLE);
    if (checking)
      check_commands();
  end

  task automatic check_commands();
    logic [3:0] active    = commands();
    logic [3:0] asserted  = active & ~settled;
    logic [3:0] withdrawn = settled & ~active;
    realtime    change    = $realtime - SETTLE;
    realtime    dead_time;

    if ($countones(active) > 1)
      report($sformatf("commands %b asserted together", active));

    // withdrawal
    if (withdrawn != 4'b0000) begin
      if (same_time(change, reset_time))
        withdraw_by_reset = 1'b1;
      else if (same_time(change, rise_time))
        withdraw_by_reset = 1'b0;
      else
        report($sformatf("commands %b withdrawn away from a rising edge or reset", withdrawn));
      withdraw_time    = change;
      withdraw_pending = 1'b1;
    end

    // assertion
    if (asserted != 4'b0000) begin
      dead_time = change - withdraw_time;
      if (same_time(change, reset_time) && rst_n !== 1'b1) begin
        if (asserted != 4'b0001)
          report($sformatf("commands %b asserted by reset", asserted));
      end else if (!same_time(change, fall_time))
        report($sformatf("commands %b asserted away from a falling edge", asserted));
      else if (!withdraw_pending)
        report($sformatf("commands %b asserted without a withdrawal since the last falling edge", asserted));
      else if (!withdraw_by_reset && !same_time(dead_time, HALF_PERIOD))
        report($sformatf("dead time %0.3f ns before commands %b, expected 5 ns", dead_time, asserted));
      if (rst_n !== 1'b1 && asserted != 4'b0001)
        report($sformatf("commands %b asserted under reset", asserted));
      withdraw_pending = 1'b0;
    end

    settled = active;
  endtask

  // Something must be asserted on the first falling edge after a withdrawal
  always @(negedge clk) begin
    #(2 * SETTLE);
    if (checking && withdraw_pending && withdraw_time < fall_time) begin
      report($sformatf("nothing asserted on the falling edge after the withdrawal at %0.3f ns", withdraw_time));
      withdraw_pending = 1'b0;
    end
  end

  // ======================================================================
  // Unknown outputs
  // ======================================================================
  // Counting starts on the first falling edge after reset first goes low
  // and covers both edges to the end of the run.
  initial begin
    @(negedge rst_n);
    @(negedge clk);
    #(SETTLE);
    settled  = commands();
    checking = 1'b1;
    forever begin
      count_unknown("pu_cmd",   pu_cmd);
      count_unknown("swn_cmd",  swn_cmd);
      count_unknown("swp_cmd",  swp_cmd);
      count_unknown("pd_cmd_n", pd_cmd_n);
      count_unknown("busy",     busy);
      @(posedge clk or negedge clk);
      #(SETTLE);
    end
  end

  task automatic count_unknown(input string name, input logic value);
    if ($isunknown(value)) begin
      unknown_outputs++;
      $display("UNKNOWN %10.3f ns  %s is %b", $realtime, name, value);
    end
  endtask

  // ======================================================================
  // Burst runners
  // ======================================================================
  // Counted burst from a phase point. BURST and DWELL are scrambled after
  // the start edge to show they are held. With bounce set, START falls and
  // rises inside the burst, the last rise on the final edge of the burst.
  task automatic run_burst(input int count, input int code, input bit bounce, input string what);
    burst = 4'(count);
    dwell = 2'(code);
    start = 1'b1;
    for (int cycle = 0; cycle < count; cycle++) begin
      for (int phase = 0; phase < CYCLE; phase++) begin
        phase_point();
        expect_state(expected_level(phase, code), 1'b1,
                     $sformatf("%s, cycle %0d phase %0d", what, cycle, phase));
        if (cycle == 0 && phase == 0) begin
          burst = ~burst;
          dwell = ~dwell;
        end
        if (bounce) begin
          if (phase == 4)                               start = 1'b0;
          if (phase == 7)                               start = 1'b1;
          if (cycle == count - 1 && phase == CYCLE - 2) start = 1'b0;
          if (cycle == count - 1 && phase == CYCLE - 1) start = 1'b1;
        end else if (cycle == 0 && phase == 2) begin
          start = 1'b0;
        end
      end
    end

    idle_for(2 * CYCLE, $sformatf("%s, after the burst", what));
    if (!same_time(busy_fall_time - busy_rise_time, count * CYCLE * PERIOD))
      report($sformatf("%s: busy high for %0.3f ns, expected %0d cycles",
                       what, busy_fall_time - busy_rise_time, count));
    start = 1'b0;
    phase_point();
  endtask

  // Continuous burst that sees START low at one phase. With bounce set,
  // START rises again one phase later, which must not extend the burst.
  task automatic run_continuous(input int code, input int drop_cycle, input int drop_phase,
                                input bit bounce, input string what);
    burst = 4'd0;
    dwell = 2'(code);
    start = 1'b1;
    for (int cycle = 0; cycle <= drop_cycle; cycle++) begin
      for (int phase = 0; phase < CYCLE; phase++) begin
        phase_point();
        expect_state(expected_level(phase, code), 1'b1,
                     $sformatf("%s, cycle %0d phase %0d", what, cycle, phase));
        if (cycle == drop_cycle && phase == drop_phase)
          start = 1'b0;
        if (bounce && cycle == drop_cycle && phase == drop_phase + 1)
          start = 1'b1;
      end
    end

    idle_for(2 * CYCLE, $sformatf("%s, after START fell", what));
    if (!same_time(busy_fall_time - busy_rise_time, (drop_cycle + 1) * CYCLE * PERIOD))
      report($sformatf("%s: busy high for %0.3f ns, expected %0d cycles",
                       what, busy_fall_time - busy_rise_time, drop_cycle + 1));
    start = 1'b0;
    phase_point();
  endtask

  // EN falls at one phase of the second cycle and the burst must stop at
  // the next edge.
  task automatic run_disable(input int code, input int stop_phase, input string what);
    burst = 4'd4;
    dwell = 2'(code);
    start = 1'b1;
    for (int index = 0; index <= CYCLE + stop_phase; index++) begin
      phase_point();
      expect_state(expected_level(index % CYCLE, code), 1'b1,
                   $sformatf("%s, phase %0d", what, index));
      if (index == 0)
        start = 1'b0;
    end
    en = 1'b0;

    idle_for(2 * CYCLE, $sformatf("%s, EN low", what));
    en = 1'b1;
    idle_for(CYCLE, $sformatf("%s, EN back high", what));
  endtask

  // Reset lands offset ns after the rising edge that opens phase
  // reset_phase of the second cycle, or in idle when reset_phase is NONE.
  task automatic run_reset(input int reset_phase, input realtime offset, input string what);
    if (reset_phase != NONE) begin
      burst = 4'd3;
      dwell = 2'd1;
      start = 1'b1;
      for (int index = 0; index < CYCLE + reset_phase; index++) begin
        phase_point();
        expect_state(expected_level(index % CYCLE, 1), 1'b1,
                     $sformatf("%s, phase %0d", what, index));
        if (index == 0)
          start = 1'b0;
      end
    end else begin
      idle_for(2, $sformatf("%s, before reset", what));
    end

    @(posedge clk);
    #(offset);
    rst_n = 1'b0;
    #(SETTLE);
    if (pu_cmd !== 1'b0 || swn_cmd !== 1'b0 || swp_cmd !== 1'b0)
      report($sformatf("%s: pu/swn/swp %b%b%b not withdrawn at reset", what, pu_cmd, swn_cmd, swp_cmd));
    if (pd_cmd_n !== 1'b0)
      report($sformatf("%s: pull-down not asserted at the reset instant", what));
    if (busy !== 1'b0)
      report($sformatf("%s: busy not cleared at reset", what));

    // START rises under reset and stays high through the release
    idle_for(CYCLE, $sformatf("%s, under reset", what));
    start = 1'b1;
    idle_for(CYCLE, $sformatf("%s, under reset with START high", what));
    rst_n = 1'b1;
    idle_for(CYCLE, $sformatf("%s, after release with START high", what));
    start = 1'b0;
    phase_point();
  endtask

  // Reset with the clock stopped: from the reset edge on, every output is
  // known and only the pull-down is commanded.
  task automatic expect_reset_state(input string what);
    count_unknown("pu_cmd",   pu_cmd);
    count_unknown("swn_cmd",  swn_cmd);
    count_unknown("swp_cmd",  swp_cmd);
    count_unknown("pd_cmd_n", pd_cmd_n);
    count_unknown("busy",     busy);
    if (commands() != 4'b0001 || busy !== 1'b0)
      report($sformatf("%s: commands %b%b%b%b busy %b, expected the pull-down alone", what,
                       pu_cmd, swn_cmd, swp_cmd, pd_cmd_n, busy));
  endtask

  // ======================================================================
  // Sequence
  // ======================================================================
  initial begin
    // power-up with every input unknown and the clock stopped
    #23;
    rst_n = 1'b0;
    #(SETTLE);
    expect_reset_state("reset with the clock stopped");
    #20;
    start = 1'b0;
    en    = 1'b1;
    burst = 4'd0;
    dwell = 2'd0;
    #20;
    expect_reset_state("reset held with the clock stopped");
    rst_n = 1'b1;
    #20;
    expect_reset_state("reset released with the clock stopped");

    // clock starts under a second reset
    rst_n = 1'b0;
    #7;
    clock_running = 1'b1;
    idle_for(3, "under the first reset");
    rst_n = 1'b1;
    idle_for(CYCLE, "after the first reset");

    // phase pattern of every DWELL code
    for (int code = 0; code < 4; code++)
      run_burst(2, code, 1'b0, $sformatf("DWELL %0d", code));

    // burst counts
    run_burst(1,  1, 1'b0, "BURST 1");
    run_burst(2,  3, 1'b0, "BURST 2");
    run_burst(8,  1, 1'b0, "BURST 8");
    run_burst(15, 2, 1'b0, "BURST 15");

    // START during a burst
    run_burst(3, 1, 1'b1, "BURST 3 with START bouncing");
    run_burst(1, 0, 1'b1, "BURST 1 with START bouncing");

    // continuous mode
    run_continuous(1, 0, 0,  1'b0, "continuous, START low in phase 0");
    run_continuous(1, 0, 11, 1'b0, "continuous, START low in phase 11");
    run_continuous(2, 1, 0,  1'b0, "continuous, START low in cycle 1 phase 0");
    run_continuous(0, 5, 6,  1'b0, "continuous 2-level, START low in cycle 5");
    run_continuous(3, 2, 3,  1'b1, "continuous, START low and high again");

    // EN low before START, then back high with no fresh edge
    en    = 1'b0;
    start = 1'b1;
    idle_for(2 * CYCLE, "START with EN low");
    en = 1'b1;
    idle_for(2 * CYCLE, "EN high after the START edge");
    start = 1'b0;
    phase_point();

    // EN falling in every level
    run_disable(1, 0, "EN low in VMID up");
    run_disable(1, 3, "EN low in VDDH");
    run_disable(1, 6, "EN low in VMID down");
    run_disable(1, 9, "EN low in 0");
    run_disable(0, 2, "EN low in VDDH, 2-level");

    // reset in every level, just after the level change and later
    run_reset(0,    2.0, "reset entering VMID up");
    run_reset(1,    7.0, "reset in VMID up");
    run_reset(2,    2.0, "reset entering VDDH");
    run_reset(3,    7.0, "reset in VDDH");
    run_reset(6,    2.0, "reset entering VMID down");
    run_reset(7,    7.0, "reset in VMID down");
    run_reset(8,    2.0, "reset entering 0");
    run_reset(9,    7.0, "reset in 0");
    run_reset(NONE, 2.0, "reset from idle");

    // a fresh START edge after reset
    run_burst(1, 1, 1'b0, "first burst after reset");

    finish_run();
  end

  task automatic finish_run();
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  endtask

endmodule
