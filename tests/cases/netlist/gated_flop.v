module gated(clk, awake, d, q);
  input clk;
  input awake;
  input d;
  output q;
  wire gated_clk;
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK(clk),
    .GATE(awake),
    .GCLK(gated_clk)
  );
  sky130_fd_sc_hd__dfrtp_1 _07_ (
    .CLK(gated_clk),
    .D(d),
    .Q(q),
    .RESET_B(awake)
  );
endmodule
