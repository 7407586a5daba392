model parameters: out parked through sleep and the wake count, then one channel closing

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias ib vdd vdd pd vdd 0 bias

* PADS THROUGH 1 KOHM
vp3 s3 0 0.371429
vp7 s7 0 0.6
vmid smid 0 0.4
rs3 s3 in3 1k
rs7 s7 in7 1k
rmid smid mid 1k

* LOGIC THROUGH 50 OHM, 1 NS EDGES
* Channel 7 is closed until sleep at 1 us. pd falls at 2 us, park 34 clocks of 40 ns later,
* and channel 3 closes 5 clocks after that, in the controller's order.
vpd pd_s 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0)
vpark park_s 0 pwl(0 0 1u 0 1.001u {vdd} 3.36u {vdd} 3.361u 0)
ven7 en7_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
ven3 en3_s 0 pwl(0 0 3.56u 0 3.561u {vdd})
rpd pd_s pd 50
rpark park_s park 50
ren7 en7_s en7 50
ren3 en3_s en3 50
ren 0 en_off 50

xcore mid mid mid in3 mid mid mid in7 mid en_off en_off en_off en3 en_off en_off en_off en7 en_off ib park out vdd 0 core
cload out 0 2p

.control
set num_threads=1
save v(out)
tran 0.5n 5u 0 2n

* PARK FROM A CLOSED CHANNEL
* park rises at 1.0005 us, and park_ns is the 1/e time of out from its level there.
let level = -1
let park_t = -1
let below_t = -1
meas tran level avg v(out) from=0.9u to=1u
let third = level/exp(1)
meas tran park_t when v(out)=third fall=1
meas tran below_t when v(out)=0.05 fall=1
if level < 0.5 or park_t < 1u or below_t < 1u
  echo "ERROR: out did not follow channel 7 or did not park"
  quit 1
end

* PARKED: FROM 20 NS AFTER PARK RISES UNTIL IT FALLS
let high = -1
let low = 1
meas tran high max v(out) from=1.02u to=3.3605u
meas tran low min v(out) from=1.02u to=3.3605u
if high < -0.1 or low > 0.1
  echo "ERROR: a parked measurement failed"
  quit 1
end

* RELEASE: FROM PARK FALLING UNTIL CHANNEL 3 CLOSES
let release_high = -1
let release_low = 1
meas tran release_high max v(out) from=3.3605u to=3.5605u
meas tran release_low min v(out) from=3.3605u to=3.5605u
if release_high < -0.1 or release_low > 0.1
  echo "ERROR: a release measurement failed"
  quit 1
end

* WAKE: CHANNEL 3 CLOSES AT 3.5605 US
* A buffer that has not reached channel 3 by 4.6 us reads a wake of 1 ms. The figure then shows
* the fault, and the model is still fitted from the rest of the bench.
let held = -1
let settled = -1
meas tran held avg v(out) from=4.6u to=5u
let error = abs(v(out) - held)
meas tran settled when error=1m cross=last
let wake_ns = 1e9*(settled - 3.5605e-6)
if held < 0.3 or settled < 3.5605u
  echo "out did not reach channel 3"
  let wake_ns = 1e6
end

let park_ns = 1e9*(park_t - 1.0005e-6)
let entry_ns = 1e9*(below_t - 1.0005e-6)
let parked_mv = 1e3*max(abs(high), abs(low))
let release_mv = 1e3*max(abs(release_high), abs(release_low))
let level_error_mv = 1e3*(held - 0.371429)
echo parking $&park_ns $&entry_ns $&parked_mv $&release_mv $&wake_ns $&level_error_mv
.endc
.end
