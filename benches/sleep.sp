mazret sleep: supply current asleep with the clock stopped and running, out parked, wake-up
.include ../spice/mazret.spice
.include ../build/ctrl/ctrl.spice

* SUPPLY AND BIAS
* vmeter carries the IP's own vdd current. The 10 uA bias keeps flowing in sleep, as a chip's
* generator would keep it, and is fed from the rail ahead of the meter.
vsup sup 0 {vdd}
rsup sup vdd 0.5
vmeter vdd vdd_ip 0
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

* CLOCK AT 25 MHZ IN TWO BURSTS
* Asleep from reset with the clock stopped, 6 cycles asleep, then 44 cycles from the release of
* sleep, which cover the wake count and the load of pad 3. The clock is held low in between,
* because a clocked microsecond of the controller costs minutes of simulation.
vck0 ck0 0 pulse(0 {vdd} 3010n 1n 1n 19n 40n 6)
vck1 ck1 ck0 pulse(0 {vdd} 4020n 1n 1n 19n 40n 44)

* LOGIC THROUGH 50 OHM, 1 NS EDGES
* Pad 3 selected throughout, asleep until 4 us.
vrst rst_s 0 pwl(0 0 100n 0 101n {vdd})
vsleep sleep_s 0 pwl(0 {vdd} 4000n {vdd} 4001n 0)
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

xdut pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 tp sel0 sel1 sel2 test_en edge0 edge1 sleep leadoff_en clk rst_n ibias out vdd_ip vss mazret
vss vss 0 0

* Tight truncation control: with the default trtol a step spans a whole clock edge and a flop
* can miss its data (the controller closed no channel).
.option trtol=1

.control
set num_threads=1
save i(vmeter) v(out)
tran 2n 8u 0 20n
wrdata sleep_out.txt v(out)

* SUPPLY CURRENT ASLEEP
* The clocked window is four whole clock periods, after the first.
meas tran stopped avg i(vmeter) from=1.5u to=2.9u
meas tran clocked avg i(vmeter) from=3.04u to=3.2u
let sleep_ua = 1e6*stopped
let sleep_clocked_ua = 1e6*clocked

* OUT PARKED
* park stays high from reset until the wake count ends, at the 34th edge after the release
* (5.34 us), so out is judged over that whole time.
meas tran out_high max v(out) from=0.5u to=5.3u
meas tran out_low min v(out) from=0.5u to=5.3u
let out_sleep_v = max(abs(out_high), abs(out_low))

* WAKE: FROM THE RELEASE OF SLEEP TO OUT WITHIN 1 MV OF THE LEVEL THAT PAD 3 HOLDS
* The held level is read from 1.2 us after the last clock. The last crossing of the 1 mV band
* around it counts, and out must stay inside the band while the level is read.
meas tran held avg v(out) from=7u to=8u
let error = abs(v(out) - held)
meas tran settled when error=1m cross=last
meas tran late_error max error from=7u to=8u
let wake_us = 1e6*(settled - 4e-6)
if settled < 4e-6
  let wake_us = 1000
end
if late_error > 1e-3
  let wake_us = 1000
end
print held sleep_ua sleep_clocked_ua out_sleep_v wake_us
.endc
.end
