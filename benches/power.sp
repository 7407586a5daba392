mazret supply power in normal and test mode
.include ../spice/mazret.spice
.include ../build/ctrl/ctrl.spice

* SUPPLY AND BIAS, BOTH FROM VSUP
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

* CHANNEL 0 AFTER THE WAKE COUNT, THEN TEST MODE AT 2.08 US WITH 25 NS EDGES
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 19n 40n)
vrst rst_s 0 pwl(0 0 100n 0 101n {vdd})
vtest test_s 0 pwl(0 0 2080n 0 2081n {vdd})
vtp tp_s 0 pulse(0 {vdd} 2380n 1n 1n 276.78n 555.56n)
vedge1 edge1_s 0 {vdd}
rclk clk_s clk 50
rrst rst_s rst_n 50
rtest test_s test_en 50
rtp tp_s tp 50
redge1 edge1_s edge1 50
redge0 0 edge0 50
rsel0 0 sel0 50
rsel1 0 sel1 50
rsel2 0 sel2 50

* AWAKE, LEAD-OFF OFF
rsleep 0 sleep 50
rleadoff 0 leadoff_en 50

* ADC SAMPLING LOAD
cload out 0 2p

xdut pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 tp sel0 sel1 sel2 test_en edge0 edge1 sleep leadoff_en clk rst_n ibias out vdd vss mazret
vss vss 0 0

* Tight truncation control: with the default trtol a step spans a whole clock edge and a flop
* can miss its data (the controller closed no channel).
.option trtol=1

.control
set num_threads=1
save i(vsup) v(sup)
tran 2n 2.94u 0 10n

* WHOLE CLOCK AND PULSE PERIODS
* The test window is the first pulse period, which also moves the bus from pad 0's level to
* the pulse, so it reads a little above the steady state.
let supply_w = -v(sup)*i(vsup)
meas tran normal_w avg supply_w from=1.68u to=2.08u
meas tran test_w avg supply_w from=2.38u to=2.9356u
let normal_mw = 1000*normal_w
let test_mw = 1000*test_w
let power_mw = max(normal_mw, test_mw)
print power_mw normal_mw test_mw
.endc
.end
