// ======================================================================
// anctri_model_sweep.sv  model HD2 over trim code pairs
// ======================================================================
`timescale 1ns / 1ps

module anctri_model_sweep;

  logic       clk;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       en = 1'b1;
  logic [3:0] trim_up, trim_dn;
  logic       pu_cmd, swn_cmd, swp_cmd, pd_cmd_n, busy;
  real        out, vmid;

  anctri_seq sequencer (
    .clk, .rst_n, .start, .en,
    .burst (4'd8),
    .dwell (2'd1),
    .pu_cmd, .swn_cmd, .swp_cmd, .pd_cmd_n, .busy
  );

  anctri_model #(.OUT_STEP_NS(1.0)) model (
    .pu_cmd, .swn_cmd, .swp_cmd, .pd_cmd_n, .trim_up, .trim_dn, .out, .vmid
  );

  // 100 MHz, rising edges on multiples of 10 ns
  initial begin
    clk = 1'b0;
    forever #5 clk = ~clk;
  end

  // ---------------------------------------------------------------- one burst
  task automatic burst(input int up, input int dn, output real hd2, output real hd3);
    real begun;
    trim_up = up[3:0];
    trim_dn = dn[3:0];
    model.clear();
    @(negedge clk);
    begun = $realtime;
    start = 1'b1;
    @(posedge busy);
    @(negedge busy);
    start = 1'b0;
    repeat (4) @(posedge clk);
    model.harmonics(begun, 8, hd2, hd3);
  endtask

  // ---------------------------------------------------------------- sweep
  string parameters, pairs_file;
  int    pairs, found, up, dn, file;
  real   hd2, hd3;

  initial begin
    if (!$value$plusargs("params=%s", parameters))
      $fatal(1, "anctri_model_sweep: no +params=FILE");
    model.load(parameters);
    trim_up = 4'd8;
    trim_dn = 4'd8;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // every pair, or the pairs listed one 'UP DN' a line in +pairs=FILE
    if ($value$plusargs("pairs=%s", pairs_file)) begin
      file = $fopen(pairs_file, "r");
      if (file == 0)
        $fatal(1, "anctri_model_sweep: cannot open %s", pairs_file);
      while (!$feof(file)) begin
        found = $fscanf(file, "%d %d\n", up, dn);
        if (found != 2)
          $fatal(1, "anctri_model_sweep: %s has a line that is not 'UP DN'", pairs_file);
        burst(up, dn, hd2, hd3);
        $display("pair %0d %0d %0.4f %0.4f", up, dn, hd2, hd3);
        pairs++;
      end
      $fclose(file);
    end else begin
      for (up = 0; up < 16; up++)
        for (dn = 0; dn < 16; dn++) begin
          burst(up, dn, hd2, hd3);
          $display("pair %0d %0d %0.4f %0.4f", up, dn, hd2, hd3);
          pairs++;
        end
    end
    $display("pairs = %0d", pairs);
    $finish;
  end

endmodule
