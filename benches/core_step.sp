core small-step response as a follower into the sampling load

.param vcm=0.4

* SUPPLY AND BIAS
vsup sup 0 {vdd}
rsup sup vdd 0.5
* The core's ib pin is the buffer's PMOS diode, and the bias block sinks 10 uA from it.
iib ib 0 10u
rib ib 0 10meg

* 10 MV STEPS INTO CHANNEL 0, OTHER INPUTS AT VCM, ALL THROUGH 2 KOHM
* The step is small so that neither stage slews, and the overshoot reads the loop's damping.
vin0 s0 0 pwl(0 {vcm} 2u {vcm} 2.001u {vcm + 0.01} 4u {vcm + 0.01} 4.001u {vcm})
vmid smid 0 {vcm}
rs0 s0 in0 2k
rs1 smid in1 2k
rs2 smid in2 2k
rs3 smid in3 2k
rs4 smid in4 2k
rs5 smid in5 2k
rs6 smid in6 2k
rs7 smid in7 2k
rs8 smid in8 2k

* CHANNEL 0 CLOSED AT 100 NS, OTHERS HELD OPEN
ven0 en0_s 0 pwl(0 0 100n 0 101n {vdd})
ren0 en0_s en0 50
ren1 0 en1 50
ren2 0 en2 50
ren3 0 en3 50
ren4 0 en4 50
ren5 0 en5 50
ren6 0 en6 50
ren7 0 en7 50
ren8 0 en8 50

* ADC SAMPLING LOAD
cload out 0 2p

xdut in0 in1 in2 in3 in4 in5 in6 in7 in8 en0 en1 en2 en3 en4 en5 en6 en7 en8 ib out vdd vss core
vss vss 0 0

.control
set num_threads=1
save v(out)
tran 0.2n 6u 0 0.5n

* RISING AND FALLING STEP
let before = -1
let high = -1
let peak = -1
let after = -1
let dip = -1
meas tran before avg v(out) from=1.5u to=2u
meas tran high avg v(out) from=3.5u to=4u
meas tran peak max v(out) from=2u to=3u
meas tran after avg v(out) from=5.5u to=6u
meas tran dip min v(out) from=4u to=5u
if before < 0 or high < 0 or peak < 0 or after < 0 or dip < 0
  echo "ERROR: a step measurement failed"
  quit 1
end

let step_mv = 1000*(high - before)
if step_mv < 9 or step_mv > 11
  echo "ERROR: out does not follow the 10 mV step"
  quit 1
end
let rise_pct = 100*(peak - high)/(high - before)
let fall_pct = 100*(after - dip)/(high - after)
let overshoot_pct = rise_pct
if fall_pct > rise_pct
  let overshoot_pct = fall_pct
end
print step_mv rise_pct fall_pct overshoot_pct
.endc
.end
