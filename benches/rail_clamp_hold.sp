rail_clamp alone, unpowered, under a human-body strike into vdd

* DEVICE UNDER TEST
* Only the block's own capacitance holds the rail, so the first nanoseconds are the worst case.
Xdut vdd 0 rail_clamp
Rvdd vdd 0 1g

* HUMAN-BODY NETWORK
* 1.65 kV gives a 1 A peak with a 10 ns rise, as in the esd testbench.
Vhbm charge 0 pwl(0 0 1n 1650)
Chbm charge body 100p
Rhbm body coil 1.5k
Lhbm coil vdd 7.5u

.control
set num_threads=1
save v(vdd) i(vhbm)
tran 0.05n 200n 0 0.2n
meas tran strike_peak_a min i(vhbm)
meas tran hold_v max v(vdd)
let strike_a = -strike_peak_a
print strike_a hold_v
.endc
.end
