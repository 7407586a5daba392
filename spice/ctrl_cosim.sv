// The controller with one input vector and one output vector, for XSPICE d_cosim in ngspice.
`timescale 1ns / 1ps

module ctrl_cosim (
    input  logic [10:0] pins,    // clk rst_n sel[2:0] test_en edge_rate[1:0] tp sleep leadoff_en
    output logic [16:0] outputs  // en[8:0] drive[2:0] tp_gated pd park lo_en unknown
);

  // PIN DELAY
  // Each pin reaches the controller 1 ps after ngspice sets it, so a level held from time zero
  // (sleep high, rst_n low) still arrives as an edge and sets the asleep flag.
  logic       clk, rst_n, test_en, tp, sleep, leadoff_en;
  logic [2:0] sel;
  logic [1:0] edge_rate;

  assign #0.001 {clk, rst_n, sel, test_en, edge_rate, tp, sleep, leadoff_en} = pins;

  // CONTROLLER
  logic [8:0] en;
  logic [2:0] drive;
  logic       tp_gated, pd, park, lo_en;

  ctrl controller (.*);

  // OUTPUTS
  logic [15:0] values;
  logic        unknown;

  assign values  = {en, drive, tp_gated, pd, park, lo_en};
  assign unknown = ^values === 1'bx;  // x or z on any output
  assign outputs = {values, unknown};

endmodule
