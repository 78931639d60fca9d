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
  localparam realtime STOP_WAIT   = 20.0;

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

  real        out;
  real        vmid;

  int         failures;
  int         unknown_outputs;
  int         level_checks;
  int         output_checks;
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

  anctri_model model (
    .pu_cmd   (pu_cmd),
    .swn_cmd  (swn_cmd),
    .swp_cmd  (swp_cmd),
    .pd_cmd_n (pd_cmd_n),
    .trim_up  (4'd8),
    .trim_dn  (4'd8),
    .out      (out),
    .vmid     (vmid)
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
    level_checks++;
    expect_phase_output(level, what);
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
  bit clock_hold;
  bit hold_level;
  bit clock_stopped;

  // With clock_hold set, the clock stops at the next edge that leaves it
  // at hold_level and runs on half a period after clock_hold clears.
  initial begin
    clk = 1'b0;
    wait (clock_running);
    repeat (2 * CLOCK_LIMIT) begin
      #(HALF_PERIOD) clk = ~clk;
      if (clock_hold && clk == hold_level) begin
        clock_stopped = 1'b1;
        wait (!clock_hold);
        clock_stopped = 1'b0;
      end
    end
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
  // Channel output
  // ======================================================================
  // The output follows a command by the 5 ns of break-before-make and a
  // path delay of about 3.6 ns, so each phase's level is judged 0.1 ns
  // before the falling edge that asserts the next phase's command. A step
  // has then had at least 6 ns, over five of its time constants, and a
  // reset that lands 7 ns into a phase leaves its step 4.2 ns (1.5% of
  // VDDH). The levels lie VDDH/2 apart, so 5% of VDDH keeps both margins.
  // The pull-down delay must stay above 2.9 ns, because a reset 2 ns into
  // a phase would otherwise move the output before the previous phase has
  // been judged.
  localparam realtime OUTPUT_LEAD      = 0.1;
  localparam real     OUTPUT_TOLERANCE = 0.05;   // of VDDH

  int    phase_output = NONE;
  string phase_output_what;
  int    ending_output;
  string ending_output_what;
  bit    phase_open;

  function automatic real level_voltage(input int level);
    case (level)
      ZERO:             return 0.0;
      MID_UP, MID_DOWN: return model.vmid_dc;
      default:          return model.vddh;
    endcase
  endfunction

  // The comparison is written so that a NaN output fails
  task automatic check_output(input int level, input string what);
    real expected  = level_voltage(level);
    real tolerance = OUTPUT_TOLERANCE * model.vddh;
    output_checks++;
    if (!(out >= expected - tolerance && out <= expected + tolerance))
      report($sformatf("%s: output %0.3f V, expected %s (%0.3f V)",
                       what, out, level_name(level), expected));
  endtask

  // Level the output must hold at the end of the current phase
  task automatic expect_phase_output(input int level, input string what);
    phase_output      = level;
    phase_output_what = what;
  endtask

  always @(posedge clk) begin
    ending_output      = phase_output;
    ending_output_what = phase_output_what;
    phase_output       = NONE;
    if (!phase_open) begin
      phase_open = 1'b1;
    end else begin
      #(HALF_PERIOD - OUTPUT_LEAD);
      if (ending_output == NONE)
        report("phase ended with no expected output level");
      else
        check_output(ending_output, $sformatf("%s, end of phase", ending_output_what));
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
    idle_for(1, $sformatf("%s, START low", what));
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
    idle_for(1, $sformatf("%s, START low", what));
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

  // A 3-cycle 4-2-4-2 burst, checked phase by phase for its first phases
  task automatic run_into(input int phases, input string what);
    burst = 4'd3;
    dwell = 2'd1;
    start = 1'b1;
    for (int index = 0; index < phases; index++) begin
      phase_point();
      expect_state(expected_level(index % CYCLE, 1), 1'b1,
                   $sformatf("%s, phase %0d", what, index));
      if (index == 0)
        start = 1'b0;
    end
  endtask

  // Reset lands offset ns after the rising edge that opens phase
  // reset_phase of the second cycle, or in idle when reset_phase is NONE.
  task automatic run_reset(input int reset_phase, input realtime offset, input string what);
    if (reset_phase != NONE) begin
      run_into(CYCLE + reset_phase, what);
    end else begin
      idle_for(2, $sformatf("%s, before reset", what));
    end

    @(posedge clk);
    #(offset);
    rst_n = 1'b0;
    expect_phase_output(ZERO, $sformatf("%s, reset", what));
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
    idle_for(1, $sformatf("%s, START low", what));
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

  // The clock stops in phase hold_phase of the second cycle, low after the
  // falling edge that asserts its command or high after the rising edge
  // that withdraws the last one, and reset comes and goes while it is
  // stopped.
  task automatic run_stopped_reset(input int hold_phase, input bit hold_high, input string what);
    int held_command;
    int held_output;

    run_into(CYCLE + hold_phase, what);

    hold_level = hold_high;
    clock_hold = 1'b1;
    wait (clock_stopped);
    held_command = hold_high ? NONE : expected_level(hold_phase, 1);
    held_output  = hold_high ? expected_level(hold_phase - 1, 1) : held_command;
    #(STOP_WAIT);
    if (observed_level() != held_command || busy !== 1'b1)
      report($sformatf("%s: commands %b busy %b with the clock stopped, expected %s", what,
                       commands(), busy, level_name(held_command)));
    check_output(held_output, $sformatf("%s, clock stopped", what));

    rst_n = 1'b0;
    #(SETTLE);
    expect_reset_state($sformatf("%s, reset", what));
    #(STOP_WAIT);
    expect_reset_state($sformatf("%s, reset held", what));
    check_output(ZERO, $sformatf("%s, reset held", what));
    rst_n = 1'b1;
    #(STOP_WAIT);
    expect_reset_state($sformatf("%s, reset released", what));
    check_output(ZERO, $sformatf("%s, reset released", what));

    expect_phase_output(ZERO, $sformatf("%s, clock restarting", what));
    clock_hold = 1'b0;
    idle_for(CYCLE, $sformatf("%s, after the clock restarts", what));
  endtask

  // ======================================================================
  // Sequence
  // ======================================================================
  initial begin
    // The parameter file holds a typical channel: VDDH 3.3 V, VMID 1.65 V,
    // switch delays of 3.6 and 3.65 ns, pull-up and pull-down delays of
    // 2.9 and 2.95 ns at code 0 with bit weights of 0.09, 0.18, 0.36 and
    // 0.72 ns, and time constants of 0.9 to 1.1 ns. At code 8 the trimmed
    // delays come to 3.62 and 3.67 ns, beside those of the switches. Each
    // device turns off 1 ns after its command and leaves the output at its
    // rail.
    model.load("tests/cases/model_parameters.txt");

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
    check_output(ZERO, "reset released with the clock stopped");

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
    idle_for(1, "EN high, START low");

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

    // reset in every level with the clock stopped
    run_stopped_reset(1, 1'b0, "stopped clock, reset in VMID up");
    run_stopped_reset(3, 1'b0, "stopped clock, reset in VDDH");
    run_stopped_reset(7, 1'b0, "stopped clock, reset in VMID down");
    run_stopped_reset(9, 1'b0, "stopped clock, reset in 0");
    run_stopped_reset(6, 1'b1, "stopped clock high, reset between VDDH and VMID down");

    // a fresh START edge after reset
    run_burst(1, 1, 1'b0, "first burst after reset");

    finish_run();
  end

  task automatic finish_run();
    $display("checked %0d command levels and %0d output levels", level_checks, output_checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  endtask

endmodule
