bias mirror currents into the buffer and the injection driver

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias ibuf idrv vdd 0 vdd 0 bias

* LOADS: BUFFER AS A FOLLOWER, DRIVER IDLE AT CODE 0
vbuf ibuf ib 0
vdrv idrv ib_drv 0
vin in 0 0.4
rin in inp 1k
xbuf inp out out ib 0 vdd 0 buf
cload out 0 2p
rdrive0 vdd drive0 50
rtp 0 tp 50
xdrv tp drive0 0 0 ib_drv 0 in8 vdd 0 inj_drv

.control
set num_threads=1
save i(vbuf) i(vdrv)
tran 10n 5u

meas tran ibuf_a avg i(vbuf) from=4u to=5u
meas tran idrv_a avg i(vdrv) from=4u to=5u
let ibuf_ua = 1e6*abs(ibuf_a)
let idrv_ua = 1e6*abs(idrv_a)
print ibuf_ua idrv_ua
.endc
.end
