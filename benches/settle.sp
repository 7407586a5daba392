mazret settling: test pulse at 1.8 MHz through channel 8, then held high and low
.include ../spice/mazret.spice
.include ../spice/ctrl_cosim.spice

* SUPPLY AND BIAS
vsup sup 0 {vdd}
rsup sup vdd 0.5
ibias vdd ibias 10u
rbias vdd ibias 10meg

* PADS AT MID SPAN THROUGH 1 KOHM
vmid smid 0 0.4
rs0 smid pad0 1k
rs1 smid pad1 1k
rs2 smid pad2 1k
rs3 smid pad3 1k
rs4 smid pad4 1k
rs5 smid pad5 1k
rs6 smid pad6 1k
rs7 smid pad7 1k

* CLOCK AT 25 MHZ IN BURSTS AFTER RESET AND EACH EDGE CODE
* The first burst covers the reset synchroniser, the wake count and the first close (1.65 us).
vck0 ck0 0 pulse(0 {vdd} 10n 1n 1n 19n 40n 42)
vck1 ck1 ck0 pulse(0 {vdd} 2310n 1n 1n 19n 40n 5)
vck2 ck2 ck1 pulse(0 {vdd} 4610n 1n 1n 19n 40n 5)

* LOGIC THROUGH 50 OHM, 1 NS EDGES
* Edge code 0 (100 ns) from reset, code 1 (50 ns) from 2.3 us, code 2 (25 ns) from 4.6 us.
vrst rst_s 0 pwl(0 0 100n 0 101n {vdd})
vtest test_s 0 {vdd}
vedge0 edge0_s 0 pwl(0 0 2300n 0 2301n {vdd} 4600n {vdd} 4601n 0)
vedge1 edge1_s 0 pwl(0 0 4600n 0 4601n {vdd})
rclk ck2 clk 50
rrst rst_s rst_n 50
rtest test_s test_en 50
redge0 edge0_s edge0 50
redge1 edge1_s edge1 50
rsel0 0 sel0 50
rsel1 0 sel1 50
rsel2 0 sel2 50

* TEST PULSE: 11 PERIODS FROM 600 NS, THEN HIGH 6.72 TO 11.72 US, THEN LOW
vtrain tp_a 0 pulse(0 {vdd} 600n 1n 1n 276.78n 555.56n 11)
vhold tp_s tp_a pwl(0 0 6720n 0 6721n {vdd} 11720n {vdd} 11721n 0)
rtp tp_s tp 50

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
save v(out) v(xdut.in8) v(xdut.xctrl.unknown)
tran 2n 16.72u 0 10n

* UNKNOWN CONTROLLER OUTPUT
* The Verilog view raises unknown while any of its outputs is x or z. The deck then quits with
* status 1 before it prints a figure, so every row that it feeds fails.
let unknown_v = 1
meas tran unknown_v max v(xdut.xctrl.unknown) from=1n
if unknown_v > 0.5
  echo "controller output unknown: unknown_v = $&unknown_v"
  quit 1
end
wrdata settle_wave.txt v(out) v(xdut.in8)

* HELD LEVELS
meas tran out_hi find v(out) at=11.67u
meas tran out_lo find v(out) at=16.67u
meas tran in8_hi find v(xdut.in8) at=11.67u
meas tran in8_lo find v(xdut.in8) at=16.67u
let step_mv = 1000*(out_hi - out_lo)
let level10 = in8_lo + 0.1*(in8_hi - in8_lo)
let level90 = in8_lo + 0.9*(in8_hi - in8_lo)

* EDGES AT IN8, 10 TO 90 PERCENT, AS A FULL RAMP
meas tran rise100 trig v(xdut.in8) val=$&level10 rise=1 td=1.7u targ v(xdut.in8) val=$&level90 rise=1 td=1.7u
meas tran fall100 trig v(xdut.in8) val=$&level90 fall=1 td=1.98u targ v(xdut.in8) val=$&level10 fall=1 td=1.98u
meas tran rise50 trig v(xdut.in8) val=$&level10 rise=1 td=3.92u targ v(xdut.in8) val=$&level90 rise=1 td=3.92u
meas tran fall50 trig v(xdut.in8) val=$&level90 fall=1 td=4.2u targ v(xdut.in8) val=$&level10 fall=1 td=4.2u
meas tran rise25 trig v(xdut.in8) val=$&level10 rise=1 td=5.59u targ v(xdut.in8) val=$&level90 rise=1 td=5.59u
meas tran fall25 trig v(xdut.in8) val=$&level90 fall=1 td=5.87u targ v(xdut.in8) val=$&level10 fall=1 td=5.87u
let edge_ns_100 = 1e9*max(rise100, fall100)/0.8
let edge_ns_50 = 1e9*max(rise50, fall50)/0.8
let edge_ns_25 = 1e9*max(rise25, fall25)/0.8
let edge_ns = edge_ns_25

* OUT 250 NS AFTER THE LAST FOUR EDGES START
meas tran rise_a find v(out) at=5850.0n
meas tran fall_a find v(out) at=6127.78n
meas tran rise_b find v(out) at=6405.56n
meas tran fall_b find v(out) at=6683.33n
let worst = max(max(abs(rise_a - out_hi), abs(rise_b - out_hi)), max(abs(fall_a - out_lo), abs(fall_b - out_lo)))
let scale = max(1, 300/step_mv)
let settle_err_mv = 1000*worst*scale
print settle_err_mv step_mv edge_ns edge_ns_100 edge_ns_50 edge_ns_25
.endc
.end
