esd_in alone: 1 A human-body strike into pad, unpowered, vdd held by the rail clamp
.subckt rail_clamp vdd vss
.include ../build/cells/rail_clamp.spice
.ends

* DEVICE UNDER TEST
* vss is the strike's return, and vdd floats on the rail clamp as it does in the unpowered IP.
Xdut pad in vdd vss esd_in
Xclamp vdd vss rail_clamp
Vss vss 0 0
Rvdd vdd 0 1g

.param vstrike=1650

* HUMAN-BODY NETWORK
* 1.65 kV gives a 1 A peak, as in the whole-circuit ESD testbench
Vhbm charge 0 pwl(0 0 1n {vstrike})
Chbm charge body 100p
Rhbm body coil 1.5k
Lhbm coil pad 7.5u

.option klu

.control
set num_threads=1
let in_high = 0
let in_low = 0
let pad_high = 0
let pad_low = 0
let strike_a = 0

* POSITIVE STRIKE
save v(in) v(pad) i(lhbm)
tran 0.1n 200n 0 5n
let in_high = vecmax(v(in))
let pad_high = vecmax(v(pad))
let strike_a = vecmax(i(lhbm))

* NEGATIVE STRIKE
alterparam vstrike = -1650
reset
save v(in) v(pad)
tran 0.1n 200n 0 5n
let in_low = vecmin(v(in))
let pad_low = vecmin(v(pad))

* the worse of the positive peak and the depth of the negative one
let in_v = in_high
if -in_low > in_high
  let in_v = -in_low
end
print in_high in_low pad_high pad_low strike_a in_v
.endc
.end
