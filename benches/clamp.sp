rail_clamp start-up on supply ramps of 10 us, 1 us and 1 ms
.param wfinger=10 ramp=10u

* SUPPLY
* regulator with 1 Ohm and a 2 nH bond wire
Vsupply source 0 pwl(0 0 1u 0 {1u+ramp} {vdd})
Rsupply source wire 1
Lsupply wire vdd 2n

* rest of the IP's rail capacitance, estimated
Cip vdd 0 5p

* DEVICE UNDER TEST
Vsense vdd clamp_vdd 0
Xdut clamp_vdd 0 rail_clamp

* CLAMP CURRENT REPLICA
* One 10 um finger at the clamp's own gate and drain voltage stands for the clamp's 2000 um, 200 times its width.
* The device names inside the cell are not stable, so the clamp's channel current is read this way.
Egate replica_gate 0 xdut.gate 0 1
Vreplica vdd replica_drain 0
Xreplica replica_drain replica_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wfinger} nf=1 ad={wfinger*0.29} as={wfinger*0.29} pd={2*(wfinger+0.29)} ps={2*(wfinger+0.29)} nrd={0.29/wfinger} nrs={0.29/wfinger} sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save v(vdd) v(xdut.gate) i(vsense) i(vreplica)

* 10 US RAMP
tran 10n 32u 0 20n

* clamp during the ramp
meas tran replica_on_a max i(vreplica) from=1u to=11u
let clamp_on_ua = replica_on_a*200*1e6
meas tran gate_peak_v max v(xdut.gate) from=1u to=11u

* block current 20 us after the ramp
* The whole block's supply current is taken, so the driver's leakage counts against the clamp.
meas tran idle_a avg i(vsense) from=30.5u to=31.5u
let clamp_idle_ua = idle_a*1e6
print clamp_on_ua
print clamp_idle_ua

* 1 US RAMP
* The trigger's 1 us time constant keeps the clamp on through the whole ramp, so the supply's
* 1 Ohm sets the current.
alterparam ramp=1u
reset
tran 2n 23u 0 5n
meas tran replica_fast_a max i(vreplica) from=1u to=2u
let clamp_on_1us_ma = replica_fast_a*200*1e3
meas tran idle_fast_a avg i(vsense) from=21.5u to=22.5u
let clamp_idle_1us_ua = idle_fast_a*1e6
print clamp_on_1us_ma
print clamp_idle_1us_ua

* 1 MS RAMP
alterparam ramp=1m
reset
tran 100n 1.023m 0 0.25u
meas tran replica_slow_a max i(vreplica) from=1u to=1.001m
let clamp_on_1ms_ua = replica_slow_a*200*1e6
meas tran idle_slow_a avg i(vsense) from=1.0215m to=1.0225m
let clamp_idle_1ms_ua = idle_slow_a*1e6
print clamp_on_1ms_ua
print clamp_idle_1ms_ua
.endc
.end
