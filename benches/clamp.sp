rail_clamp start-up on a 10 us supply ramp
.param wfinger=10

* SUPPLY
* regulator with 1 Ohm and a 2 nH bond wire
Vsupply source 0 pwl(0 0 1u 0 11u {vdd})
Rsupply source wire 1
Lsupply wire vdd 2n

* rest of the IP's rail capacitance, estimated
Cip vdd 0 5p

* DEVICE UNDER TEST
Vsense vdd clamp_vdd 0
Xdut clamp_vdd 0 rail_clamp

* CLAMP CURRENT REPLICA
* One 10 um finger at the clamp's own gate and drain voltage stands for the 200 fingers of the clamp.
* The device names inside the cell are not stable, so the clamp's channel current is read this way.
Egate replica_gate 0 xdut.gate 0 1
Vreplica vdd replica_drain 0
Xreplica replica_drain replica_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wfinger} nf=1 ad={wfinger*0.29} as={wfinger*0.29} pd={2*(wfinger+0.29)} ps={2*(wfinger+0.29)} nrd={0.29/wfinger} nrs={0.29/wfinger} sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save v(vdd) v(xdut.gate) i(vsense) i(vreplica)
tran 10n 32u 0 20n

* CLAMP DURING THE RAMP
meas tran replica_on_a max i(vreplica) from=1u to=11u
let clamp_on_ua = replica_on_a*200*1e6
meas tran gate_peak_v max v(xdut.gate) from=1u to=11u

* BLOCK CURRENT 20 US AFTER THE RAMP
* The whole block's supply current is taken, so the driver's leakage counts against the clamp.
meas tran idle_a avg i(vsense) from=30.5u to=31.5u
let clamp_idle_ua = idle_a*1e6

print clamp_on_ua
print clamp_idle_ua
.endc
.end
