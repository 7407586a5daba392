mazret wake: asleep from time zero, wake-up, sleep from a closed channel, second wake-up
.include ../spice/mazret.spice
.include ../spice/ctrl_cosim.spice

* SUPPLY AND BIAS
* The 10 uA bias keeps flowing in sleep, as a chip's generator would keep it.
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

* CLOCK AT 25 MHZ FROM EACH RELEASE OF SLEEP
* Stopped while asleep. Each burst of 44 cycles covers the sleep synchroniser, the wake count
* and the load of pad 3, and the clock is then held low.
vck0 ck0 0 pulse(0 {vdd} 2020n 1n 1n 19n 40n 44)
vck1 ck1 ck0 pulse(0 {vdd} 8020n 1n 1n 19n 40n 44)

* LOGIC THROUGH 50 OHM, 1 NS EDGES
* Pad 3 selected throughout. Asleep from time zero to 2 us, reset released at 100 ns while
* asleep, awake with pad 3 loaded until 6 us, asleep again until 8 us.
vrst rst_s 0 pwl(0 0 100n 0 101n {vdd})
vsleep sleep_s 0 pwl(0 {vdd} 2000n {vdd} 2001n 0 6000n 0 6001n {vdd} 8000n {vdd} 8001n 0)
vsel sel_s 0 {vdd}
rclk ck1 clk 50
rrst rst_s rst_n 50
rsleep sleep_s sleep 50
rsel0 sel_s sel0 50
rsel1 sel_s sel1 50
rsel2 0 sel2 50
rtest 0 test_en 50
rtp 0 tp 50
redge0 0 edge0 50
redge1 0 edge1 50
rleadoff 0 leadoff_en 50

* ADC SAMPLING LOAD
cload out 0 2p

xdut pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 tp sel0 sel1 sel2 test_en edge0 edge1 sleep leadoff_en clk rst_n ibias out vdd vss mazret
vss vss 0 0

* Tight truncation control: a pin reaches the Verilog when a time step finds it past vdd/2, so
* steps must stay short across every clock edge.
.option trtol=1

* KLU, as in the settle testbench: wake and park_entry the same at tt, out_sleep 0.02 mV higher.
.option klu

.control
set num_threads=1
save v(out) v(vdd) v(xdut.park) v(xdut.xctrl.unknown)
tran 2n 12u 0 20n
wrdata wake_out.txt v(out) v(xdut.park)

* UNKNOWN CONTROLLER OUTPUT
* The Verilog view raises unknown while any of its outputs is x or z. The deck then quits with
* status 1 before it prints a figure, so every row that it feeds fails.
let unknown_v = 1
meas tran unknown_v max v(xdut.xctrl.unknown) from=1n
if unknown_v > 0.5
  echo "controller output unknown: unknown_v = $&unknown_v"
  quit 1
end

* OUT FALLING FROM PAD 3 INTO SLEEP
let fell = 6e-6
meas tran fell when v(out)=50m fall=1 td=6u
let out_fall_us = 1e6*(fell - 6e-6)
if fell <= 6e-6
  let out_fall_us = 1000
end

* OUT WHILE PARKED
* park is probed where the controller drives it, and out counts wherever park is above vdd/2:
* from time zero through the first wake count, then from 100 ns after the second sleep rises
* through its wake count. That sleep starts with out at pad 3's level, and out_fall_us, which has
* its own row, must end inside those 100 ns.
meas tran supply find v(vdd) at=1.9u
let half = supply/2
let counted = (v(xdut.park) gt half)*((time lt 6e-6) + (time ge 6.1e-6))
let parked_out = abs(v(out))*counted
meas tran out_sleep_v max parked_out from=0 to=12u

* WAKE: FROM EACH RELEASE OF SLEEP TO OUT WITHIN 1 MV OF THE LEVEL THAT PAD 3 HOLDS
* The held level is read from 1.2 us after the last clock of the burst. The last crossing of the
* 1 mV band around it counts, and out must stay inside the band while the level is read. The
* first wake is judged on its own window, which ends before the second sleep.
meas tran held1 avg v(out) from=5u to=5.9u
meas tran held2 avg v(out) from=11u to=12u
let window1 = (time gt 2e-6)*(time lt 5.95e-6)
let error1 = abs(v(out) - held1)*window1
let error2 = abs(v(out) - held2)
meas tran settled1 when error1=1m cross=last
meas tran settled2 when error2=1m cross=last
meas tran late_error1 max error1 from=5u to=5.9u
meas tran late_error2 max error2 from=11u to=12u
let wake1_us = 1e6*(settled1 - 2e-6)
let wake2_us = 1e6*(settled2 - 8e-6)
if settled1 < 2e-6
  let wake1_us = 1000
end
if late_error1 > 1e-3
  let wake1_us = 1000
end
if settled2 < 8e-6
  let wake2_us = 1000
end
if late_error2 > 1e-3
  let wake2_us = 1000
end
let wake_us = max(wake1_us, wake2_us)
print held1 held2 out_fall_us wake1_us wake2_us out_sleep_v wake_us
.endc
.end
