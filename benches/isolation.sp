off-channel isolation: pad 1 at 10 kHz while channel 0 is closed
.include ../spice/core.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias ib idrv vdd 0 bias
xdrv 0 vdd 0 0 idrv in8 vdd 0 inj_drv

* CHANNEL 0 AT DC, PAD 1 DRIVEN, BOTH THROUGH 1 KOHM
v0 s0 0 0.4
rs0 s0 pad0 1k
xesd0 pad0 in0 vdd 0 esd_in
v1 s1 0 dc 0.4 ac 1
rs1 s1 pad1 1k
xesd1 pad1 in1 vdd 0 esd_in
vmid smid 0 0.4
rmid smid vmid 1k

* CHANNEL 0 CLOSED FROM THE BENCH
ven0 en0 0 {vdd}
xcore in0 in1 vmid vmid vmid vmid vmid vmid in8 en0 0 0 0 0 0 0 0 0 ib out vdd 0 core
cload out 0 2p

.control
set num_threads=1
ac lin 1 10k 10k
let isolation_db = db(v(out)/v(s1))
print isolation_db
.endc
.end
