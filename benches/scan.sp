mazret scan: every pad and both pulse levels reach out
.include ../spice/mazret.spice
.include ../spice/ctrl_cosim.spice

* SUPPLY AND BIAS
vsup sup 0 {vdd}
rsup sup vdd 0.5
ibias vdd ibias 10u
rbias vdd ibias 10meg

* PADS THROUGH 1 KOHM, 0.2 TO 0.6 V
vp0 s0 0 0.2
vp1 s1 0 0.257143
vp2 s2 0 0.314286
vp3 s3 0 0.371429
vp4 s4 0 0.428571
vp5 s5 0 0.485714
vp6 s6 0 0.542857
vp7 s7 0 0.6
rs0 s0 pad0 1k
rs1 s1 pad1 1k
rs2 s2 pad2 1k
rs3 s3 pad3 1k
rs4 s4 pad4 1k
rs5 s5 pad5 1k
rs6 s6 pad6 1k
rs7 s7 pad7 1k

* CLOCK AT 25 MHZ IN BURSTS
* The clock runs the 5 cycles that the controller needs after each pin change and is then
* held low. The bursts date from the kit-gate controller, whose clocked microsecond cost minutes,
* and are kept so that the figures compare with earlier runs.
* The first burst of 42 cycles also covers the reset synchroniser and the 32-clock wake count,
* so channel 0 closes at 1.65 us and every later step sits 1.28 us later than it would without.
vck0 ck0 0 pulse(0 {vdd} 10n 1n 1n 19n 40n 42)
vck1 ck1 ck0 pulse(0 {vdd} 2690n 1n 1n 19n 40n 5)
vck2 ck2 ck1 pulse(0 {vdd} 3690n 1n 1n 19n 40n 5)
vck3 ck3 ck2 pulse(0 {vdd} 4690n 1n 1n 19n 40n 5)
vck4 ck4 ck3 pulse(0 {vdd} 5690n 1n 1n 19n 40n 5)
vck5 ck5 ck4 pulse(0 {vdd} 6690n 1n 1n 19n 40n 5)
vck6 ck6 ck5 pulse(0 {vdd} 7690n 1n 1n 19n 40n 5)
vck7 ck7 ck6 pulse(0 {vdd} 8690n 1n 1n 19n 40n 5)
vck8 ck8 ck7 pulse(0 {vdd} 9690n 1n 1n 19n 40n 5)

* LOGIC THROUGH 50 OHM, 1 NS EDGES
vrst rst_s 0 pwl(0 0 100n 0 101n {vdd})
vsel0 sel0_s 0 pwl(0 0 2680n 0 2681n {vdd} 3680n {vdd} 3681n 0 4680n 0 4681n {vdd} 5680n {vdd} 5681n 0 6680n 0 6681n {vdd} 7680n {vdd} 7681n 0 8680n 0 8681n {vdd})
vsel1 sel1_s 0 pwl(0 0 3680n 0 3681n {vdd} 5680n {vdd} 5681n 0 7680n 0 7681n {vdd})
vsel2 sel2_s 0 pwl(0 0 5680n 0 5681n {vdd})
vtest test_s 0 pwl(0 0 9680n 0 9681n {vdd})
vtp tp_s 0 pwl(0 0 9680n 0 9681n {vdd} 11180n {vdd} 11181n 0)
vedge0 edge0 0 0
vedge1 edge1_s 0 {vdd}
rclk ck8 clk 50
rrst rst_s rst_n 50
rsel0 sel0_s sel0 50
rsel1 sel1_s sel1 50
rsel2 sel2_s sel2 50
rtest test_s test_en 50
rtp tp_s tp 50
redge1 edge1_s edge1 50

* AWAKE, LEAD-OFF OFF
rsleep 0 sleep 50
rleadoff 0 leadoff_en 50

* ADC SAMPLING LOAD
cload out 0 2p

xdut pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 tp sel0 sel1 sel2 test_en edge0 edge1 sleep leadoff_en clk rst_n ibias out vdd vss mazret
vss vss 0 0

* Tight truncation control: a pin reaches the Verilog when a time step finds it past vdd/2, so
* steps must stay short across every clock edge. With the default trtol a step spanned a whole
* clock edge, and the kit-gate controller closed no channel.
.option trtol=1

* KLU gave the same figures in about a fifth less CPU time at tt.
.option klu

.control
set num_threads=1
save v(out) v(vdd) v(xdut.xctrl.unknown)
tran 5n 12.68u 0 25n

* UNKNOWN CONTROLLER OUTPUT
* The Verilog view raises unknown while any of its outputs is x or z. The deck then quits with
* status 1 before it prints a figure, so every row that it feeds fails.
let unknown_v = 1
meas tran unknown_v max v(xdut.xctrl.unknown) from=1n
if unknown_v > 0.5
  echo "controller output unknown: unknown_v = $&unknown_v"
  quit 1
end

* OUT AT THE END OF EACH DWELL
meas tran out0 find v(out) at=2.63u
meas tran out1 find v(out) at=3.63u
meas tran out2 find v(out) at=4.63u
meas tran out3 find v(out) at=5.63u
meas tran out4 find v(out) at=6.63u
meas tran out5 find v(out) at=7.63u
meas tran out6 find v(out) at=8.63u
meas tran out7 find v(out) at=9.63u
meas tran outhi find v(out) at=11.13u
meas tran outlo find v(out) at=12.63u
meas tran supply find v(vdd) at=12.63u

* ERRORS AGAINST THE PAD AND PULSE LEVELS
let worst_pad = max(max(max(abs(out0-0.2), abs(out1-0.257143)), max(abs(out2-0.314286), abs(out3-0.371429))), max(max(abs(out4-0.428571), abs(out5-0.485714)), max(abs(out6-0.542857), abs(out7-0.6))))
let worst_pulse = max(abs(outhi - supply*0.55/1.8), abs(outlo - supply*0.25/1.8))
let worst_error_mv = 1000*max(worst_pad, worst_pulse)
print worst_error_mv
.endc
.end
