// ======================================================================
// anctri_seq_cosim.sv  sequencer with vector ports for d_cosim
// ======================================================================
`timescale 1ns / 1ps

// d_cosim maps its node lists in concatenation order, so the first node
// of each list is the most significant bit of the vector.
module anctri_seq_cosim (
  input  logic [9:0] pins_in,
  output logic [4:0] pins_out
);

  logic       clk;
  logic       rst_n;
  logic       start;
  logic       en;
  logic [3:0] burst;
  logic [1:0] dwell;
  logic       pu_cmd;
  logic       swn_cmd;
  logic       swp_cmd;
  logic       pd_cmd_n;
  logic       busy;

  assign {clk, rst_n, start, en, burst, dwell} = pins_in;
  assign pins_out                              = {pu_cmd, swn_cmd, swp_cmd, pd_cmd_n, busy};

  anctri_seq sequencer (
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

endmodule
