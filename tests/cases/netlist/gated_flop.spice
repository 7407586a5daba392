.subckt gated clk awake d q vdd vss
xclock_gate clk awake vss vss vdd vdd gated_clk sky130_fd_sc_hd__dlclkp_1
xn07 gated_clk d awake vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1
.ends gated
