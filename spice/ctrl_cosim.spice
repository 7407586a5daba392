* ctrl as its Verilog (build/ctrl/ctrl_cosim.vvp) in XSPICE d_cosim with Icarus

.subckt ctrl clk rst_n sel0 sel1 sel2 test_en edge_rate0 edge_rate1 tp sleep leadoff_en en0 en1 en2 en3 en4 en5 en6 en7 en8 drive0 drive1 drive2 tp_gated pd park lo_en vdd vss

* PINS TO LOGIC
* One threshold at half the supply, so a pin never reaches the Verilog as x: 0 to x and then
* x to 1 would be two rising edges and clock every flop twice.
* The bridges refer to ground, which is vss in every testbench that runs this view.
apins [clk rst_n sel2 sel1 sel0 test_en edge_rate1 edge_rate0 tp sleep leadoff_en]
+ [d_clk d_rst_n d_sel2 d_sel1 d_sel0 d_test_en d_edge_rate1 d_edge_rate0 d_tp d_sleep d_leadoff_en]
+ pin_bridge
.model pin_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* CONTROLLER
* delay: clk to Q of a dfrtp_1 into a small load, 0.28 to 0.32 ns in the kit's tt Liberty, less
* the 0.05 ns of the output buffer, which is simulated.
adut [d_clk d_rst_n d_sel2 d_sel1 d_sel0 d_test_en d_edge_rate1 d_edge_rate0 d_tp d_sleep d_leadoff_en]
+ [q_en8 q_en7 q_en6 q_en5 q_en4 q_en3 q_en2 q_en1 q_en0 q_drive2 q_drive1 q_drive0
+ q_tp_gated q_pd q_park q_lo_en q_unknown]
+ controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_cosim.vvp"] delay=0.25n

* OPERATING POINT
* d_cosim holds every output at 0 through the operating point and sends its first values 0.25 ns
* into the run. For the first nanosecond, drive0 and park are therefore held high, as reset
* holds them, and pd follows the sleep pin, as in ctrl. A testbench that starts asleep then
* starts with the bias off and out parked, and one that starts awake with the bias running.
vstart start 0 pwl(0 {vdd} 1n {vdd} 1.001n 0)
astart [start] [d_start] pin_bridge
ahold_drive0 [d_start q_drive0] q_drive0_held hold_gate
ahold_park [d_start q_park] q_park_held hold_gate
ahold_sleep [d_start d_sleep] d_sleep_held start_gate
ahold_pd [d_sleep_held q_pd] q_pd_held hold_gate
.model hold_gate d_or rise_delay=1p fall_delay=1p
.model start_gate d_and rise_delay=1p fall_delay=1p

* LOGIC TO OUTPUT CELLS
* t_rise and t_fall: a dfrtp_1 output into a buf_1 input in the kit's tt Liberty, 35 ps from 20
* to 80%, so about 55 ps for the whole swing.
aouts [q_en8 q_en7 q_en6 q_en5 q_en4 q_en3 q_en2 q_en1 q_en0 q_drive2 q_drive1 q_drive0_held
+ q_tp_gated q_pd_held q_park_held q_lo_en q_unknown]
+ [a_en8 a_en7 a_en6 a_en5 a_en4 a_en3 a_en2 a_en1 a_en0 a_drive2 a_drive1 a_drive0
+ a_tp_gated a_pd a_park a_lo_en unknown]
+ logic_bridge
.model logic_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=55p t_fall=55p

* OUTPUT CELLS
* Kit cells of the same drive as those that drive the ports in the kit-gate view, so the T-switch
* inverters, the driver's legs and the bias switches see a real gate's edges and resistance.
* unknown is a probe for the testbench and drives nothing.
xen0 a_en0 vss vss vdd vdd en0 sky130_fd_sc_hd__buf_1
xen1 a_en1 vss vss vdd vdd en1 sky130_fd_sc_hd__buf_1
xen2 a_en2 vss vss vdd vdd en2 sky130_fd_sc_hd__buf_1
xen3 a_en3 vss vss vdd vdd en3 sky130_fd_sc_hd__buf_1
xen4 a_en4 vss vss vdd vdd en4 sky130_fd_sc_hd__buf_1
xen5 a_en5 vss vss vdd vdd en5 sky130_fd_sc_hd__buf_1
xen6 a_en6 vss vss vdd vdd en6 sky130_fd_sc_hd__buf_1
xen7 a_en7 vss vss vdd vdd en7 sky130_fd_sc_hd__buf_1
xen8 a_en8 vss vss vdd vdd en8 sky130_fd_sc_hd__buf_1
xdrive0 a_drive0 vss vss vdd vdd drive0 sky130_fd_sc_hd__buf_1
xdrive1 a_drive1 vss vss vdd vdd drive1 sky130_fd_sc_hd__buf_1
xdrive2 a_drive2 vss vss vdd vdd drive2 sky130_fd_sc_hd__buf_1
xtp_gated a_tp_gated vss vss vdd vdd tp_gated sky130_fd_sc_hd__buf_1
xpd a_pd vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
xpark a_park vss vss vdd vdd park sky130_fd_sc_hd__buf_1
xlo_en a_lo_en vss vss vdd vdd lo_en sky130_fd_sc_hd__buf_1
.ends ctrl
