.subckt pair clk d0 d1 q vdd vss
xn10 d0 d1 vss vss vdd vdd n05 sky130_fd_sc_hd__and2_0
xn11 clk n05 vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
.ends pair
