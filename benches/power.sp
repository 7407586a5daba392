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

* CHANNEL 0 AFTER THE WAKE COUNT, THEN TEST MODE WITH 25 NS EDGES
* The clock runs from the first edge after reset to the close of channel 0 (1.65 us) and is
* held while the bus settles. It runs again for four periods, and then for the five edges that
* take test_en, raised at 2.18 us, to channel 8 (2.35 us). tp starts at 2.38 us, clock held.
vck0 ck0 0 pulse(0 {vdd} 130n 1n 1n 19n 40n 39)
vck1 clk_s ck0 pulse(0 {vdd} 2030n 1n 1n 19n 40n 9)
vrst rst_s 0 pwl(0 0 100n 0 101n {vdd})
vtest test_s 0 pwl(0 0 2180n 0 2181n {vdd})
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
.option klu

.control
set num_threads=1
save i(vsup) v(sup) v(xdut.en0) v(xdut.en8)
tran 2n 2.94u 0 10n

* WHOLE CLOCK AND PULSE PERIODS
* Normal mode is read with the clock held and over four clocked periods. The difference is
* the controller's clock, which costs the same in test mode because every flop holds its
* value, so it is added to the test window, read with the clock held. That window is the
* first pulse period, which also moves the bus from pad 0's level to the pulse, so it reads
* a little above the steady state.
let supply_w = -v(sup)*i(vsup)
meas tran held_w avg supply_w from=1.86u to=2.02u
meas tran clocked_w avg supply_w from=2.02u to=2.18u
meas tran pulse_w avg supply_w from=2.38u to=2.93556u
let clock_uw = 1e6*(clocked_w - held_w)
let normal_mw = 1000*clocked_w
let test_mw = 1000*pulse_w + clock_uw/1000
let power_mw = max(normal_mw, test_mw)
print normal_mw test_mw clock_uw

* MODES REACHED
* Each window counts only if its channel was closed throughout.
meas tran channel0_v min v(xdut.en0) from=1.86u to=2.18u
meas tran channel8_v min v(xdut.en8) from=2.38u to=2.93556u
meas tran supply_v min v(sup) from=1.86u to=2.93556u
if min(channel0_v, channel8_v) > 0.9*supply_v
  print power_mw
else
  echo "channel 0 or channel 8 was not closed while its mode was read"
end
.endc
.end
