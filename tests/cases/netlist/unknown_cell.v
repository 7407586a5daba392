module pair(clk, \d[0] , \d[1] , q);
  input clk;
  input \d[0] ;
  input \d[1] ;
  output q;
  wire _05_;
  sky130_fd_sc_hd__and9_7 _10_ (
    .A(\d[0] ),
    .B(\d[1] ),
    .X(_05_)
  );
  sky130_fd_sc_hd__dfxtp_1 _11_ (
    .CLK(clk),
    .D(_05_),
    .Q(q)
  );
endmodule
