model parameters: follower response and pulse-sized steps into 2 pF, input noise of channel 0, loop gain over the span

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias ib idrv vdd 0 vdd 0 bias

* CHANNEL 0 FROM A NOISELESS 1 KOHM SOURCE, IN8 FROM A 1 KOHM STEP SOURCE
vp0 s0 0 dc 0.4 ac 1
rs0 s0 pad0 1k noisy=0
xesd0 pad0 in0 vdd 0 esd_in
* The steps have the pulse's levels and its three edge times (25, 50 and 100 ns), one every 250 ns from 200 ns.
.param lo = {0.25 * vdd / 1.8}
.param hi = {0.55 * vdd / 1.8}
vp8 s8 0 dc 0.4 ac 1 pwl(0 {lo} 200n {lo} 225n {hi} 450n {hi} 475n {lo} 700n {lo} 750n {hi}
+ 950n {hi} 1000n {lo} 1200n {lo} 1300n {hi} 1450n {hi} 1550n {lo} 1750n {lo})
rs8 s8 in8 1k

* OTHER PADS AT MID SPAN
vmid smid 0 0.4
rmid smid mid 1k

* ENABLES
* A closed channel has its control source at 1.
vc0 c0 0 0
vc8 c8 0 1
ben0 en0 0 v = v(vdd)*v(c0)
ben8 en8 0 v = v(vdd)*v(c8)

xcore in0 mid mid mid mid mid mid mid in8 en0 0 0 0 0 0 0 0 en8 ib 0 out vdd 0 core
cload out 0 2p

.control
set num_threads=1

* SMALL SIGNAL, CHANNEL 8: BUS AGAINST IN8, OUT AGAINST BUS
ac dec 40 100k 1g
let bus_gain = v(xcore.bus)/v(in8)
let follower = v(out)/v(xcore.bus)
let bus_phase = cph(bus_gain)
let follower_phase = cph(follower)
let follower_mag = mag(follower)
meas ac bus_phase_100m find bus_phase at=100e6
meas ac follower_f90 when follower_phase=-1.5707963
meas ac follower_mag90 find follower_mag when follower_phase=-1.5707963
meas ac follower_mag100k find follower_mag at=100e3
echo follower $&bus_phase_100m $&follower_f90 $&follower_mag90 $&follower_mag100k

* LARGE SIGNAL, BUS AND OUT ON THE STEPS
tran 0.2n 1750n 0 0.5n
wrdata model_follower.txt v(xcore.bus) v(out)

* NOISE, CHANNEL 0
alter vc8 dc = 0
alter vc0 dc = 1
noise v(out) vp0 dec 10 1 1meg
setplot noise1
wrdata model_noise.txt inoise_spectrum

* LOOP GAIN AT 10 KHZ, CHANNEL 8 AT FIVE LEVELS
* The imaginary part of bus over out is f over the loop's unity-gain frequency at that level.
alter vc0 dc = 0
alter vc8 dc = 1
foreach level 0.2 0.3 0.4 0.5 0.6
  alter vp8 dc = $level
  ac lin 1 10k 10k
  let inverse = imag(v(xcore.bus)/v(out))
  echo unity $level $&inverse
end
.endc
.end
