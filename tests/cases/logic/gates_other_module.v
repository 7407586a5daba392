module ctrl_top(clk, pd);
  input clk;
  output pd;
  sky130_fd_sc_hd__buf_2 _0_ (
    .A(clk),
    .X(pd)
  );
endmodule
