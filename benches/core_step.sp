core small-step response as a follower into the sampling load

.param vcm=0.4

.include core_fixture.inc

* 10 MV STEPS INTO CHANNEL 0, OTHER INPUTS AT VCM
* The step is small so that neither stage slews, and the overshoot reads the loop's damping.
vin0 s0 0 pwl(0 {vcm} 2u {vcm} 2.001u {vcm + 0.01} 4u {vcm + 0.01} 4.001u {vcm})
vmid smid 0 {vcm}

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
