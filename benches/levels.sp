self-test levels: in8 held low then high, out against 0.25/1.8 and 0.55/1.8 of vdd
.include ../spice/core.spice
.param code=2

* SUPPLY AND BIAS
vsup sup 0 {vdd}
rsup sup vdd 0.5
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias ib idrv vdd 0 vdd 0 bias

* CHANNEL 8 CLOSED, PADS AT MID SPAN
vmid mid_s 0 0.4
rmid mid_s mid 1k
ren8 vdd en8 50
xcore mid mid mid mid mid mid mid mid in8 0 0 0 0 0 0 0 0 en8 ib 0 out vdd 0 core
cload out 0 2p

* EDGE CODE THROUGH 50 OHM
* Codes 0, 1 and 2 set the drive pins to 001, 011 and 111. The levels are specified at code 2,
* because at code 0 the divider's current drops about 20 mV across the one starved branch in
* triode, which lowers the high level by up to 3.6 mV at fast.
vdrive1 drive1_s 0 {code >= 1 ? vdd : 0}
vdrive2 drive2_s 0 {code >= 2 ? vdd : 0}
rdrive0 vdd drive0 50
rdrive1 drive1_s drive1 50
rdrive2 drive2_s drive2 50

* TP HELD LOW, THEN HIGH FROM 3 US
vtp tp_s 0 dc 0 ac 1 pwl(0 0 3u 0 3.001u {vdd})
rtp tp_s tp 50

xdrv tp drive0 drive1 drive2 idrv 0 in8 vdd 0 inj_drv

.control
set num_threads=1
* NOISE BEHIND THE HELD LOW LEVEL
* ngspice devices are silent in transient, so the noise of the held level is taken from .noise
* about the operating point with tp low. The high level sees the same divider resistance.
noise v(out) vtp dec 20 0.5 10k 1
setplot noise2
let level_noise_uvrms = 1e6*onoise_total
print level_noise_uvrms

save v(out) v(vdd) v(in8)
tran 5n 6u 0 20n

* HELD LEVELS AT OUT
meas tran out_low find v(out) at=2.9u
meas tran out_high find v(out) at=5.9u
meas tran supply find v(vdd) at=5.9u
let low_err_mv = 1000*(out_low - supply*0.25/1.8)
let high_err_mv = 1000*(out_high - supply*0.55/1.8)
let level_err_mv = max(abs(low_err_mv), abs(high_err_mv))
print low_err_mv high_err_mv level_err_mv

* THE DRIVER'S SHARE, AT IN8
meas tran in8_low find v(in8) at=2.9u
meas tran in8_high find v(in8) at=5.9u
let in8_low_err_mv = 1000*(in8_low - supply*0.25/1.8)
let in8_high_err_mv = 1000*(in8_high - supply*0.55/1.8)
print in8_low_err_mv in8_high_err_mv
.endc
.end
