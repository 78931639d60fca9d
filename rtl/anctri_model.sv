// ======================================================================
// anctri_model.sv  real-number model of the channel's output
// ======================================================================
`timescale 1ns / 1ps

module anctri_model #(
  parameter real OUT_STEP_NS = 0.1
) (
  input  logic       pu_cmd,
  input  logic       swn_cmd,
  input  logic       swp_cmd,
  input  logic       pd_cmd_n,
  input  logic [3:0] trim_up,
  input  logic [3:0] trim_dn,
  output real        out,
  output real        vmid
);

  // ---------------------------------------------------------------- fixed by the application
  localparam real C_LOAD_PF = 2.5;     // element and interconnect
  localparam real R_MID     = 20.0;
  localparam real C_MID_NF  = 10.0;
  localparam real TAU_MID   = R_MID * C_MID_NF;   // ns
  localparam int  MAX_STEPS = 4096;

  localparam int LOW  = 0;
  localparam int MID  = 1;
  localparam int HIGH = 2;
  localparam int HELD = 3;

  localparam int SWN = 0;
  localparam int PU  = 1;
  localparam int SWP = 2;
  localparam int PD  = 3;

  // ---------------------------------------------------------------- parameters of a corner
  // Read from the file that the trim bench writes from the extracted
  // channel; times in ns, levels in V. Each trimmed path has a delay for
  // each of its 16 codes. A device that turns off leaves the output at
  // its rail plus a held offset: the gate's kick through the device, and
  // for a switch half the tail that it had no time to settle.
  real vddh, vmid_dc;
  real swn_delay, swp_delay;
  real pu_delay [16];
  real pd_delay [16];
  real tau      [4];
  real off      [4];
  real held     [4];
  bit  loaded = 0;

  // ---------------------------------------------------------------- steps of the output
  // Each step starts at step_time from the level the output had there
  // and settles exponentially towards its rail. droop is VMID's sag at
  // that moment, which decays through the 20 ohm.
  real step_time  [MAX_STEPS];
  real step_from  [MAX_STEPS];
  real step_tau   [MAX_STEPS];
  real step_droop [MAX_STEPS];
  int  step_rail  [MAX_STEPS];
  int  step_path  [MAX_STEPS];
  int  steps = 0;

  function automatic string path_name(input int path);
    case (path)
      SWN:     return "swn";
      PU:      return "pu";
      SWP:     return "swp";
      default: return "pd";
    endcase
  endfunction

  function automatic int path_rail(input int path);
    case (path)
      SWN, SWP: return MID;
      PU:       return HIGH;
      default:  return LOW;
    endcase
  endfunction

  function automatic real load_parameter(input int file, input string name);
    string key;
    real   value;
    int    found;
    found = $fscanf(file, "%s %f\n", key, value);
    if (found != 2 || key != name)
      $fatal(1, "anctri_model: expected parameter %s, read '%s'", name, key);
    return value;
  endfunction

  task automatic load(input string file_name);
    int file;
    file = $fopen(file_name, "r");
    if (file == 0)
      $fatal(1, "anctri_model: cannot open %s", file_name);
    vddh      = load_parameter(file, "vddh");
    vmid_dc   = load_parameter(file, "vmid");
    swn_delay = load_parameter(file, "swn_delay");
    swp_delay = load_parameter(file, "swp_delay");
    for (int code = 0; code < 16; code++)
      pu_delay[code] = load_parameter(file, $sformatf("pu_delay%0d", code));
    for (int code = 0; code < 16; code++)
      pd_delay[code] = load_parameter(file, $sformatf("pd_delay%0d", code));
    for (int path = SWN; path <= PD; path++)
      tau[path] = load_parameter(file, {path_name(path), "_tau"});
    for (int path = SWN; path <= PD; path++)
      off[path] = load_parameter(file, {path_name(path), "_off"});
    for (int path = SWN; path <= PD; path++)
      held[path] = load_parameter(file, {path_name(path), "_held"});
    $fclose(file);
    loaded = 1;
    clear();
  endtask

  // Output at 0 with the pull-down on and VMID settled
  task automatic clear();
    steps = 1;
    step_time[0]  = -1.0e9;
    step_from[0]  = 0.0;
    step_tau[0]   = 1.0;
    step_droop[0] = 0.0;
    step_rail[0]  = LOW;
    step_path[0]  = PD;
  endtask

  // ---------------------------------------------------------------- equations
  function automatic int step_at(input real time_ns);
    int low = 0, high = steps - 1;
    while (low < high) begin
      int middle = (low + high + 1) / 2;
      if (step_time[middle] <= time_ns)
        low = middle;
      else
        high = middle - 1;
    end
    return low;
  endfunction

  function automatic real vmid_at(input real time_ns);
    int index = step_at(time_ns);
    return vmid_dc - step_droop[index] * $exp(-(time_ns - step_time[index]) / TAU_MID);
  endfunction

  function automatic real rail_at(input int rail, input real time_ns);
    case (rail)
      LOW:     return 0.0;
      MID:     return vmid_at(time_ns);
      default: return vddh;
    endcase
  endfunction

  // v(t) = rail(t) + (v0 - rail(t0)) exp(-(t - t0) / tau), or v0 while held
  function automatic real level_at(input real time_ns);
    int  index = step_at(time_ns);
    real since = time_ns - step_time[index];
    if (step_rail[index] == HELD)
      return step_from[index];
    return rail_at(step_rail[index], time_ns)
         + (step_from[index] - rail_at(step_rail[index], step_time[index])) * $exp(-since / step_tau[index]);
  endfunction

  // A mid step draws C_LOAD (VMID - v0) from VMID's 10 nF, or returns it.
  // A held step stays at its rail plus the path's held offset.
  task automatic append_step(input real start, input int path, input int rail);
    real from, droop;
    if (steps == MAX_STEPS)
      $fatal(1, "anctri_model: more than %0d steps since the last clear", MAX_STEPS);
    from  = rail == HELD ? rail_at(path_rail(path), start) + held[path] : level_at(start);
    droop = step_droop[steps - 1] * $exp(-(start - step_time[steps - 1]) / TAU_MID);
    if (rail == MID)
      droop += C_LOAD_PF * 1.0e-3 / C_MID_NF * (vmid_at(start) - from);
    step_time[steps]  = start;
    step_from[steps]  = from;
    step_tau[steps]   = tau[path];
    step_droop[steps] = droop;
    step_rail[steps]  = rail;
    step_path[steps]  = path;
    steps++;
  endtask

  // Steps stay in time order. A step that starts ahead of steps already
  // scheduled, as when two commands come on at one edge with different
  // delays, goes in its place and the later ones are laid again after it.
  task automatic add_step(input real start, input int path, input int rail);
    real later_time [8];
    int  later_path [8];
    int  later_rail [8];
    int  at = steps, count;
    while (at > 1 && step_time[at - 1] > start)
      at--;
    count = steps - at;
    if (count > 8)
      $fatal(1, "anctri_model: more than 8 steps scheduled ahead of %0.3f ns", start);
    for (int index = 0; index < count; index++) begin
      later_time[index] = step_time[at + index];
      later_path[index] = step_path[at + index];
      later_rail[index] = step_rail[at + index];
    end
    steps = at;
    append_step(start, path, rail);
    for (int index = 0; index < count; index++)
      append_step(later_time[index], later_path[index], later_rail[index]);
  endtask

  task automatic turn_on(input int path, input real delay);
    add_step($realtime + delay, path, path_rail(path));
  endtask

  // A turn-off holds the output where the device left it. A command
  // withdrawn before its turn-on delay has run out never turns its
  // device on.
  task automatic turn_off(input int path);
    real stop = $realtime + off[path];
    int  last = steps - 1;
    if (step_path[last] != path || step_rail[last] == HELD)
      return;
    if (step_time[last] >= stop)
      steps--;
    else
      add_step(stop, path, HELD);
  endtask

  // ---------------------------------------------------------------- commands
  // Each turn-on starts a step after its path delay, and each turn-off
  // holds the output after its own, shorter one.
  always @(posedge swn_cmd)  if (loaded) turn_on(SWN, swn_delay);
  always @(posedge swp_cmd)  if (loaded) turn_on(SWP, swp_delay);
  always @(posedge pu_cmd)   if (loaded) turn_on(PU, pu_delay[trim_up]);
  always @(negedge pd_cmd_n) if (loaded) turn_on(PD, pd_delay[trim_dn]);

  always @(negedge swn_cmd)  if (loaded) turn_off(SWN);
  always @(negedge swp_cmd)  if (loaded) turn_off(SWP);
  always @(negedge pu_cmd)   if (loaded) turn_off(PU);
  always @(posedge pd_cmd_n) if (loaded) turn_off(PD);

  // ---------------------------------------------------------------- sampled output
  initial begin
    out  = 0.0;
    vmid = 0.0;
    forever begin
      #(OUT_STEP_NS);
      if (loaded) begin
        out  = level_at($realtime);
        vmid = vmid_at($realtime);
      end
    end
  end

  // ---------------------------------------------------------------- harmonics
  // Single-bin DFT over the four middle cycles of an 8-cycle burst, on the
  // grid of anctri/measure.py: the window opens half a phase ahead of the
  // first cycle's rise through VDDH/4, two periods on.
  localparam real PERIOD_NS          = 120.0;
  localparam int  PHASES             = 12;
  localparam int  WINDOW_CYCLES      = 4;
  localparam int  SAMPLES_PER_PERIOD = 12000;

  function automatic real first_rise(input real from_ns);
    int  index;
    real low = from_ns, high;
    for (index = 1; index < steps; index++)
      if (step_time[index] >= from_ns && (step_rail[index] == MID || step_rail[index] == HIGH))
        break;
    if (index == steps)
      $fatal(1, "anctri_model: the output never rises after %0.1f ns", from_ns);

    // bisection on the rising step
    low  = step_time[index];
    high = low + 20.0 * step_tau[index];
    if (level_at(high) < vddh / 4.0)
      $fatal(1, "anctri_model: the first step does not pass VDDH/4");
    repeat (60) begin
      real middle = (low + high) / 2.0;
      if (level_at(middle) < vddh / 4.0)
        low = middle;
      else
        high = middle;
    end
    return high;
  endfunction

  real cosine [3][SAMPLES_PER_PERIOD];
  real sine   [3][SAMPLES_PER_PERIOD];

  initial
    for (int order = 1; order <= 3; order++)
      for (int n = 0; n < SAMPLES_PER_PERIOD; n++) begin
        cosine[order - 1][n] = $cos(2.0 * 3.14159265358979323846 * order * n / SAMPLES_PER_PERIOD);
        sine[order - 1][n]   = $sin(2.0 * 3.14159265358979323846 * order * n / SAMPLES_PER_PERIOD);
      end

  function automatic real dbc(input real re, input real im, input real re1, input real im1);
    real ratio = (re * re + im * im) / (re1 * re1 + im1 * im1);
    return ratio > 1.0e-20 ? 10.0 * $log10(ratio) : -200.0;
  endfunction

  task automatic harmonics(input real from_ns, input int cycles, output real hd2_dbc, output real hd3_dbc);
    real start, sample, step_ns;
    real re [3];
    real im [3];
    int  points, phase;
    start   = first_rise(from_ns) - PERIOD_NS / PHASES / 2.0 + (cycles - WINDOW_CYCLES) / 2 * PERIOD_NS;
    points  = WINDOW_CYCLES * SAMPLES_PER_PERIOD;
    step_ns = PERIOD_NS / SAMPLES_PER_PERIOD;
    for (int order = 0; order < 3; order++) begin
      re[order] = 0.0;
      im[order] = 0.0;
    end
    for (int n = 0; n < points; n++) begin
      sample = level_at(start + n * step_ns);
      phase  = n % SAMPLES_PER_PERIOD;
      for (int order = 0; order < 3; order++) begin
        re[order] += sample * cosine[order][phase];
        im[order] -= sample * sine[order][phase];
      end
    end
    if (re[0] == 0.0 && im[0] == 0.0)
      $fatal(1, "anctri_model: no fundamental in the DFT window");
    hd2_dbc = dbc(re[1], im[1], re[0], im[0]);
    hd3_dbc = dbc(re[2], im[2], re[0], im[0]);
  endtask

endmodule
